// ----------------------------------------------------------------------------
// cdl.h: CDL schematic reader and device folding
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace apsis {

struct Error : std::runtime_error {
  using std::runtime_error::runtime_error;
};

enum class Row { N, P };

struct Device {
  std::string name;
  Row row = Row::N;
  std::string drain, gate, source, bulk;
  int width = 0;   // nm
  int length = 0;  // nm
};

enum class PinDirection { Input, Output, InOut };

struct Port {
  std::string name;
  PinDirection direction = PinDirection::InOut;
};

struct Cell {
  std::string name;
  std::vector<Port> ports;
  std::vector<Device> devices;
  bool is_supply(const std::string& net) const { return net == "VDD" || net == "VSS"; }
  bool is_port(const std::string& net) const;
  const Port* port(const std::string& net) const;
};

// One folded finger: the unit the placer works with.
struct Element {
  std::string device;
  int finger = 0;
  Row row = Row::N;
  std::string gate, left, right;  // diffusion nets before any flip
  int width = 0;
  int length = 0;
};

// A PMOS whose body is not VDD sits in an NWell island of its own, outside
// the rows; fold leaves it out.
bool in_island(const Device& device);

Cell read_cdl(const std::string& path);
Cell parse_cdl(const std::string& text, const std::string& origin);
std::vector<Element> fold(const Cell& cell, int max_width_n, int max_width_p);
int parse_length_nm(const std::string& value, const std::string& where);

}  // namespace apsis
