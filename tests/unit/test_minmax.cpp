// ----------------------------------------------------------------------------
// test_minmax.cpp: choice of the slowest side state
// ----------------------------------------------------------------------------
#include <catch2/catch_test_macros.hpp>

#include <cstdio>

#include "char/score.h"

using namespace apsis;

namespace {

Table table(std::vector<std::vector<double>> values) {
  Table t;
  t.slews = {1e-10, 2e-10};
  t.loads = {1e-15, 2e-15};
  t.values = std::move(values);
  return t;
}

Edge side(const std::string& name, double low, double high) {
  Edge edge;
  edge.delay = table({{low, low}, {low, high}});
  edge.slew = table({{1, 1}, {1, 1}});
  edge.energy = table({{2, 2}, {2, 2}});
  edge.side = name;
  return edge;
}

// The fault check matches this line in the output.
bool picked_greatest(std::size_t picked, std::size_t greatest, std::size_t least) {
  if (picked == least && picked != greatest) std::printf("picked the least arc delay\n");
  return picked == greatest;
}

}  // namespace

TEST_CASE("slowest side state is the greatest delay, in either order", "[minmax]") {
  REQUIRE(picked_greatest(slowest({1e-9, 2e-9}), 1, 0));
  REQUIRE(picked_greatest(slowest({2e-9, 1e-9}), 0, 1));
  REQUIRE(picked_greatest(slowest({1e-9, 3e-9, 2e-9}), 1, 0));
  REQUIRE(slowest({5e-9}) == 0);
}

TEST_CASE("equal delays keep the first side state", "[minmax]") {
  REQUIRE(slowest({2e-9, 2e-9}) == 0);
}

TEST_CASE("no side state is an error", "[minmax]") {
  REQUIRE_THROWS(slowest({}));
}

TEST_CASE("greatest delay of a table is its largest entry", "[minmax]") {
  REQUIRE(table({{1, 4}, {3, 2}}).greatest() == 4);
  REQUIRE(table({{4, 1}, {2, 3}}).greatest() == 4);
  REQUIRE_THROWS(Table{}.greatest());
}

// A side state that is faster at most points but slowest at one keeps its
// own slew and energy tables with its delays.
TEST_CASE("pick_slowest takes the tables of the state with the greatest delay", "[minmax]") {
  Edge fast = side("A=0", 1e-9, 1.5e-9), slow = side("A=1", 0.5e-9, 3e-9);
  slow.slew = table({{7, 7}, {7, 7}});
  Edge first = pick_slowest({fast, slow});
  REQUIRE(picked_greatest(first.side == "A=1" ? 1 : 0, 1, 0));
  REQUIRE(first.slew.at(0, 0) == 7);
  Edge second = pick_slowest({slow, fast});
  REQUIRE(picked_greatest(second.side == "A=1" ? 0 : 1, 0, 1));
}

TEST_CASE("highest leakage state, in either order", "[minmax]") {
  REQUIRE(highest({3e-11, 8e-11}) == 1);
  REQUIRE(highest({8e-11, 3e-11}) == 0);
  REQUIRE_THROWS(highest({}));
}
