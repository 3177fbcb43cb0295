// ----------------------------------------------------------------------------
// place.cpp: shared-diffusion placement, solver and enumerator
// ----------------------------------------------------------------------------
#include "place/place.h"

#include <z3++.h>

#include <algorithm>
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <set>
#include <sstream>

namespace apsis {

// ============================================================================
// Cost and pitch
// ============================================================================

bool Cost::operator<(const Cost& o) const {
  return std::tie(width_sites, density, span) < std::tie(o.width_sites, o.density, o.span);
}
bool Cost::operator==(const Cost& o) const {
  return width_sites == o.width_sites && density == o.density && span == o.span;
}
std::string Cost::str() const {
  std::ostringstream out;
  out << width_sites << " sites, density " << density << ", span " << span;
  return out.str();
}

int Placement::breaks(Row row) const {
  std::vector<int> slots;
  for (std::size_t e = 0; e < elements.size(); ++e)
    if (elements[e].row == row) slots.push_back(slot[e]);
  std::sort(slots.begin(), slots.end());
  int count = 0;
  for (std::size_t i = 1; i < slots.size(); ++i)
    if (slots[i] != slots[i - 1] + 1) ++count;
  return count;
}

int Pitch::poly_gap() const { return tech.gate_space; }

bool Pitch::narrow(const Element& e) const { return e.width < tech.cont + 2 * tech.cont_activ; }

// A narrow finger widens at its contacts, and the widened Activ must keep
// Gat.d from the gate, so its contacts sit further out than Cnt.f asks.
int Pitch::contact_gap(const Element& e) const {
  return narrow(e) ? std::max(tech.cont_gate, tech.gate_activ_space + tech.cont_activ) : tech.cont_gate;
}

// A strip-end contact stands far enough from its gate for a Metal1 strap to
// pass the gate contact, so outputs can cross the channel on Metal1.
int Pitch::end_contact(const Element& e) const {
  int reach = half(e) + contact_gap(e) + tech.cont / 2;
  return std::max(reach, tech.m1_width + tech.m1_space);
}

int Pitch::end_extension(const Element& e) const { return end_contact(e) - half(e) + tech.cont / 2 + tech.cont_activ; }

bool Pitch::needs_contact(const std::string& net, const std::vector<Element>& elements) const {
  if (cell.is_supply(net) || cell.is_port(net)) return true;
  int diffusion = 0;
  std::set<Row> rows;
  for (const auto& e : elements) {
    if (e.gate == net) return true;
    if (e.left == net) ++diffusion, rows.insert(e.row);
    if (e.right == net) ++diffusion, rows.insert(e.row);
  }
  return diffusion != 2 || rows.size() != 1;
}

// A roomy shared contact stands far enough from both gates for a Metal1
// strap in its column to pass a gate contact that takes a Via1 (its Metal1
// pad as wide as the poly pad).
int Pitch::shared(const Element& a, const Element& b, bool contacted) const {
  if (contacted) {
    int pitch = half(a) + contact_gap(a) + tech.cont + contact_gap(b) + half(b);
    if (roomy) pitch = std::max(pitch, 2 * (tech.gate_pad() / 2 + tech.m1_space + tech.m1_width / 2));
    return pitch;
  }
  // At a width step the wider finger's Activ keeps Act.c beyond its gate,
  // and the step keeps Gat.d from the narrower gate.
  int gap = std::max(poly_gap(), tech.grid);
  if (a.width != b.width)
    gap = std::max({gap, 2 * tech.gate_activ_space + tech.activ_width, tech.activ_drain + tech.gate_activ_space});
  int pitch = half(a) + gap + half(b);
  if (a.gate != b.gate) pitch = std::max(pitch, (pad_width(a) + pad_width(b)) / 2 + std::max(poly_gap(), tech.grid));
  return pitch;
}

int Pitch::pad_width(const Element& e) const { return std::max(tech.gate_pad(), e.length); }

int Pitch::broken(const Element& a, const Element& b) const {
  return half(a) + end_extension(a) + tech.activ_space + end_extension(b) + half(b);
}

int Pitch::across(const Element& a, const Element& b) const {
  if (a.gate == b.gate) return tech.grid;
  return (pad_width(a) + pad_width(b)) / 2 + std::max(poly_gap(), tech.grid);
}

int Pitch::left_limit(const Element& e) const { return tech.edge_margin() + half(e) + end_extension(e); }

int Pitch::right_extent(const Element& e) const { return half(e) + end_extension(e) + tech.edge_margin(); }

// ============================================================================
// Bounds and evaluation
// ============================================================================

// Each diffusion strip is a trail through the row's nets, so a row with k
// odd-degree nets in a component needs k/2 strips there.
int break_lower_bound(const std::vector<Element>& elements, Row row) {
  std::map<std::string, int> degree;
  std::map<std::string, std::string> parent;
  std::function<std::string(const std::string&)> find = [&](const std::string& n) {
    if (parent[n] == n) return n;
    return parent[n] = find(parent[n]);
  };
  int count = 0;
  for (const auto& e : elements) {
    if (e.row != row) continue;
    ++count;
    for (const auto& n : {e.left, e.right})
      if (!parent.count(n)) parent[n] = n;
    ++degree[e.left];
    ++degree[e.right];
    parent[find(e.left)] = find(e.right);
  }
  if (count == 0) return 0;
  std::map<std::string, int> odd;
  std::set<std::string> components;
  for (const auto& [net, d] : degree) {
    components.insert(find(net));
    if (d % 2) ++odd[find(net)];
  }
  int strips = 0;
  for (const auto& c : components) strips += std::max(1, odd[c] / 2);
  return strips - 1;
}

namespace {

// Slots: the longer row with its least number of breaks, plus one spare
// column for a break that gate alignment forces. Each further spare column
// multiplied the proof time of dly_se_x1 by about 2.5 without changing its
// optimum, and the enumerator uses the same count.
int slot_count(const std::vector<Element>& elements) {
  int longest = 1;
  for (Row row : {Row::N, Row::P}) {
    int members = 0;
    for (const auto& e : elements) members += e.row == row;
    if (members) longest = std::max(longest, members + break_lower_bound(elements, row) + 1);
  }
  return longest;
}

std::vector<std::string> routed_nets(const Cell& cell, const std::vector<Element>& elements) {
  std::map<std::string, std::set<int>> touching;
  for (std::size_t e = 0; e < elements.size(); ++e)
    for (const auto& n : {elements[e].gate, elements[e].left, elements[e].right})
      if (!cell.is_supply(n)) touching[n].insert(static_cast<int>(e));
  std::vector<std::string> nets;
  for (const auto& [net, set] : touching)
    if (set.size() >= 2) nets.push_back(net);
  return nets;
}

bool touches(const Element& e, const std::string& net) {
  return e.gate == net || e.left == net || e.right == net;
}

int grid_units(int nm, int grid) { return (nm + grid - 1) / grid; }

}  // namespace

bool evaluate(const Cell& cell, const Tech& tech, Placement& pl) {
  Pitch pitch{tech, cell, pl.roomy};
  const auto& el = pl.elements;
  int count = static_cast<int>(el.size());

  // legality
  for (int a = 0; a < count; ++a)
    for (int b = 0; b < count; ++b) {
      if (a == b) continue;
      if (el[a].row == el[b].row) {
        if (pl.slot[a] == pl.slot[b]) return false;
        if (pl.slot[b] == pl.slot[a] + 1 && pl.right(a) != pl.left(b)) return false;
      } else if (pl.slot[a] == pl.slot[b] && el[a].gate != el[b].gate) {
        return false;
      }
    }

  // as-soon-as-possible gate centres
  std::vector<int> order(count);
  for (int e = 0; e < count; ++e) order[e] = e;
  std::sort(order.begin(), order.end(), [&](int a, int b) { return pl.slot[a] < pl.slot[b]; });
  pl.x.assign(count, 0);
  int extent = 0;
  for (std::size_t i = 0; i < order.size();) {
    std::size_t j = i;
    int column = 0;
    while (j < order.size() && pl.slot[order[j]] == pl.slot[order[i]]) {
      int e = order[j];
      int need = pitch.left_limit(el[e]);
      for (std::size_t k = 0; k < i; ++k) {
        int a = order[k];
        int distance;
        if (el[a].row == el[e].row) {
          bool between = false;
          for (int c = 0; c < count; ++c)
            if (el[c].row == el[e].row && pl.slot[c] > pl.slot[a] && pl.slot[c] < pl.slot[e]) between = true;
          if (between) continue;
          if (pl.slot[e] == pl.slot[a] + 1)
            distance = pitch.shared(el[a], el[e], pitch.needs_contact(pl.right(a), el));
          else
            distance = pitch.broken(el[a], el[e]);
        } else {
          distance = pitch.across(el[a], el[e]);
        }
        need = std::max(need, pl.x[a] + distance);
      }
      column = std::max(column, grid_units(need, tech.grid) * tech.grid);
      ++j;
    }
    for (std::size_t k = i; k < j; ++k) {
      pl.x[order[k]] = column;
      extent = std::max(extent, column + pitch.right_extent(el[order[k]]));
    }
    i = j;
  }
  pl.cost.width_sites = (extent + tech.site - 1) / tech.site;
  pl.width = pl.cost.width_sites * tech.site;

  // density and span over slots
  int slots = std::max(slot_count(el), *std::max_element(pl.slot.begin(), pl.slot.end()) + 1);
  pl.cost.span = 0;
  std::vector<int> crossing(std::max(slots - 1, 1), 0);
  for (const auto& net : routed_nets(cell, el)) {
    int lo = slots, hi = -1;
    for (int e = 0; e < count; ++e)
      if (touches(el[e], net)) lo = std::min(lo, pl.slot[e]), hi = std::max(hi, pl.slot[e]);
    pl.cost.span += hi - lo;
    for (int b = lo; b < hi; ++b) ++crossing[b];
  }
  pl.cost.density = *std::max_element(crossing.begin(), crossing.end());
  return true;
}

// ============================================================================
// Solver
// ============================================================================

namespace {

// Two elements of one row trade places without changing legality or cost
// when gate, size and the pair of diffusion nets are the same.
bool interchangeable(const Element& a, const Element& b) {
  if (a.row != b.row || a.gate != b.gate || a.width != b.width || a.length != b.length) return false;
  return (a.left == b.left && a.right == b.right) || (a.left == b.right && a.right == b.left);
}

// Cheapest figures of one row, grid units: strip ends, a shared pair and a
// broken pair.
struct RowMinima {
  int size = 0, left = 0, right = 0, join = 0, cut = 0;
};

int join_pitch(const Pitch& pitch, const Tech& tech, const std::vector<Element>& el, const Element& a, bool fa,
               const Element& b, bool fb) {
  int cut = grid_units(pitch.broken(a, b), tech.grid);
  const std::string& net = fa ? a.left : a.right;
  if (net != (fb ? b.right : b.left)) return cut;
  return std::min(cut, grid_units(pitch.shared(a, b, pitch.needs_contact(net, el)), tech.grid));
}

RowMinima row_minima(const Pitch& pitch, const Tech& tech, const std::vector<Element>& el, Row row) {
  RowMinima m;
  m.left = m.right = m.join = m.cut = 1 << 30;
  for (const auto& a : el) {
    if (a.row != row) continue;
    ++m.size;
    m.left = std::min(m.left, grid_units(pitch.left_limit(a), tech.grid));
    m.right = std::min(m.right, grid_units(pitch.right_extent(a), tech.grid));
    for (const auto& b : el) {
      if (&a == &b || b.row != row) continue;
      for (bool fa : {false, true})
        for (bool fb : {false, true}) m.join = std::min(m.join, join_pitch(pitch, tech, el, a, fa, b, fb));
      m.cut = std::min(m.cut, grid_units(pitch.broken(a, b), tech.grid));
    }
  }
  return m;
}

// The narrowest order of one row alone, with every neighbour pair sharing
// where its nets allow, searched exactly over subsets. Its extent bounds
// the cell's width from below.
std::vector<RowStep> narrowest_order(const Pitch& pitch, const Tech& tech, const std::vector<Element>& el,
                                     const std::vector<int>& members, int& extent) {
  auto units = [&](int nm) { return grid_units(nm, tech.grid); };
  const int size = static_cast<int>(members.size());
  const int unset = 1 << 30;
  std::vector<int> best((std::size_t(1) << size) * size * 2, unset);
  std::vector<int> from(best.size(), -1);
  auto state = [&](unsigned set, int last, bool flipped) { return (std::size_t(set) * size + last) * 2 + flipped; };
  for (int a = 0; a < size; ++a)
    for (bool fa : {false, true}) best[state(1u << a, a, fa)] = units(pitch.left_limit(el[members[a]]));
  extent = unset;
  std::size_t last = 0;
  const unsigned full = (1u << size) - 1;
  for (unsigned set = 1; set <= full; ++set)
    for (int a = 0; a < size; ++a)
      for (bool fa : {false, true}) {
        std::size_t here = state(set, a, fa);
        if (best[here] == unset) continue;
        if (set == full) {
          int total = best[here] + units(pitch.right_extent(el[members[a]]));
          if (total < extent) extent = total, last = here;
          continue;
        }
        for (int b = 0; b < size; ++b)
          if (!(set & (1u << b)))
            for (bool fb : {false, true}) {
              std::size_t next = state(set | (1u << b), b, fb);
              int reach = best[here] + join_pitch(pitch, tech, el, el[members[a]], fa, el[members[b]], fb);
              if (reach < best[next]) best[next] = reach, from[next] = static_cast<int>(here);
            }
      }
  std::vector<RowStep> order;
  for (long at = static_cast<long>(last); at >= 0; at = from[at]) {
    int element = static_cast<int>((at / 2) % size);
    order.insert(order.begin(), RowStep{members[element], (at % 2) == 1, false});
  }
  for (std::size_t i = 1; i < order.size(); ++i) {
    const Element& a = el[order[i - 1].element];
    const Element& b = el[order[i].element];
    const std::string& net = order[i - 1].flip ? a.left : a.right;
    order[i].cut = net != (order[i].flip ? b.right : b.left) ||
                   grid_units(pitch.broken(a, b), tech.grid) <
                       grid_units(pitch.shared(a, b, pitch.needs_contact(net, el)), tech.grid);
  }
  return order;
}

// Fewest strips of one row: an Euler tour of the diffusion graph with a
// dummy node joined to every odd-degree net, cut at the dummy edges.
}  // namespace

std::vector<RowStep> fewest_strips(const std::vector<Element>& el, const std::vector<int>& members) {
  std::map<std::string, std::vector<std::pair<std::string, int>>> graph;  // net -> (net, edge)
  std::vector<std::pair<std::string, std::string>> edges;
  auto add = [&](const std::string& a, const std::string& b) {
    graph[a].push_back({b, static_cast<int>(edges.size())});
    graph[b].push_back({a, static_cast<int>(edges.size())});
    edges.push_back({a, b});
  };
  for (int e : members) add(el[e].left, el[e].right);
  const std::string dummy = "\x01";
  std::vector<std::string> odd;
  for (const auto& [net, links] : graph)
    if (links.size() % 2) odd.push_back(net);
  for (const auto& net : odd) add(dummy, net);

  std::vector<bool> done(edges.size(), false);
  std::vector<RowStep> order;
  std::map<std::string, std::size_t> cursor;
  auto tour = [&](const std::string& start) {
    // Hierholzer: the circuit as a list of (net, edge that led here)
    std::vector<std::pair<std::string, int>> stack = {{start, -1}}, circuit;
    while (!stack.empty()) {
      const std::string net = stack.back().first;
      auto& links = graph[net];
      std::size_t& i = cursor[net];
      while (i < links.size() && done[links[i].second]) ++i;
      if (i == links.size()) {
        circuit.push_back(stack.back());
        stack.pop_back();
        continue;
      }
      done[links[i].second] = true;
      stack.push_back({links[i].first, links[i].second});
    }
    std::reverse(circuit.begin(), circuit.end());
    bool cut = !order.empty();
    for (std::size_t k = 1; k < circuit.size(); ++k) {
      int edge = circuit[k].second;
      if (edge >= static_cast<int>(members.size())) {
        cut = true;
        continue;
      }
      int e = members[edge];
      bool flip = el[e].left != circuit[k - 1].first;
      order.push_back({e, flip, cut && !order.empty()});
      cut = false;
    }
  };
  if (!odd.empty()) tour(dummy);
  for (const auto& [net, links] : graph)
    for (const auto& link : links)
      if (!done[link.second]) tour(net);
  return order;
}

namespace {

// Width, in grid units, that no placement can beat, and the order of the
// row that sets it. Rows over 16 elements take every pair at its cheapest
// pitch and the fewest breaks, and their order is the fewest strips.
int extent_lower_bound(const Pitch& pitch, const Tech& tech, const std::vector<Element>& el,
                       std::vector<RowStep>& hint) {
  int bound = -1;
  for (Row row : {Row::N, Row::P}) {
    std::vector<int> members;
    for (std::size_t e = 0; e < el.size(); ++e)
      if (el[e].row == row) members.push_back(static_cast<int>(e));
    int size = static_cast<int>(members.size());
    if (size == 0) continue;
    int extent = 0;
    std::vector<RowStep> order;
    if (size <= 16) {
      order = narrowest_order(pitch, tech, el, members, extent);
    } else {
      RowMinima m = row_minima(pitch, tech, el, row);
      int breaks = break_lower_bound(el, row);
      extent = m.left + m.right + (size - 1 - breaks) * m.join + breaks * m.cut;
      order = fewest_strips(el, members);
    }
    if (extent > bound) bound = extent, hint = order;
  }
  return std::max(bound, 0);
}

// Every routed net spans at least as many slots as it has elements in one row.
int span_lower_bound(const Cell& cell, const std::vector<Element>& el) {
  int bound = 0;
  for (const auto& net : routed_nets(cell, el)) {
    int in_row[2] = {0, 0};
    for (const auto& e : el)
      if (touches(e, net)) ++in_row[e.row == Row::P];
    bound += std::max(in_row[0], in_row[1]) - 1;
  }
  return bound;
}

}  // namespace

int width_lower_bound(const Cell& cell, const Tech& tech, const std::vector<Element>& elements, bool roomy) {
  Pitch pitch{tech, cell, roomy};
  std::vector<RowStep> order;
  return (extent_lower_bound(pitch, tech, elements, order) * tech.grid + tech.site - 1) / tech.site;
}

// The count, not the clock, ends a search, so a cell gets the same
// placement on every machine and every run.
Placement place_solver(const Cell& cell, const Tech& tech, const std::vector<Element>& el, int forced_slots,
                       unsigned budget, const std::function<bool(const Placement&)>& accept) {
  auto start = std::chrono::steady_clock::now();
  Pitch pitch{tech, cell};
  const int count = static_cast<int>(el.size());
  const int slots = forced_slots > 0 ? forced_slots : slot_count(el);
  const int g = tech.grid;
  auto units = [&](int nm) { return grid_units(nm, g); };

  z3::context ctx;
  z3::solver solver(ctx, "QF_IDL");
  // Random phases from z3's fixed seed proved dly_se_x1 with 0.6 times the
  // resources of phase caching.
  z3::params phases(ctx);
  phases.set("phase_selection", 5u);
  solver.set(phases);
  auto boolean = [&](const std::string& name) { return ctx.bool_const(name.c_str()); };
  auto integer = [&](const std::string& name) { return ctx.int_const(name.c_str()); };
  std::vector<std::string> tag;
  for (const auto& e : el) tag.push_back(e.device + "_" + std::to_string(e.finger));

  // slots: at[e][s] one-hot, before[e][s] when e sits in slot s or left of it
  std::vector<std::vector<z3::expr>> at(count), before(count);
  std::vector<z3::expr> f;
  for (int e = 0; e < count; ++e) {
    z3::expr_vector one(ctx);
    for (int s = 0; s < slots; ++s) {
      at[e].push_back(boolean("a_" + tag[e] + "_" + std::to_string(s)));
      before[e].push_back(boolean("b_" + tag[e] + "_" + std::to_string(s)));
      one.push_back(at[e][s]);
      z3::expr earlier = s > 0 ? before[e][s - 1] : ctx.bool_val(false);
      solver.add(before[e][s] == (earlier || at[e][s]));
    }
    solver.add(z3::atleast(one, 1) && z3::atmost(one, 1));
    f.push_back(boolean("f_" + tag[e]));
    if (el[e].left == el[e].right) solver.add(!f[e]);
  }
  auto flip_is = [&](int e, bool value) { return value ? f[e] : !f[e]; };
  auto right_net = [&](int e, bool flipped) { return flipped ? el[e].left : el[e].right; };
  auto left_net = [&](int e, bool flipped) { return flipped ? el[e].right : el[e].left; };
  auto left_of = [&](int a, int b) {  // slot(a) < slot(b)
    z3::expr_vector clauses(ctx);
    clauses.push_back(!at[b][0]);
    for (int s = 1; s < slots; ++s) clauses.push_back(z3::implies(at[b][s], before[a][s - 1]));
    return z3::mk_and(clauses);
  };

  std::map<Row, std::vector<int>> rows = {{Row::N, {}}, {Row::P, {}}};
  for (int e = 0; e < count; ++e) rows[el[e].row].push_back(e);

  // occupancy: one element a slot in each row
  std::map<Row, std::vector<z3::expr>> occupied, started;
  std::vector<z3::expr> used(slots, ctx.bool_val(false));
  for (auto& [row, members] : rows) {
    std::string name = row == Row::N ? "n" : "p";
    for (int s = 0; s < slots; ++s) {
      z3::expr_vector here(ctx);
      for (int e : members) here.push_back(at[e][s]);
      if (!here.empty()) solver.add(z3::atmost(here, 1));
      occupied[row].push_back(boolean("occ_" + name + "_" + std::to_string(s)));
      solver.add(occupied[row][s] == z3::mk_or(here));
      used[s] = used[s] || occupied[row][s];
    }
    for (int s = 0; s < slots; ++s) {
      started[row].push_back(s > 0 ? (started[row][s - 1] || occupied[row][s]) : occupied[row][0]);
    }
  }

  // An empty column is a break in both rows, and a second one beside it
  // only adds span, so empty columns stand alone or at the right end.
  solver.add(used[0]);
  for (int s = 0; s + 2 < slots; ++s) solver.add(z3::implies(!used[s] && !used[s + 1], !used[s + 2]));

  // one gate net a column
  for (int a : rows[Row::N])
    for (int b : rows[Row::P])
      if (el[a].gate != el[b].gate)
        for (int s = 0; s < slots; ++s) solver.add(!(at[a][s] && at[b][s]));

  // ---- column positions, grid units ----------------------------------------
  std::vector<z3::expr> column;
  for (int s = 0; s < slots; ++s) column.push_back(integer("x_" + std::to_string(s)));
  z3::expr extent = integer("extent");
  for (int s = 0; s + 1 < slots; ++s) solver.add(column[s + 1] >= column[s]);
  for (int e = 0; e < count; ++e)
    for (int s = 0; s < slots; ++s) {
      solver.add(z3::implies(at[e][s], column[s] >= units(pitch.left_limit(el[e]))));
      solver.add(z3::implies(at[e][s], extent >= column[s] + units(pitch.right_extent(el[e]))));
    }

  // Same-row neighbours share diffusion: facing nets equal, pitch from the
  // shared net's contact.
  Placement result;
  result.break_bound_n = break_lower_bound(el, Row::N);
  result.break_bound_p = break_lower_bound(el, Row::P);
  std::map<Row, z3::expr_vector> joins_of;
  for (auto& [row, members] : rows) {
    joins_of.emplace(row, z3::expr_vector(ctx));
    z3::expr_vector& joins = joins_of.at(row);
    for (int s = 0; s + 1 < slots; ++s) {
      z3::expr step = column[s + 1] - column[s];
      joins.push_back(occupied[row][s] && occupied[row][s + 1]);
      for (int a : members)
        for (int b : members) {
          if (a == b) continue;
          z3::expr next = at[a][s] && at[b][s + 1];
          for (bool fa : {false, true})
            for (bool fb : {false, true}) {
              z3::expr when = next && flip_is(a, fa) && flip_is(b, fb);
              const std::string& net = right_net(a, fa);
              if (net != left_net(b, fb)) {
                solver.add(!when);
                continue;
              }
              solver.add(z3::implies(when, step >= units(pitch.shared(el[a], el[b], pitch.needs_contact(net, el)))));
            }
        }
    }
    int bound = row == Row::N ? result.break_bound_n : result.break_bound_p;
    if (!joins.empty()) solver.add(z3::atmost(joins, static_cast<unsigned>(std::max(0, static_cast<int>(members.size()) - 1 - bound))));

    // Breaks: the Activ edge of the row's last strip is carried across empty
    // slots, so a strip after a gap keeps Act.b from it wherever it stands.
    std::string name = row == Row::N ? "n" : "p";
    std::vector<z3::expr> edge;
    for (int s = 0; s < slots; ++s) {
      edge.push_back(integer("edge_" + name + "_" + std::to_string(s)));
      for (int e : members) {
        int reach = units(pitch.half(el[e]) + pitch.end_extension(el[e]));
        solver.add(z3::implies(at[e][s], edge[s] - column[s] == reach));
        if (s > 0)
          solver.add(z3::implies(at[e][s] && !occupied[row][s - 1] && started[row][s - 1],
                                 column[s] - edge[s - 1] >= reach + units(tech.activ_space)));
      }
      if (s > 0) solver.add(z3::implies(!occupied[row][s], edge[s] == edge[s - 1]));
    }
  }

  // different rows: pad pitch between gate contacts of nearby columns
  for (int s = 0; s < slots; ++s)
    for (int distance = 1; distance <= 2 && s + distance < slots; ++distance)
      for (int a = 0; a < count; ++a)
        for (int b = 0; b < count; ++b)
          if (el[a].row != el[b].row)
            solver.add(z3::implies(at[a][s] && at[b][s + distance],
                                   column[s + distance] - column[s] >= units(pitch.across(el[a], el[b]))));

  // The search starts from the order of the row that sets the width bound.
  std::vector<RowStep> hint;
  const int width_bound = extent_lower_bound(pitch, tech, el, hint);
  result.width_bound = (width_bound * g + tech.site - 1) / tech.site;
  std::vector<int> seed_slot(count, -1);
  std::vector<bool> seed_flip(count, false);
  for (int slot = 0, i = 0; i < static_cast<int>(hint.size()); ++i, ++slot) {
    if (hint[i].cut) ++slot;
    if (slot < slots) seed_slot[hint[i].element] = slot, seed_flip[hint[i].element] = hint[i].flip;
  }
  auto seeded = [&](int e) { return seed_slot[e] >= 0; };

  // interchangeable elements keep their netlist order
  std::set<int> twinned;
  std::vector<std::pair<int, int>> twins;
  for (int a = 0; a < count; ++a)
    for (int b = a + 1; b < count; ++b)
      if (interchangeable(el[a], el[b])) {
        solver.add(left_of(a, b));
        twinned.insert(a), twinned.insert(b);
        twins.push_back({a, b});
        break;
      }

  // The mirror image costs the same, so two elements without a twin keep
  // their netlist order too, preferably in the seeded row.
  std::vector<int> single[2];
  for (int e = 0; e < count; ++e)
    if (!twinned.count(e)) single[el[e].row == Row::P].push_back(e);
  int mirror_row = hint.empty() ? 0 : el[hint[0].element].row == Row::P;
  if (single[mirror_row].size() < 2) mirror_row = 1 - mirror_row;
  if (single[mirror_row].size() >= 2) {
    int a = single[mirror_row][0], b = single[mirror_row][1];
    solver.add(left_of(a, b));
    if (seeded(a) && seeded(b) && seed_slot[a] > seed_slot[b]) {
      int last = *std::max_element(seed_slot.begin(), seed_slot.end());
      for (int e = 0; e < count; ++e)
        if (seeded(e)) seed_slot[e] = last - seed_slot[e], seed_flip[e] = !seed_flip[e] && el[e].left != el[e].right;
    }
  }
  for (bool sorted = false; !sorted;) {
    sorted = true;
    for (auto [a, b] : twins)
      if (seeded(a) && seeded(b) && seed_slot[a] > seed_slot[b]) {
        const std::string left_a = seed_flip[a] ? el[a].right : el[a].left;
        const std::string left_b = seed_flip[b] ? el[b].right : el[b].left;
        std::swap(seed_slot[a], seed_slot[b]);
        seed_flip[a] = el[a].left != left_b;
        seed_flip[b] = el[b].left != left_a;
        sorted = false;
      }
  }

  // Crossings of slot boundaries: cross holds when the net has elements on
  // both sides of the boundary. Density counts them a boundary, span in all.
  std::vector<z3::expr_vector> boundary;
  z3::expr_vector all_crossings(ctx);
  for (int b = 0; b + 1 < slots; ++b) boundary.emplace_back(ctx);
  for (const auto& net : routed_nets(cell, el))
    for (int b = 0; b + 1 < slots; ++b) {
      std::string key = net + "_" + std::to_string(b);
      z3::expr left = boolean("ln_" + key), right = boolean("rn_" + key), cross = boolean("cn_" + key);
      z3::expr_vector lefts(ctx), rights(ctx);
      for (int e = 0; e < count; ++e)
        if (touches(el[e], net)) {
          lefts.push_back(before[e][b]);
          rights.push_back(!before[e][b]);
        }
      for (unsigned i = 0; i < lefts.size(); ++i) {
        solver.add(z3::implies(lefts[i], left));
        solver.add(z3::implies(rights[i], right));
      }
      solver.add(z3::implies(left && right, cross));
      boundary[b].push_back(cross);
      all_crossings.push_back(cross);
    }

  // ---- search -------------------------------------------------------------
  unsigned spent = 0;
  auto decide = [&](const z3::expr_vector& assumptions) {
    z3::params params(ctx);
    params.set("rlimit", spent >= budget ? 1u : budget - spent);
    solver.set(params);
    auto verdict = solver.check(assumptions);
    z3::stats stats = solver.statistics();
    for (unsigned i = 0; i < stats.size(); ++i)
      if (stats.key(i) == "rlimit count") spent = stats.uint_value(i);
    if (verdict == z3::unknown) return -1;
    return verdict == z3::sat ? 1 : 0;
  };
  result.elements = el;
  auto take = [&]() {
    z3::model model = solver.get_model();
    result.slot.clear();
    result.flip.clear();
    for (int e = 0; e < count; ++e) {
      int slot = 0;
      while (slot < slots && !model.eval(at[e][slot], true).is_true()) ++slot;
      result.slot.push_back(slot);
      result.flip.push_back(model.eval(f[e], true).is_true());
    }
    if (!evaluate(cell, tech, result)) throw Error(cell.name + ": solver returned an illegal placement");
  };

  z3::expr_vector seeded_row(ctx);
  for (int e = 0; e < count; ++e)
    if (seeded(e)) seeded_row.push_back(at[e][seed_slot[e]]), seeded_row.push_back(flip_is(e, seed_flip[e]));

  // A first placement with that row fixed, then without it if none exists.
  int first = seeded_row.empty() ? 0 : decide(seeded_row);
  bool first_seeded = first == 1;
  if (first != 1) first = decide(z3::expr_vector(ctx));
  if (first == 0) throw Error(cell.name + ": placement is unsatisfiable");
  if (first < 0) throw Error(cell.name + ": placement undecided within the solver's resource count");
  take();

  // figures of the cost, each with its lower bound
  struct Figure {
    std::function<int(const Cost&)> value;
    std::function<z3::expr(int)> at_most;
    int lower;
  };
  std::vector<Figure> figures = {
      {[](const Cost& c) { return c.width_sites; },
       [&](int k) {
         // The width also caps each row's breaks, which the SAT core sees
         // at once as a count instead of after arithmetic conflicts.
         z3::expr_vector each(ctx);
         each.push_back(extent <= k * (tech.site / g));
         for (Row row : {Row::N, Row::P}) {
           RowMinima m = row_minima(pitch, tech, el, row);
           if (m.size < 2 || m.cut <= m.join) continue;
           int spare = k * (tech.site / g) - m.left - m.right - (m.size - 1) * m.join;
           int breaks = spare < 0 ? m.size : spare / (m.cut - m.join);
           if (breaks < m.size - 1) each.push_back(z3::atleast(joins_of.at(row), static_cast<unsigned>(m.size - 1 - breaks)));
         }
         return z3::mk_and(each);
       },
       (width_bound * g + tech.site - 1) / tech.site},
      {[](const Cost& c) { return c.density; },
       [&](int k) {
         z3::expr_vector each(ctx);
         each.push_back(ctx.bool_val(true));
         for (auto& crossings : boundary)
           if (!crossings.empty()) each.push_back(z3::atmost(crossings, static_cast<unsigned>(k)));
         return z3::mk_and(each);
       },
       0},
      {[](const Cost& c) { return c.span; },
       [&](int k) { return all_crossings.empty() ? ctx.bool_val(true) : z3::atmost(all_crossings, static_cast<unsigned>(k)); },
       span_lower_bound(cell, el)}};

  // Lexicographic descent under a set of assumptions. Each figure is probed
  // at its lower bound first, then one below the best found, until z3 shows
  // that none is better or the count runs out. Every probe and every settled
  // figure is a guarded literal, so nothing is asserted for good until the
  // assumptions are dropped.
  int guards = 0;
  auto guarded = [&](const z3::expr& constraint) {
    z3::expr literal = boolean("guard_" + std::to_string(guards++));
    solver.add(z3::implies(literal, constraint));
    return literal;
  };
  auto descend = [&](const z3::expr_vector& seed) {
    std::vector<z3::expr> assumptions;
    for (unsigned i = 0; i < seed.size(); ++i) assumptions.push_back(seed[i]);
    bool complete = true;
    for (auto& figure : figures) {
      int best = figure.value(result.cost);
      int floor = figure.lower;
      bool at_bound = floor < best - 1;
      while (complete && floor < best) {
        int probe = at_bound ? floor : best - 1;
        at_bound = false;
        z3::expr_vector trial(ctx);
        for (const auto& literal : assumptions) trial.push_back(literal);
        trial.push_back(guarded(figure.at_most(probe)));
        int verdict = decide(trial);
        if (verdict == 1) take(), best = figure.value(result.cost);
        if (verdict == 0) floor = probe + 1;
        if (verdict < 0) complete = false;
      }
      assumptions.push_back(guarded(figure.at_most(best)));
    }
    return complete;
  };

  // The seeded row's best placement first, which is cheap and usually close,
  // then the whole space from there.
  if (first_seeded) descend(seeded_row);
  result.proven = descend(z3::expr_vector(ctx));
  result.optimum = result.cost;
  result.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

  // A placement that the caller refuses (one that does not route) is
  // excluded, and another is taken: first of the same cost, then with the
  // span, the density and one site of width let go in turn.
  if (accept) {
    auto limit = [&](int figure, int value) { return guarded(figures[figure].at_most(value)); };
    const Cost optimum = result.cost;
    const std::string best = "the optimum " + optimum.str() + (result.proven ? " (proven)" : " (best found)");
    int stage = 0;
    while (!accept(result)) {
      if (++result.refused > kAlternatives)
        throw Error(cell.name + ": no placement of the first " + std::to_string(kAlternatives) +
                    " alternatives to " + best + " is accepted");
      z3::expr_vector same(ctx);
      for (int e = 0; e < count; ++e) same.push_back(at[e][result.slot[e]]), same.push_back(flip_is(e, result.flip[e]));
      solver.add(!z3::mk_and(same));
      // A stage whose count runs out gives way to the next, as one that has
      // no placement left does.
      int verdict = 0;
      bool undecided = false;
      while (verdict != 1 && stage < 4) {
        budget = std::max(budget, spent) + kAlternativeResources;
        z3::expr_vector bounds(ctx);
        bounds.push_back(limit(0, optimum.width_sites + (stage == 3 ? 1 : 0)));
        if (stage < 2) bounds.push_back(limit(1, optimum.density));
        if (stage < 1) bounds.push_back(limit(2, optimum.span));
        verdict = decide(bounds);
        undecided = undecided || verdict < 0;
        if (verdict != 1) ++stage;
      }
      if (verdict != 1 && undecided)
        throw Error(cell.name + ": no alternative to " + best + " found within the resource count");
      if (verdict != 1) throw Error(cell.name + ": no other placement within a site of " + best);
      take();
    }
  }

  result.resources = spent;
  return result;
}

// ============================================================================
// Exhaustive enumeration
// ============================================================================

Placement place_enumerate(const Cell& cell, const Tech& tech, const std::vector<Element>& el) {
  auto start = std::chrono::steady_clock::now();
  int count = static_cast<int>(el.size());
  if (count > 6) throw Error(cell.name + ": enumeration is limited to six elements");
  int slots = slot_count(el);
  std::vector<int> members[2];
  for (int e = 0; e < count; ++e) members[el[e].row == Row::P].push_back(e);

  // every injective slot map and flip set of one row
  auto layouts = [&](const std::vector<int>& row) {
    std::vector<std::vector<std::pair<int, bool>>> out;
    std::vector<int> chosen(row.size());
    std::function<void(std::size_t, unsigned)> pick = [&](std::size_t i, unsigned used) {
      if (i == row.size()) {
        for (unsigned flips = 0; flips < (1u << row.size()); ++flips) {
          std::vector<std::pair<int, bool>> layout;
          for (std::size_t k = 0; k < row.size(); ++k) layout.push_back({chosen[k], (flips >> k) & 1u});
          out.push_back(layout);
        }
        return;
      }
      for (int s = 0; s < slots; ++s)
        if (!(used & (1u << s))) chosen[i] = s, pick(i + 1, used | (1u << s));
    };
    pick(0, 0);
    return out;
  };
  auto n_layouts = layouts(members[0]);
  auto p_layouts = layouts(members[1]);

  Placement best;
  bool found = false;
  Placement trial;
  trial.elements = el;
  trial.slot.assign(count, 0);
  trial.flip.assign(count, false);
  for (const auto& nl : n_layouts)
    for (const auto& plo : p_layouts) {
      for (std::size_t k = 0; k < nl.size(); ++k) trial.slot[members[0][k]] = nl[k].first, trial.flip[members[0][k]] = nl[k].second;
      for (std::size_t k = 0; k < plo.size(); ++k) trial.slot[members[1][k]] = plo[k].first, trial.flip[members[1][k]] = plo[k].second;
      if (!evaluate(cell, tech, trial)) continue;
      if (!found || trial.cost < best.cost) best = trial, found = true;
    }
  if (!found) throw Error(cell.name + ": no legal placement exists");
  best.width_bound = width_lower_bound(cell, tech, el);
  best.break_bound_n = break_lower_bound(el, Row::N);
  best.break_bound_p = break_lower_bound(el, Row::P);
  best.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  return best;
}

// ============================================================================
// Saved placements
// ============================================================================

Placement read_placement(const std::string& path, const Cell& cell, const Tech& tech, const std::vector<Element>& elements) {
  std::ifstream file(path);
  if (!file) throw Error("cannot read " + path);
  Placement pl;
  pl.elements = elements;
  pl.slot.assign(elements.size(), -1);
  pl.flip.assign(elements.size(), false);
  // Lines are "element slot flip [x_nm]", with x recomputed on reading, and
  // "pitch roomy" or "pitch compact" (the default).
  std::string line;
  while (std::getline(file, line)) {
    if (line.empty() || line[0] == '#') continue;
    std::istringstream words(line);
    std::string name, rest;
    if (line.rfind("pitch", 0) == 0) {
      std::string word, value;
      words >> word >> value;
      if (word != "pitch" || (value != "roomy" && value != "compact") || (words >> rest))
        throw Error(path + ": garbled line '" + line + "'");
      pl.roomy = value == "roomy";
      continue;
    }
    int slot, flip;
    long x;
    if (!(words >> name >> slot >> flip) || slot < 0 || (flip != 0 && flip != 1))
      throw Error(path + ": garbled line '" + line + "'");
    if (words >> rest) {
      std::istringstream number(rest);
      if (!(number >> x) || !number.eof() || (words >> rest)) throw Error(path + ": garbled line '" + line + "'");
    }
    bool found = false;
    for (std::size_t e = 0; e < elements.size(); ++e)
      if (elements[e].device + "." + std::to_string(elements[e].finger) == name) {
        if (pl.slot[e] >= 0) throw Error(path + ": element " + name + " placed twice");
        pl.slot[e] = slot, pl.flip[e] = flip, found = true;
      }
    if (!found) throw Error(path + ": unknown element " + name);
  }
  for (int s : pl.slot)
    if (s < 0) throw Error(path + ": placement misses an element");
  if (!evaluate(cell, tech, pl)) throw Error(path + ": illegal placement");
  pl.width_bound = width_lower_bound(cell, tech, elements, pl.roomy);
  pl.source = path;
  pl.break_bound_n = break_lower_bound(elements, Row::N);
  pl.break_bound_p = break_lower_bound(elements, Row::P);
  return pl;
}

}  // namespace apsis
