#pragma once

#include <string>

namespace gipicap::device {

struct CommonSourceArguments {
  std::string cell;
  std::string corner;
  std::string pin;
  std::string liberty = "liberty";
  std::string out = "liberty";
  std::string build = "build";
  std::string corner_dir = "corners";
  std::string decks = "decks";
  std::string models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice";
};

// Runs the fitted pull-down group of one output as a common-source stage, prints the predicted
// and simulated figures and writes OUT/CORNER/CELL.common_source.
int common_source_command(const CommonSourceArguments& args);

}  // namespace gipicap::device
