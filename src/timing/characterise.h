#pragma once

#include <filesystem>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "cell/cell.h"
#include "liberty/corner.h"
#include "spice/engine.h"
#include "timing/refine.h"
#include "timing/table.h"

namespace gipicap {

struct CharacteriseOptions {
  std::filesystem::path decks = "decks";
  std::string models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice";
  spice::ModelLoading model_loading = spice::ModelLoading::trimmed;
  std::string netlist;          // as decks name it, with $PDK_ROOT or $GIPICAP_ROOT; {cell} is the cell name
  std::string ngspice_version;
  std::string spiceinit;        // text of the .spiceinit that every run folder gets
  bool refine = true;
  double bound_fraction = 0;    // a quarter of the arc bound
  double bound_seconds = 0;
  int points_per_deck = 32;
  int max_rounds = 4;                   // splits of the grid; the grid after the last one is checked too
  std::size_t max_axis_points = 25;
  // the kit's own delay axes unless set (tests give small grids)
  std::function<Axes(const CellSpec&, const ArcSpec&, const Corner&)> axes;
};

struct ArcResult {
  ArcSpec arc;
  std::vector<double> index_1, index_2;
  std::map<std::string, Table> tables;     // slowest side state at each point
  std::map<std::string, Table> crossings;  // rise_slew_lower, rise_output, rise_slew_upper and the fall ones
  bool ok = true;
  std::vector<std::string> failures;       // cell, arc, corner, slew, load and reason of each failed point
  int rounds = 0;                          // times the grid was split
};

struct CellCornerResult {
  const CellSpec* cell = nullptr;
  const Corner* corner = nullptr;
  std::vector<ArcResult> arcs;
  std::string sources;  // the decks' provenance block: simulator and digests of models and netlist
};

// One point over its side states, in library units. Each table keeps its largest value,
// and the crossings of an edge come from the state whose delay of that edge is largest
// (the first such state on a tie), so that they describe one real waveform.
std::map<std::string, double> slowest_state(const std::vector<std::map<std::string, double>>& states,
                                            const ArcSpec& arc);

// the miss furthest past its allowance, with its table, slew, load and values
std::string describe_worst_miss(const refine::Step& step, const ArcSpec& arc, const refine::Bound& bound);

std::vector<CellCornerResult> characterise(const std::vector<CellSpec>& cells, const std::vector<Corner>& corners,
                                           const CharacteriseOptions& options, spice::Engine& engine);

}  // namespace gipicap
