// ----------------------------------------------------------------------------
// deck.h: ngspice decks of the characteriser
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "char/measure.h"
#include "char/setup.h"

namespace apsis {

// Forced time points every spacing from start, count of them
struct Grid {
  double start = 0, spacing = 0;
  std::size_t count = 0;
};

// One transient: the arc's input rises at first_start and falls at
// second_start, each window holding settle expected delays. A point run
// again carries a grid of time points over each output edge that was too
// coarse.
struct Point {
  std::size_t index = 0;       // place in the arc, which names its waveform
  std::size_t side = 0, slew = 0, load = 0;
  double ramp = 0;             // s, 0% to 100% of the straight input ramp
  double first_start = 0, second_start = 0, stop = 0, max_step = 0;
  Grid grid[2];                // over the first and the second output edge
};

// Time points that every output edge must hold between its slew thresholds
constexpr std::size_t kEdgePoints = 20;

// Sets a grid over each edge of the point that holds fewer than kEdgePoints
// time points: spacing a fortieth of its slew, from one slew before the
// edge to one slew after it. False where every edge holds enough.
bool refine(Point& point, const EdgeResult& first, const EdgeResult& second);

Point point_timing(const Setup& setup, const CornerGrid& grid, std::size_t side, std::size_t slew, std::size_t load);

// Points of an arc at a corner, in deck order
std::vector<Point> arc_points(const Setup& setup, const CornerGrid& grid, const Arc& arc);

// The .subckt line's ports, in order
std::vector<std::string> subckt_ports(const std::string& netlist, const std::string& cell);

std::string corner_header(const Corner& corner);

std::string arc_deck(const Setup& setup, const Corner& corner, const Arc& arc, const std::vector<Point>& points,
                     const std::string& netlist, const std::vector<std::string>& ports);

std::string leakage_deck(const Setup& setup, const Corner& corner, const std::string& netlist,
                         const std::vector<std::string>& ports);

// Edges of an arc's point: input rising first, then falling
EdgeSpec edge_spec(const Setup& setup, const Arc& arc, const Corner& corner, const Point& point, bool first);

std::string node(const std::string& port);

}  // namespace apsis
