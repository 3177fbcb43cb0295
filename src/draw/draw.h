// ----------------------------------------------------------------------------
// draw.h: full cell geometry from placement and tracks
// ----------------------------------------------------------------------------
#pragma once

#include "gds/gds.h"
#include "lef/lef.h"
#include "route/route.h"

namespace apsis {

struct Drawing {
  Structure structure;
  Abstract abstract;
};

Drawing draw(const Cell& cell, const Tech& tech, const Skeleton& skeleton, const Routing& routing);

// Smallest Metal1 island area, nm^2, over connected pieces of one net.
long smallest_island(const std::vector<Rect>& shapes, const Layer& layer);

}  // namespace apsis
