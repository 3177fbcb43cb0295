// ----------------------------------------------------------------------------
// test_route.cpp: track assignment and drawing
// ----------------------------------------------------------------------------
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "common.h"
#include "draw/draw.h"

using namespace apsis;
using Catch::Matchers::ContainsSubstring;

TEST_CASE("the stack driver routes on Metal1 alone", "[route]") {
  Built built("cells/sap_drv_x1/sap_drv_x1.cdl");
  const Routing& routing = built.routing;
  const Drawing& drawing = built.drawing;
  REQUIRE(routing.metal2_shapes == 0);
  for (const char* pin : {"GO", "ROOT", "PRE"}) {
    int shapes = 0;
    for (const auto& r : drawing.abstract.pins) shapes += r.net == pin;
    REQUIRE(shapes >= 1);
  }
  // outputs offer two access points, inputs one
  for (const auto& net : routing.nets)
    if (net.pin) REQUIRE(net.crossings.size() == (net.output ? 2u : 1u));
}

TEST_CASE("inner wires keep half a spacing from both cell sides", "[route]") {
  for (const char* cdl : {"cells/sap_drv_x1/sap_drv_x1.cdl", "tests/cases/aoi21.cdl"}) {
    Built built(cdl);
    for (const auto& r : built.routing.shapes) {
      long margin = r.layer == layers::metal2 ? 105 : 90;
      INFO(cdl << " " << r.net << " " << r.x0 << " " << r.x1);
      REQUIRE(r.x0 >= margin);
      REQUIRE(r.x1 <= built.skeleton.width - margin);
    }
  }
}

TEST_CASE("an unroutable cell names its conflicting nets", "[route]") {
  std::string text = read_text(source_path("tech/sg13g2.rules"));
  auto at = text.find("m1_space ");
  text.replace(at, text.find('\n', at) - at, "m1_space 900 M1.b 5.16");
  at = text.find("m2_space ");
  text.replace(at, text.find('\n', at) - at, "m2_space 900 M2.b 5.17");
  Rules rules = Rules::parse(text, "rules");
  Tech tech(rules);
  Cell cell = read_cdl(source_path("tests/cases/nand2.cdl"));
  Placement placement = place_solver(cell, tech, fold(cell, tech.max_width_n(), tech.max_width_p()));
  Skeleton skeleton = build_skeleton(cell, tech, placement);
  REQUIRE_THROWS_WITH(route(cell, tech, skeleton),
                      ContainsSubstring("nand2: routing is unsatisfiable; conflicting nets:"));
}

TEST_CASE("island area picks the smaller of two islands in both orders", "[route]") {
  Rect big{layers::metal1, 0, 0, 1000, 160, "A"};
  Rect small{layers::metal1, 2000, 0, 2300, 160, "B"};
  REQUIRE(smallest_island({big, small}, layers::metal1) == 300 * 160);
  REQUIRE(smallest_island({small, big}, layers::metal1) == 300 * 160);
  Rect touching{layers::metal1, 1000, 0, 1100, 160, "A"};
  REQUIRE(smallest_island({big, touching}, layers::metal1) == 1100 * 160);
}

TEST_CASE("a cell without PMOS keeps its VDD rail and routes", "[route]") {
  Rules rules = kit_rules();
  Tech tech(rules);
  Cell cell = parse_cdl(".SUBCKT pass A B G Y VDD VSS\n*.PININFO A:I B:I G:I Y:O VDD:B VSS:B\n"
                        "MN1 Y G A VSS sg13_lv_nmos w=0.30u l=0.13u\n"
                        "MN2 Y G B VSS sg13_lv_nmos w=0.30u l=0.13u\n.ENDS\n",
                        "pass");
  Placement placement = place_solver(cell, tech, fold(cell, tech.max_width_n(), tech.max_width_p()));
  Skeleton skeleton = build_skeleton(cell, tech, placement);
  REQUIRE_NOTHROW(route(cell, tech, skeleton));
  std::string text = ".SUBCKT lost A G Y Z VDD VSS\n*.PININFO A:I G:I Y:O Z:O VDD:B VSS:B\n"
                     "MN1 Y G A VSS sg13_lv_nmos w=0.30u l=0.13u\n.ENDS\n";
  Cell lost = parse_cdl(text, "lost");
  Placement other = place_solver(lost, tech, fold(lost, tech.max_width_n(), tech.max_width_p()));
  REQUIRE_THROWS_WITH(route(lost, tech, build_skeleton(lost, tech, other)), ContainsSubstring("port Z reaches no device"));
}
