// ----------------------------------------------------------------------------
// deck.cpp: ngspice decks of the characteriser
// ----------------------------------------------------------------------------
#include "char/deck.h"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <sstream>

#include "netlist/cdl.h"

namespace apsis {

namespace {

std::string number(double value) { return number_text(value, "%.9g"); }

std::string lower(std::string text) {
  for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

// DUT, supplies and a source for every input
std::string circuit(const Setup& setup, const std::string& netlist, const std::vector<std::string>& ports) {
  std::ostringstream out;
  out << ".include \"" << netlist << "\"\n";
  out << "xdut";
  for (const auto& port : ports) out << " " << node(port);
  out << " " << setup.cell << "\n";
  out << "vvdd vdd 0 {vdd}\nvvss vss 0 0\n";
  return out.str();
}

const char* kOptions = ".option noinit method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-16\n";

}  // namespace

std::string node(const std::string& port) { return lower(port); }

Point point_timing(const Setup& setup, const CornerGrid& grid, std::size_t side, std::size_t slew, std::size_t load) {
  Point point;
  point.side = side;
  point.slew = slew;
  point.load = load;
  point.ramp = grid.slews[slew] / 0.6;
  double scale = 1 + setup.loads[load] / setup.self_load;
  double window = 6 * point.ramp + setup.settle * grid.longest * scale;
  point.first_start = point.ramp;
  point.second_start = point.first_start + window;
  point.stop = point.second_start + window;
  point.max_step = std::min({window / 100, point.ramp / 4, grid.gate_delay * scale / 4});
  return point;
}

std::vector<Point> arc_points(const Setup& setup, const CornerGrid& grid, const Arc& arc) {
  std::vector<Point> points;
  for (std::size_t side = 0; side < arc.sides.size(); ++side)
    for (std::size_t slew = 0; slew < grid.slews.size(); ++slew)
      for (std::size_t load = 0; load < setup.loads.size(); ++load) {
        points.push_back(point_timing(setup, grid, side, slew, load));
        points.back().index = points.size() - 1;
      }
  return points;
}

bool refine(Point& point, const EdgeResult& first, const EdgeResult& second) {
  bool changed = false;
  const EdgeResult* edges[2] = {&first, &second};
  for (int k = 0; k < 2; ++k) {
    const EdgeResult& edge = *edges[k];
    if (edge.points >= kEdgePoints) continue;
    if (!(edge.slew > 0)) throw Error("an output edge without a slew cannot be refined");
    Grid& grid = point.grid[k];
    grid.spacing = edge.slew / (2 * kEdgePoints);
    grid.start = std::max(0.0, edge.low_at - edge.slew);
    grid.count = 6 * kEdgePoints;
    changed = true;
  }
  return changed;
}

std::vector<std::string> subckt_ports(const std::string& netlist, const std::string& cell) {
  std::ifstream in(netlist);
  if (!in) throw Error(netlist + ": no netlist of " + cell);
  std::string line;
  while (std::getline(in, line)) {
    std::istringstream words(line);
    std::string keyword, name;
    words >> keyword >> name;
    if (lower(keyword) != ".subckt" || name != cell) continue;
    std::vector<std::string> ports;
    std::string port;
    while (words >> port) ports.push_back(port);
    return ports;
  }
  throw Error(netlist + ": no .subckt " + cell);
}

std::string corner_header(const Corner& corner) {
  std::string models = expand("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models");
  std::ostringstream out;
  out << ".lib " << models << "/cornerMOSlv.lib mos_" << corner.process << "\n";
  out << ".lib " << models << "/cornerMOShv.lib mos_" << corner.process << "\n";
  out << ".lib " << models << "/cornerRES.lib res_typ\n";
  out << ".lib " << models << "/cornerCAP.lib cap_typ\n";
  out << ".lib " << models << "/cornerHBT.lib hbt_typ\n";
  out << ".lib " << models << "/cornerDIO.lib dio_" << corner.process << "\n";
  out << ".temp " << number(corner.temp) << "\n";
  out << ".param vdd=" << number(corner.vdd) << "\n";
  return out.str();
}

std::string arc_deck(const Setup& setup, const Corner& corner, const Arc& arc, const std::vector<Point>& points,
                     const std::string& netlist, const std::vector<std::string>& ports) {
  std::string other = partner(setup, arc.from);
  std::ostringstream out;
  out << "* " << setup.cell << " " << arc.from << " to " << arc.to << " at " << corner.name
      << ", written by apsis char\n";
  out << corner_header(corner);
  const Point& first = points.front();
  out << ".param t1=" << number(first.first_start) << " t2=" << number(first.second_start)
      << " ramp=" << number(first.ramp) << " load=" << number(setup.loads[first.load]) << "\n";
  std::vector<std::string> statics;
  for (const auto& input : setup.inputs)
    if (input != arc.from && input != other) statics.push_back(input);
  for (const auto& input : statics) out << ".param level_" << node(input) << "=0\n";
  out << circuit(setup, netlist, ports);

  // arc input and its partner
  out << "v" << node(arc.from) << " " << node(arc.from) << " 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)\n";
  if (!other.empty())
    out << "v" << node(other) << " " << node(other) << " 0 pwl(0 {vdd} {t1} {vdd} {t1+ramp} 0 {t2} 0 {t2+ramp} {vdd})\n";
  for (const auto& input : statics) out << "v" << node(input) << " " << node(input) << " 0 {level_" << node(input) << "*vdd}\n";
  out << "cload " << node(arc.to) << " 0 {load}\n";

  // Each corner of a pulse is a breakpoint, which ngspice must land on, so a
  // pulse train forces time points over an output edge without bounding the
  // step of the whole transient.
  bool grids = false;
  for (const auto& p : points) grids |= p.grid[0].count > 0 || p.grid[1].count > 0;
  if (grids)
    for (int k = 1; k <= 2; ++k) {
      out << ".param g" << k << "_start=0 g" << k << "_spacing=1 g" << k << "_pulses=1\n";
      out << "vgrid" << k << " grid" << k << " 0 pulse(0 1 {g" << k << "_start} {g" << k << "_spacing} {g" << k
          << "_spacing} {g" << k << "_spacing} {4*g" << k << "_spacing} {g" << k << "_pulses})\n";
      out << "rgrid" << k << " grid" << k << " 0 1meg\n";
    }
  out << kOptions;

  out << ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\n";
  std::string vectors = "v(" + node(arc.from) + ") v(" + node(arc.to) + ") i(vvdd) i(v" + node(arc.from) + ")";
  if (!other.empty()) vectors += " i(v" + node(other) + ")";
  for (const Point& p : points) {
    const State& side = arc.sides[p.side];
    for (const auto& input : statics) {
      auto level = side.find(input);
      if (level == side.end())
        throw Error(setup.cell + ": arc " + arc.from + " to " + arc.to + " leaves input " + input + " without a level");
      out << "alterparam level_" << node(input) << "=" << level->second << "\n";
    }
    out << "alterparam t1=" << number(p.first_start) << "\nalterparam t2=" << number(p.second_start)
        << "\nalterparam ramp=" << number(p.ramp) << "\nalterparam load=" << number(setup.loads[p.load]) << "\n";
    if (grids)
      for (int k = 0; k < 2; ++k) {
        // An edge without a grid gets one pulse past the end of the run.
        const Grid& grid = p.grid[k];
        bool used = grid.count > 0;
        out << "alterparam g" << k + 1 << "_start=" << number(used ? grid.start : 2 * p.stop) << "\n"
            << "alterparam g" << k + 1 << "_spacing=" << number(used ? grid.spacing : p.stop) << "\n"
            << "alterparam g" << k + 1 << "_pulses=" << (used ? (grid.count + 3) / 4 : 1) << "\n";
      }
    out << "reset\n";
    out << "tran " << number(p.max_step) << " " << number(p.stop) << " 0 " << number(p.max_step) << "\n";
    out << "wrdata point" << p.index << ".txt " << vectors << "\n";
    out << "destroy all\n";
    out << "echo apsis_done " << p.index << "\n";
  }
  out << ".endc\n.end\n";
  return out.str();
}

std::string leakage_deck(const Setup& setup, const Corner& corner, const std::string& netlist,
                         const std::vector<std::string>& ports) {
  std::ostringstream out;
  out << "* " << setup.cell << " leakage at " << corner.name << ", written by apsis char\n";
  out << corner_header(corner);
  for (const auto& input : setup.inputs) out << ".param level_" << node(input) << "=0\n";
  out << circuit(setup, netlist, ports);
  for (const auto& input : setup.inputs)
    out << "v" << node(input) << " " << node(input) << " 0 {level_" << node(input) << "*vdd}\n";
  out << kOptions;
  out << ".control\nset num_threads=1\n";
  for (std::size_t k = 0; k < setup.states.size(); ++k) {
    for (const auto& [input, level] : setup.states[k])
      out << "alterparam level_" << node(input) << "=" << level << "\n";
    out << "reset\nop\nlet supply = i(vvdd)\n";
    std::string line = "echo apsis_leak " + std::to_string(k) + " $&supply";
    for (std::size_t i = 0; i < setup.inputs.size(); ++i) {
      out << "let input" << i << " = i(v" << node(setup.inputs[i]) << ")\n";
      line += " $&input" + std::to_string(i);
    }
    out << line << "\ndestroy all\n";
  }
  out << ".endc\n.end\n";
  return out.str();
}

EdgeSpec edge_spec(const Setup& setup, const Arc& arc, const Corner& corner, const Point& point, bool first) {
  EdgeSpec spec;
  spec.input = "v(" + node(arc.from) + ")";
  spec.output = "v(" + node(arc.to) + ")";
  spec.supply = "i(vvdd)";
  spec.sources.push_back("i(v" + node(arc.from) + ")");
  std::string other = partner(setup, arc.from);
  if (!other.empty()) spec.sources.push_back("i(v" + node(other) + ")");
  spec.input_rises = first;
  spec.output_rises = first == arc.positive;
  spec.start = first ? point.first_start : point.second_start;
  spec.end = first ? point.second_start : point.stop;
  spec.ramp = point.ramp;
  spec.vdd = corner.vdd;
  spec.load = setup.loads[point.load];
  return spec;
}

}  // namespace apsis
