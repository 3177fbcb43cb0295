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
