// ----------------------------------------------------------------------------
// test_skeleton.cpp: device geometry of placed rows
// ----------------------------------------------------------------------------
#include <catch2/catch_test_macros.hpp>

#include "common.h"

using namespace apsis;

namespace {

const char* pair_cell = R"(.SUBCKT pair A B Y Z VDD VSS
*.PININFO A:I B:I Y:O Z:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MN2 Z B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ENDS
)";

// Activ of the N row, tap strips aside
std::vector<Rect> n_activ(const Tech& tech, const Skeleton& sk) {
  std::vector<Rect> out;
  for (const auto& r : sk.shapes)
    if (r.layer == layers::activ && r.y0 > tech.tap_height && r.y1 < tech.nwell_bottom) out.push_back(r);
  return out;
}

// The two devices in the given slots and flips.
struct Placed {
  Rules rules = kit_rules();
  Tech tech{rules};
  Cell cell = parse_cdl(pair_cell, "pair");
  Placement pl;
  Skeleton sk;
  Placed(std::vector<int> slots, std::vector<bool> flips) {
    pl.elements = fold(cell, tech.max_width_n(), tech.max_width_p());
    pl.slot = slots;
    pl.flip = flips;
    if (!evaluate(cell, tech, pl)) throw Error("illegal test placement");
    sk = build_skeleton(cell, tech, pl);
  }
};

}  // namespace

TEST_CASE("a break leaves each strip its own ends and contacts", "[skeleton]") {
  Placed placed({0, 2}, {false, false});
  const Tech& tech = placed.tech;
  const Placement& pl = placed.pl;
  const Skeleton& sk = placed.sk;
  Pitch pitch{tech, placed.cell};

  // four diffusion contacts, one at each end of each strip
  std::vector<long> contacts;
  for (const auto& t : sk.terminals)
    if (t.kind == TerminalKind::Diffusion) contacts.push_back(t.x);
  std::sort(contacts.begin(), contacts.end());
  const Element& first = pl.elements[0];
  const Element& second = pl.elements[1];
  REQUIRE(contacts == std::vector<long>{pl.x[0] - pitch.end_contact(first), pl.x[0] + pitch.end_contact(first),
                                        pl.x[1] - pitch.end_contact(second), pl.x[1] + pitch.end_contact(second)});

  // two strips with Act.b between them
  long first_end = pl.x[0] + pitch.half(first) + pitch.end_extension(first);
  long second_start = pl.x[1] - pitch.half(second) - pitch.end_extension(second);
  REQUIRE(second_start - first_end >= tech.activ_space);
  long lo = 1L << 40, hi = -(1L << 40);
  for (const auto& r : n_activ(tech, sk)) {
    REQUIRE((r.x1 <= first_end || r.x0 >= second_start));
    lo = std::min(lo, r.x0), hi = std::max(hi, r.x1);
  }
  REQUIRE(lo == pl.x[0] - pitch.half(first) - pitch.end_extension(first));
  REQUIRE(hi == pl.x[1] + pitch.half(second) + pitch.end_extension(second));
}

TEST_CASE("neighbours in adjacent slots share one contact", "[skeleton]") {
  Placed placed({0, 1}, {true, false});  // VSS faces VSS
  int diffusion = 0;
  for (const auto& t : placed.sk.terminals) diffusion += t.kind == TerminalKind::Diffusion;
  REQUIRE(diffusion == 3);
}

TEST_CASE("a PMOS with its body off VDD gets an NWell island of its own", "[skeleton]") {
  Rules rules = kit_rules();
  Tech tech(rules);
  Cell cell = read_cdl(source_path("tests/cases/boost_island.cdl"));
  auto elements = fold(cell, tech.max_width_n(), tech.max_width_p());
  for (const auto& e : elements) REQUIRE(e.device != "MPCB");
  Placement pl = place_solver(cell, tech, elements);
  Skeleton sk = build_skeleton(cell, tech, pl);

  const Rect* island = nullptr;
  long vdd_well_end = 0;
  for (const auto& r : sk.shapes) {
    if (!(r.layer == layers::nwell)) continue;
    if (r.net == "NN") island = &r;
    else if (r.y0 == tech.nwell_bottom) vdd_well_end = r.x1;
  }
  REQUIRE(island != nullptr);
  REQUIRE(island->y0 == tech.island_bottom);
  REQUIRE(island->y1 == tech.island_top);
  // NW.b1 to the VDD NWell on the left and to a neighbour's on the right
  REQUIRE(island->x0 - vdd_well_end == tech.nwell_other);
  REQUIRE(sk.width - island->x1 >= tech.nwell_other + tech.nwell_overhang);
  REQUIRE(sk.width % tech.site == 0);
  REQUIRE(sk.width > pl.width);

  // 0.98 um folds into two fingers of 0.49 um under one gate net
  int gates = 0;
  for (const auto& r : sk.shapes)
    if (r.layer == layers::poly && r.net == "NB" && r.height() > r.width()) ++gates;
  REQUIRE(gates == 2);
  int terminals = 0;
  for (const auto& t : sk.terminals) terminals += t.net == "NN" && t.y > tech.n_contact_y && t.y < tech.gate_contact_y;
  REQUIRE(terminals == 1);
}

TEST_CASE("an island device that is no capacitor or does not fold is refused", "[skeleton]") {
  Rules rules = kit_rules();
  Tech tech(rules);
  auto build = [&](const std::string& device) {
    Cell cell = parse_cdl(".SUBCKT bad A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n"
                          "MN1 Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u\n" + device + "\n.ENDS\n", "bad");
    Placement pl = place_solver(cell, tech, fold(cell, tech.max_width_n(), tech.max_width_p()));
    return build_skeleton(cell, tech, pl);
  };
  REQUIRE_THROWS_AS(build("MC Y A A Y sg13_lv_pmos w=0.98u l=1.24u"), Error);
  // two fingers of 0.30 um hold a contact each, 0.295 um do not
  REQUIRE_NOTHROW(build("MC Y A Y Y sg13_lv_pmos w=0.60u l=1.24u"));
  REQUIRE_THROWS_AS(build("MC Y A Y Y sg13_lv_pmos w=0.59u l=1.24u"), Error);
  REQUIRE_NOTHROW(build("MC Y A Y Y sg13_lv_pmos w=0.49u l=1.24u"));
}

// Section 3 of the template: pSD from y = -0.18 to 0.18 um and x from
// -0.07 um to width + 0.07 um over the VSS tap.
TEST_CASE("the VSS tap's pSD follows the template", "[skeleton]") {
  for (const char* path : {"tests/cases/nand2.cdl", "cells/sap_drv_x1/sap_drv_x1.cdl"}) {
    Rules rules = kit_rules();
    Tech tech(rules);
    Cell cell = read_cdl(source_path(path));
    Skeleton sk = build_skeleton(cell, tech, place_solver(cell, tech, fold(cell, tech.max_width_n(), tech.max_width_p())));
    std::vector<Rect> over_tap;
    for (const auto& r : sk.shapes)
      if (r.layer == layers::psd && r.y0 <= 0 && r.y1 >= 0) over_tap.push_back(r);
    INFO(path);
    REQUIRE(over_tap.size() == 1);
    REQUIRE(over_tap[0].x0 == -70);
    REQUIRE(over_tap[0].x1 == sk.width + 70);
    REQUIRE(over_tap[0].y0 == -180);
    REQUIRE(over_tap[0].y1 == 180);
  }
}
