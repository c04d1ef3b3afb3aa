#pragma once

#include <algorithm>
#include <string>
#include <thread>
#include <vector>

namespace gipicap {

struct CharacteriseArguments {
  std::vector<std::string> cells;
  std::vector<std::string> corners;
  std::string out = "liberty";
  std::string build = "build";
  std::string netlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
  std::string netlist_label = "the kit's plain SPICE netlist";
  std::string limits = "signoff/gipicap.limits.toml";
  std::string pending;
  std::string cache;
  std::string cell_dir = "cells";
  std::string corner_dir = "corners";
  std::string decks = "decks";
  std::string models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice";
  int jobs = static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
  int points_per_deck = 48;
  bool kit_grid = false;
  bool no_cache = false;
  bool whole_models = false;  // the models' whole section, for a library whose files the trimmed include cannot follow
  std::string keep_decks;  // folder that keeps a copy of every deck run, named by its key
};

// Characterises the cells at the corners, measures their input pin capacitance and max_capacitance,
// prints the figures and writes OUT/CORNER/CELL.lib and CELL.crossings. Returns 1 when the run
// disagrees with the pending list.
int characterise_command(const CharacteriseArguments& args);

}  // namespace gipicap
