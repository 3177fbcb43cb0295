// ----------------------------------------------------------------------------
// measure.h: readers of ngspice output and edge measurements
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

namespace apsis {

// A number printed with a printf format (%.9g)
std::string number_text(double value, const char* format);

// One field of ngspice's output as a finite number; false if it is none
bool parse_number(const std::string& field, double& value);

// A wrdata file written with wr_singlescale and wr_vecnames
struct Waveform {
  std::vector<std::string> names;
  std::vector<double> time;
  std::vector<std::vector<double>> columns;
  const std::vector<double>& column(const std::string& name) const;
};

Waveform read_wrdata(const std::string& path);
Waveform parse_wrdata(const std::string& text, const std::string& where);

// First time after from, and no later than to, at which v passes level in the
// given direction, linearly interpolated; negative if it never does.
double crossing(const std::vector<double>& t, const std::vector<double>& v, double level, bool rising, double from,
                double to);

// Trapezoidal integral of v from a to b
double integral(const std::vector<double>& t, const std::vector<double>& v, double a, double b);

double value_at(const std::vector<double>& t, const std::vector<double>& v, double at);

struct EdgeSpec {
  std::string input, output;   // node names as written (v(go), v(pre))
  std::string supply;          // branch current of the supply (i(vvdd))
  std::vector<std::string> sources;  // branch currents of the moving inputs
  bool input_rises = true, output_rises = true;
  double start = 0, end = 0;   // s, the edge's window
  double ramp = 0;             // s, 0% to 100% of the input ramp from start
  double vdd = 0, load = 0;    // V, F
};

struct EdgeResult {
  double delay = 0, slew = 0;  // s
  double energy = 0;           // J, internal: less leakage and the load's CV^2
  std::vector<double> charge;  // C, delivered into each moving input
  double low_at = 0, high_at = 0;  // s, the slew's first and second crossing
  std::size_t points = 0;      // time points strictly between the two
};

// Delay 50% to 50%, slew 20% to 80% of the output, energy from the supply.
// An output that starts away from its rail, or misses a threshold within
// the window, is an error. Energy and charge are integrated until four
// times the delay and both slews after the ramp, less the current there.
EdgeResult measure_edge(const Waveform& wave, const EdgeSpec& spec);

// Lines "apsis_leak K I_SUPPLY I_IN..." of a leakage log, by K; each of
// count states must be there exactly once.
std::map<int, std::vector<double>> read_leakage_log(const std::string& text, int count, int currents,
                                                    const std::string& where);

}  // namespace apsis
