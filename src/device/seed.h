#pragma once

#include <map>
#include <string>
#include <vector>

#include "cell/cell.h"
#include "device/fit.h"
#include "device/measure.h"
#include "device/netlist.h"
#include "liberty/corner.h"
#include "spice/pool.h"

namespace gipicap::device {

struct GroupFit {
  Group group;
  bool ok = false;
  std::string failure;  // why no r_DS is written
  SquareLaw law;
  double r_ds = 0;      // ohm
  Playback playback;
};

struct CellSeed {
  const CellSpec* cell = nullptr;
  const Corner* corner = nullptr;
  std::vector<GroupFit> groups;
  bool ok() const;
  // the pull-up groups of a pin in parallel for "rise", the pull-down ones for "fall";
  // throws when a group of that side failed or the side has none
  double r_ds(const std::string& pin, const std::string& edge) const;
};

struct SeedOptions {
  std::string models;   // as the decks name it, with $PDK_ROOT
  std::string netlist;  // {cell} is the cell name
  std::filesystem::path decks;
  double playback_fraction = 0.01;
};

// Every output group of every cell at every corner, measured in two pool runs (the
// lambda and diode decks of all groups, then the playback of every fit).
std::vector<CellSeed> fit_seeds(const std::vector<CellSpec>& cells, const std::vector<Corner>& corners,
                                const SeedOptions& options, const spice::PoolOptions& pool);

// rise_r_ds or fall_r_ds of an output from a written .devices file, ohms; throws when it is missing,
// and throws InputError when the file's corner, vdd or temperature is missing or not the corner's
double read_seed_r_ds(const std::filesystem::path& devices, const std::string& pin, const std::string& edge,
                      const CornerSpec& corner);

// The generated file beside a Liberty file, in Liberty syntax, with the first comment given.
std::string write_devices(const CellSeed& seed, const std::string& provenance);

}  // namespace gipicap::device
