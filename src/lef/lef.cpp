// ----------------------------------------------------------------------------
// lef.cpp: LEF abstract writer
// ----------------------------------------------------------------------------
#include "lef/lef.h"

#include <cstdio>
#include <fstream>
#include <sstream>

namespace apsis {

namespace {

std::string um(long nm) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.3f", nm / 1000.0);
  return buffer;
}

std::string layer_name(const Layer& layer) {
  if (layer.number == 8) return "Metal1";
  if (layer.number == 10) return "Metal2";
  if (layer.number == 19) return "Via1";
  throw Error("no LEF layer for GDS layer " + std::to_string(layer.number));
}

void rects(std::ostringstream& out, std::vector<Rect> shapes, const std::string& indent) {
  std::sort(shapes.begin(), shapes.end(), [](const Rect& a, const Rect& b) {
    return std::tie(a.layer.number, a.x0, a.y0, a.x1, a.y1) < std::tie(b.layer.number, b.x0, b.y0, b.x1, b.y1);
  });
  int current = -1;
  for (const auto& r : shapes) {
    if (r.layer.number != current) {
      out << indent << "LAYER " << layer_name(r.layer) << " ;\n";
      current = r.layer.number;
    }
    out << indent << "  RECT " << um(r.x0) << " " << um(r.y0) << " " << um(r.x1) << " " << um(r.y1) << " ;\n";
  }
}

}  // namespace

std::string lef_text(const Cell& cell, const Abstract& a) {
  std::ostringstream out;
  out << "# ----------------------------------------------------------------------------\n"
      << "# " << a.name << ".lef: abstract written by apsis draw\n"
      << "# ----------------------------------------------------------------------------\n"
      << "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n";
  out << "MACRO " << a.name << "\n"
      << "  CLASS CORE ;\n  ORIGIN 0 0 ;\n"
      << "  FOREIGN " << a.name << " 0 0 ;\n"
      << "  SIZE " << um(a.width) << " BY " << um(a.height) << " ;\n"
      << "  SYMMETRY X Y ;\n  SITE CoreSite ;\n";
  for (const auto& port : cell.ports) {
    std::vector<Rect> shapes;
    for (const auto& r : a.pins)
      if (r.net == port.name) shapes.push_back(r);
    if (shapes.empty()) throw Error(a.name + ": pin " + port.name + " has no shape");
    bool supply = cell.is_supply(port.name);
    const char* direction = port.direction == PinDirection::Input ? "INPUT"
                          : port.direction == PinDirection::Output ? "OUTPUT" : "INOUT";
    out << "  PIN " << port.name << "\n"
        << "    DIRECTION " << direction << " ;\n"
        << "    USE " << (port.name == "VDD" ? "POWER" : port.name == "VSS" ? "GROUND" : "SIGNAL") << " ;\n";
    if (supply) out << "    SHAPE ABUTMENT ;\n";
    out << "    PORT\n";
    rects(out, shapes, "      ");
    out << "    END\n  END " << port.name << "\n";
  }
  out << "  OBS\n";
  rects(out, a.obstruct, "    ");
  out << "  END\nEND " << a.name << "\n\nEND LIBRARY\n";
  return out.str();
}

void write_lef(const std::string& path, const Cell& cell, const Abstract& abstract) {
  std::ofstream file(path);
  if (!file) throw Error("cannot write " + path);
  file << lef_text(cell, abstract);
}

}  // namespace apsis
