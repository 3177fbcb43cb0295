// ----------------------------------------------------------------------------
// common.h: shared helpers of the unit tests
// ----------------------------------------------------------------------------
#pragma once

#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

#include "draw/draw.h"

inline std::string source_path(const std::string& relative) { return std::string(APSIS_SOURCE_DIR) + "/" + relative; }

inline std::string read_text(const std::string& path) {
  std::ifstream file(path);
  std::stringstream buffer;
  buffer << file.rdbuf();
  return buffer.str();
}

// A scratch file name of this test process, so that two test runs on one
// machine never write the same file.
inline std::filesystem::path scratch(const std::string& name) {
  return std::filesystem::temp_directory_path() / ("apsis_" + std::to_string(getpid()) + "_" + name);
}

inline apsis::Rules kit_rules() { return apsis::Rules::read(source_path("tech/sg13g2.rules")); }

// A cell taken through placement, routing and drawing.
struct Built {
  apsis::Rules rules = kit_rules();
  apsis::Tech tech{rules};
  apsis::Cell cell;
  apsis::Placement placement;
  apsis::Skeleton skeleton;
  apsis::Routing routing;
  apsis::Drawing drawing;
  explicit Built(const std::string& cdl) {
    cell = apsis::read_cdl(source_path(cdl));
    placement = apsis::place_solver(cell, tech, apsis::fold(cell, tech.max_width_n(), tech.max_width_p()));
    skeleton = apsis::build_skeleton(cell, tech, placement);
    routing = apsis::route(cell, tech, skeleton);
    drawing = apsis::draw(cell, tech, skeleton, routing);
  }
};
