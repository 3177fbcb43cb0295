// ----------------------------------------------------------------------------
// route.cpp: Metal1 and Metal2 track assignment
// ----------------------------------------------------------------------------
#include "route/route.h"

#include <z3++.h>

#include <chrono>
#include <fstream>
#include <functional>
#include <set>
#include <sstream>

namespace apsis {

namespace {

constexpr Layer keepout{-1, 0};

// A group of shapes whose form depends on a few routing variables.
struct Generator {
  int net = -1;  // index into nets, -1 for fixed shapes
  bool trunk = false;
  bool tab = false;
  std::vector<int> vars;
  std::vector<std::vector<Rect>> shapes;  // by local assignment, mixed radix over vars
  std::vector<bool> legal;
  std::vector<int> cost;
  std::vector<int> length;
  Rect bound{keepout, 0, 0, 0, 0, ""};
};

struct Model {
  std::vector<int> domain;
  std::vector<Generator> generators;
};

std::vector<int> decode(const Model& model, const std::vector<int>& vars, int index) {
  std::vector<int> values(vars.size());
  for (std::size_t i = 0; i < vars.size(); ++i) {
    values[i] = index % model.domain[vars[i]];
    index /= model.domain[vars[i]];
  }
  return values;
}

int combinations(const Model& model, const std::vector<int>& vars) {
  int count = 1;
  for (int v : vars) count *= model.domain[v];
  return count;
}

bool clash(const Tech& tech, const Rect& a, const Rect& b) {
  bool same = a.net == b.net;
  auto spaced = [&](double space) {
    double g = gap(a, b);
    return same ? (g > 0 && g < space) : g < space;
  };
  if (a.layer == keepout) return b.layer == layers::metal2 && overlaps(a, b);
  if (b.layer == keepout) return a.layer == layers::metal2 && overlaps(a, b);
  if (!(a.layer == b.layer)) return false;
  if (a.layer == layers::poly) return spaced(tech.gate_space);
  if (a.layer == layers::cont) return spaced(tech.cont_space);
  if (a.layer == layers::metal1) return spaced(tech.m1_space);
  if (a.layer == layers::metal2) return spaced(tech.m2_space);
  if (a.layer == layers::via1) {
    bool identical = a.x0 == b.x0 && a.y0 == b.y0 && a.x1 == b.x1 && a.y1 == b.y1;
    return !(same && identical) && spaced(tech.via1_space);
  }
  return false;
}

bool clash(const Tech& tech, const std::vector<Rect>& a, const std::vector<Rect>& b) {
  for (const auto& ra : a)
    for (const auto& rb : b)
      if (clash(tech, ra, rb)) return true;
  return false;
}

}  // namespace

long side_margin(const Tech& tech, long space) { return (space / 2 + tech.grid - 1) / tech.grid * tech.grid; }

bool within_sides(const Tech& tech, long width, long x0, long x1, long space) {
  long margin = side_margin(tech, space);
  return x0 >= margin && x1 <= width - margin;
}

std::pair<long, long> pin_stub(const Tech& tech, long via_x, const std::vector<long>& columns, int side) {
  const long landing_side = tech.via1 / 2 + tech.via1_m1;
  const long landing_end = tech.via1 / 2 + tech.via1_m1_end;
  long s0 = std::min(via_x, columns.front()) - landing_end, s1 = std::max(via_x, columns.back()) + landing_end;
  long least = tech.m1_area / (2 * landing_side);
  if (s1 - s0 < least) (side > 0 ? s1 : s0) += side * ((least - (s1 - s0) + tech.grid - 1) / tech.grid * tech.grid);
  return {s0, s1};
}

std::vector<PinTab> pin_tabs(const Tech& tech, const Skeleton& sk, const NetRoute& net, const std::vector<long>& tracks) {
  std::vector<PinTab> tabs;
  if (!net.pin) return tabs;
  const long landing_side = tech.via1 / 2 + tech.via1_m1;
  const long landing_end = tech.via1 / 2 + tech.via1_m1_end;
  const long site_count = sk.width / tech.track_x;
  int points = net.output ? 2 : 1;
  for (int k : net.terminals) {
    const Terminal& term = sk.terminals[k];
    if (term.lift) continue;
    long column = term.x / tech.track_x;
    for (long first = column - points; first <= column + 1; ++first) {
      std::vector<long> xs;
      for (int p = 0; p < points; ++p) xs.push_back((first + p) * tech.track_x);
      if (xs.front() < tech.track_x || xs.back() > (site_count - 1) * tech.track_x) continue;
      long x0 = std::min(xs.front(), term.x) - landing_end, x1 = std::max(xs.back(), term.x) + landing_end;
      // A tab alone meets M1.d.
      long shortfall = tech.m1_area / (2 * landing_side) + tech.grid - (x1 - x0);
      if (shortfall > 0) {
        long grow = (shortfall / 2 + tech.grid) / tech.grid * tech.grid;
        x0 -= grow, x1 += grow;
      }
      if (!within_sides(tech, sk.width, x0, x1, tech.m1_space)) continue;
      for (long y : tracks) tabs.push_back({k, y, xs, x0, x1});
    }
  }
  return tabs;
}

// Pin forms, each stage adding to the one before: the pin on the net's
// Metal1 trunk; an output's Metal2 trunk ending in a Metal1 stub; a pin tab
// on any Metal1 track, hung from one of the net's contacts.
enum class PinForms { Trunk, Stubs, Tabs };

static Routing route_once(const Cell& cell, const Tech& tech, const Skeleton& sk, PinForms forms) {
  const bool stubs = forms != PinForms::Trunk;
  auto start = std::chrono::steady_clock::now();
  Routing result;
  const long h = tech.row_height;

  // tracks
  const long ty = tech.track_y;
  for (long y : std::vector<long>{tech.n_contact_y, tech.n_contact_y + ty, tech.gate_contact_y, tech.gate_contact_y + ty,
                                  tech.p_contact_y - ty, tech.p_contact_y})
    result.tracks.push_back({layers::metal1, y});
  for (long y = tech.track_y; y < h; y += tech.track_y) result.tracks.push_back({layers::metal2, y});
  const int track_count = static_cast<int>(result.tracks.size());

  // nets
  std::map<std::string, int> index;
  for (std::size_t k = 0; k < sk.terminals.size(); ++k) {
    const auto& net = sk.terminals[k].net;
    if (!index.count(net)) {
      index[net] = static_cast<int>(result.nets.size());
      NetRoute route;
      route.net = net;
      route.supply = cell.is_supply(net);
      const Port* port = cell.port(net);
      route.pin = port && !route.supply;
      route.output = route.pin && port->direction != PinDirection::Input;
      result.nets.push_back(route);
    }
    result.nets[index[net]].terminals.push_back(static_cast<int>(k));
  }
  // A supply that no device uses still has its rail (the NMOS-only stack).
  for (const auto& port : cell.ports)
    if (!index.count(port.name) && !cell.is_supply(port.name))
      throw Error(cell.name + ": port " + port.name + " reaches no device");

  // pin access candidates
  const long site_count = sk.width / tech.track_x;
  std::vector<std::vector<std::vector<long>>> options(result.nets.size());
  std::vector<std::vector<int>> stub_side(result.nets.size());  // 0 on the trunk, else the stub's side
  for (std::size_t n = 0; n < result.nets.size(); ++n) {
    auto& net = result.nets[n];
    if (!net.pin) continue;
    long lo = h * 10, hi = -1;
    for (int k : net.terminals) lo = std::min(lo, sk.terminals[k].x), hi = std::max(hi, sk.terminals[k].x);
    long centre = (lo + hi) / 2;
    int points = net.output ? 2 : 1;
    std::vector<std::pair<long, long>> ranked;
    for (long k = 1; k + points - 1 <= site_count - 1; ++k) {
      long middle = (k * tech.track_x + (k + points - 1) * tech.track_x) / 2;
      ranked.push_back({std::abs(middle - centre), k});
    }
    if (ranked.empty()) throw Error(cell.name + ": cell too narrow for pin " + net.net);
    std::sort(ranked.begin(), ranked.end());
    for (std::size_t r = 0; r < ranked.size() && r < 4; ++r) {
      std::vector<long> xs;
      for (int p = 0; p < points; ++p) xs.push_back((ranked[r].second + p) * tech.track_x);
      options[n].push_back(xs);
      stub_side[n].push_back(0);
    }
    // An output may run on Metal2 and end in a Metal1 stub past its last
    // terminal on either side, the access columns clear of the Metal2.
    if (!net.output || !stubs) continue;
    const long clear = tech.via1 / 2 + tech.via1_m2_end;
    for (int side : {1, -1})
      for (int step = 0; step < 2; ++step) {
        long edge = side > 0 ? hi + clear : lo - clear;
        long first = side > 0 ? edge / tech.track_x + 1 + step : (edge - 1) / tech.track_x - step;
        std::vector<long> xs;
        for (int p = 0; p < points; ++p) xs.push_back((first + side * p) * tech.track_x);
        std::sort(xs.begin(), xs.end());
        if (xs.front() < tech.track_x || xs.back() > (site_count - 1) * tech.track_x) continue;
        options[n].push_back(xs);
        stub_side[n].push_back(side);
      }
  }

  // A pin tab spans its access columns on a Metal1 track and hangs from a
  // contact of its net by a Metal1 vertical in the contact's column; the
  // net's trunk is then an inner wire on either layer, or none for a net of
  // one terminal.
  const long m1_landing_side = tech.via1 / 2 + tech.via1_m1;
  const long m1_landing_end = tech.via1 / 2 + tech.via1_m1_end;
  std::vector<std::vector<PinTab>> tabs(result.nets.size());
  std::vector<int> tabbed(result.nets.size(), -1);  // the trunk option of a tabbed pin
  std::vector<long> metal1_tracks;
  for (const auto& track : result.tracks)
    if (track.layer == layers::metal1) metal1_tracks.push_back(track.y);
  if (forms == PinForms::Tabs)
    for (std::size_t n = 0; n < result.nets.size(); ++n) {
      tabs[n] = pin_tabs(tech, sk, result.nets[n], metal1_tracks);
      if (tabs[n].empty()) continue;
      tabbed[n] = static_cast<int>(options[n].size());
      options[n].push_back({});
      stub_side[n].push_back(0);
    }

  // variables
  Model model;
  std::vector<int> track_var(result.nets.size(), -1), option_var(result.nets.size(), -1);
  std::vector<int> layer_var(sk.terminals.size(), -1);
  for (std::size_t n = 0; n < result.nets.size(); ++n) {
    if (result.nets[n].supply) continue;
    track_var[n] = static_cast<int>(model.domain.size());
    model.domain.push_back(track_count);
    option_var[n] = static_cast<int>(model.domain.size());
    model.domain.push_back(6 * std::max<int>(1, static_cast<int>(options[n].size())));
  }
  for (std::size_t k = 0; k < sk.terminals.size(); ++k) {
    layer_var[k] = static_cast<int>(model.domain.size());
    model.domain.push_back(2);
  }
  std::vector<int> tab_var(result.nets.size(), -1);  // 0 for none, else a tab
  for (std::size_t n = 0; n < result.nets.size(); ++n) {
    if (tabbed[n] < 0) continue;
    tab_var[n] = static_cast<int>(model.domain.size());
    model.domain.push_back(1 + static_cast<int>(tabs[n].size()));
  }

  const long via_half = tech.via1 / 2;
  const long m1_half = tech.m1_width / 2;
  const long m2_half = tech.m2_width / 2;
  const long m2_landing_end = via_half + tech.via1_m2_end;
  const long pad_end = tech.cont / 2 + tech.m1_endcap;
  auto via = [&](long x, long y, const std::string& net) { return box(layers::via1, x, y, via_half, via_half, net); };

  // trunk shapes
  auto trunk_shapes = [&](int n, int t, int choice, bool& legal) {
    const auto& net = result.nets[n];
    int o = choice / 6, thin = (choice / 3) % 2, side = choice % 3;
    const Track& track = result.tracks[t];
    std::vector<Rect> out;
    legal = true;
    bool upper = track.layer == layers::metal2;
    bool pin = net.pin && o != tabbed[n];
    int stub = pin ? stub_side[n][o] : 0;
    if (pin && upper != (stub != 0)) legal = false;
    if (stub != 0 && thin) legal = false;
    if (net.terminals.size() < 2 && !pin) {
      legal = legal && (net.pin ? thin == 0 && side == 0 : choice == 0);
      return out;
    }
    if (!pin && thin) legal = false;
    if (!net.pin && o != 0) legal = false;
    long lo = 1L << 40, hi = -(1L << 40);
    long end = upper ? m2_landing_end : m1_half;
    for (int k : net.terminals) lo = std::min(lo, sk.terminals[k].x - end), hi = std::max(hi, sk.terminals[k].x + end);
    if (pin && stub == 0)
      for (long cx : options[n][o]) lo = std::min(lo, cx - m1_landing_end), hi = std::max(hi, cx + m1_landing_end);
    // A trunk alone meets the minimum area of its layer.
    {
      long least = upper ? tech.m2_area / tech.m2_width : tech.m1_area / tech.m1_width;
      long shortfall = least - (hi - lo);
      if (shortfall > 0) {
        long grow = (shortfall / 2 + tech.grid) / tech.grid * tech.grid;
        if (side == 0) lo -= grow, hi += grow;
        if (side == 1) lo -= 2 * grow;
        if (side == 2) hi += 2 * grow;
      } else if (side != 0) {
        legal = false;
      }
    }
    // Half a spacing from each side, so any abutting neighbour keeps its own half.
    if (!within_sides(tech, sk.width, lo, hi, upper ? tech.m2_space : tech.m1_space)) legal = false;
    if (upper) {
      out.push_back({layers::metal2, lo, track.y - m2_half, hi, track.y + m2_half, net.net});
      if (stub != 0) {
        // via at the trunk's last terminal, Metal1 stub out to the columns
        long via_x = stub > 0 ? hi - m2_landing_end : lo + m2_landing_end;
        const auto& xs = options[n][o];
        auto [s0, s1] = pin_stub(tech, via_x, xs, stub);
        out.push_back(via(via_x, track.y, net.net));
        out.push_back({layers::metal1, s0, track.y - m1_landing_side, s1, track.y + m1_landing_side, net.net});
        for (long cx : xs)
          if (cx > lo && cx < hi) legal = false;
        if (!within_sides(tech, sk.width, s0, s1, tech.m1_space)) legal = false;
      }
    } else {
      // A pin is either wide enough for a Via1 along its length, or thin
      // with landing pads at its access points.
      long half = pin && !thin ? m1_landing_side : m1_half;
      out.push_back({layers::metal1, lo, track.y - half, hi, track.y + half, net.net});
      if (pin && thin)
        for (long cx : options[n][o]) out.push_back(box(layers::metal1, cx, track.y, m1_landing_end, m1_landing_side, net.net));
    }
    // No inner Metal2 crosses an access column within the pin's height.
    if (pin) {
      long height = !thin ? m1_landing_side : m1_half;
      for (long cx : options[n][o]) out.push_back(box(keepout, cx, track.y, 1, height, net.net));
    }
    return out;
  };

  // terminal shapes
  auto terminal_shapes = [&](int k, long target_y, const Layer& target_layer, bool up, bool& legal, int& cost) {
    const Terminal& term = sk.terminals[k];
    const std::string& net = term.net;
    std::vector<Rect> out;
    legal = true;
    cost = 0;
    long x = term.x, y = term.y;

    // A Metal2 drop to a rail lands on the rail's inner half, with its
    // Metal2 end half a spacing inside the cell, so it keeps M2.b and V1.b
    // to the drop of a mirrored row above or below.
    if (up && result.nets[index.at(net)].supply) {
      long inset = (tech.m2_space / 2 + tech.grid - 1) / tech.grid * tech.grid + via_half + tech.via1_m2_end;
      target_y = target_y == h ? h - inset : inset;
    }
    bool trunk_upper = target_layer == layers::metal2;
    long lo = std::min(y, target_y), hi = std::max(y, target_y);

    // A lifted gate takes its contact up to its Metal1 trunk, or keeps it
    // on the gate row where the trunk is on Metal2 or below the row.
    if (term.lift) {
      long half_pad = tech.gate_pad() / 2;
      bool rise = !up && target_layer == layers::metal1 && target_y >= y;
      long contact_y = rise ? target_y : y;
      out.push_back({layers::poly, x - term.poly_half, y - half_pad, x + term.poly_half, contact_y, net});
      out.push_back(box(layers::poly, x, contact_y, half_pad, half_pad, net));
      out.push_back(box(layers::cont, x, contact_y, tech.cont / 2, tech.cont / 2, net));
      if (rise) {
        out.push_back(box(layers::metal1, x, contact_y, m1_half, pad_end, net));
        return out;
      }
    }

    // pad
    if (!up) {
      out.push_back(box(layers::metal1, x, y, m1_half, pad_end, net));
    } else if (term.kind == TerminalKind::Gate) {
      long half = tech.gate_pad() / 2;
      out.push_back(box(layers::metal1, x, y, half, half + tech.grid, net));
    } else {
      long island = (tech.m1_area / (2 * m1_landing_end) + tech.grid) / tech.grid * tech.grid;
      long below = term.row == Row::N ? island - m1_landing_side : m1_landing_side;
      out.push_back({layers::metal1, x - m1_landing_end, y - below, x + m1_landing_end, y - below + island, net});
    }

    if (!up) {
      if (trunk_upper && y == target_y) legal = false;
      if (y != target_y) out.push_back({layers::metal1, x - m1_half, lo, x + m1_half, hi, net});
      if (trunk_upper) {
        out.push_back(via(x, target_y, net));
        out.push_back(box(layers::metal1, x, target_y, m1_landing_side, m1_landing_end, net));
        cost += 1;
      }
      return out;
    }

    // A Metal2 vertical takes its Via1 endcaps across the wire (M2.c1
    // allows one side short), so it ends 5 nm past each via and keeps M2.b
    // to a trunk on the next track.
    auto landing = [&](long at) { return box(layers::metal2, x, at, m2_landing_end, m2_half, net); };
    out.push_back(via(x, y, net));
    out.push_back({layers::metal2, x - m2_half, lo - m2_half, x + m2_half, hi + m2_half, net});
    out.push_back(landing(y));
    cost += 2;
    if (!trunk_upper) {
      if (y == target_y) legal = false;
      long area = static_cast<long>(tech.m2_width) * (hi - lo + tech.m2_width) +
                  2L * (2 * m2_landing_end - tech.m2_width) * tech.m2_width;
      if (area < tech.m2_area) legal = false;
      out.push_back(landing(target_y));
      out.push_back(via(x, target_y, net));
      out.push_back(box(layers::metal1, x, target_y, m1_landing_end, m1_landing_side, net));
      cost += 1;
    }
    return out;
  };

  // generators
  auto bound_of = [&](Generator& g) {
    bool first = true;
    for (std::size_t a = 0; a < g.shapes.size(); ++a)
      for (const auto& r : g.shapes[a]) {
        if (first) g.bound = r, first = false;
        g.bound.x0 = std::min(g.bound.x0, r.x0), g.bound.y0 = std::min(g.bound.y0, r.y0);
        g.bound.x1 = std::max(g.bound.x1, r.x1), g.bound.y1 = std::max(g.bound.y1, r.y1);
      }
  };
  {
    Generator rails;
    rails.shapes.push_back({});
    for (const auto& r : sk.shapes)
      if (r.layer == layers::metal1 || (sk.lifted && r.layer == layers::poly)) rails.shapes[0].push_back(r);
    rails.legal = {true};
    rails.cost = {0};
    rails.length = {0};
    bound_of(rails);
    model.generators.push_back(rails);
  }
  for (std::size_t n = 0; n < result.nets.size(); ++n) {
    if (result.nets[n].supply) continue;
    Generator g;
    g.net = static_cast<int>(n);
    g.trunk = true;
    g.vars = {track_var[n], option_var[n]};
    for (int a = 0; a < combinations(model, g.vars); ++a) {
      auto values = decode(model, g.vars, a);
      bool legal;
      g.shapes.push_back(trunk_shapes(static_cast<int>(n), values[0], values[1], legal));
      g.legal.push_back(legal);
      int upper = 0;
      for (const auto& r : g.shapes.back()) upper += r.layer == layers::metal2;
      g.cost.push_back(upper);
      g.length.push_back(0);
    }
    bound_of(g);
    model.generators.push_back(g);
  }
  for (std::size_t k = 0; k < sk.terminals.size(); ++k) {
    int n = index[sk.terminals[k].net];
    Generator g;
    g.net = n;
    bool supply = result.nets[n].supply;
    g.vars = supply ? std::vector<int>{layer_var[k]} : std::vector<int>{track_var[n], layer_var[k]};
    bool lone = !supply && result.nets[n].terminals.size() < 2 && !result.nets[n].pin;
    for (int a = 0; a < combinations(model, g.vars); ++a) {
      auto values = decode(model, g.vars, a);
      long target_y;
      Layer target_layer = layers::metal1;
      bool up = values.back() == 1;
      if (supply) {
        target_y = sk.terminals[k].net == "VDD" ? h : 0;
      } else {
        target_y = result.tracks[values[0]].y;
        target_layer = result.tracks[values[0]].layer;
      }
      bool legal;
      int cost;
      const Terminal& term = sk.terminals[k];
      if (lone && term.lift)
        g.shapes.push_back(terminal_shapes(static_cast<int>(k), term.y, layers::metal1, false, legal, cost));
      else
        g.shapes.push_back(lone ? std::vector<Rect>{} : terminal_shapes(static_cast<int>(k), target_y, target_layer, up, legal, cost));
      if (lone) legal = !up, cost = 0;
      g.legal.push_back(legal);
      g.cost.push_back(cost);
      g.length.push_back(static_cast<int>(std::abs(target_y - sk.terminals[k].y) / tech.grid));
    }
    bound_of(g);
    model.generators.push_back(g);
  }

  for (std::size_t n = 0; n < result.nets.size(); ++n) {
    if (tab_var[n] < 0) continue;
    Generator g;
    g.net = static_cast<int>(n);
    g.tab = true;
    g.vars = {tab_var[n]};
    g.shapes.push_back({});
    g.legal.push_back(true);
    g.cost.push_back(0);
    g.length.push_back(0);
    const std::string& name = result.nets[n].net;
    for (const auto& tab : tabs[n]) {
      const Terminal& term = sk.terminals[tab.terminal];
      std::vector<Rect> out;
      out.push_back({layers::metal1, tab.x0, tab.y - m1_landing_side, tab.x1, tab.y + m1_landing_side, name});
      long lo = std::min(tab.y, term.y), hi = std::max(tab.y, term.y);
      if (hi > lo) out.push_back({layers::metal1, term.x - m1_half, lo, term.x + m1_half, hi, name});
      for (long cx : tab.columns) out.push_back(box(keepout, cx, tab.y, 1, m1_landing_side, name));
      g.shapes.push_back(out);
      g.legal.push_back(true);
      g.cost.push_back(0);
      g.length.push_back(static_cast<int>((hi - lo) / tech.grid));
    }
    bound_of(g);
    model.generators.push_back(g);
  }

  // z3 model
  z3::context ctx;
  std::vector<z3::expr> vars;
  for (std::size_t v = 0; v < model.domain.size(); ++v) vars.push_back(ctx.int_const(("v" + std::to_string(v)).c_str()));
  std::vector<z3::expr> guards;
  for (const auto& net : result.nets) guards.push_back(ctx.bool_const(("net_" + net.net).c_str()));

  std::vector<z3::expr> hard;
  std::vector<std::pair<z3::expr, std::pair<int, int>>> guarded;
  for (std::size_t v = 0; v < model.domain.size(); ++v) hard.push_back(vars[v] >= 0 && vars[v] < model.domain[v]);
  auto assignment = [&](const std::vector<int>& ids, const std::vector<int>& values) {
    z3::expr all = ctx.bool_val(true);
    for (std::size_t i = 0; i < ids.size(); ++i) all = all && vars[ids[i]] == values[i];
    return all;
  };
  for (const auto& g : model.generators)
    for (std::size_t a = 0; a < g.shapes.size(); ++a)
      if (!g.legal[a]) hard.push_back(!assignment(g.vars, decode(model, g.vars, static_cast<int>(a))));
  // a pin is a tab exactly when its trunk takes the inner option
  for (std::size_t n = 0; n < result.nets.size(); ++n)
    if (tab_var[n] >= 0) {
      z3::expr inner = vars[option_var[n]] >= 6 * tabbed[n] && vars[option_var[n]] < 6 * (tabbed[n] + 1);
      hard.push_back(inner == (vars[tab_var[n]] > 0));
      // A tabbed pin of one terminal has no trunk: its contact stays as it is.
      const auto& net = result.nets[n];
      if (net.terminals.size() == 1) {
        int k = net.terminals[0];
        int own = -1;
        for (int t = 0; t < track_count; ++t)
          if (result.tracks[t].layer == layers::metal1 && result.tracks[t].y == sk.terminals[k].y) own = t;
        if (own < 0) hard.push_back(vars[tab_var[n]] == 0);
        else hard.push_back(z3::implies(vars[tab_var[n]] > 0, vars[track_var[n]] == own && vars[layer_var[k]] == 0));
      }
    }

  // generators further apart than any spacing never clash
  const double reach = 600;
  for (std::size_t i = 0; i < model.generators.size(); ++i)
    for (std::size_t j = i + 1; j < model.generators.size(); ++j) {
      const auto& gi = model.generators[i];
      const auto& gj = model.generators[j];
      if (gi.shapes.empty() || gj.shapes.empty()) continue;
      if (gap(gi.bound, gj.bound) >= reach) continue;
      std::vector<int> joint = gi.vars;
      for (int v : gj.vars)
        if (std::find(joint.begin(), joint.end(), v) == joint.end()) joint.push_back(v);
      for (int a = 0; a < combinations(model, joint); ++a) {
        auto values = decode(model, joint, a);
        auto local = [&](const Generator& g) {
          int idx = 0, radix = 1;
          for (int v : g.vars) {
            auto at = std::find(joint.begin(), joint.end(), v) - joint.begin();
            idx += values[at] * radix;
            radix *= model.domain[v];
          }
          return idx;
        };
        int ai = local(gi), aj = local(gj);
        if (!gi.legal[ai] || !gj.legal[aj]) continue;
        if (!clash(tech, gi.shapes[ai], gj.shapes[aj])) continue;
        guarded.push_back({!assignment(joint, values), {gi.net, gj.net}});
      }
    }

  // feasibility, with the conflicting nets on failure
  z3::solver solver(ctx);
  z3::params core_params(ctx);
  core_params.set("rlimit", kRoutingResources);
  core_params.set("core.minimize", true);
  solver.set(core_params);
  for (const auto& c : hard) solver.add(c);
  for (const auto& [clause, owners] : guarded) {
    z3::expr guard = ctx.bool_val(true);
    if (owners.first >= 0) guard = guard && guards[owners.first];
    if (owners.second >= 0) guard = guard && guards[owners.second];
    solver.add(z3::implies(guard, clause));
  }
  z3::expr_vector assumptions(ctx);
  for (const auto& g : guards) assumptions.push_back(g);
  auto verdict = solver.check(assumptions);
  if (verdict == z3::unsat) {
    std::ostringstream nets;
    auto core = solver.unsat_core();
    for (unsigned i = 0; i < core.size(); ++i) nets << (i ? " " : "") << core[i].to_string().substr(4);
    throw Error(cell.name + ": routing is unsatisfiable; conflicting nets: " + nets.str());
  }
  if (verdict != z3::sat) throw Error(cell.name + ": routing undecided (" + solver.reason_unknown() + ")");

  // Optimisation: Metal2 shapes and Via1 cuts, then wire length, within one
  // z3 resource count. Where the count runs out first, the best routing
  // found so far stands, which z3 keeps as the optimiser's model.
  z3::optimize opt(ctx);
  z3::params limit(ctx);
  limit.set("rlimit", kRoutingResources);
  opt.set(limit);
  for (const auto& c : hard) opt.add(c);
  for (const auto& [clause, owners] : guarded) opt.add(clause);
  z3::expr cost = ctx.int_val(0), length = ctx.int_val(0);
  for (const auto& g : model.generators)
    for (std::size_t a = 0; a < g.shapes.size(); ++a) {
      if (!g.legal[a] || g.vars.empty()) continue;
      z3::expr when = assignment(g.vars, decode(model, g.vars, static_cast<int>(a)));
      if (g.cost[a]) cost = cost + z3::ite(when, ctx.int_val(g.cost[a]), ctx.int_val(0));
      if (g.length[a]) length = length + z3::ite(when, ctx.int_val(g.length[a]), ctx.int_val(0));
    }
  opt.minimize(cost);
  opt.minimize(length);
  auto outcome = opt.check();
  if (outcome == z3::unsat) throw Error(cell.name + ": routing optimisation found no routing");
  result.proven = outcome == z3::sat;
  z3::model m = result.proven ? opt.get_model() : solver.get_model();
  if (!result.proven) {
    try {
      z3::model best = opt.get_model();
      bool complete = true;
      for (const auto& v : vars) complete = complete && best.eval(v, false).is_numeral();
      if (complete) m = best;
    } catch (const z3::exception&) {
    }
  }
  {
    z3::stats stats = opt.statistics();
    for (unsigned i = 0; i < stats.size(); ++i)
      if (stats.key(i) == "rlimit count") result.resources = stats.uint_value(i);
  }
  std::vector<int> value(model.domain.size());
  for (std::size_t v = 0; v < model.domain.size(); ++v) value[v] = m.eval(vars[v], true).get_numeral_int();

  // result
  result.upper.assign(sk.terminals.size(), false);
  for (std::size_t k = 0; k < sk.terminals.size(); ++k) result.upper[k] = value[layer_var[k]] == 1;
  for (std::size_t n = 0; n < result.nets.size(); ++n) {
    if (track_var[n] >= 0) result.nets[n].track = value[track_var[n]];
    if (result.nets[n].pin) result.nets[n].crossings = options[n][value[option_var[n]] / 6];
    if (result.nets[n].pin) result.nets[n].pin_y = result.tracks[result.nets[n].track].y;
    if (tab_var[n] >= 0 && value[tab_var[n]] > 0) {
      const PinTab& tab = tabs[n][value[tab_var[n]] - 1];
      result.nets[n].crossings = tab.columns;
      result.nets[n].pin_y = tab.y;
      result.nets[n].tab = true;
    }
  }
  for (std::size_t i = 1; i < model.generators.size(); ++i) {
    const auto& g = model.generators[i];
    std::vector<int> local;
    for (int v : g.vars) local.push_back(value[v]);
    int idx = 0, radix = 1;
    for (std::size_t q = 0; q < g.vars.size(); ++q) idx += local[q] * radix, radix *= model.domain[g.vars[q]];
    for (const auto& r : g.shapes[idx]) {
      if (r.layer == keepout) continue;
      result.shapes.push_back(r);
      result.metal2_shapes += r.layer == layers::metal2;
      result.via_cuts += r.layer == layers::via1;
    }
    if (g.tab && !g.shapes[idx].empty()) result.pins.push_back(g.shapes[idx][0]);
    bool tabbed_trunk = g.trunk && tab_var[g.net] >= 0 && value[tab_var[g.net]] > 0;
    if (g.trunk && result.nets[g.net].pin && !tabbed_trunk && !g.shapes[idx].empty()) {
      for (const auto& r : g.shapes[idx])
        if (r.layer == layers::metal1) result.pins.push_back(r);
      result.nets[g.net].lo = g.shapes[idx][0].x0;
      result.nets[g.net].hi = g.shapes[idx][0].x1;
    }
  }
  result.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  return result;
}

// Outputs take a Metal2 trunk with a Metal1 stub only where a cell does not
// route without, because the larger model takes two to three times as long.
Routing route(const Cell& cell, const Tech& tech, const Skeleton& sk) {
  auto start = std::chrono::steady_clock::now();
  Routing result;
  for (PinForms forms : {PinForms::Trunk, PinForms::Stubs, PinForms::Tabs}) {
    try {
      result = route_once(cell, tech, sk, forms);
      break;
    } catch (const Error& error) {
      if (forms == PinForms::Tabs || std::string(error.what()).find("routing is unsatisfiable") == std::string::npos)
        throw;
    }
  }
  result.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  return result;
}

// ============================================================================
// Saved routings
// ============================================================================

namespace {

std::string joined(const std::vector<long>& values) {
  if (values.empty()) return "-";
  std::string text;
  for (long v : values) text += (text.empty() ? "" : ",") + std::to_string(v);
  return text;
}

bool whole(const std::string& word, long& value) {
  std::istringstream number(word);
  return (number >> value) && number.eof();
}

bool listed(const std::string& word, std::vector<long>& values) {
  values.clear();
  if (word == "-") return true;
  std::istringstream items(word);
  std::string item;
  while (std::getline(items, item, ',')) {
    long value;
    if (!whole(item, value)) return false;
    values.push_back(value);
  }
  return !values.empty() && word.back() != ',';
}

bool flag(const std::string& word, bool& value) {
  if (word != "0" && word != "1") return false;
  value = word == "1";
  return true;
}

}  // namespace

void write_routing(const std::string& path, const Skeleton& sk, const Routing& routing, const RoutedPlacement& placement) {
  std::ofstream file(path);
  if (!file) throw Error("cannot write " + path);
  auto rect = [&](const char* kind, const Rect& r) {
    if (r.net.empty()) throw Error(path + ": a routed shape without a net");
    file << kind << " " << r.layer.number << " " << r.layer.datatype << " " << r.x0 << " " << r.y0 << " " << r.x1
         << " " << r.y1 << " " << r.net << "\n";
  };
  file << "# routing of " << sk.cell << ", written by apsis cell\n";
  file << "cell " << sk.cell << "\n";
  file << "placement " << placement.refused << " " << placement.source << "\n";
  file << "width " << sk.width << "\n";
  for (const auto& t : sk.terminals) file << "terminal " << t.net << " " << t.x << " " << t.y << " " << t.lift << "\n";
  for (const auto& t : routing.tracks) file << "track " << t.layer.number << " " << t.layer.datatype << " " << t.y << "\n";
  for (const auto& n : routing.nets) {
    std::vector<long> terminals(n.terminals.begin(), n.terminals.end());
    file << "net " << n.net << " " << n.supply << " " << n.pin << " " << n.output << " " << n.tab << " " << n.track
         << " " << n.pin_y << " " << n.lo << " " << n.hi << " " << joined(terminals) << " " << joined(n.crossings)
         << "\n";
  }
  std::string upper;
  for (bool u : routing.upper) upper += u ? '1' : '0';
  file << "upper " << (upper.empty() ? "-" : upper) << "\n";
  for (const auto& r : routing.shapes) rect("shape", r);
  for (const auto& r : routing.pins) rect("pin", r);
  file << "result " << routing.metal2_shapes << " " << routing.via_cuts << " " << routing.proven << " "
       << routing.resources << "\n";
  if (!file) throw Error("cannot write " + path);
}

Routing read_routing(const std::string& path, const Skeleton& sk, RoutedPlacement* placement) {
  std::ifstream file(path);
  if (!file) throw Error("cannot read " + path);
  Routing routing;
  RoutedPlacement from;
  std::map<std::string, int> once;
  std::size_t terminals = 0;
  std::string line;
  while (std::getline(file, line)) {
    if (line.empty() || line[0] == '#') continue;
    std::istringstream stream(line);
    std::vector<std::string> words;
    for (std::string word; stream >> word;) words.push_back(word);
    if (words.empty()) continue;
    const std::string& kind = words.front();
    auto garbled = [&]() { return Error(path + ": garbled line '" + line + "'"); };
    auto fields = [&](std::size_t count) {
      if (words.size() != count) throw garbled();
    };
    std::vector<long> value(words.size(), 0);
    auto numbers = [&](std::size_t first, std::size_t last) {
      for (std::size_t i = first; i <= last; ++i)
        if (!whole(words[i], value[i])) throw garbled();
    };
    if (kind == "cell" || kind == "placement" || kind == "width" || kind == "upper" || kind == "result")
      if (once[kind]++) throw Error(path + ": '" + kind + "' twice");

    if (kind == "cell") {
      fields(2);
      if (words[1] != sk.cell) throw Error(path + ": a routing of " + words[1] + ", not of " + sk.cell);
    } else if (kind == "placement") {
      fields(3);
      numbers(1, 1);
      if (value[1] < 0) throw garbled();
      from.refused = static_cast<int>(value[1]);
      from.source = words[2];
    } else if (kind == "width") {
      fields(2);
      numbers(1, 1);
      if (value[1] != sk.width) throw Error(path + ": routed on a skeleton " + words[1] + " nm wide, not " +
                                            std::to_string(sk.width) + " nm");
    } else if (kind == "terminal") {
      fields(5);
      numbers(2, 4);
      if (value[4] != 0 && value[4] != 1) throw garbled();
      if (terminals >= sk.terminals.size()) throw Error(path + ": more terminals than the skeleton's " +
                                                        std::to_string(sk.terminals.size()));
      const Terminal& t = sk.terminals[terminals];
      if (words[1] != t.net || value[2] != t.x || value[3] != t.y || (value[4] == 1) != t.lift)
        throw Error(path + ": terminal " + std::to_string(terminals) + " is not the skeleton's (" + t.net + " at " +
                    std::to_string(t.x) + " " + std::to_string(t.y) + ")");
      ++terminals;
    } else if (kind == "track") {
      fields(4);
      numbers(1, 3);
      routing.tracks.push_back({{static_cast<int>(value[1]), static_cast<int>(value[2])}, value[3]});
    } else if (kind == "net") {
      fields(12);
      NetRoute net;
      net.net = words[1];
      if (!flag(words[2], net.supply) || !flag(words[3], net.pin) || !flag(words[4], net.output) ||
          !flag(words[5], net.tab))
        throw garbled();
      numbers(6, 9);
      net.track = static_cast<int>(value[6]);
      net.pin_y = value[7], net.lo = value[8], net.hi = value[9];
      std::vector<long> members;
      if (!listed(words[10], members) || !listed(words[11], net.crossings)) throw garbled();
      for (long k : members) net.terminals.push_back(static_cast<int>(k));
      routing.nets.push_back(net);
    } else if (kind == "upper") {
      fields(2);
      if (words[1] != "-")
        for (char c : words[1]) {
          if (c != '0' && c != '1') throw garbled();
          routing.upper.push_back(c == '1');
        }
    } else if (kind == "shape" || kind == "pin") {
      fields(8);
      numbers(1, 6);
      Rect r{{static_cast<int>(value[1]), static_cast<int>(value[2])}, value[3], value[4], value[5], value[6], words[7]};
      (kind == "shape" ? routing.shapes : routing.pins).push_back(r);
    } else if (kind == "result") {
      fields(5);
      numbers(1, 4);
      if (value[3] != 0 && value[3] != 1) throw garbled();
      routing.metal2_shapes = static_cast<int>(value[1]);
      routing.via_cuts = static_cast<int>(value[2]);
      routing.proven = value[3] == 1;
      routing.resources = static_cast<unsigned>(value[4]);
    } else {
      throw garbled();
    }
  }

  // every record present, and every net's terminals and track known
  for (const char* kind : {"cell", "placement", "width", "upper", "result"})
    if (!once[kind]) throw Error(path + ": no '" + kind + "' line");
  if (terminals != sk.terminals.size())
    throw Error(path + ": " + std::to_string(terminals) + " terminals, the skeleton has " +
                std::to_string(sk.terminals.size()));
  if (routing.upper.size() != sk.terminals.size())
    throw Error(path + ": 'upper' holds " + std::to_string(routing.upper.size()) + " terminals, not " +
                std::to_string(sk.terminals.size()));
  for (const auto& net : routing.nets) {
    if (net.track < -1 || net.track >= static_cast<int>(routing.tracks.size()))
      throw Error(path + ": net " + net.net + " on track " + std::to_string(net.track) + ", which does not exist");
    for (int k : net.terminals)
      if (k < 0 || k >= static_cast<int>(sk.terminals.size()) || sk.terminals[k].net != net.net)
        throw Error(path + ": net " + net.net + " holds terminal " + std::to_string(k) + ", which is not its own");
  }
  if (placement) *placement = from;
  return routing;
}

}  // namespace apsis
