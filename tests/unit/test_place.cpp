// ----------------------------------------------------------------------------
// test_place.cpp: placement model, pitches and enumeration
// ----------------------------------------------------------------------------
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "common.h"
#include "place/place.h"

using namespace apsis;
using Catch::Matchers::ContainsSubstring;

namespace {

struct Fixture {
  Rules rules = kit_rules();
  Tech tech{rules};
  Cell cell;
  std::vector<Element> elements;
  explicit Fixture(const std::string& name) {
    cell = read_cdl(source_path("tests/cases/" + name + ".cdl"));
    elements = fold(cell, tech.max_width_n(), tech.max_width_p());
  }
};

}  // namespace

TEST_CASE("pitches follow the rule table", "[place]") {
  Fixture f("nand2");
  Pitch pitch{f.tech, f.cell};
  const Element& wide = f.elements[2];
  REQUIRE(pitch.shared(wide, wide, true) == 510);
  // strip ends: contact 340 from the gate centre, Activ 150 beyond it
  REQUIRE(pitch.broken(wide, wide) == 490 + 210 + 490);
  Element narrow = wide;
  narrow.width = 295;
  REQUIRE(pitch.narrow(narrow));
  REQUIRE_FALSE(pitch.narrow(wide));
  REQUIRE(pitch.shared(narrow, narrow, true) == 570);
  REQUIRE(pitch.shared(wide, narrow, true) == 540);
  REQUIRE(pitch.shared(wide, wide, false) == 310);
}

TEST_CASE("an uncontacted width step keeps Act.c beyond the wider gate", "[place]") {
  Fixture f("nand2");
  Pitch pitch{f.tech, f.cell};
  Element wide = f.elements[2], narrow = f.elements[2];
  wide.width = 600;
  narrow.width = 150;
  const int gates = pitch.half(wide) + pitch.half(narrow);
  // the wider Activ runs to Gat.d before the narrower gate: 300 - 70 = 230
  REQUIRE(pitch.shared(wide, narrow, false) - gates == 300);
  REQUIRE(pitch.shared(narrow, wide, false) - gates == 300);
  REQUIRE(pitch.shared(wide, narrow, false) - gates - f.tech.gate_activ_space == f.tech.activ_drain);
  REQUIRE(f.tech.activ_drain == 230);
}

TEST_CASE("two gates sharing a contact sit exactly one contacted pitch apart", "[place]") {
  Fixture f("wide_buf");
  Placement placement = place_solver(f.cell, f.tech, f.elements);
  for (std::size_t a = 0; a < placement.elements.size(); ++a)
    for (std::size_t b = 0; b < placement.elements.size(); ++b)
      if (placement.elements[a].row == placement.elements[b].row && placement.slot[b] == placement.slot[a] + 1) {
        Pitch pitch{f.tech, f.cell};
        int need = pitch.shared(placement.elements[a], placement.elements[b], true);
        REQUIRE(placement.x[b] - placement.x[a] >= need);
        REQUIRE(placement.x[b] - placement.x[a] < need + f.tech.site);
      }
}

TEST_CASE("solver and enumeration agree on small cells", "[place]") {
  for (const char* name : {"inv", "nand2", "nor2_long"}) {
    Fixture f(name);
    Placement solved = place_solver(f.cell, f.tech, f.elements);
    Placement best = place_enumerate(f.cell, f.tech, f.elements);
    INFO(name << ": " << solved.cost.str() << " against " << best.cost.str());
    REQUIRE(solved.proven);
    REQUIRE(solved.cost == best.cost);
  }
}

TEST_CASE("cost order picks the narrower, then the less dense, in both orders", "[place]") {
  Cost narrow{4, 3, 9}, wide{5, 1, 1}, dense{4, 4, 1};
  REQUIRE(narrow < wide);
  REQUIRE_FALSE(wide < narrow);
  REQUIRE(narrow < dense);
  REQUIRE_FALSE(dense < narrow);
}

TEST_CASE("an unsatisfiable placement names the cell", "[place]") {
  Fixture f("nand2");
  REQUIRE_THROWS_WITH(place_solver(f.cell, f.tech, f.elements, 1), ContainsSubstring("nand2: placement is unsatisfiable"));
}

TEST_CASE("diffusion-break bound of the carry stack", "[place]") {
  Rules rules = kit_rules();
  Tech tech(rules);
  Cell cell = read_cdl(source_path("cells/sap_ptn4/sap_ptn4.cdl"));
  auto elements = fold(cell, tech.max_width_n(), tech.max_width_p());
  REQUIRE(break_lower_bound(elements, Row::N) == 3);
  REQUIRE(break_lower_bound(elements, Row::P) == 0);
}

TEST_CASE("enumeration refuses cells over six elements", "[place]") {
  Rules rules = kit_rules();
  Tech tech(rules);
  Cell cell = read_cdl(source_path("cells/dly_se_x1/dly_se_x1.cdl"));
  auto elements = fold(cell, tech.max_width_n(), tech.max_width_p());
  REQUIRE_THROWS_WITH(place_enumerate(cell, tech, elements), ContainsSubstring("limited to six"));
}

TEST_CASE("the width bound never exceeds a solved width", "[place]") {
  for (const char* name : {"nand2", "aoi21", "aoi22", "nand3_wide", "nor2_long"}) {
    Fixture f(name);
    Placement solved = place_solver(f.cell, f.tech, f.elements);
    INFO(name << ": bound " << width_lower_bound(f.cell, f.tech, f.elements) << ", solved " << solved.cost.str());
    REQUIRE(solved.proven);
    REQUIRE(width_lower_bound(f.cell, f.tech, f.elements) <= solved.cost.width_sites);
    REQUIRE(solved.width_bound == width_lower_bound(f.cell, f.tech, f.elements));
  }
}

TEST_CASE("the carry stack splits into the fewest strips", "[place]") {
  Rules rules = kit_rules();
  Tech tech(rules);
  Cell cell = read_cdl(source_path("cells/sap_ptn4/sap_ptn4.cdl"));
  auto elements = fold(cell, tech.max_width_n(), tech.max_width_p());
  std::vector<int> members;
  for (std::size_t e = 0; e < elements.size(); ++e) members.push_back(static_cast<int>(e));
  auto order = fewest_strips(elements, members);
  REQUIRE(order.size() == elements.size());
  REQUIRE_FALSE(order.front().cut);
  int cuts = 0;
  for (std::size_t i = 1; i < order.size(); ++i) {
    if (order[i].cut) {
      ++cuts;
      continue;
    }
    const Element& a = elements[order[i - 1].element];
    const Element& b = elements[order[i].element];
    REQUIRE((order[i - 1].flip ? a.left : a.right) == (order[i].flip ? b.right : b.left));
  }
  REQUIRE(cuts == break_lower_bound(elements, Row::N));

  // 600 nm ends, 16 contacted pitches of 570 nm and 3 breaks of 1190 nm
  REQUIRE(width_lower_bound(cell, tech, elements) == (600 + 600 + 16 * 570 + 3 * 1190 + 479) / 480);
}

TEST_CASE("the same input gives the same placement", "[place]") {
  Fixture f("aoi22");
  Placement first = place_solver(f.cell, f.tech, f.elements);
  Placement second = place_solver(f.cell, f.tech, f.elements);
  REQUIRE(first.slot == second.slot);
  REQUIRE(first.flip == second.flip);
  REQUIRE(first.resources == second.resources);
}

TEST_CASE("fingers of one device keep their order", "[place]") {
  Fixture f("nand3_wide");
  REQUIRE(f.elements.size() == 12);
  Placement solved = place_solver(f.cell, f.tech, f.elements);
  REQUIRE(solved.proven);
  for (std::size_t a = 0; a < f.elements.size(); ++a)
    for (std::size_t b = 0; b < f.elements.size(); ++b)
      if (f.elements[a].device == f.elements[b].device && f.elements[a].finger < f.elements[b].finger)
        REQUIRE(solved.slot[a] < solved.slot[b]);
}

TEST_CASE("a resource count too small leaves the placement undecided", "[place]") {
  Fixture f("aoi22");
  REQUIRE_THROWS_WITH(place_solver(f.cell, f.tech, f.elements, 0, 1), ContainsSubstring("aoi22: placement undecided"));
  Placement solved = place_solver(f.cell, f.tech, f.elements);
  REQUIRE(solved.proven);
  REQUIRE(solved.resources < kPlacementResources);
  // z3 checks its count in steps, so half the count is the nearest sure miss
  Placement short_of = place_solver(f.cell, f.tech, f.elements, 0, solved.resources / 2);
  REQUIRE_FALSE(short_of.proven);
}

TEST_CASE("refused placements give way to the next best, up to the limit", "[place]") {
  Fixture f("aoi22");
  Placement best = place_solver(f.cell, f.tech, f.elements);

  // the last refusal that is still answered, and one past it
  int calls = 0;
  auto refuse_until = [&](int last) {
    calls = 0;
    return [&calls, last](const Placement&) { return ++calls > last; };
  };
  Placement taken = place_solver(f.cell, f.tech, f.elements, 0, kPlacementResources, refuse_until(kAlternatives));
  REQUIRE(taken.refused == kAlternatives);
  REQUIRE(taken.optimum == best.cost);
  REQUIRE_FALSE(taken.cost < best.cost);
  REQUIRE((taken.slot != best.slot || taken.flip != best.flip));
  REQUIRE_THROWS_WITH(place_solver(f.cell, f.tech, f.elements, 0, kPlacementResources, refuse_until(kAlternatives + 1)),
                      ContainsSubstring("no placement of the first"));
}

TEST_CASE("a carry stack placement at the width bound with density 6 is legal", "[place]") {
  Rules rules = kit_rules();
  Tech tech(rules);
  Cell cell = read_cdl(source_path("cells/sap_ptn4/sap_ptn4.cdl"));
  auto elements = fold(cell, tech.max_width_n(), tech.max_width_p());
  Placement pl = read_placement(source_path("tests/cases/sap_ptn4_density6.placement"), cell, tech, elements);
  REQUIRE(pl.cost.width_sites == width_lower_bound(cell, tech, pl.elements));
  REQUIRE(pl.cost.density == 6);
  REQUIRE(pl.cost.span == 83);
}

TEST_CASE("a saved placement that is missing, garbled or illegal is refused", "[place]") {
  Fixture f("nand2");
  REQUIRE_THROWS_WITH(read_placement(source_path("tests/cases/no_such.placement"), f.cell, f.tech, f.elements),
                      ContainsSubstring("cannot read"));
  REQUIRE_THROWS_WITH(read_placement(source_path("tests/cases/nand2_garbled.placement"), f.cell, f.tech, f.elements),
                      ContainsSubstring("garbled line"));
  REQUIRE_THROWS_WITH(read_placement(source_path("tests/cases/nand2_illegal.placement"), f.cell, f.tech, f.elements),
                      ContainsSubstring("illegal placement"));
}

TEST_CASE("a roomy shared contact leaves M1.b between its strap and a gate's via pad", "[place]") {
  Fixture f("nand2");
  Placement compact = read_placement(source_path("tests/cases/nand2_compact.placement"), f.cell, f.tech, f.elements);
  Placement roomy = read_placement(source_path("tests/cases/nand2_roomy.placement"), f.cell, f.tech, f.elements);
  REQUIRE_FALSE(compact.roomy);
  REQUIRE(roomy.roomy);
  // The strap is a Metal1 wire on the contact; the gate's pad is as wide as
  // the poly pad. At the roomy pitch the gap is M1.b exactly; the compact
  // pitch leaves less.
  auto gap = [&](const Placement& pl) {
    Skeleton sk = build_skeleton(f.cell, f.tech, pl);
    long contact = -1;
    for (const auto& t : sk.terminals)
      if (t.net == "Y" && t.row == Row::P && t.x > pl.x[0] && t.x < pl.x[1]) contact = t.x;
    REQUIRE(contact > 0);
    long gate = std::min(contact - pl.x[0], pl.x[1] - contact);
    return gate - f.tech.gate_pad() / 2 - f.tech.m1_width / 2;
  };
  REQUIRE(roomy.x[1] - roomy.x[0] == 2 * (f.tech.gate_pad() / 2 + f.tech.m1_space + f.tech.m1_width / 2));
  REQUIRE(gap(roomy) == f.tech.m1_space);
  REQUIRE(gap(compact) < f.tech.m1_space);
  REQUIRE(roomy.width_bound >= compact.width_bound);
}

TEST_CASE("a floorplan with an unknown pitch, an element twice or a garbled centre is refused", "[place]") {
  Fixture f("nand2");
  REQUIRE_THROWS_WITH(
      read_placement(source_path("tests/cases/nand2_pitch_garbled.placement"), f.cell, f.tech, f.elements),
      ContainsSubstring("garbled line 'pitch wide'"));
  REQUIRE_THROWS_WITH(read_placement(source_path("tests/cases/nand2_twice.placement"), f.cell, f.tech, f.elements),
                      ContainsSubstring("element MN1.0 placed twice"));
  REQUIRE_THROWS_WITH(read_placement(source_path("tests/cases/nand2_x_garbled.placement"), f.cell, f.tech, f.elements),
                      ContainsSubstring("garbled line 'MP1.0 0 0 12abc'"));
}

// The bounds as they stand: one that drops fails as well as one that rises.
TEST_CASE("width bounds of nand2, dly_se_x1 and sap_ptn4 are 4, 13 and 29 sites", "[place]") {
  Rules rules = kit_rules();
  Tech tech(rules);
  for (auto [path, sites] : std::vector<std::pair<std::string, int>>{{"tests/cases/nand2.cdl", 4},
                                                                    {"cells/dly_se_x1/dly_se_x1.cdl", 13},
                                                                    {"cells/sap_ptn4/sap_ptn4.cdl", 29}}) {
    Cell cell = read_cdl(source_path(path));
    INFO(path);
    REQUIRE(width_lower_bound(cell, tech, fold(cell, tech.max_width_n(), tech.max_width_p())) == sites);
  }
}
