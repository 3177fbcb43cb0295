// ----------------------------------------------------------------------------
// test_channel.cpp: track model on the carry stack and sense latch
// ----------------------------------------------------------------------------
#include <catch2/catch_test_macros.hpp>

#include <cstdio>
#include <regex>

#include "common.h"

using namespace apsis;

namespace {

// Either a routing, or an error that names at least one net of the cell.
struct Outcome {
  bool routed = false;
  std::string message;
};

Outcome route_cell(const Cell& cell) {
  Rules rules = kit_rules();
  Tech tech(rules);
  Placement placement = place_solver(cell, tech, fold(cell, tech.max_width_n(), tech.max_width_p()));
  Skeleton skeleton = build_skeleton(cell, tech, placement);
  Outcome outcome;
  try {
    Routing routing = route(cell, tech, skeleton);
    draw(cell, tech, skeleton, routing);
    outcome.routed = true;
    outcome.message = std::to_string(placement.width / tech.site) + " sites, " +
                      std::to_string(routing.metal2_shapes) + " Metal2 shapes";
  } catch (const Error& error) {
    outcome.message = error.what();
  }
  return outcome;
}

void require_named_nets(const Cell& cell, const Outcome& outcome) {
  if (outcome.routed) return;
  const std::string marker = "conflicting nets: ";
  auto at = outcome.message.find(marker);
  INFO(outcome.message);
  REQUIRE(at != std::string::npos);
  std::istringstream words(outcome.message.substr(at + marker.size()));
  std::string net;
  int named = 0;
  while (words >> net) {
    bool known = cell.port(net) != nullptr;
    for (const auto& device : cell.devices)
      for (const auto& pin : {device.drain, device.gate, device.source}) known = known || pin == net;
    REQUIRE(known);
    ++named;
  }
  REQUIRE(named > 0);
}

// The stack's pass devices at one size, the leaf resets kept at minimum.
Cell sized_stack(const std::string& width, const std::string& length) {
  std::string text = read_text(source_path("cells/sap_ptn4/sap_ptn4.cdl"));
  std::regex pass(R"((MN(?:P|PB|G|GB)[0-3]|MNCIB?)( .*) w=0\.15u l=0\.13u)");
  text = std::regex_replace(text, pass, "$1$2 w=" + width + " l=" + length);
  return parse_cdl(text, "sap_ptn4 at " + width + "/" + length);
}

}  // namespace

TEST_CASE("the carry stack routes at the paper sizing", "[channel]") {
  Cell cell = sized_stack("0.15u", "0.13u");
  Outcome outcome = route_cell(cell);
  std::printf("sap_ptn4 at 0.15/0.13 um: %s\n", outcome.message.c_str());
  REQUIRE(outcome.routed);
}

TEST_CASE("the carry stack at the widest pass devices routes or names its nets", "[channel]") {
  Cell cell = sized_stack("0.6u", "0.13u");
  Outcome outcome = route_cell(cell);
  std::printf("sap_ptn4 at 0.6/0.13 um: %s %s\n", outcome.routed ? "routed," : "not routed:", outcome.message.c_str());
  require_named_nets(cell, outcome);
}

// The sense amplifier from its floorplan: some pins hang on tabs, and each
// tab meets M1.d on its own.
TEST_CASE("the sense amplifier routes from its floorplan", "[channel]") {
  Rules rules = kit_rules();
  Tech tech(rules);
  Cell cell = read_cdl(source_path("cells/sap_bsa_x1/sap_bsa_x1.cdl"));
  Placement placement = read_placement(source_path("cells/sap_bsa_x1/sap_bsa_x1.placement"), cell, tech,
                                       fold(cell, tech.max_width_n(), tech.max_width_p()));
  REQUIRE(placement.roomy);
  Skeleton skeleton = build_skeleton(cell, tech, placement);
  Routing routing = route(cell, tech, skeleton);
  Drawing drawing = draw(cell, tech, skeleton, routing);
  int tabs = 0;
  for (const auto& net : routing.nets) {
    if (!net.pin) continue;
    tabs += net.tab;
    REQUIRE(net.crossings.size() == (net.output ? 2u : 1u));
  }
  std::printf("sap_bsa_x1 from its floorplan: %ld sites, %d pins on tabs\n", skeleton.width / tech.site, tabs);
  REQUIRE(tabs > 0);
  for (const auto& net : routing.nets)
    if (net.tab)
      for (const auto& pin : routing.pins)
        if (pin.net == net.net) {
          INFO(pin.net);
          REQUIRE((pin.x1 - pin.x0) * (pin.y1 - pin.y0) >= tech.m1_area);
        }
}
