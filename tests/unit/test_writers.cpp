// ----------------------------------------------------------------------------
// test_writers.cpp: GDS and LEF writers
// ----------------------------------------------------------------------------
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <set>

#include "common.h"
#include "draw/draw.h"

using namespace apsis;
using Catch::Matchers::ContainsSubstring;

static std::string hex(const std::string& bytes) {
  std::string out;
  char buffer[3];
  for (unsigned char c : bytes) std::snprintf(buffer, sizeof buffer, "%02X", c), out += buffer;
  return out;
}

// Expected bytes: the double truncated to a 56-bit mantissa, computed apart.
TEST_CASE("GDS reals in excess-64 form", "[gds]") {
  REQUIRE(hex(gds_real8(1e-3)) == "3E4189374BC6A7F0");
  REQUIRE(hex(gds_real8(1e-9)) == "3944B82FA09B5A54");
  REQUIRE(hex(gds_real8(0.2)) == "4033333333333334");
  REQUIRE(hex(gds_real8(1.0)) == "4110000000000000");
  REQUIRE(hex(gds_real8(0.0)) == "0000000000000000");
}

TEST_CASE("GDS read back by KLayout holds every shape", "[gds]") {
  Built built("cells/sap_drv_x1/sap_drv_x1.cdl");
  const Cell& cell = built.cell;
  const Drawing& drawing = built.drawing;

  auto folder = scratch("gds_test");
  std::filesystem::create_directories(folder);
  std::string gds = (folder / "drv.gds").string();
  std::string listing = (folder / "drv.txt").string();
  write_gds(gds, cell.name, {drawing.structure});

  const char* python = std::getenv("KLAYOUT_PY");
  REQUIRE(python != nullptr);
  std::string command = std::string(python) + " " + source_path("tests/unit/gds_shapes.py") + " " + gds + " " +
                        cell.name + " > " + listing;
  REQUIRE(std::system(command.c_str()) == 0);

  std::multiset<std::string> expected, found;
  for (const auto& r : drawing.structure.rects) {
    char line[128];
    std::snprintf(line, sizeof line, "box %d/%d %ld %ld %ld %ld", r.layer.number, r.layer.datatype, r.x0, r.y0, r.x1, r.y1);
    expected.insert(line);
  }
  for (const auto& l : drawing.structure.labels) {
    char line[128];
    std::snprintf(line, sizeof line, "text %d/%d %ld %ld %s", l.layer.number, l.layer.datatype, l.x, l.y, l.text.c_str());
    expected.insert(line);
  }
  std::istringstream lines(read_text(listing));
  std::string line;
  while (std::getline(lines, line))
    if (!line.empty()) found.insert(line);
  REQUIRE(found.size() == expected.size());
  REQUIRE(found == expected);
}

TEST_CASE("LEF abstract of a cell", "[lef]") {
  Cell cell = parse_cdl(".SUBCKT c A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n"
                        "MN1 Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u\n.ENDS\n", "c");
  Abstract abstract{"c", 960, 3780, {}, {}};
  for (const char* pin : {"A", "Y", "VDD", "VSS"}) abstract.pins.push_back({layers::metal1, 100, 100, 300, 260, pin});
  abstract.obstruct.push_back({layers::metal2, 0, 500, 200, 900, "N1"});
  std::string text = lef_text(cell, abstract);
  REQUIRE_THAT(text, ContainsSubstring("SIZE 0.960 BY 3.780 ;"));
  REQUIRE_THAT(text, ContainsSubstring("SITE CoreSite ;"));
  REQUIRE_THAT(text, ContainsSubstring("DIRECTION OUTPUT ;"));
  REQUIRE_THAT(text, ContainsSubstring("USE GROUND ;"));
  REQUIRE_THAT(text, ContainsSubstring("LAYER Metal2 ;"));
  abstract.pins.pop_back();
  REQUIRE_THROWS_WITH(lef_text(cell, abstract), ContainsSubstring("pin VSS has no shape"));
}
