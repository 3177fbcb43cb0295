// ----------------------------------------------------------------------------
// setup.cpp: reader of .char files and corner lists
// ----------------------------------------------------------------------------
#include "char/setup.h"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

#include <toml++/toml.hpp>

#include "netlist/cdl.h"

namespace apsis {

namespace {

toml::table parse_file(const std::string& path) {
  std::ifstream probe(path);
  if (!probe) throw Error(path + ": cannot be read");
  try {
    return toml::parse_file(path);
  } catch (const toml::parse_error& error) {
    throw Error(path + ": " + std::string(error.description()));
  }
}

std::string need_string(const toml::node_view<const toml::node>& node, const std::string& where) {
  auto value = node.value<std::string>();
  if (!value) throw Error(where + " must be a string");
  return *value;
}

double need_number(const toml::node_view<const toml::node>& node, const std::string& where) {
  auto value = node.value<double>();
  if (!value) throw Error(where + " must be a number");
  return *value;
}

std::vector<double> numbers(const toml::node_view<const toml::node>& node, const std::string& where) {
  const toml::array* array = node.as_array();
  if (!array || array->empty()) throw Error(where + " must be a list of numbers");
  std::vector<double> out;
  for (const auto& item : *array) {
    auto value = item.value<double>();
    if (!value) throw Error(where + " must be a list of numbers");
    out.push_back(*value);
  }
  for (std::size_t i = 1; i < out.size(); ++i)
    if (out[i] <= out[i - 1]) throw Error(where + " must rise");
  if (out.front() <= 0) throw Error(where + " must be positive");
  return out;
}

std::vector<std::string> strings(const toml::node_view<const toml::node>& node, const std::string& where) {
  std::vector<std::string> out;
  if (!node) return out;
  const toml::array* array = node.as_array();
  if (!array) throw Error(where + " must be a list of strings");
  for (const auto& item : *array) {
    auto value = item.value<std::string>();
    if (!value) throw Error(where + " must be a list of strings");
    out.push_back(*value);
  }
  return out;
}

// "A=1 B=0"
State parse_state(const std::string& text, const Setup& setup, const std::string& where) {
  State state;
  std::istringstream in(text);
  std::string word;
  while (in >> word) {
    auto eq = word.find('=');
    if (eq == std::string::npos) throw Error(where + ": '" + word + "' is not NAME=0 or NAME=1");
    std::string name = word.substr(0, eq), level = word.substr(eq + 1);
    bool known = false;
    for (const auto& input : setup.inputs) known |= input == name;
    if (!known) throw Error(where + ": " + name + " is no input of " + setup.cell);
    if (level != "0" && level != "1") throw Error(where + ": " + name + " must be 0 or 1");
    state[name] = level == "1";
  }
  return state;
}

}  // namespace

std::string expand(const std::string& text) {
  std::string out;
  for (std::size_t i = 0; i < text.size(); ++i) {
    if (text[i] != '$') {
      out += text[i];
      continue;
    }
    std::size_t start = i + 1, end;
    if (start < text.size() && text[start] == '{') {
      end = text.find('}', start);
      if (end == std::string::npos) throw Error("unclosed ${ in " + text);
      std::string name = text.substr(start + 1, end - start - 1);
      const char* value = std::getenv(name.c_str());
      if (!value) throw Error("$" + name + " is not set, and " + text + " needs it");
      out += value;
      i = end;
    } else {
      end = start;
      while (end < text.size() && (std::isalnum(static_cast<unsigned char>(text[end])) || text[end] == '_')) ++end;
      std::string name = text.substr(start, end - start);
      const char* value = std::getenv(name.c_str());
      if (!value) throw Error("$" + name + " is not set, and " + text + " needs it");
      out += value;
      i = end - 1;
    }
  }
  return out;
}

std::string state_text(const State& state) {
  std::string out;
  for (const auto& [name, level] : state) out += (out.empty() ? "" : " ") + name + "=" + std::to_string(level);
  return out;
}

std::string partner(const Setup& setup, const std::string& input) {
  for (const auto& [a, b] : setup.pairs) {
    if (a == input) return b;
    if (b == input) return a;
  }
  return "";
}

std::vector<State> legal_states(const Setup& setup) {
  std::vector<State> out;
  std::size_t count = setup.inputs.size();
  for (unsigned long code = 0; code < (1ul << count); ++code) {
    State state;
    for (std::size_t i = 0; i < count; ++i) state[setup.inputs[i]] = (code >> (count - 1 - i)) & 1;
    bool legal = true;
    for (const auto& [a, b] : setup.pairs) legal &= state[a] != state[b];
    if (legal) out.push_back(state);
  }
  return out;
}

Setup read_setup(const std::string& path) {
  const toml::table root = parse_file(path);
  static const std::set<std::string> keys = {"cell", "netlist", "inputs", "pairs", "footprint", "outputs",
                                             "arc",  "grid",    "corner"};
  for (const auto& [key, node] : root)
    if (!keys.count(std::string(key.str()))) throw Error(path + ": unknown key " + std::string(key.str()));

  Setup setup;
  setup.cell = need_string(root["cell"], path + ": cell");
  if (root["netlist"]) setup.netlist = expand(need_string(root["netlist"], path + ": netlist"));
  if (root["footprint"]) setup.footprint = need_string(root["footprint"], path + ": footprint");
  setup.inputs = strings(root["inputs"], path + ": inputs");
  if (setup.inputs.empty()) throw Error(path + ": no inputs");

  if (const toml::array* pairs = root["pairs"].as_array()) {
    for (const auto& item : *pairs) {
      auto names = strings(toml::node_view<const toml::node>(&item), path + ": pairs");
      if (names.size() != 2) throw Error(path + ": each pair names two inputs");
      for (const auto& name : names)
        if (std::find(setup.inputs.begin(), setup.inputs.end(), name) == setup.inputs.end())
          throw Error(path + ": pair input " + name + " is no input");
      setup.pairs.push_back({names[0], names[1]});
    }
  }

  const toml::table* outputs = root["outputs"].as_table();
  if (!outputs || outputs->empty()) throw Error(path + ": no outputs");
  for (const auto& [name, node] : *outputs) {
    auto function = node.value<std::string>();
    if (!function) throw Error(path + ": the function of " + std::string(name.str()) + " must be a string");
    setup.outputs.push_back({std::string(name.str()), *function});
  }

  const toml::array* arcs = root["arc"].as_array();
  if (!arcs || arcs->empty()) throw Error(path + ": no [[arc]]");
  for (const auto& item : *arcs) {
    const toml::table* table = item.as_table();
    if (!table) throw Error(path + ": [[arc]] must be a table");
    toml::node_view<const toml::node> view(table);
    Arc arc;
    arc.from = need_string(view["from"], path + ": arc from");
    arc.to = need_string(view["to"], path + ": arc to");
    std::string sense = need_string(view["sense"], path + ": arc sense");
    if (sense != "positive_unate" && sense != "negative_unate")
      throw Error(path + ": sense " + sense + " is neither positive_unate nor negative_unate");
    arc.positive = sense == "positive_unate";
    if (std::find(setup.inputs.begin(), setup.inputs.end(), arc.from) == setup.inputs.end())
      throw Error(path + ": arc from " + arc.from + ", which is no input");
    bool output = false;
    for (const auto& [name, function] : setup.outputs) output |= name == arc.to;
    if (!output) throw Error(path + ": arc to " + arc.to + ", which is no output");
    std::string where = path + ": arc " + arc.from + " to " + arc.to;
    for (const auto& text : strings(view["sides"], where + " sides")) arc.sides.push_back(parse_state(text, setup, where));
    if (arc.sides.empty()) arc.sides.push_back({});
    for (const auto& side : arc.sides)
      if (side.count(arc.from) || side.count(partner(setup, arc.from)))
        throw Error(where + ": a side state sets the arc's own input");
    setup.arcs.push_back(arc);
  }

  toml::node_view<const toml::node> grid = root["grid"];
  if (!grid.as_table()) throw Error(path + ": no [grid]");
  for (double load : numbers(grid["loads_ff"], path + ": grid.loads_ff")) setup.loads.push_back(load * 1e-15);
  auto factors = numbers(grid["slew_factors"], path + ": grid.slew_factors");
  setup.self_load = need_number(grid["self_load_ff"], path + ": grid.self_load_ff") * 1e-15;
  setup.settle = need_number(grid["settle"], path + ": grid.settle");
  if (setup.self_load <= 0 || setup.settle < 2) throw Error(path + ": grid.self_load_ff must be positive, settle at least 2");

  if (const toml::table* corners = root["corner"].as_table()) {
    for (const auto& [name, node] : *corners) {
      std::string where = path + ": corner." + std::string(name.str());
      toml::node_view<const toml::node> view(node);
      CornerGrid corner;
      corner.gate_delay = need_number(view["gate_delay_ns"], where + ".gate_delay_ns") * 1e-9;
      if (corner.gate_delay <= 0) throw Error(where + ".gate_delay_ns must be positive");
      corner.longest = view["longest_delay_ns"] ? need_number(view["longest_delay_ns"], where + ".longest_delay_ns") * 1e-9
                                                : corner.gate_delay;
      if (corner.longest < corner.gate_delay) throw Error(where + ".longest_delay_ns is below gate_delay_ns");
      for (double factor : factors) corner.slews.push_back(factor * corner.gate_delay);
      setup.corners[std::string(name.str())] = corner;
    }
  }
  setup.states = legal_states(setup);
  return setup;
}

std::vector<Corner> read_corners(const std::string& path) {
  const toml::table root = parse_file(path);
  const toml::array* corners = root["corner"].as_array();
  if (!corners || corners->empty()) throw Error(path + ": no [[corner]]");
  std::vector<Corner> out;
  for (const auto& item : *corners) {
    toml::node_view<const toml::node> view(item);
    Corner corner;
    corner.name = need_string(view["name"], path + ": corner name");
    corner.process = need_string(view["process"], path + ": corner process");
    corner.vdd = need_number(view["vdd"], path + ": corner vdd");
    corner.temp = need_number(view["temp"], path + ": corner temp");
    if (corner.process != "tt" && corner.process != "ss" && corner.process != "ff")
      throw Error(path + ": corner " + corner.name + " has process " + corner.process);
    if (corner.vdd <= 0) throw Error(path + ": corner " + corner.name + " has no supply");
    out.push_back(corner);
  }
  return out;
}

double lef_area(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error(path + ": cannot be read");
  std::string word;
  while (in >> word) {
    if (word != "SIZE") continue;
    double width = 0, height = 0;
    std::string by;
    if (!(in >> width >> by >> height) || by != "BY") throw Error(path + ": garbled SIZE");
    return width * height;
  }
  throw Error(path + ": no SIZE");
}

}  // namespace apsis
