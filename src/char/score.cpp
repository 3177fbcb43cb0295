// ----------------------------------------------------------------------------
// score.cpp: tables and the choice of the slowest side state
// ----------------------------------------------------------------------------
#include "char/score.h"

#include <algorithm>

#include "netlist/cdl.h"

namespace apsis {

double Table::greatest() const {
  if (values.empty() || values.front().empty()) throw Error("an empty table has no greatest delay");
  double best = values.front().front();
  for (const auto& row : values)
    for (double v : row) best = std::max(best, v);
  return best;
}

std::size_t slowest(const std::vector<double>& delays) {
  if (delays.empty()) throw Error("no side state to choose from");
  std::size_t best = 0;
  for (std::size_t i = 1; i < delays.size(); ++i)
    if (delays[i] > delays[best]) best = i;
  return best;
}

Edge pick_slowest(const std::vector<Edge>& sides) {
  std::vector<double> scores;
  for (const auto& side : sides) scores.push_back(side.delay.greatest());
  return sides.at(slowest(scores));
}

std::size_t highest(const std::vector<double>& leakage) {
  if (leakage.empty()) throw Error("no leakage state to choose from");
  std::size_t best = 0;
  for (std::size_t i = 1; i < leakage.size(); ++i)
    if (leakage[i] > leakage[best]) best = i;
  return best;
}

}  // namespace apsis
