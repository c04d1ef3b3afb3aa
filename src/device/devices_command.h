#pragma once

#include <algorithm>
#include <string>
#include <thread>
#include <vector>

namespace gipicap::device {

struct DevicesArguments {
  std::vector<std::string> cells;
  std::vector<std::string> corners;
  std::string out = "liberty";
  std::string build = "build";
  std::string netlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
  std::string cell_dir = "cells";
  std::string corner_dir = "corners";
  std::string decks = "decks";
  std::string models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice";
  int jobs = static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
};

// Fits the output devices of the cells at the corners, prints each group and writes
// OUT/CORNER/CELL.devices. Returns 1 when a group has no fit.
int devices_command(const DevicesArguments& args);

}  // namespace gipicap::device
