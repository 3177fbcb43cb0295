// ----------------------------------------------------------------------------
// skeleton.h: device geometry and routing terminals
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "draw/geometry.h"
#include "place/place.h"

namespace apsis {

enum class TerminalKind { Diffusion, Gate };

struct Terminal {
  std::string net;
  TerminalKind kind = TerminalKind::Diffusion;
  Row row = Row::N;  // for diffusion terminals
  long x = 0, y = 0;
  // A gate whose contact the router may lift along its poly, with the
  // poly's half width.
  bool lift = false;
  long poly_half = 0;
};

// Everything below Metal1 wiring: Activ, GatPoly, Cont, implants, wells,
// taps and rails, plus the terminals the router must join.
struct Skeleton {
  std::string cell;
  long width = 0;
  std::vector<Rect> shapes;
  std::vector<Terminal> terminals;
  std::vector<std::string> supplies;
  bool lifted = false;  // gate contacts left to the router
};

Skeleton build_skeleton(const Cell& cell, const Tech& tech, const Placement& placement);

}  // namespace apsis
