// ----------------------------------------------------------------------------
// main.cpp: apsis command line
// ----------------------------------------------------------------------------
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

#include "char/char.h"
#include "draw/draw.h"

namespace fs = std::filesystem;
using namespace apsis;

namespace {

struct Options {
  std::string rules = "tech/sg13g2.rules";
  std::string out = "build";
  std::vector<std::string> inputs;
  bool reuse = false;
};

Options parse(int argc, char** argv, int first) {
  Options options;
  for (int i = first; i < argc; ++i) {
    std::string arg = argv[i];
    auto value = [&]() {
      if (i + 1 >= argc) throw Error("missing value after " + arg);
      return std::string(argv[++i]);
    };
    if (arg == "--rules") options.rules = value();
    else if (arg == "--out") options.out = value();
    else if (arg == "--reuse-placement") options.reuse = true;
    else if (arg.rfind("--", 0) == 0) throw Error("unknown option " + arg);
    else options.inputs.push_back(arg);
  }
  if (options.inputs.empty()) throw Error("no CDL file given");
  return options;
}

void print_placement(const Placement& pl, const std::string& name) {
  std::string status = pl.proven ? "optimal" : "best found, optimum not proven";
  if (pl.refused > 0) status = "optimum " + pl.optimum.str() + (pl.proven ? " proven" : " not proven");
  if (!pl.source.empty()) status = "read from " + pl.source + (pl.roomy ? ", roomy pitch" : "");
  std::printf("%-12s placement %s (%s), width bound %d sites, breaks N %d (bound %d) P %d (bound %d), %.2f s, "
              "%u z3 resources\n",
              name.c_str(), pl.cost.str().c_str(), status.c_str(), pl.width_bound,
              pl.breaks(Row::N), pl.break_bound_n, pl.breaks(Row::P), pl.break_bound_p, pl.seconds, pl.resources);
}

void write_placement(const std::string& path, const Placement& pl) {
  std::ofstream file(path);
  file << "# element slot flip x_nm\n";
  if (pl.roomy) file << "pitch roomy\n";
  for (std::size_t e = 0; e < pl.elements.size(); ++e)
    file << pl.elements[e].device << "." << pl.elements[e].finger << " " << pl.slot[e] << " " << pl.flip[e] << " "
         << pl.x[e] << "\n";
  file << "# width_nm " << pl.width << " cost " << pl.cost.str() << "\n";
}

int command_cell(const Options& options) {
  Rules rules = Rules::read(options.rules);
  Tech tech(rules);
  for (const auto& input : options.inputs) {
    Cell cell = read_cdl(input);
    auto elements = fold(cell, tech.max_width_n(), tech.max_width_p());
    // A routing of an earlier run must not outlive a run that fails.
    const std::string saved_routing = options.out + "/" + cell.name + "/routing.txt";
    fs::remove(saved_routing);
    // The router judges each placement, so a placement that cannot be
    // routed gives way to the next best.
    Skeleton sk;
    Routing routing;
    std::string refusal;
    auto routes = [&](const Placement& candidate) {
      try {
        sk = build_skeleton(cell, tech, candidate);
        routing = route(cell, tech, sk);
        return true;
      } catch (const Error& error) {
        if (refusal.empty()) refusal = error.what();
        return false;
      }
    };
    // A floorplan beside the schematic (cells/X/X.placement) stands in for
    // the solver, as does the last placement with --reuse-placement.
    Placement pl;
    std::string floorplan = fs::path(input).replace_extension(".placement").string();
    std::string given = options.reuse ? options.out + "/" + cell.name + "/placement.txt"
                                      : fs::exists(floorplan) ? floorplan : "";
    if (!given.empty()) {
      pl = read_placement(given, cell, tech, elements);
      print_placement(pl, cell.name);
      if (!routes(pl)) {
        // The unrouted skeleton, with each terminal labelled by its net,
        // where the skeleton itself was built.
        if (sk.cell != cell.name) throw Error(refusal);
        Structure unrouted{cell.name, sk.shapes, {}};
        for (const auto& t : sk.terminals) unrouted.labels.push_back({layers::metal1_label, t.x, t.y, t.net});
        fs::create_directories(options.out + "/" + cell.name);
        write_gds(options.out + "/" + cell.name + "/unrouted.gds", cell.name, {unrouted});
        throw Error(refusal + " (skeleton in " + options.out + "/" + cell.name + "/unrouted.gds)");
      }
    } else {
      try {
        pl = place_solver(cell, tech, elements, 0, kPlacementResources, routes);
      } catch (const Error& error) {
        if (refusal.empty()) throw;
        throw Error(std::string(error.what()) + "; the router's first refusal: " + refusal);
      }
    }
    if (given.empty()) print_placement(pl, cell.name);
    if (pl.refused > 0)
      std::printf("%-12s %d placements refused by the router, the first with: %s\n", cell.name.c_str(), pl.refused,
                  refusal.c_str());
    fs::create_directories(options.out + "/" + cell.name);
    write_placement(options.out + "/" + cell.name + "/placement.txt", pl);
    write_routing(saved_routing, sk, routing, {pl.source.empty() ? "solver" : pl.source, pl.refused});
    std::printf("%-12s routing %zu nets, %d Metal2 shapes, %d Via1 cuts (%s), solved in %.2f s, %u z3 resources\n",
                cell.name.c_str(), routing.nets.size(), routing.metal2_shapes, routing.via_cuts,
                routing.proven ? "optimal" : "best found, optimum not proven", routing.seconds, routing.resources);
    Drawing drawing = draw(cell, tech, sk, routing);

    fs::create_directories(options.out + "/gds");
    fs::create_directories(options.out + "/lef");
    write_gds(options.out + "/gds/" + cell.name + ".gds", cell.name, {drawing.structure});
    write_lef(options.out + "/lef/" + cell.name + ".lef", cell, drawing.abstract);
    std::printf("%-12s width %.2f um (%ld sites), area %.4f um^2\n", cell.name.c_str(), sk.width / 1000.0,
                sk.width / tech.site, sk.width * static_cast<double>(tech.row_height) / 1e6);
  }
  return 0;
}

int command_place(const Options& options) {
  Rules rules = Rules::read(options.rules);
  Tech tech(rules);
  for (const auto& input : options.inputs) {
    Cell cell = read_cdl(input);
    Placement pl = place_solver(cell, tech, fold(cell, tech.max_width_n(), tech.max_width_p()));
    print_placement(pl, cell.name);
    fs::create_directories(options.out + "/" + cell.name);
    write_placement(options.out + "/" + cell.name + "/placement.txt", pl);
  }
  return 0;
}

// Every cell of up to six elements: solver against exhaustive search.
int command_enum(const Options& options) {
  Rules rules = Rules::read(options.rules);
  Tech tech(rules);
  fs::create_directories(options.out + "/reports");
  std::string report_path = options.out + "/reports/placement_mismatch.txt";
  std::ofstream report(report_path);
  const std::string rule(76, '-');
  report << "# " << rule << "\n# placement_mismatch.txt: generated by apsis enum, do not edit\n# " << rule << "\n"
         << "# cell solver_cost | enumerated_cost\n";
  int compared = 0, mismatched = 0;
  for (const auto& input : options.inputs) {
    Cell cell = read_cdl(input);
    auto elements = fold(cell, tech.max_width_n(), tech.max_width_p());
    if (elements.size() > 6) {
      std::printf("%-12s %zu elements, over the enumeration limit of six\n", cell.name.c_str(), elements.size());
      continue;
    }
    Placement solved = place_solver(cell, tech, elements);
    Placement best = place_enumerate(cell, tech, elements);
    ++compared;
    bool same = solved.cost == best.cost;
    std::printf("%-12s solver %s (%.2f s), enumeration %s (%.2f s): %s\n", cell.name.c_str(), solved.cost.str().c_str(),
                solved.seconds, best.cost.str().c_str(), best.seconds, same ? "equal" : "MISMATCH");
    if (!same) {
      ++mismatched;
      report << cell.name << " " << solved.cost.str() << " | " << best.cost.str() << "\n";
    }
  }
  report << "# " << compared << " cells compared, " << mismatched << " mismatched\n";
  std::printf("%d cells compared, %d mismatched; list in %s\n", compared, mismatched, report_path.c_str());
  return 0;
}

CharOptions parse_char(int argc, char** argv, int first) {
  CharOptions options;
  for (int i = first; i < argc; ++i) {
    std::string arg = argv[i];
    auto value = [&]() {
      if (i + 1 >= argc) throw Error("missing value after " + arg);
      return std::string(argv[++i]);
    };
    if (arg == "--corners") options.corners = value();
    else if (arg == "--netlists") options.netlists = value();
    else if (arg == "--lef") options.lef = value();
    else if (arg == "--out") options.out = value();
    else if (arg == "--typical") options.typical = value();
    else if (arg == "--leakage-only") options.leakage_only = true;
    else if (arg.rfind("--", 0) == 0) throw Error("unknown option " + arg);
    else options.setups.push_back(arg);
  }
  return options;
}

}  // namespace

int main(int argc, char** argv) {
  if (argc < 2) {
    std::fprintf(stderr,
                 "usage: apsis cell|place|enum CDL... [--rules FILE] [--out DIR]\n"
                 "       apsis char CHAR... --corners TOML [--netlists DIR] [--lef DIR] [--out DIR] [--leakage-only]\n");
    return 2;
  }
  std::string command = argv[1];
  try {
    if (command == "char") return characterise(parse_char(argc, argv, 2));
    Options options = parse(argc, argv, 2);
    if (command == "cell") return command_cell(options);
    if (command == "place") return command_place(options);
    if (command == "enum") return command_enum(options);
    std::fprintf(stderr, "apsis: unknown command %s\n", command.c_str());
    return 2;
  } catch (const std::exception& error) {
    std::fprintf(stderr, "apsis: %s\n", error.what());
    return 1;
  }
}
