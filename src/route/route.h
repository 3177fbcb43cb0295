// ----------------------------------------------------------------------------
// route.h: Metal1 and Metal2 track assignment
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "draw/skeleton.h"

namespace apsis {

struct Track {
  Layer layer;
  long y;
};

struct NetRoute {
  std::string net;
  bool supply = false;
  bool pin = false;
  bool output = false;
  std::vector<int> terminals;  // indices into the skeleton's terminals
  int track = -1;              // index into Routing::tracks
  std::vector<long> crossings; // pin access points on x
  long pin_y = 0;              // the pin's Metal1 track
  bool tab = false;            // the pin is a tab off the trunk
  long lo = 0, hi = 0;         // trunk extent
};

struct Routing {
  std::vector<Track> tracks;
  std::vector<NetRoute> nets;
  std::vector<bool> upper;  // per terminal: vertical on Metal2
  std::vector<Rect> shapes;
  std::vector<Rect> pins;   // Metal1 pin shapes with their nets
  int metal2_shapes = 0, via_cuts = 0;
  double seconds = 0;
  unsigned resources = 0;  // z3 resource count of the optimisation
  bool proven = false;     // optimum proven within the count
};

// A pin tab: a Metal1 landing over the pin's access columns on a Metal1
// track, hung from one of its net's contacts.
struct PinTab {
  int terminal;               // the contact it hangs from
  long y;                     // its Metal1 track
  std::vector<long> columns;  // access columns
  long x0, x1;                // its extent
};

// Half a layer's spacing on the grid, which every wire keeps from both cell
// sides so that any abutting neighbour keeps its own half.
long side_margin(const Tech& tech, long space);
bool within_sides(const Tech& tech, long width, long x0, long x1, long space);

// Extent on x of an output's Metal1 stub from its Via1 at via_x out over its
// access columns, on the side given (+1 right, -1 left).
std::pair<long, long> pin_stub(const Tech& tech, long via_x, const std::vector<long>& columns, int side);

// Every tab that a pin may take on the Metal1 tracks given.
std::vector<PinTab> pin_tabs(const Tech& tech, const Skeleton& sk, const NetRoute& net, const std::vector<long>& tracks);

// z3 resource count of the feasibility check, and again of the optimisation.
constexpr unsigned kRoutingResources = 400000000u;

Routing route(const Cell& cell, const Tech& tech, const Skeleton& skeleton);

// ---- saved routings --------------------------------------------------------
// apsis cell saves each routing beside its placement, with the terminals of
// the skeleton it was found on, and the reader refuses it for any other
// skeleton. The seconds are not saved.
struct RoutedPlacement {
  std::string source = "solver";  // the placement's file, or the solver
  int refused = 0;                // solver placements the router refused first
};

void write_routing(const std::string& path, const Skeleton& skeleton, const Routing& routing,
                   const RoutedPlacement& placement);
Routing read_routing(const std::string& path, const Skeleton& skeleton, RoutedPlacement* placement = nullptr);

}  // namespace apsis
