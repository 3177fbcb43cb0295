// ----------------------------------------------------------------------------
// char.cpp: characterisation of cells in ngspice
// ----------------------------------------------------------------------------
#include "char/char.h"

#include <sched.h>
#include <sys/wait.h>
#include <unistd.h>

#include <array>
#include <cmath>
#include <cstdlib>
#include <fcntl.h>
#include <filesystem>
#include <fstream>
#include <map>
#include <optional>
#include <sstream>

#include "char/deck.h"
#include "char/measure.h"
#include "netlist/cdl.h"

namespace fs = std::filesystem;

namespace apsis {

namespace {

std::string read_text(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error(path + ": cannot be read");
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

void write_text(const std::string& path, const std::string& text) {
  fs::create_directories(fs::path(path).parent_path());
  std::ofstream out(path);
  out << text;
  if (!out) throw Error(path + ": cannot be written");
}

std::string with_unit(double value, double unit, const char* name) {
  return number_text(value / unit, "%.6g") + " " + name;
}

struct Planned {
  const Setup* setup;
  const Corner* corner;
  const Arc* arc;  // null for the leakage run
  std::vector<Point> points;
  std::size_t job;
  std::string folder;
  std::vector<std::string> waves;  // each point's waveform, from its last run
  std::vector<std::optional<std::array<EdgeResult, 2>>> edges;  // measured from waves, until a point runs again
};

// Runs of a coarse point with a finer grid before its edge is an error
constexpr int kRefineRuns = 3;

std::string arc_name(const Arc& arc) { return arc.from + "_" + arc.to; }

Table empty_table(const Setup& setup, const CornerGrid& grid) {
  Table t;
  t.slews = grid.slews;
  t.loads = setup.loads;
  t.values.assign(grid.slews.size(), std::vector<double>(setup.loads.size(), 0.0));
  return t;
}

std::string point_name(const Planned& plan, std::size_t k) {
  const Setup& setup = *plan.setup;
  const Arc& arc = *plan.arc;
  const CornerGrid& grid = setup.corners.at(plan.corner->name);
  const Point& p = plan.points[k];
  return setup.cell + " " + arc.from + " to " + arc.to + " at " + plan.corner->name + ", point " + std::to_string(k) +
         " (" + (arc.sides[p.side].empty() ? "" : state_text(arc.sides[p.side]) + ", ") + "slew " +
         with_unit(grid.slews[p.slew], 1e-9, "ns") + ", load " + with_unit(setup.loads[p.load], 1e-15, "fF") + ")";
}

// Both output edges of one point, input rising first, measured once a run
const std::array<EdgeResult, 2>& measure_point(Planned& plan, std::size_t k) {
  if (plan.edges[k]) return *plan.edges[k];
  try {
    Waveform wave = read_wrdata(plan.waves[k]);
    std::array<EdgeResult, 2> edges;
    for (bool first : {true, false}) {
      EdgeSpec spec = edge_spec(*plan.setup, *plan.arc, *plan.corner, plan.points[k], first);
      try {
        edges[first ? 0 : 1] = measure_edge(wave, spec);
      } catch (const Error& error) {
        throw Error(std::string(first ? "input rising: " : "input falling: ") + error.what());
      }
    }
    plan.edges[k] = edges;
    return *plan.edges[k];
  } catch (const Error& error) {
    throw Error(point_name(plan, k) + ": " + error.what());
  }
}

ArcResult measure_arc(Planned& plan,
                      std::map<std::string, std::vector<std::pair<double, double>>>& charges) {
  const Setup& setup = *plan.setup;
  const Corner& corner = *plan.corner;
  const Arc& arc = *plan.arc;
  const CornerGrid& grid = setup.corners.at(corner.name);
  std::vector<Edge> rise(arc.sides.size()), fall(arc.sides.size());
  for (std::size_t s = 0; s < arc.sides.size(); ++s)
    for (auto* edge : {&rise[s], &fall[s]}) {
      edge->delay = edge->slew = edge->energy = empty_table(setup, grid);
      edge->side = state_text(arc.sides[s]);
    }

  std::string other = partner(setup, arc.from);
  std::size_t middle_slew = grid.slews.size() / 2, middle_load = setup.loads.size() / 2;
  for (std::size_t k = 0; k < plan.points.size(); ++k) {
    const Point& p = plan.points[k];
    const auto& edges = measure_point(plan, k);
    for (bool first : {true, false}) {
      const EdgeResult& result = edges[first ? 0 : 1];
      if (result.points < kEdgePoints)
        throw Error(point_name(plan, k) + ": " + arc.to + " holds " + std::to_string(result.points) +
                    " time points between its slew thresholds after " + std::to_string(kRefineRuns) +
                    " runs with finer grids");
      Edge& edge = (first == arc.positive) ? rise[p.side] : fall[p.side];
      edge.delay.values[p.slew][p.load] = result.delay;
      edge.slew.values[p.slew][p.load] = result.slew;
      edge.energy.values[p.slew][p.load] = result.energy;
      if (p.side == 0 && p.slew == middle_slew && p.load == middle_load) {
        auto record = [&](const std::string& input, double charge, bool rising) {
          auto& list = charges[input];
          if (rising) list.push_back({std::fabs(charge) / corner.vdd, -1});
          else list.push_back({-1, std::fabs(charge) / corner.vdd});
        };
        record(arc.from, result.charge.at(0), first);
        if (!other.empty()) record(other, result.charge.at(1), !first);
      }
    }
  }
  return {arc, pick_slowest(rise), pick_slowest(fall)};
}

// Points whose output edge holds too few time points run again in a deck of
// their own, with a grid over that edge, until every edge holds enough.
void refine_coarse(std::vector<Planned>& plans, const std::map<std::string, std::string>& netlists,
                   const std::map<std::string, std::vector<std::string>>& ports, int cores) {
  for (int run = 1; run <= kRefineRuns; ++run) {
    std::vector<Job> jobs;
    std::size_t count = 0;
    for (auto& plan : plans) {
      if (!plan.arc) continue;
      std::vector<Point> coarse;
      std::vector<std::size_t> indices;
      for (std::size_t k = 0; k < plan.points.size(); ++k) {
        const auto& edges = measure_point(plan, k);
        if (!refine(plan.points[k], edges[0], edges[1])) continue;
        coarse.push_back(plan.points[k]);
        indices.push_back(k);
      }
      if (coarse.empty()) continue;
      std::string name = "refine" + std::to_string(run);
      std::string folder = plan.folder + "/" + name;
      fs::remove_all(folder);
      write_text(folder + "/" + name + ".sp", arc_deck(*plan.setup, *plan.corner, *plan.arc, coarse,
                                                       netlists.at(plan.setup->cell), ports.at(plan.setup->cell)));
      jobs.push_back({folder, name + ".sp", plan.setup->cell + " " + arc_name(*plan.arc) + " " + name + " at " +
                                                plan.corner->name, -1});
      for (std::size_t k : indices) {
        plan.waves[k] = folder + "/point" + std::to_string(k) + ".txt";
        plan.edges[k].reset();
      }
      count += coarse.size();
    }
    if (jobs.empty()) return;
    std::printf("apsis char: %zu points with a coarse output edge run again (run %d)\n", count, run);
    std::fflush(stdout);
    run_jobs(jobs, cores);
    for (const auto& job : jobs)
      if (job.status != 0)
        throw Error(job.what + ": ngspice exited with " + std::to_string(job.status) + "; see " + job.folder + "/run.log");
  }
}

std::vector<double> measure_leakage(const Planned& plan, const std::string& folder) {
  const Setup& setup = *plan.setup;
  const Corner& corner = *plan.corner;
  std::string where = setup.cell + " leakage at " + corner.name;
  auto currents = read_leakage_log(read_text(folder + "/run.log"), static_cast<int>(setup.states.size()),
                                   static_cast<int>(setup.inputs.size()) + 1, where);
  std::vector<double> power;
  for (std::size_t k = 0; k < setup.states.size(); ++k) {
    const auto& values = currents.at(static_cast<int>(k));
    double total = -corner.vdd * values[0];
    for (std::size_t i = 0; i < setup.inputs.size(); ++i)
      total -= setup.states[k].at(setup.inputs[i]) * corner.vdd * values[i + 1];
    power.push_back(total);
  }
  return power;
}

}  // namespace

int usable_cores() {
  cpu_set_t set;
  if (sched_getaffinity(0, sizeof set, &set) == 0) return std::max(1, CPU_COUNT(&set));
  long count = sysconf(_SC_NPROCESSORS_ONLN);
  return count > 0 ? static_cast<int>(count) : 1;
}

void run_jobs(std::vector<Job>& jobs, int cores) {
  std::map<pid_t, std::size_t> running;
  std::size_t next = 0;
  while (next < jobs.size() || !running.empty()) {
    while (next < jobs.size() && static_cast<int>(running.size()) < cores) {
      Job& job = jobs[next];
      pid_t pid = fork();
      if (pid < 0) throw Error("cannot start ngspice for " + job.what);
      if (pid == 0) {
        if (chdir(job.folder.c_str()) != 0) _exit(126);
        int log = open("run.log", O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (log < 0) _exit(126);
        dup2(log, 1);
        dup2(log, 2);
        execlp("ngspice", "ngspice", "-b", job.deck.c_str(), static_cast<char*>(nullptr));
        _exit(127);
      }
      running[pid] = next++;
    }
    int status = 0;
    pid_t done = wait(&status);
    if (done < 0) throw Error("lost track of the ngspice runs");
    auto found = running.find(done);
    if (found == running.end()) continue;
    jobs[found->second].status = WIFEXITED(status) ? WEXITSTATUS(status) : 128 + WTERMSIG(status);
    running.erase(found);
  }
}

int characterise(const CharOptions& options) {
  if (options.setups.empty()) throw Error("no .char file given");
  if (options.corners.empty()) throw Error("no corner list given (--corners FILE)");
  std::vector<Corner> corners = read_corners(options.corners);
  std::vector<Setup> setups;
  for (const auto& path : options.setups) setups.push_back(read_setup(path));

  std::map<std::string, std::string> netlists;
  std::map<std::string, std::vector<std::string>> ports;
  for (auto& setup : setups) {
    std::string netlist = setup.netlist.empty() ? options.netlists + "/" + setup.cell + ".spice" : setup.netlist;
    netlists[setup.cell] = fs::absolute(netlist).string();
    ports[setup.cell] = subckt_ports(netlist, setup.cell);
    for (const auto& port : ports[setup.cell]) {
      bool known = port == "VDD" || port == "VSS";
      for (const auto& input : setup.inputs) known |= input == port;
      for (const auto& [output, function] : setup.outputs) known |= output == port;
      if (!known) throw Error(setup.cell + ": port " + port + " of the netlist is in no list of the .char file");
    }
    if (options.leakage_only) continue;
    setup.area = lef_area(options.lef + "/" + setup.cell + ".lef");
    for (const auto& corner : corners)
      if (!setup.corners.count(corner.name))
        throw Error(setup.cell + ": the .char file has no grid for corner " + corner.name);
  }

  // SPICE_USERINIT_DIR loads the kit's OSDI models into every run.
  std::string init = expand("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice");
  setenv("SPICE_USERINIT_DIR", init.c_str(), 1);
  setenv("PDK", "ihp-sg13g2", 1);

  // decks
  std::vector<Job> jobs;
  std::vector<Planned> plans;
  for (const auto& corner : corners)
    for (const auto& setup : setups) {
      std::string base = options.out + "/char/" + corner.name + "/" + setup.cell;
      auto add = [&](const std::string& name, const std::string& deck, const Arc* arc, std::vector<Point> points) {
        std::string folder = base + "/" + name;
        fs::remove_all(folder);
        write_text(folder + "/" + name + ".sp", deck);
        jobs.push_back({folder, name + ".sp", setup.cell + " " + name + " at " + corner.name, -1});
        std::vector<std::string> waves;
        for (const auto& p : points) waves.push_back(folder + "/point" + std::to_string(p.index) + ".txt");
        std::size_t count = points.size();
        plans.push_back({&setup, &corner, arc, std::move(points), jobs.size() - 1, folder, std::move(waves), {}});
        plans.back().edges.resize(count);
      };
      add("leakage", leakage_deck(setup, corner, netlists[setup.cell], ports[setup.cell]), nullptr, {});
      if (options.leakage_only) continue;
      const CornerGrid& grid = setup.corners.at(corner.name);
      for (const auto& arc : setup.arcs) {
        auto points = arc_points(setup, grid, arc);
        add(arc_name(arc), arc_deck(setup, corner, arc, points, netlists[setup.cell], ports[setup.cell]), &arc, points);
      }
    }

  int cores = usable_cores();
  std::size_t total = 0;
  for (const auto& plan : plans) total += plan.points.size();
  std::printf("apsis char: %zu ngspice runs, %zu transient points, %d at once\n", jobs.size(), total, cores);
  std::fflush(stdout);
  run_jobs(jobs, cores);
  for (const auto& job : jobs)
    if (job.status != 0)
      throw Error(job.what + ": ngspice exited with " + std::to_string(job.status) + "; see " + job.folder + "/run.log");
  refine_coarse(plans, netlists, ports, cores);

  // measurements
  std::map<std::string, std::map<std::string, CellResult>> results;  // corner, cell
  std::map<std::string, std::map<std::string, std::map<std::string, std::vector<std::pair<double, double>>>>> charges;
  for (auto& plan : plans) {
    CellResult& cell = results[plan.corner->name][plan.setup->cell];
    cell.setup = *plan.setup;
    const Job& job = jobs[plan.job];
    if (!plan.arc) cell.leakage = measure_leakage(plan, job.folder);
    else cell.arcs.push_back(measure_arc(plan, charges[plan.corner->name][plan.setup->cell]));
  }

  for (const auto& corner : corners) {
    std::vector<CellResult> cells;
    for (const auto& setup : setups) {
      CellResult& cell = results[corner.name][setup.cell];
      std::string report;
      for (std::size_t k = 0; k < setup.states.size(); ++k)
        report += when_text(setup.states[k]) + " " + with_unit(cell.leakage[k], 1, "W") + "\n";
      write_text(options.out + "/char/" + corner.name + "/" + setup.cell + "/leakage.txt",
                 "# state leakage, generated by apsis char\n" + report);
      if (options.leakage_only) continue;
      for (const auto& input : setup.inputs) {
        const auto& list = charges[corner.name][setup.cell][input];
        double rise = 0, fall = 0;
        int rises = 0, falls = 0;
        for (const auto& [r, f] : list) {
          if (r >= 0) rise += r, ++rises;
          if (f >= 0) fall += f, ++falls;
        }
        if (!rises || !falls) throw Error(setup.cell + ": no arc moves input " + input + ", so its capacitance is unmeasured");
        cell.capacitance.push_back({rise / rises, fall / falls});
      }
      cells.push_back(cell);
    }
    if (options.leakage_only) continue;
    std::string path = options.out + "/lib/" + corner.name + "/apsis_" + corner.name + ".lib";
    write_text(path, liberty_text(corner, cells));
    std::printf("wrote %s\n", path.c_str());
  }

  if (!options.leakage_only) {
    if (!results.count(options.typical)) throw Error("the typical corner " + options.typical + " is not in the corner list");
    for (const auto& setup : setups) {
      std::string path = options.out + "/verilog/" + setup.cell + ".v";
      write_text(path, verilog_text(results[options.typical][setup.cell],
                                    "the " + options.typical + " Liberty at its middle grid point"));
      std::printf("wrote %s\n", path.c_str());
    }
  }
  for (const auto& corner : corners)
    for (const auto& setup : setups) {
      const CellResult& cell = results[corner.name][setup.cell];
      double sum = 0;
      for (double p : cell.leakage) sum += p;
      std::size_t worst = highest(cell.leakage);
      std::printf("%-12s %-14s leakage %s, highest %s at %s", setup.cell.c_str(), corner.name.c_str(),
                  with_unit(sum / cell.leakage.size(), 1e-12, "pW").c_str(),
                  with_unit(cell.leakage[worst], 1e-12, "pW").c_str(), when_text(setup.states[worst]).c_str());
      for (const auto& arc : cell.arcs) {
        std::size_t s = arc.rise.delay.slews.size() / 2, l = arc.rise.delay.loads.size() / 2;
        std::printf(", %s to %s %s / %s", arc.arc.from.c_str(), arc.arc.to.c_str(),
                    with_unit(arc.rise.delay.at(s, l), 1e-9, "ns").c_str(),
                    with_unit(arc.fall.delay.at(s, l), 1e-9, "ns").c_str());
      }
      std::printf("\n");
    }
  return 0;
}

}  // namespace apsis
