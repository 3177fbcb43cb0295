// ----------------------------------------------------------------------------
// score.h: tables and the choice of the slowest side state
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace apsis {

struct Table {
  std::vector<double> slews, loads;         // s, F
  std::vector<std::vector<double>> values;  // [slew][load]
  double at(std::size_t slew, std::size_t load) const { return values.at(slew).at(load); }
  double greatest() const;
};

struct Edge {
  Table delay, slew, energy;  // s, s, J
  std::string side;           // the slowest side state, as written
};

// Index of the slowest of several side states: the greatest arc delay
std::size_t slowest(const std::vector<double>& delays);

// The side state whose delay table holds the greatest delay, with its
// slew and energy tables
Edge pick_slowest(const std::vector<Edge>& sides);

// Index of the state that leaks most
std::size_t highest(const std::vector<double>& leakage);

}  // namespace apsis
