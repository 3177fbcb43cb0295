// ----------------------------------------------------------------------------
// test_char.cpp: characteriser readers, measurements and writers
// ----------------------------------------------------------------------------
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <filesystem>
#include <fstream>

#include "char/deck.h"
#include "char/liberty.h"
#include "char/measure.h"
#include "char/setup.h"
#include "common.h"
#include "netlist/cdl.h"

using namespace apsis;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

// Input ramps 0 to 1 V from 1 to 2 ns; output falls linearly from 1 V to
// 0 V between fall_start and fall_end; the supply draws 1 nA, plus 1 uA
// from 2 to 3 ns.
std::string falling_wave(double fall_start, double fall_end, double stop) {
  std::string text = "time v(a) v(y) i(vvdd) i(va)\n";
  for (double t = 0; t <= stop + 1e-21; t += 0.01e-9) {
    double in = t < 1e-9 ? 0 : t > 2e-9 ? 1 : (t - 1e-9) / 1e-9;
    double out = t < fall_start ? 1 : t > fall_end ? 0 : 1 - (t - fall_start) / (fall_end - fall_start);
    double supply = -(1e-9 + (t >= 2e-9 && t < 3e-9 ? 1e-6 : 0));
    char line[160];
    std::snprintf(line, sizeof line, "%.12e %.9e %.9e %.9e %.9e\n", t, in, out, supply, -1e-12);
    text += line;
  }
  return text;
}

EdgeSpec falling_spec(double end) {
  EdgeSpec spec;
  spec.input = "v(a)";
  spec.output = "v(y)";
  spec.supply = "i(vvdd)";
  spec.sources = {"i(va)"};
  spec.input_rises = true;
  spec.output_rises = false;
  spec.start = 1e-9;
  spec.ramp = 1e-9;
  spec.end = end;
  spec.vdd = 1;
  spec.load = 1e-15;
  return spec;
}

std::string temp_file(const std::string& name, const std::string& text) {
  auto path = scratch("char_" + name);
  std::ofstream(path) << text;
  return path.string();
}

const char* kSetup = R"(cell   = "demo"
inputs = ["A", "B"]
pairs  = [["A", "B"]]
[outputs]
Y = "A&!B"
[[arc]]
from  = "A"
to    = "Y"
sense = "positive_unate"
[grid]
loads_ff     = [1, 2]
slew_factors = [1, 2]
self_load_ff = 2
settle       = 12
[corner.tt_1p20V_25C]
gate_delay_ns    = 0.1
longest_delay_ns = 0.2
)";

}  // namespace

// ---- waveform reader -----------------------------------------------------------
TEST_CASE("wrdata file is read by column", "[char]") {
  Waveform wave = parse_wrdata("time v(a) i(vvdd)\n0 0 -1e-9\n1e-9 1.2 -2e-9\n", "demo");
  REQUIRE(wave.time.size() == 2);
  REQUIRE(wave.column("v(a)")[1] == 1.2);
  REQUIRE_THROWS_WITH(wave.column("v(b)"), ContainsSubstring("no column v(b)"));
}

TEST_CASE("garbled or missing waveforms fail", "[char]") {
  REQUIRE_THROWS_WITH(parse_wrdata("", "demo"), ContainsSubstring("empty"));
  REQUIRE_THROWS_WITH(parse_wrdata("v(a) time\n0 0\n1 1\n", "demo"), ContainsSubstring("not time"));
  REQUIRE_THROWS_WITH(parse_wrdata("time v(a)\n0 0\n1e-9 nan\n", "demo"), ContainsSubstring("holds 'nan'"));
  REQUIRE_THROWS_WITH(parse_wrdata("time v(a)\n0 0\n1e-9 0.5x\n", "demo"), ContainsSubstring("holds"));
  REQUIRE_THROWS_WITH(parse_wrdata("time v(a)\n0 0\n1e-9 0.5 0.7\n", "demo"), ContainsSubstring("3 fields"));
  REQUIRE_THROWS_WITH(parse_wrdata("time v(a)\n1e-9 0\n0 0.5\n", "demo"), ContainsSubstring("backwards"));
  REQUIRE_THROWS_WITH(parse_wrdata("time v(a)\n0 0\n", "demo"), ContainsSubstring("fewer than two"));
  REQUIRE_THROWS_WITH(read_wrdata("/nonexistent/point0.txt"), ContainsSubstring("did not run"));
}

// ---- crossings ---------------------------------------------------------------
TEST_CASE("a crossing counts only inside the window", "[char]") {
  std::vector<double> t = {0, 1, 2}, v = {0, 0.4, 1.0};
  double at = crossing(t, v, 0.7, true, 0, 2);
  REQUIRE(at == Approx(1.5));
  REQUIRE(crossing(t, v, 0.7, true, 0, 1.51) == Approx(1.5));
  REQUIRE(crossing(t, v, 0.7, true, 0, 1.49) < 0);
  REQUIRE(crossing(t, v, 0.7, true, 1.51, 2) < 0);
  REQUIRE(crossing(t, v, 0.7, false, 0, 2) < 0);
}

TEST_CASE("integral and value between time points", "[char]") {
  std::vector<double> t = {0, 1, 2}, v = {0, 2, 2};
  REQUIRE(value_at(t, v, 0.5) == Approx(1));
  REQUIRE(integral(t, v, 0, 2) == Approx(3));
  REQUIRE(integral(t, v, 0.5, 1.5) == Approx(0.75 + 1));
}

// ---- edge measurement ----------------------------------------------------------
TEST_CASE("edge delay, slew and energy of a known waveform", "[char]") {
  Waveform wave = parse_wrdata(falling_wave(2e-9, 3e-9, 14e-9), "demo");
  EdgeResult result = measure_edge(wave, falling_spec(14e-9));
  REQUIRE(result.delay == Approx(1e-9).epsilon(1e-3));
  REQUIRE(result.slew == Approx(0.6e-9).epsilon(1e-3));
  // 1 uA for 1 ns beyond the 1 nA floor, at 1 V, less the half sample that
  // the trapezoid loses at the pulse's edges; no CV^2 on a falling edge
  REQUIRE(result.energy == Approx(0.99e-15).epsilon(2e-3));
  REQUIRE(result.charge.at(0) == Approx(0).margin(1e-20));
}

TEST_CASE("an edge counts the time points strictly between its slew crossings", "[char]") {
  // Y falls from 1 V at 2 ns to 0 V at 4 ns: 80% at 2.4 ns, 20% at 3.6 ns,
  // with samples at 2.5, 3 and 3.5 ns between them
  std::string text = "time v(a) v(y) i(vvdd) i(va)\n";
  for (double ns : {0.0, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 6.0, 10.0, 20.0}) {
    double in = ns < 1 ? 0 : ns > 2 ? 1 : ns - 1;
    double out = ns < 2 ? 1 : ns > 4 ? 0 : 1 - (ns - 2) / 2;
    text += number_text(ns * 1e-9, "%.9e") + " " + number_text(in, "%.9e") + " " + number_text(out, "%.9e") +
            " -1e-9 0\n";
  }
  EdgeResult result = measure_edge(parse_wrdata(text, "demo"), falling_spec(20e-9));
  REQUIRE(result.points == 3);
  REQUIRE(result.low_at == Approx(2.4e-9));
  REQUIRE(result.high_at == Approx(3.6e-9));
}

TEST_CASE("an output that never passes its threshold is an error, never a zero", "[char]") {
  Waveform stuck = parse_wrdata(falling_wave(20e-9, 30e-9, 14e-9), "demo");
  REQUIRE_THROWS_WITH(measure_edge(stuck, falling_spec(14e-9)), ContainsSubstring("never passes 50%"));
}

TEST_CASE("the last threshold just inside and just outside the window", "[char]") {
  // 20% falls at 2.8 ns of a 2 to 3 ns fall
  Waveform wave = parse_wrdata(falling_wave(2e-9, 3e-9, 14e-9), "demo");
  EdgeSpec inside = falling_spec(14e-9);
  REQUIRE_NOTHROW(measure_edge(wave, inside));
  Waveform late = parse_wrdata(falling_wave(2e-9, 13.5e-9, 14e-9), "demo");
  // 20% at 11.2 ns: inside a window to 11.3 ns, outside one to 11.1 ns
  EdgeSpec wide = falling_spec(11.3e-9), narrow = falling_spec(11.1e-9);
  REQUIRE_THROWS_WITH(measure_edge(late, wide), ContainsSubstring("energy window"));
  REQUIRE_THROWS_WITH(measure_edge(late, narrow), ContainsSubstring("never passes 20%"));
}

TEST_CASE("a transient that stopped early or an output off its rail fails", "[char]") {
  Waveform wave = parse_wrdata(falling_wave(2e-9, 3e-9, 14e-9), "demo");
  REQUIRE_THROWS_WITH(measure_edge(wave, falling_spec(15e-9)), ContainsSubstring("stopped"));
  EdgeSpec rising = falling_spec(14e-9);
  rising.output_rises = true;
  REQUIRE_THROWS_WITH(measure_edge(wave, rising), ContainsSubstring("away from its rail"));
}

// ---- leakage log ---------------------------------------------------------------
TEST_CASE("leakage log lines by state", "[char]") {
  auto found = read_leakage_log("noise\napsis_leak 1 -2e-11 0\napsis_leak 0 -5e-11 1e-15\n", 2, 2, "demo");
  REQUIRE(found.at(0)[0] == -5e-11);
  REQUIRE(found.at(1)[1] == 0);
}

TEST_CASE("a missing, doubled or garbled leakage line fails", "[char]") {
  REQUIRE_THROWS_WITH(read_leakage_log("apsis_leak 0 -5e-11 0\n", 2, 2, "demo"), ContainsSubstring("state 1"));
  REQUIRE_THROWS_WITH(read_leakage_log("", 1, 2, "demo"), ContainsSubstring("state 0"));
  REQUIRE_THROWS_WITH(read_leakage_log("apsis_leak 0 -5e-11 0\napsis_leak 0 -5e-11 0\n", 1, 2, "demo"),
                      ContainsSubstring("twice"));
  REQUIRE_THROWS_WITH(read_leakage_log("apsis_leak 0 -5e-11\n", 1, 2, "demo"), ContainsSubstring("1 currents"));
  REQUIRE_THROWS_WITH(read_leakage_log("apsis_leak 0 -5e-11 x\n", 1, 2, "demo"), ContainsSubstring("garbled"));
  REQUIRE_THROWS_WITH(read_leakage_log("apsis_leak 3 -5e-11 0\n", 1, 2, "demo"), ContainsSubstring("out of range"));
}

// ---- set-up ------------------------------------------------------------------
TEST_CASE("a .char file with a pair gives two legal states", "[char]") {
  Setup setup = read_setup(temp_file("pair.char", kSetup));
  REQUIRE(setup.states.size() == 2);
  REQUIRE(when_text(setup.states[0]) == "!A&B");
  REQUIRE(when_text(setup.states[1]) == "A&!B");
  REQUIRE(partner(setup, "A") == "B");
  REQUIRE(setup.corners.at("tt_1p20V_25C").slews[1] == Approx(0.2e-9));
}

TEST_CASE("a .char file with an unknown key, a bad sense or a falling grid fails", "[char]") {
  std::string text = kSetup;
  REQUIRE_THROWS_WITH(read_setup(temp_file("key.char", "colour = 1\n" + text)), ContainsSubstring("unknown key"));
  std::string sense = text;
  sense.replace(sense.find("positive_unate"), 14, "both");
  REQUIRE_THROWS_WITH(read_setup(temp_file("sense.char", sense)), ContainsSubstring("neither"));
  std::string grid = text;
  grid.replace(grid.find("[1, 2]"), 6, "[2, 1]");
  REQUIRE_THROWS_WITH(read_setup(temp_file("grid.char", grid)), ContainsSubstring("must rise"));
  REQUIRE_THROWS_WITH(read_setup(temp_file("broken.char", "cell = \n")), ContainsSubstring("broken.char"));
  REQUIRE_THROWS_WITH(read_setup("/nonexistent/x.char"), ContainsSubstring("cannot be read"));
}

TEST_CASE("the project's .char files and corners read", "[char]") {
  for (const char* cell : {"sap_drv_x1", "dly_se_x1"}) {
    Setup setup = read_setup(source_path(std::string("cells/") + cell + "/" + cell + ".char"));
    for (const auto& corner : read_corners(source_path("signoff/saptl.limits.toml")))
      REQUIRE(setup.corners.count(corner.name) == 1);
  }
}

// ---- decks -------------------------------------------------------------------
TEST_CASE("a point's window holds the energy window of a slow edge", "[char]") {
  Setup setup = read_setup(temp_file("window.char", kSetup));
  const CornerGrid& grid = setup.corners.at("tt_1p20V_25C");
  Point p = point_timing(setup, grid, 0, 1, 1);
  double scale = 1 + setup.loads[1] / setup.self_load;
  REQUIRE(p.second_start - p.first_start == Approx(6 * p.ramp + 12 * 0.2e-9 * scale));
  REQUIRE(p.max_step <= p.ramp / 4);
  REQUIRE(p.max_step <= grid.gate_delay * scale / 4);
}

TEST_CASE("the arc deck moves the pair together", "[char]") {
  Setup setup = read_setup(temp_file("deck.char", kSetup));
  Corner corner{"tt_1p20V_25C", "tt", 1.2, 25};
  auto points = arc_points(setup, setup.corners.at(corner.name), setup.arcs[0]);
  REQUIRE(points.size() == 4);
  setenv("PDK_ROOT", "/opt/pdk", 0);
  std::string deck = arc_deck(setup, corner, setup.arcs[0], points, "demo.spice", {"A", "B", "Y", "VDD", "VSS"});
  REQUIRE_THAT(deck, ContainsSubstring("va a 0 pwl(0 0 {t1} 0"));
  REQUIRE_THAT(deck, ContainsSubstring("vb b 0 pwl(0 {vdd} {t1} {vdd}"));
  REQUIRE_THAT(deck, ContainsSubstring("set num_threads=1"));
  REQUIRE_THAT(deck, ContainsSubstring("wrdata point3.txt"));
  REQUIRE_THAT(deck, ContainsSubstring("mos_tt"));
}

TEST_CASE("a coarse edge gets a grid and an edge just at the bound keeps none", "[char]") {
  EdgeResult coarse, fine;
  coarse.slew = fine.slew = 4e-9;
  coarse.low_at = fine.low_at = 10e-9;
  coarse.points = kEdgePoints - 1;
  fine.points = kEdgePoints;
  Point p;
  REQUIRE_FALSE(refine(p, fine, fine));
  REQUIRE(p.grid[0].count == 0);
  REQUIRE(p.grid[1].count == 0);
  REQUIRE(refine(p, fine, coarse));
  REQUIRE(p.grid[0].count == 0);
  REQUIRE(p.grid[1].spacing == Approx(4e-9 / (2 * kEdgePoints)));
  REQUIRE(p.grid[1].start == Approx(6e-9));
  REQUIRE(p.grid[1].count * p.grid[1].spacing == Approx(3 * 4e-9));
  Point q;
  REQUIRE(refine(q, coarse, fine));
  REQUIRE(q.grid[0].count > 0);
  REQUIRE(q.grid[1].count == 0);
  coarse.low_at = 1e-9;
  REQUIRE(refine(q, coarse, fine));
  REQUIRE(q.grid[0].start == 0);
  coarse.slew = 0;
  REQUIRE_THROWS(refine(q, coarse, fine));
}

TEST_CASE("a deck of refined points keeps their names and sets their grids", "[char]") {
  Setup setup = read_setup(temp_file("refine.char", kSetup));
  Corner corner{"tt_1p20V_25C", "tt", 1.2, 25};
  auto points = arc_points(setup, setup.corners.at(corner.name), setup.arcs[0]);
  setenv("PDK_ROOT", "/opt/pdk", 0);
  std::vector<std::string> ports = {"A", "B", "Y", "VDD", "VSS"};
  REQUIRE_THAT(arc_deck(setup, corner, setup.arcs[0], points, "demo.spice", ports),
               !ContainsSubstring("vgrid"));
  Point coarse = points[2];
  coarse.grid[1] = {5e-9, 1e-11, 120};
  std::string deck = arc_deck(setup, corner, setup.arcs[0], {coarse}, "demo.spice", ports);
  REQUIRE_THAT(deck, ContainsSubstring("wrdata point2.txt"));
  REQUIRE_THAT(deck, !ContainsSubstring("point0.txt"));
  REQUIRE_THAT(deck, ContainsSubstring("vgrid2 grid2 0 pulse(0 1 {g2_start}"));
  REQUIRE_THAT(deck, ContainsSubstring("alterparam g2_start=5e-09\nalterparam g2_spacing=1e-11\nalterparam g2_pulses=30"));
  REQUIRE_THAT(deck, ContainsSubstring("alterparam g1_start=" + number_text(2 * coarse.stop, "%.9g")));
}

// ---- writers -----------------------------------------------------------------
TEST_CASE("Liberty functions become Verilog expressions", "[char]") {
  REQUIRE(verilog_expression("GO&!PRE") == "GO&~PRE");
  REQUIRE(verilog_expression("!(A+B)") == "~(A|B)");
}

TEST_CASE("the Liberty and Verilog writers give tables, states and specify delays", "[char]") {
  Setup setup = read_setup(temp_file("writer.char", kSetup));
  setup.area = 7.2576;
  CellResult cell;
  cell.setup = setup;
  Table t;
  t.slews = {1e-10, 2e-10};
  t.loads = {1e-15, 2e-15};
  t.values = {{1e-10, 2e-10}, {3e-10, 4e-10}};
  Edge edge{t, t, t, ""};
  cell.arcs.push_back({setup.arcs[0], edge, edge});
  cell.capacitance = {{1e-15, 1.2e-15}, {2e-15, 2e-15}};
  cell.leakage = {1e-11, 3e-11};
  Corner corner{"tt_1p20V_25C", "tt", 1.2, 25};
  std::string lib = liberty_text(corner, {cell});
  REQUIRE_THAT(lib, ContainsSubstring("area : 7.2576;"));
  REQUIRE_THAT(lib, ContainsSubstring("cell_leakage_power : 20;"));
  REQUIRE_THAT(lib, ContainsSubstring("when : \"A&!B\";"));
  REQUIRE_THAT(lib, ContainsSubstring("rise_capacitance : 0.001;"));
  REQUIRE_THAT(lib, ContainsSubstring("\"0.3, 0.4\""));
  REQUIRE_THAT(lib, ContainsSubstring("index_2 (\"0.001, 0.002\")"));
  cell.leakage.pop_back();
  REQUIRE_THROWS(liberty_text(corner, {cell}));
  std::string model = verilog_text(cell, "test tables");
  REQUIRE_THAT(model, ContainsSubstring("generated by apsis char"));
  REQUIRE_THAT(model, ContainsSubstring("assign Y = A&~B;"));
  REQUIRE_THAT(model, ContainsSubstring("(A => Y) = (0.4, 0.4);"));
}
