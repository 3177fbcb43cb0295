// ----------------------------------------------------------------------------
// lef.h: LEF abstract writer
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "draw/geometry.h"
#include "netlist/cdl.h"

namespace apsis {

struct Abstract {
  std::string name;
  long width = 0, height = 0;
  std::vector<Rect> pins;      // pin shapes, net set
  std::vector<Rect> obstruct;  // every other metal shape
};

std::string lef_text(const Cell& cell, const Abstract& abstract);
void write_lef(const std::string& path, const Cell& cell, const Abstract& abstract);

}  // namespace apsis
