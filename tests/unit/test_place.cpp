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
