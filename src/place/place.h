// ----------------------------------------------------------------------------
// place.h: shared-diffusion placement, solver and enumerator
// ----------------------------------------------------------------------------
#pragma once

#include <functional>
#include <string>
#include <vector>

#include "draw/rules.h"
#include "netlist/cdl.h"

namespace apsis {

struct Cost {
  int width_sites = 0;
  int density = 0;
  int span = 0;
  bool operator<(const Cost& other) const;
  bool operator==(const Cost& other) const;
  std::string str() const;
};

struct Placement {
  std::vector<Element> elements;
  std::vector<int> slot;
  std::vector<bool> flip;
  std::vector<int> x;  // gate centre, nm
  int width = 0;       // nm, whole sites
  Cost cost;
  int width_bound = 0;  // sites
  int break_bound_n = 0, break_bound_p = 0;
  double seconds = 0;      // to the best placement, routing of refused ones aside
  unsigned resources = 0;  // z3 resource count spent
  bool proven = false;  // optimum proven within the solver's resource count
  Cost optimum;         // of the best placement, which a caller may refuse
  int refused = 0;      // placements refused before this one
  bool roomy = false;   // shared contacts spaced for a gate via beside a strap
  std::string source;   // the file it was read from, if not solved

  std::string left(int e) const { return flip[e] ? elements[e].right : elements[e].left; }
  std::string right(int e) const { return flip[e] ? elements[e].left : elements[e].right; }
  int breaks(Row row) const;
};

// Distances between neighbouring gate centres, nm.
struct Pitch {
  const Tech& tech;
  const Cell& cell;
  bool roomy = false;
  int poly_gap() const;
  int half(const Element& e) const { return e.length / 2; }
  int pad_width(const Element& e) const;
  bool narrow(const Element& e) const;
  int contact_gap(const Element& e) const;
  int end_contact(const Element& e) const;
  int end_extension(const Element& e) const;
  bool needs_contact(const std::string& net, const std::vector<Element>& elements) const;
  int shared(const Element& a, const Element& b, bool contacted) const;
  int broken(const Element& a, const Element& b) const;
  int across(const Element& a, const Element& b) const;
  int left_limit(const Element& e) const;
  int right_extent(const Element& e) const;
};

int break_lower_bound(const std::vector<Element>& elements, Row row);

// One row in order: element, flip, and whether a break stands before it.
struct RowStep {
  int element;
  bool flip, cut;
};

// Fewest diffusion strips of the given elements of one row.
std::vector<RowStep> fewest_strips(const std::vector<Element>& elements, const std::vector<int>& members);

// Width in sites that no placement can beat, from each row alone.
int width_lower_bound(const Cell& cell, const Tech& tech, const std::vector<Element>& elements, bool roomy = false);

// Total z3 resource count of one placement.
constexpr unsigned kPlacementResources = 60000000u;

// Placements refused before the search gives up, and the z3 resource count
// added for each stage of the search for the next, so that a placement
// whose search spent its count can still give way.
constexpr int kAlternatives = 8;
constexpr unsigned kAlternativeResources = 10000000u;

// slots = 0 takes the default column count. accept, where given, may refuse
// a placement, and the next best is taken.
Placement place_solver(const Cell& cell, const Tech& tech, const std::vector<Element>& elements, int slots = 0,
                       unsigned resources = kPlacementResources,
                       const std::function<bool(const Placement&)>& accept = nullptr);
Placement place_enumerate(const Cell& cell, const Tech& tech, const std::vector<Element>& elements);

// Width, density and span of a discrete placement; false where illegal.
bool evaluate(const Cell& cell, const Tech& tech, Placement& placement);

// A placement as apsis writes it (element slot flip x per line), checked
// and evaluated.
Placement read_placement(const std::string& path, const Cell& cell, const Tech& tech,
                         const std::vector<Element>& elements);

}  // namespace apsis
