#pragma once

#include <string>
#include <vector>

#include "net/sets.h"

namespace gipicap::net {

struct NetsArguments {
  std::string corner;
  std::vector<std::string> cells;
  std::string liberty = "liberty";
  std::string left_out = "left-out";
  std::string seeds = "tests/cases/nets/seeds.toml";
  std::string set_rc = "$FLOW_HOME/platforms/sky130hd/setRC.tcl";
  std::string out = "tests/cases/nets";
  std::string report;
  std::string build = "build";
  std::string cell_dir = "cells";
  double slew = 0.1;  // library time unit, the input slew that sizes a long run, as verify drives
};

// one figure of a named net
struct NamedFigure {
  double value = 0;
  std::string name;
};

// The greatest figure, or the one of greatest magnitude, the first on a tie. Throws
// std::invalid_argument on no figures or one that is not finite.
NamedFigure greatest(const std::vector<NamedFigure>& figures, bool by_magnitude);

// The report's sentences that name the long runs stopped at max_transition and those stopped
// at max_capacitance, each in the order of the runs. Throws std::invalid_argument on no runs
// or a bound that is neither.
std::string run_bounds(const std::vector<LongRun>& runs);

// Grows the net sets from the seeds and writes their SPEF and Verilog under OUT/CORNER, and
// with a report, checks each net's pi models against the whole tree in ngspice and writes them
// with every tree's shielding factor.
int nets_command(const NetsArguments& args);

}  // namespace gipicap::net
