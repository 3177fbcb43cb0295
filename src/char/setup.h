// ----------------------------------------------------------------------------
// setup.h: characterisation set-up and corners
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

namespace apsis {

struct Corner {
  std::string name;
  std::string process;  // tt, ss or ff
  double vdd = 0;       // V
  double temp = 0;      // C
};

// One static input state, as levels of named inputs
using State = std::map<std::string, int>;

struct Arc {
  std::string from, to;
  bool positive = true;        // positive_unate, else negative_unate
  std::vector<State> sides;    // side states; one empty state if none
};

struct CornerGrid {
  double gate_delay = 0;       // s, the cell's delay at the first grid point
  double longest = 0;          // s, the slowest arc's delay there, for windows
  std::vector<double> slews;   // s, 20% to 80%
};

struct Setup {
  std::string cell;
  std::string netlist;                       // empty: NETLISTS/CELL.spice
  std::vector<std::string> inputs;
  std::vector<std::pair<std::string, std::string>> outputs;  // name, Liberty function
  std::vector<std::pair<std::string, std::string>> pairs;    // inputs that move opposite
  std::vector<Arc> arcs;
  std::vector<State> states;                 // legal input states, for leakage
  std::vector<double> loads;                 // F
  double self_load = 0;                      // F, load that doubles the delay
  double settle = 0;                         // window in expected delays
  std::map<std::string, CornerGrid> corners;
  double area = 0;                           // um^2, from the LEF
  std::string footprint;
};

Setup read_setup(const std::string& path);
std::vector<Corner> read_corners(const std::string& path);

// The LEF's SIZE, in um^2
double lef_area(const std::string& path);

// Every legal state of the inputs: each pair takes opposite levels
std::vector<State> legal_states(const Setup& setup);

// The partner of an input that moves with it, or empty
std::string partner(const Setup& setup, const std::string& input);

std::string state_text(const State& state);

// $VAR and ${VAR} from the environment; an unset variable is an error
std::string expand(const std::string& text);

}  // namespace apsis
