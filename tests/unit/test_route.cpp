// ----------------------------------------------------------------------------
// test_route.cpp: track assignment and drawing
// ----------------------------------------------------------------------------
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <filesystem>
#include <fstream>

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

// ---- saved routings ---------------------------------------------------------
namespace {

std::string saved_file(const std::string& name, const std::string& text) {
  auto path = scratch("routing_" + name + ".txt");
  std::ofstream(path) << text;
  return path.string();
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
  auto at = text.find(from);
  REQUIRE(at != std::string::npos);
  return text.replace(at, from.size(), to);
}

}  // namespace

TEST_CASE("a saved routing reads back whole and draws the same layout", "[route]") {
  Built built("tests/cases/boost_island.cdl");
  const Routing& routing = built.routing;
  REQUIRE(routing.metal2_shapes > 0);
  std::string path = saved_file("whole", "");
  write_routing(path, built.skeleton, routing, {"solver", 2});
  RoutedPlacement from;
  Routing back = read_routing(path, built.skeleton, &from);
  REQUIRE(from.source == "solver");
  REQUIRE(from.refused == 2);

  REQUIRE(back.tracks.size() == routing.tracks.size());
  for (std::size_t t = 0; t < routing.tracks.size(); ++t) {
    REQUIRE(back.tracks[t].layer == routing.tracks[t].layer);
    REQUIRE(back.tracks[t].y == routing.tracks[t].y);
  }
  REQUIRE(back.nets.size() == routing.nets.size());
  for (std::size_t n = 0; n < routing.nets.size(); ++n) {
    const NetRoute& a = routing.nets[n];
    const NetRoute& b = back.nets[n];
    INFO(a.net);
    REQUIRE(b.net == a.net);
    REQUIRE(std::vector<bool>{b.supply, b.pin, b.output, b.tab} == std::vector<bool>{a.supply, a.pin, a.output, a.tab});
    REQUIRE(b.terminals == a.terminals);
    REQUIRE(b.track == a.track);
    REQUIRE(b.crossings == a.crossings);
    REQUIRE(std::vector<long>{b.pin_y, b.lo, b.hi} == std::vector<long>{a.pin_y, a.lo, a.hi});
  }
  REQUIRE(back.upper == routing.upper);
  REQUIRE(back.metal2_shapes == routing.metal2_shapes);
  REQUIRE(back.via_cuts == routing.via_cuts);
  REQUIRE(back.proven == routing.proven);
  REQUIRE(back.resources == routing.resources);

  auto same = [](const std::vector<Rect>& a, const std::vector<Rect>& b) {
    if (a.size() != b.size()) return false;
    for (std::size_t i = 0; i < a.size(); ++i)
      if (!(a[i].layer == b[i].layer) || a[i].x0 != b[i].x0 || a[i].y0 != b[i].y0 || a[i].x1 != b[i].x1 ||
          a[i].y1 != b[i].y1 || a[i].net != b[i].net)
        return false;
    return true;
  };
  REQUIRE(same(back.shapes, routing.shapes));
  REQUIRE(same(back.pins, routing.pins));
  Drawing again = draw(built.cell, built.tech, built.skeleton, back);
  REQUIRE(same(again.structure.rects, built.drawing.structure.rects));
  REQUIRE(same(again.abstract.pins, built.drawing.abstract.pins));
  REQUIRE(same(again.abstract.obstruct, built.drawing.abstract.obstruct));
  REQUIRE(again.structure.labels.size() == built.drawing.structure.labels.size());
  for (std::size_t i = 0; i < again.structure.labels.size(); ++i) {
    REQUIRE(again.structure.labels[i].text == built.drawing.structure.labels[i].text);
    REQUIRE(again.structure.labels[i].x == built.drawing.structure.labels[i].x);
    REQUIRE(again.structure.labels[i].y == built.drawing.structure.labels[i].y);
  }
}

TEST_CASE("a saved routing that is missing, garbled, cut short or doubled is refused", "[route]") {
  Built built("tests/cases/nand2.cdl");
  std::string path = saved_file("good", "");
  write_routing(path, built.skeleton, built.routing, {"solver", 0});
  const std::string text = read_text(path);
  auto refused = [&](const std::string& name, const std::string& body) {
    return read_routing(saved_file(name, body), built.skeleton);
  };
  REQUIRE_THROWS_WITH(read_routing(saved_file("good", "") + ".absent", built.skeleton), ContainsSubstring("cannot read"));
  REQUIRE_NOTHROW(refused("good", text));

  std::string shape = text.substr(text.find("\nshape ") + 1);
  shape = shape.substr(0, shape.find('\n'));
  std::string last = shape.substr(shape.rfind(' ') + 1);
  std::string net = text.substr(text.find("\nnet ") + 1);
  net = net.substr(0, net.find('\n'));
  std::string cut = net.substr(0, net.rfind(' '));
  REQUIRE_THROWS_WITH(refused("number", replaced(text, shape, replaced(shape, " " + last, "abc " + last))),
                      ContainsSubstring("garbled line"));
  REQUIRE_THROWS_WITH(refused("keyword", text + "via 0 0\n"), ContainsSubstring("garbled line 'via 0 0'"));
  std::size_t first_flag = std::string("net ").size() + built.routing.nets[0].net.size() + 1;
  std::string flag = net.substr(0, first_flag) + "2" + net.substr(first_flag + 1);
  REQUIRE_THROWS_WITH(refused("flag", replaced(text, net, flag)), ContainsSubstring("garbled line"));
  REQUIRE_THROWS_WITH(refused("short", replaced(text, net, cut)), ContainsSubstring("garbled line"));
  REQUIRE_THROWS_WITH(refused("list", replaced(text, net, cut + " 1,,2")), ContainsSubstring("garbled line"));
  std::string result = text.substr(text.find("\nresult ") + 1);
  REQUIRE_THROWS_WITH(refused("result", replaced(text, result, "")), ContainsSubstring("no 'result' line"));
  std::string upper = text.substr(text.find("\nupper ") + 1);
  upper = upper.substr(0, upper.find('\n') + 1);
  REQUIRE_THROWS_WITH(refused("twice", text + upper), ContainsSubstring("'upper' twice"));
  REQUIRE_THROWS_WITH(refused("upper", replaced(text, upper, upper.substr(0, upper.size() - 2) + "\n")),
                      ContainsSubstring("'upper' holds"));
}

// Every figure of the skeleton is compared exactly, so one nanometre off is
// another skeleton.
TEST_CASE("a saved routing is refused for another skeleton", "[route]") {
  Built built("tests/cases/nand2.cdl");
  std::string path = saved_file("skeleton", "");
  write_routing(path, built.skeleton, built.routing, {"solver", 0});
  Skeleton other = built.skeleton;
  other.terminals[0].x += 1;
  REQUIRE_THROWS_WITH(read_routing(path, other), ContainsSubstring("terminal 0 is not the skeleton's"));
  other = built.skeleton;
  other.terminals.back().y -= 1;
  REQUIRE_THROWS_WITH(read_routing(path, other), ContainsSubstring("is not the skeleton's"));
  other = built.skeleton;
  other.terminals.pop_back();
  REQUIRE_THROWS_WITH(read_routing(path, other), ContainsSubstring("more terminals than the skeleton's"));
  other = built.skeleton;
  other.terminals.push_back(other.terminals.back());
  REQUIRE_THROWS_WITH(read_routing(path, other), ContainsSubstring("terminals, the skeleton has"));
  other = built.skeleton;
  other.width += built.tech.site;
  REQUIRE_THROWS_WITH(read_routing(path, other), ContainsSubstring("nm wide"));
  other = built.skeleton;
  other.cell = "nor2";
  REQUIRE_THROWS_WITH(read_routing(path, other), ContainsSubstring("a routing of nand2, not of nor2"));
}
