// ----------------------------------------------------------------------------
// test_cdl.cpp: CDL reader and folding
// ----------------------------------------------------------------------------
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "common.h"
#include "netlist/cdl.h"

using namespace apsis;
using Catch::Matchers::ContainsSubstring;

static const char* inverter =
    ".SUBCKT inv A Y VDD VSS\n"
    "*.PININFO A:I Y:O VDD:B VSS:B\n"
    "MP1 Y A VDD VDD sg13_lv_pmos w=0.30u l=0.13u\n"
    "MN1 Y A VSS VSS sg13_lv_nmos w=150n l=0.13u\n"
    ".ENDS\n";

TEST_CASE("CDL reader takes a plain cell", "[cdl]") {
  Cell cell = parse_cdl(inverter, "inv");
  REQUIRE(cell.name == "inv");
  REQUIRE(cell.ports.size() == 4);
  REQUIRE(cell.port("Y")->direction == PinDirection::Output);
  REQUIRE(cell.devices.size() == 2);
  REQUIRE(cell.devices[1].width == 150);
  REQUIRE(cell.devices[0].row == Row::P);
}

TEST_CASE("CDL reader fails on a missing file", "[cdl]") {
  REQUIRE_THROWS_WITH(read_cdl(source_path("tests/cases/no_such_cell.cdl")), ContainsSubstring("cannot read"));
}

TEST_CASE("CDL reader fails on an unknown device", "[cdl]") {
  std::string text = inverter;
  text.replace(text.find("sg13_lv_nmos"), 12, "nokit_nmos");
  REQUIRE_THROWS_WITH(parse_cdl(text, "inv"), ContainsSubstring("unknown device 'nokit_nmos'"));
}

TEST_CASE("CDL reader fails on a garbled line", "[cdl]") {
  std::string text = inverter;
  text.replace(text.find("MN1 Y A VSS VSS"), 15, "MN1 Y A");
  REQUIRE_THROWS_WITH(parse_cdl(text, "inv"), ContainsSubstring("garbled device line"));
  REQUIRE_THROWS_WITH(parse_cdl(".SUBCKT inv A\nMN1 A A A A sg13_lv_nmos w=abc l=0.13u\n.ENDS\n", "x"),
                      ContainsSubstring("not a length"));
  REQUIRE_THROWS_WITH(parse_cdl(".SUBCKT inv A VDD VSS\n*.PININFO A:I VDD:B VSS:B\n", "x"),
                      ContainsSubstring("without .ENDS"));
}

TEST_CASE("CDL reader fails on a port missing from PININFO", "[cdl]") {
  std::string text = inverter;
  text.replace(text.find(" Y:O"), 4, "");
  REQUIRE_THROWS_WITH(parse_cdl(text, "inv"), ContainsSubstring("port Y missing"));
}

TEST_CASE("folding at the limit and one step past it", "[cdl]") {
  Tech tech(kit_rules());
  REQUIRE(tech.max_width_n() == 750);
  REQUIRE(tech.max_width_p() == 1120);
  std::string text = inverter;
  text.replace(text.find("w=150n"), 6, "w=0.75u");
  REQUIRE(fold(parse_cdl(text, "inv"), tech.max_width_n(), tech.max_width_p()).size() == 2);
  text.replace(text.find("w=0.75u"), 7, "w=0.76u");
  auto elements = fold(parse_cdl(text, "inv"), tech.max_width_n(), tech.max_width_p());
  REQUIRE(elements.size() == 3);
  REQUIRE(elements[1].width == 380);
  REQUIRE(elements[1].left == "VSS");
  REQUIRE(elements[2].left == "Y");

  std::string wide = inverter;
  wide.replace(wide.find("w=0.30u"), 7, "w=1.12u");
  REQUIRE(fold(parse_cdl(wide, "inv"), tech.max_width_n(), tech.max_width_p()).size() == 2);
  wide.replace(wide.find("w=1.12u"), 7, "w=1.13u");
  REQUIRE(fold(parse_cdl(wide, "inv"), tech.max_width_n(), tech.max_width_p()).size() == 3);
}
