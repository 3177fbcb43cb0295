// ----------------------------------------------------------------------------
// place.cpp: shared-diffusion placement, solver and enumerator
// ----------------------------------------------------------------------------
#include "place/place.h"

#include <z3++.h>

#include <algorithm>
#include <chrono>
#include <cstdio>
#include <cstdlib>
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

int Pitch::shared(const Element& a, const Element& b, bool contacted) const {
  if (contacted) return half(a) + contact_gap(a) + tech.cont + contact_gap(b) + half(b);
  int gap = std::max(poly_gap(), tech.grid);
  if (a.width != b.width) gap = std::max(gap, 2 * tech.gate_activ_space + tech.activ_width);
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

// Slots: the longer row with its least number of breaks, plus two spare
// columns for breaks that gate alignment forces.
int slot_count(const std::vector<Element>& elements) {
  int longest = 1;
  for (Row row : {Row::N, Row::P}) {
    int members = 0;
    for (const auto& e : elements) members += e.row == row;
    if (members) longest = std::max(longest, members + break_lower_bound(elements, row) + 2);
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
  Pitch pitch{tech, cell};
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

Placement place_solver(const Cell& cell, const Tech& tech, const std::vector<Element>& el, int forced_slots) {
  auto start = std::chrono::steady_clock::now();
  Pitch pitch{tech, cell};
  const int count = static_cast<int>(el.size());
  const int slots = forced_slots > 0 ? forced_slots : slot_count(el);
  const int g = tech.grid;

  z3::context ctx;
  z3::solver solver(ctx);
  z3::params params(ctx);
  params.set("rlimit", 40000000u);
  solver.set(params);

  // occupancy, flips and column pitches
  std::vector<std::vector<z3::expr>> at(count);
  std::vector<z3::expr> f, slot_of;
  for (int e = 0; e < count; ++e) {
    std::string tag = el[e].device + "_" + std::to_string(el[e].finger);
    z3::expr_vector one(ctx);
    z3::expr index = ctx.int_val(0);
    for (int s = 0; s < slots; ++s) {
      at[e].push_back(ctx.bool_const(("o_" + tag + "_" + std::to_string(s)).c_str()));
      one.push_back(at[e][s]);
      index = index + z3::ite(at[e][s], ctx.int_val(s), ctx.int_val(0));
    }
    solver.add(z3::atleast(one, 1) && z3::atmost(one, 1));
    f.push_back(ctx.bool_const(("f_" + tag).c_str()));
    slot_of.push_back(index);
  }
  std::vector<z3::expr> column;
  for (int s = 0; s < slots; ++s) column.push_back(ctx.int_const(("x_" + std::to_string(s)).c_str()));
  auto flip_is = [&](int e, bool value) { return value ? f[e] : !f[e]; };
  auto right_net = [&](int e, bool flipped) { return flipped ? el[e].left : el[e].right; };
  auto left_net = [&](int e, bool flipped) { return flipped ? el[e].right : el[e].left; };

  std::map<Row, std::vector<int>> rows;
  for (int e = 0; e < count; ++e) rows[el[e].row].push_back(e);
  auto empty = [&](Row row, int s) {
    z3::expr none = ctx.bool_val(true);
    for (int e : rows[row]) none = none && !at[e][s];
    return none;
  };

  // one element a slot in each row, one gate net a column
  for (auto& [row, members] : rows)
    for (int s = 0; s < slots; ++s) {
      z3::expr_vector here(ctx);
      for (int e : members) here.push_back(at[e][s]);
      solver.add(z3::atmost(here, 1));
    }
  for (int a : rows[Row::N])
    for (int b : rows[Row::P])
      if (el[a].gate != el[b].gate)
        for (int s = 0; s < slots; ++s) solver.add(!(at[a][s] && at[b][s]));

  // columns empty in both rows stand only at the right end
  for (int s = 0; s + 1 < slots; ++s)
    solver.add(z3::implies(empty(Row::N, s) && empty(Row::P, s), empty(Row::N, s + 1) && empty(Row::P, s + 1)));

  // column pitches
  z3::expr width = ctx.int_const("width_sites");
  for (int e = 0; e < count; ++e)
    for (int s = 0; s < slots; ++s) {
      solver.add(z3::implies(at[e][s], column[s] >= grid_units(pitch.left_limit(el[e]), g)));
      solver.add(z3::implies(at[e][s], width * (tech.site / g) >= column[s] + grid_units(pitch.right_extent(el[e]), g)));
    }
  std::map<Row, std::vector<z3::expr>> adjacent;
  for (int s = 0; s + 1 < slots; ++s) {
    z3::expr step = column[s + 1] - column[s];
    solver.add(step >= 0);
    for (auto& [row, members] : rows) {
      z3::expr next_empty = empty(row, s + 1), this_empty = empty(row, s);
      for (int a : members) {
        int end = pitch.half(el[a]) + pitch.end_extension(el[a]) + (tech.activ_space + 1) / 2;
        solver.add(z3::implies(at[a][s] && next_empty, step >= grid_units(end, g)));
        solver.add(z3::implies(this_empty && at[a][s + 1], step >= grid_units(end, g)));
        for (int b : members) {
          if (a == b) continue;
          z3::expr next = at[a][s] && at[b][s + 1];
          adjacent[row].push_back(z3::ite(next, ctx.int_val(1), ctx.int_val(0)));
          for (bool fa : {false, true})
            for (bool fb : {false, true}) {
              z3::expr when = next && flip_is(a, fa) && flip_is(b, fb);
              const std::string& net = right_net(a, fa);
              if (net != left_net(b, fb)) {
                solver.add(!when);
                continue;
              }
              int distance = pitch.shared(el[a], el[b], pitch.needs_contact(net, el));
              solver.add(z3::implies(when, step >= grid_units(distance, g)));
            }
        }
      }
    }
    for (int a = 0; a < count; ++a)
      for (int b = 0; b < count; ++b)
        if (el[a].row != el[b].row)
          solver.add(z3::implies(at[a][s] && at[b][s + 1], step >= grid_units(pitch.across(el[a], el[b]), g)));
  }

  // diffusion-break bound
  Placement result;
  result.break_bound_n = break_lower_bound(el, Row::N);
  result.break_bound_p = break_lower_bound(el, Row::P);
  for (auto& [row, members] : rows) {
    int bound = row == Row::N ? result.break_bound_n : result.break_bound_p;
    z3::expr sum = ctx.int_val(0);
    for (const auto& term : adjacent[row]) sum = sum + term;
    solver.add(sum <= static_cast<int>(members.size()) - 1 - bound);
  }

  // density and span
  z3::expr span = ctx.int_val(0);
  z3::expr density = ctx.int_const("density");
  std::vector<z3::expr> lo, hi;
  for (const auto& net : routed_nets(cell, el)) {
    lo.push_back(ctx.int_const(("lo_" + net).c_str()));
    hi.push_back(ctx.int_const(("hi_" + net).c_str()));
    z3::expr_vector lows(ctx), highs(ctx);
    for (int e = 0; e < count; ++e)
      if (touches(el[e], net)) {
        lows.push_back(lo.back() == slot_of[e]);
        highs.push_back(hi.back() == slot_of[e]);
        solver.add(lo.back() <= slot_of[e] && hi.back() >= slot_of[e]);
      }
    solver.add(z3::mk_or(lows));
    solver.add(z3::mk_or(highs));
    span = span + hi.back() - lo.back();
  }
  for (int b = 0; b + 1 < std::max(slots, 2); ++b) {
    z3::expr crossing = ctx.int_val(0);
    for (std::size_t n = 0; n < lo.size(); ++n)
      crossing = crossing + z3::ite(lo[n] <= b && hi[n] > b, ctx.int_val(1), ctx.int_val(0));
    solver.add(density >= crossing);
  }
  solver.add(density >= 0);

  // Lexicographic descent by bisection. Each check has a fixed resource
  // count; a check that runs out stops the descent and the result is kept
  // as the best found, marked unproven.
  auto decide = [&]() {
    auto verdict = solver.check();
    if (verdict == z3::unknown) return -1;
    return verdict == z3::sat ? 1 : 0;
  };
  int first = decide();
  if (first == 0) throw Error(cell.name + ": placement is unsatisfiable");
  if (first < 0) throw Error(cell.name + ": placement undecided within the solver's resource limit");
  z3::model model = solver.get_model();
  auto value = [&](const z3::expr& e) { return model.eval(e, true).get_numeral_int(); };
  result.proven = true;
  for (z3::expr* figure : {&width, &density, &span}) {
    int best = value(*figure), floor = 0;
    bool settled = false;
    while (!settled && floor < best) {
      int probe = best - 1;
      solver.push();
      solver.add(*figure <= probe);
      int verdict = decide();
      if (verdict == 1) {
        model = solver.get_model();
        best = value(*figure);
      }
      solver.pop();
      if (verdict == 0) floor = probe + 1;
      if (verdict < 0) result.proven = false, settled = true;
    }
    solver.add(*figure == best);
  }

  result.elements = el;
  for (int e = 0; e < count; ++e) {
    result.slot.push_back(value(slot_of[e]));
    result.flip.push_back(model.eval(f[e], true).is_true());
  }
  if (!evaluate(cell, tech, result)) throw Error(cell.name + ": solver returned an illegal placement");
  Cost solved{value(width), value(density), value(span)};
  if (result.proven && !(solved == result.cost))
    throw Error(cell.name + ": solver cost " + solved.str() + " differs from its own placement's " +
                result.cost.str());
  result.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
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
  best.break_bound_n = break_lower_bound(el, Row::N);
  best.break_bound_p = break_lower_bound(el, Row::P);
  best.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  return best;
}

}  // namespace apsis
