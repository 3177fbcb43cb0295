// ----------------------------------------------------------------------------
// liberty.h: Liberty and Verilog model writers
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "char/score.h"
#include "char/setup.h"

namespace apsis {

struct ArcResult {
  Arc arc;
  Edge rise, fall;  // by the output's edge
};

struct CellResult {
  Setup setup;
  std::vector<ArcResult> arcs;
  std::vector<std::pair<double, double>> capacitance;  // F, rise and fall, by input
  std::vector<double> leakage;                         // W, by legal state
};

// Liberty's form of a state (GO&!PRE)
std::string when_text(const State& state);

// Liberty's function in Verilog (!A&B to ~A&B)
std::string verilog_expression(const std::string& function);

std::string liberty_text(const Corner& corner, const std::vector<CellResult>& cells);

// The model with specify delays from the typical corner's tables at the
// middle grid point; source names the corner and run
std::string verilog_text(const CellResult& cell, const std::string& source);

}  // namespace apsis
