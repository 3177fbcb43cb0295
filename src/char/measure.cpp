// ----------------------------------------------------------------------------
// measure.cpp: readers of ngspice output and edge measurements
// ----------------------------------------------------------------------------
#include "char/measure.h"

#include <cmath>
#include <fstream>
#include <sstream>

#include "netlist/cdl.h"

namespace apsis {

namespace {

std::string seconds(double t) { return number_text(t, "%.4g") + " s"; }

}  // namespace

std::string number_text(double value, const char* format) {
  char buffer[48];
  std::snprintf(buffer, sizeof buffer, format, value);
  return buffer;
}

bool parse_number(const std::string& field, double& value) {
  char* end = nullptr;
  value = std::strtod(field.c_str(), &end);
  return end != field.c_str() && *end == '\0' && std::isfinite(value);
}

const std::vector<double>& Waveform::column(const std::string& name) const {
  for (std::size_t i = 0; i < names.size(); ++i)
    if (names[i] == name) return columns[i];
  throw Error("no column " + name + " in the waveform");
}

Waveform parse_wrdata(const std::string& text, const std::string& where) {
  Waveform wave;
  std::istringstream in(text);
  std::string line;
  if (!std::getline(in, line)) throw Error(where + ": empty waveform");
  std::istringstream header(line);
  std::string name;
  header >> name;
  if (name != "time") throw Error(where + ": the first column is not time");
  while (header >> name) wave.names.push_back(name);
  if (wave.names.empty()) throw Error(where + ": no vectors after time");
  wave.columns.resize(wave.names.size());
  int row = 1;
  while (std::getline(in, line)) {
    ++row;
    if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
    std::istringstream fields(line);
    std::vector<double> values;
    std::string field;
    double value;
    while (fields >> field) {
      if (!parse_number(field, value)) throw Error(where + ": row " + std::to_string(row) + " holds '" + field + "'");
      values.push_back(value);
    }
    if (values.size() != wave.names.size() + 1)
      throw Error(where + ": row " + std::to_string(row) + " has " + std::to_string(values.size()) + " fields, not " +
                  std::to_string(wave.names.size() + 1));
    if (!wave.time.empty() && values[0] < wave.time.back())
      throw Error(where + ": time runs backwards at row " + std::to_string(row));
    wave.time.push_back(values[0]);
    for (std::size_t i = 0; i < wave.names.size(); ++i) wave.columns[i].push_back(values[i + 1]);
  }
  if (wave.time.size() < 2) throw Error(where + ": fewer than two time points");
  return wave;
}

Waveform read_wrdata(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error(path + ": no waveform (the point did not run)");
  std::stringstream text;
  text << in.rdbuf();
  return parse_wrdata(text.str(), path);
}

double crossing(const std::vector<double>& t, const std::vector<double>& v, double level, bool rising, double from,
                double to) {
  for (std::size_t i = 1; i < t.size(); ++i) {
    if (t[i] < from) continue;
    if (t[i - 1] > to) break;
    double a = v[i - 1] - level, b = v[i] - level;
    bool passes = rising ? (a < 0 && b >= 0) : (a > 0 && b <= 0);
    if (!passes) continue;
    double at = t[i - 1] + (t[i] - t[i - 1]) * a / (a - b);
    if (at < from) continue;
    return at <= to ? at : -1;
  }
  return -1;
}

double value_at(const std::vector<double>& t, const std::vector<double>& v, double at) {
  if (at <= t.front()) return v.front();
  for (std::size_t i = 1; i < t.size(); ++i)
    if (t[i] >= at) {
      double span = t[i] - t[i - 1];
      return span > 0 ? v[i - 1] + (v[i] - v[i - 1]) * (at - t[i - 1]) / span : v[i];
    }
  return v.back();
}

double integral(const std::vector<double>& t, const std::vector<double>& v, double a, double b) {
  double sum = 0;
  for (std::size_t i = 1; i < t.size(); ++i) {
    double lo = std::max(t[i - 1], a), hi = std::min(t[i], b);
    if (hi <= lo) continue;
    sum += (hi - lo) * (value_at(t, v, lo) + value_at(t, v, hi)) / 2;
  }
  return sum;
}

EdgeResult measure_edge(const Waveform& wave, const EdgeSpec& spec) {
  const auto& t = wave.time;
  if (t.back() < spec.end * (1 - 1e-6))
    throw Error("the transient stopped at " + seconds(t.back()) + ", before the window's end at " + seconds(spec.end));
  const auto& in = wave.column(spec.input);
  const auto& out = wave.column(spec.output);
  double vdd = spec.vdd;

  double in50 = crossing(t, in, vdd / 2, spec.input_rises, spec.start, spec.end);
  if (in50 < 0) throw Error(spec.input + " never passes 50% of VDD in its window");

  double initial = value_at(t, out, spec.start);
  if (spec.output_rises ? initial > 0.1 * vdd : initial < 0.9 * vdd)
    throw Error(spec.output + " starts at " + std::to_string(initial) + " V, away from its rail");

  std::string edge = spec.output_rises ? "rising" : "falling";
  auto pass = [&](double share, double from) {
    double at = crossing(t, out, share * vdd, spec.output_rises, from, spec.end);
    if (at < 0)
      throw Error(spec.output + " " + edge + " never passes " + std::to_string(static_cast<int>(share * 100)) +
                  "% of VDD before the window ends at " + seconds(spec.end));
    return at;
  };
  EdgeResult result;
  double out50 = pass(0.5, spec.start);
  result.delay = out50 - in50;
  double first = pass(spec.output_rises ? 0.2 : 0.8, spec.start);
  double second = pass(spec.output_rises ? 0.8 : 0.2, first);
  result.slew = second - first;
  result.low_at = first;
  result.high_at = second;
  for (double at : t) result.points += at > first && at < second;

  // The cell's own current at the end of the energy window stands for its
  // leakage over the whole window. dly_se_x1 draws a slowly decaying
  // crowbar current after EN rises, so the window is the one that the
  // sign-off's arcs check integrates over.
  double close = spec.start + spec.ramp + 4 * (result.delay + result.slew + 0.6 * spec.ramp);
  if (close > spec.end) throw Error("the energy window ends after the edge's window, at " + seconds(close));
  auto drawn = [&](const std::string& name) {
    const auto& current = wave.column(name);
    double charge = -integral(t, current, spec.start, close);
    return charge + value_at(t, current, close) * (close - spec.start);
  };
  result.energy = vdd * drawn(spec.supply) - (spec.output_rises ? spec.load * vdd * vdd : 0);
  for (const auto& source : spec.sources) result.charge.push_back(drawn(source));
  return result;
}

std::map<int, std::vector<double>> read_leakage_log(const std::string& text, int count, int currents,
                                                    const std::string& where) {
  std::map<int, std::vector<double>> out;
  std::istringstream in(text);
  std::string line;
  while (std::getline(in, line)) {
    if (line.rfind("apsis_leak", 0) != 0) continue;
    std::istringstream fields(line.substr(10));
    int index;
    if (!(fields >> index)) throw Error(where + ": garbled line '" + line + "'");
    std::vector<double> values;
    std::string field;
    double value;
    while (fields >> field) {
      if (!parse_number(field, value)) throw Error(where + ": garbled line '" + line + "'");
      values.push_back(value);
    }
    if (static_cast<int>(values.size()) != currents)
      throw Error(where + ": line '" + line + "' has " + std::to_string(values.size()) + " currents, not " +
                  std::to_string(currents));
    if (index < 0 || index >= count) throw Error(where + ": state " + std::to_string(index) + " is out of range");
    if (out.count(index)) throw Error(where + ": state " + std::to_string(index) + " is there twice");
    out[index] = values;
  }
  for (int i = 0; i < count; ++i)
    if (!out.count(i)) throw Error(where + ": no operating point for state " + std::to_string(i));
  return out;
}

}  // namespace apsis
