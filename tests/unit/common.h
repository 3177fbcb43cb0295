// ----------------------------------------------------------------------------
// common.h: shared helpers of the unit tests
// ----------------------------------------------------------------------------
#pragma once

#include <fstream>
#include <sstream>
#include <string>

#include "draw/rules.h"

inline std::string source_path(const std::string& relative) { return std::string(APSIS_SOURCE_DIR) + "/" + relative; }

inline std::string read_text(const std::string& path) {
  std::ifstream file(path);
  std::stringstream buffer;
  buffer << file.rdbuf();
  return buffer.str();
}

inline apsis::Rules kit_rules() { return apsis::Rules::read(source_path("tech/sg13g2.rules")); }
