#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "liberty/corner.h"
#include "timing/table.h"

namespace gipicap {

// One arc of a crossings file: rise_slew_lower, rise_output and rise_slew_upper for a
// rising output, fall_slew_upper, fall_output and fall_slew_lower for a falling one.
struct CrossingArc {
  std::string related_pin, pin, timing_type;
  std::map<std::string, Table> tables;
};

struct Crossings {
  std::filesystem::path source;
  std::string cell;
  std::string library;
  std::string corner;    // as corners/*.toml names it
  double voltage = 0;    // V
  double temperature = 0;  // C
  std::string time_unit;
  double time_unit_seconds = 0;
  double capacitive_load_value = 0;
  std::string capacitive_load_unit;  // "pf" or "ff", as the file spells it
  double capacitance_unit_farads = 0;
  Thresholds thresholds;  // the file carries no slew derate, so slew_derate stays 1
  std::vector<CrossingArc> arcs;

  const CrossingArc& arc(const std::string& related_pin, const std::string& pin, const std::string& timing_type) const;
};

// the file that `gipicap characterise` writes beside CELL.lib; throws InputError with the
// file and line on anything garbled
Crossings read_crossings(const std::filesystem::path& path);

// throws InputError with the file, the field and both values when the corner's name, voltage,
// temperature, time unit, load unit or a threshold is not what the writer would write for it
void check_corner(const Crossings& file, const Corner& corner);

}  // namespace gipicap
