// ----------------------------------------------------------------------------
// route.h: Metal1 and Metal2 track assignment
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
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

// z3 resource count of the feasibility check, and again of the optimisation.
constexpr unsigned kRoutingResources = 400000000u;

Routing route(const Cell& cell, const Tech& tech, const Skeleton& skeleton);

}  // namespace apsis
