// ----------------------------------------------------------------------------
// cdl.cpp: CDL schematic reader and device folding
// ----------------------------------------------------------------------------
#include "netlist/cdl.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <sstream>

namespace apsis {

namespace {

std::string upper(std::string text) {
  for (auto& c : text) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
  return text;
}

std::vector<std::string> split(const std::string& line) {
  std::istringstream stream(line);
  std::vector<std::string> words;
  std::string word;
  while (stream >> word) words.push_back(word);
  return words;
}

}  // namespace

bool Cell::is_port(const std::string& net) const { return port(net) != nullptr; }

const Port* Cell::port(const std::string& net) const {
  for (const auto& p : ports)
    if (p.name == net) return &p;
  return nullptr;
}

int parse_length_nm(const std::string& value, const std::string& where) {
  std::size_t used = 0;
  double number = 0;
  try {
    number = std::stod(value, &used);
  } catch (const std::exception&) {
    throw Error(where + ": not a length: '" + value + "'");
  }
  std::string unit = upper(value.substr(used));
  double scale = 0;
  if (unit == "U") scale = 1000.0;
  else if (unit == "N") scale = 1.0;
  else if (unit == "" || unit == "M") scale = unit == "" ? 1e9 : 1e6;
  else throw Error(where + ": unknown unit in '" + value + "'");
  double nm = number * scale;
  long rounded = std::lround(nm);
  if (std::fabs(nm - static_cast<double>(rounded)) > 1e-6 || rounded <= 0)
    throw Error(where + ": length off the 1 nm grid: '" + value + "'");
  return static_cast<int>(rounded);
}

Cell parse_cdl(const std::string& text, const std::string& origin) {
  Cell cell;
  bool inside = false, closed = false;
  std::istringstream stream(text);
  std::string line;
  int number = 0;
  std::map<std::string, PinDirection> directions;

  while (std::getline(stream, line)) {
    ++number;
    std::string where = origin + ":" + std::to_string(number);
    auto words = split(line);
    if (words.empty()) continue;
    std::string head = upper(words[0]);

    // pin directions
    if (head == "*.PININFO") {
      for (std::size_t i = 1; i < words.size(); ++i) {
        auto colon = words[i].find(':');
        if (colon == std::string::npos) throw Error(where + ": garbled PININFO entry '" + words[i] + "'");
        std::string kind = upper(words[i].substr(colon + 1));
        PinDirection direction = kind == "I" ? PinDirection::Input
                               : kind == "O" ? PinDirection::Output
                               : kind == "B" ? PinDirection::InOut
                                             : throw Error(where + ": unknown pin kind '" + kind + "'");
        directions[words[i].substr(0, colon)] = direction;
      }
      continue;
    }
    if (head[0] == '*') continue;
    if (head[0] == '+') throw Error(where + ": continuation lines are not supported");

    if (head == ".SUBCKT") {
      if (inside || closed) throw Error(where + ": only one .SUBCKT a file");
      if (words.size() < 2) throw Error(where + ": .SUBCKT without a name");
      cell.name = words[1];
      for (std::size_t i = 2; i < words.size(); ++i) cell.ports.push_back({words[i], PinDirection::InOut});
      inside = true;
      continue;
    }
    if (head == ".ENDS") {
      if (!inside) throw Error(where + ": .ENDS without .SUBCKT");
      inside = false;
      closed = true;
      continue;
    }
    if (!inside) throw Error(where + ": line outside .SUBCKT: '" + line + "'");

    // transistors
    if (head[0] != 'M') throw Error(where + ": unknown element '" + words[0] + "'");
    if (words.size() < 8) throw Error(where + ": garbled device line '" + line + "'");
    Device device;
    device.name = words[0];
    device.drain = words[1];
    device.gate = words[2];
    device.source = words[3];
    device.bulk = words[4];
    std::string model = words[5];
    if (model == "sg13_lv_nmos") device.row = Row::N;
    else if (model == "sg13_lv_pmos") device.row = Row::P;
    else throw Error(where + ": unknown device '" + model + "'");
    for (std::size_t i = 6; i < words.size(); ++i) {
      auto equal = words[i].find('=');
      if (equal == std::string::npos) throw Error(where + ": garbled parameter '" + words[i] + "'");
      std::string key = upper(words[i].substr(0, equal));
      std::string value = words[i].substr(equal + 1);
      if (key == "W") device.width = parse_length_nm(value, where);
      else if (key == "L") device.length = parse_length_nm(value, where);
      else if ((key == "M" || key == "NG") && value == "1") continue;
      else throw Error(where + ": unsupported parameter '" + words[i] + "'");
    }
    if (device.width == 0 || device.length == 0) throw Error(where + ": device without w and l");
    for (const auto& other : cell.devices)
      if (other.name == device.name) throw Error(where + ": duplicate device " + device.name);
    cell.devices.push_back(device);
  }

  if (inside) throw Error(origin + ": .SUBCKT without .ENDS");
  if (!closed) throw Error(origin + ": no .SUBCKT found");
  if (cell.devices.empty()) throw Error(origin + ": cell has no devices");
  for (auto& port : cell.ports) {
    auto found = directions.find(port.name);
    if (found == directions.end()) throw Error(origin + ": port " + port.name + " missing from PININFO");
    port.direction = found->second;
  }
  for (const auto& supply : {"VDD", "VSS"})
    if (!cell.is_port(supply)) throw Error(origin + ": supply port " + std::string(supply) + " missing");
  return cell;
}

Cell read_cdl(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw Error("cannot read " + path);
  std::stringstream buffer;
  buffer << file.rdbuf();
  return parse_cdl(buffer.str(), path);
}

bool in_island(const Device& device) { return device.row == Row::P && device.bulk != "VDD"; }

std::vector<Element> fold(const Cell& cell, int max_width_n, int max_width_p) {
  std::vector<Element> elements;
  for (const auto& device : cell.devices) {
    if (in_island(device)) continue;
    int limit = device.row == Row::N ? max_width_n : max_width_p;
    int fingers = (device.width + limit - 1) / limit;
    if (device.width % fingers != 0)
      throw Error(cell.name + ": " + device.name + " does not fold evenly into " + std::to_string(fingers) + " fingers");
    int finger_width = device.width / fingers;
    if (finger_width % 5 != 0)
      throw Error(cell.name + ": " + device.name + " finger width off the 5 nm grid");
    for (int f = 0; f < fingers; ++f) {
      Element element;
      element.device = device.name;
      element.finger = f;
      element.row = device.row;
      element.gate = device.gate;
      // alternate fingers share the drain
      element.left = f % 2 == 0 ? device.source : device.drain;
      element.right = f % 2 == 0 ? device.drain : device.source;
      element.width = finger_width;
      element.length = device.length;
      elements.push_back(element);
    }
  }
  return elements;
}

}  // namespace apsis
