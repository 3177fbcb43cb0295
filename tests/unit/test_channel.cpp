// ----------------------------------------------------------------------------
// test_channel.cpp: track model on the carry stack and sense latch
// ----------------------------------------------------------------------------
#include <catch2/catch_test_macros.hpp>

#include <cstdio>
#include <filesystem>
#include <functional>
#include <regex>

#include "common.h"

using namespace apsis;

namespace {

// Either a routing, or an error that names at least one net of the cell.
struct Outcome {
  bool routed = false;
  std::string message;
};

Outcome drawn(const Cell& cell, const Tech& tech, const Placement& placement, const Skeleton& skeleton,
               const std::function<Routing()>& routed) {
  Outcome outcome;
  try {
    Routing routing = routed();
    draw(cell, tech, skeleton, routing);
    outcome.routed = true;
    outcome.message = std::to_string(placement.width / tech.site) + " sites, " +
                      std::to_string(routing.metal2_shapes) + " Metal2 shapes";
  } catch (const Error& error) {
    outcome.message = error.what();
  }
  return outcome;
}

Outcome route_cell(const Cell& cell, const Tech& tech, const Placement& placement) {
  Skeleton skeleton = build_skeleton(cell, tech, placement);
  return drawn(cell, tech, placement, skeleton, [&]() { return route(cell, tech, skeleton); });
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
std::string sized_text(const std::string& width, const std::string& length) {
  std::string text = read_text(source_path("cells/sap_ptn4/sap_ptn4.cdl"));
  std::regex pass(R"((MN(?:P|PB|G|GB)[0-3]|MNCIB?)( .*) w=0\.15u l=0\.13u)");
  return std::regex_replace(text, pass, "$1$2 w=" + width + " l=" + length);
}

Cell sized_stack(const std::string& width, const std::string& length) {
  return parse_cdl(sized_text(width, length), "sap_ptn4 at " + width + "/" + length);
}

// A cell of cells/ as make cells left it in build/: its placement, and its
// routing on that placement's skeleton.
struct Saved {
  Placement placement;
  Skeleton skeleton;
  Routing routing;
  RoutedPlacement from;
};

Saved saved_layout(const Cell& cell, const Tech& tech, const std::string& placement) {
  INFO("make cells saves the layouts of cells/ in build/");
  Saved saved;
  saved.placement = read_placement(placement, cell, tech, fold(cell, tech.max_width_n(), tech.max_width_p()));
  saved.skeleton = build_skeleton(cell, tech, saved.placement);
  saved.routing = read_routing(source_path("build/" + cell.name + "/routing.txt"), saved.skeleton, &saved.from);
  return saved;
}

// Drawn again, the saved routing gives exactly the GDS that make cells wrote.
void require_gds_of_make_cells(const Cell& cell, const Tech& tech, const Saved& saved) {
  std::string built = source_path("build/gds/" + cell.name + ".gds");
  INFO(built);
  REQUIRE(std::filesystem::exists(built));
  auto again = scratch("channel_" + cell.name + ".gds");
  write_gds(again.string(), cell.name, {draw(cell, tech, saved.skeleton, saved.routing).structure});
  bool same = read_text(again.string()) == read_text(built);
  REQUIRE(same);
}

}  // namespace

// The paper sizing is cells/sap_ptn4 as it stands, which make cells places
// and routes before make unit, so the case takes that placement and routing
// instead of solving both again.
TEST_CASE("the carry stack routes at the paper sizing", "[channel]") {
  bool unchanged = sized_text("0.15u", "0.13u") == read_text(source_path("cells/sap_ptn4/sap_ptn4.cdl"));
  REQUIRE(unchanged);
  Rules rules = kit_rules();
  Tech tech(rules);
  Cell cell = sized_stack("0.15u", "0.13u");
  Saved saved = saved_layout(cell, tech, source_path("build/sap_ptn4/placement.txt"));
  // the solver's first placement, as place_solver gives it without a router
  REQUIRE(saved.from.source == "solver");
  REQUIRE(saved.from.refused == 0);
  Outcome outcome = drawn(cell, tech, saved.placement, saved.skeleton, [&]() { return saved.routing; });
  std::printf("sap_ptn4 at 0.15/0.13 um: %s\n", outcome.message.c_str());
  REQUIRE(outcome.routed);
  require_gds_of_make_cells(cell, tech, saved);
}

// The solver's placement of the widest stack is saved in tests/cases, with
// the commands that wrote it.
TEST_CASE("the carry stack at the widest pass devices routes or names its nets", "[channel]") {
  Rules rules = kit_rules();
  Tech tech(rules);
  Cell cell = sized_stack("0.6u", "0.13u");
  Placement placement = read_placement(source_path("tests/cases/sap_ptn4_widest.placement"), cell, tech,
                                       fold(cell, tech.max_width_n(), tech.max_width_p()));
  Outcome outcome = route_cell(cell, tech, placement);
  std::printf("sap_ptn4 at 0.6/0.13 um: %s %s\n", outcome.routed ? "routed," : "not routed:", outcome.message.c_str());
  require_named_nets(cell, outcome);
}

// The sense amplifier from its floorplan: some pins hang on tabs, and each
// tab meets M1.d on its own. make cells routes it from the same floorplan,
// and the case takes that routing.
TEST_CASE("the sense amplifier routes from its floorplan", "[channel]") {
  Rules rules = kit_rules();
  Tech tech(rules);
  Cell cell = read_cdl(source_path("cells/sap_bsa_x1/sap_bsa_x1.cdl"));
  Saved saved = saved_layout(cell, tech, source_path("cells/sap_bsa_x1/sap_bsa_x1.placement"));
  REQUIRE(saved.from.source == "cells/sap_bsa_x1/sap_bsa_x1.placement");
  REQUIRE(saved.placement.roomy);
  const Skeleton& skeleton = saved.skeleton;
  const Routing& routing = saved.routing;
  draw(cell, tech, skeleton, routing);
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
  require_gds_of_make_cells(cell, tech, saved);
}
