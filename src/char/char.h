// ----------------------------------------------------------------------------
// char.h: characterisation of cells in ngspice
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "char/liberty.h"

namespace apsis {

struct CharOptions {
  std::vector<std::string> setups;  // .char files
  std::string corners;              // TOML file with the [[corner]] list
  std::string netlists = "build/extracted";
  std::string lef = "build/lef";
  std::string out = "build";
  std::string typical = "tt_1p20V_25C";
  bool leakage_only = false;
};

// One ngspice run in its own folder
struct Job {
  std::string folder, deck, what;
  int status = -1;
};

// Runs every job, at most cores at once, each ngspice with one thread
void run_jobs(std::vector<Job>& jobs, int cores);

// Cores that this process may use (taskset and cgroups included)
int usable_cores();

int characterise(const CharOptions& options);

}  // namespace apsis
