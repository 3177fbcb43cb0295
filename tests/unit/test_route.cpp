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

// Half of M1.b is 90 nm: a stub that ends there keeps it, 5 nm closer does not.
TEST_CASE("an output stub may end half of M1.b from either cell side, and no closer", "[route]") {
  Rules rules = kit_rules();
  Tech tech(rules);
  REQUIRE(side_margin(tech, tech.m1_space) == 90);

  // Via1 at 1000 nm, columns at 1440 and 1920 nm, landings 145 nm past each end
  auto [x0, x1] = pin_stub(tech, 1000, {1440, 1920}, 1);
  REQUIRE(x0 == 855);
  REQUIRE(x1 == 2065);
  REQUIRE(within_sides(tech, x1 + 90, x0, x1, tech.m1_space));
  REQUIRE_FALSE(within_sides(tech, x1 + 85, x0, x1, tech.m1_space));

  auto [left0, left1] = pin_stub(tech, 1300, {235, 715}, -1);
  REQUIRE(left0 == 90);
  REQUIRE(left1 == 1445);
  REQUIRE(within_sides(tech, 4800, left0, left1, tech.m1_space));
  REQUIRE_FALSE(within_sides(tech, 4800, left0 - 5, left1, tech.m1_space));
}

// A tab covers one access column for an input and two for an output, each
// with a Via1 landing, and reaches its own contact's column.
TEST_CASE("a pin tab offers one access column for an input, two for an output", "[route]") {
  Rules rules = kit_rules();
  Tech tech(rules);
  Cell cell = read_cdl(source_path("cells/sap_bsa_x1/sap_bsa_x1.cdl"));
  Placement placement = read_placement(source_path("cells/sap_bsa_x1/sap_bsa_x1.placement"), cell, tech,
                                       fold(cell, tech.max_width_n(), tech.max_width_p()));
  Skeleton sk = build_skeleton(cell, tech, placement);
  const long landing_end = tech.via1 / 2 + tech.via1_m1_end;
  for (const auto& port : cell.ports) {
    if (cell.is_supply(port.name)) continue;
    NetRoute net;
    net.net = port.name;
    net.pin = true;
    net.output = port.direction != PinDirection::Input;
    for (std::size_t k = 0; k < sk.terminals.size(); ++k)
      if (sk.terminals[k].net == port.name) net.terminals.push_back(static_cast<int>(k));
    std::vector<PinTab> tabs = pin_tabs(tech, sk, net, {840, 1260, 2100, 2520, 2940});
    INFO(port.name);
    REQUIRE_FALSE(tabs.empty());
    for (const auto& tab : tabs) {
      REQUIRE(tab.columns.size() == (net.output ? 2u : 1u));
      if (net.output) REQUIRE(tab.columns[1] - tab.columns[0] == 480);
      for (long column : tab.columns) {
        REQUIRE(column % 480 == 0);
        REQUIRE(tab.x0 <= column - landing_end);
        REQUIRE(tab.x1 >= column + landing_end);
      }
      long contact = sk.terminals[tab.terminal].x;
      REQUIRE(tab.x0 <= contact - landing_end);
      REQUIRE(tab.x1 >= contact + landing_end);
      REQUIRE((tab.x1 - tab.x0) * 2 * (tech.via1 / 2 + tech.via1_m1) >= tech.m1_area);
      REQUIRE(within_sides(tech, sk.width, tab.x0, tab.x1, tech.m1_space));
    }
  }
}
