// ----------------------------------------------------------------------------
// gds.h: GDSII stream writer
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "draw/geometry.h"

namespace apsis {

struct Structure {
  std::string name;
  std::vector<Rect> rects;
  std::vector<Label> labels;
};

// One library, database unit 1 nm, user unit 1 um.
void write_gds(const std::string& path, const std::string& library, const std::vector<Structure>& structures);
std::string gds_real8(double value);

}  // namespace apsis
