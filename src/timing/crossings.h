#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "timing/table.h"

namespace gipicap {

// One arc of a crossings file: rise_slew_lower, rise_output and rise_slew_upper for a
// rising output, fall_slew_upper, fall_output and fall_slew_lower for a falling one.
struct CrossingArc {
  std::string related_pin, pin, timing_type;
  std::map<std::string, Table> tables;
};

struct Crossings {
  std::string cell;
  std::string library;
  double time_unit_seconds = 0;
  std::vector<CrossingArc> arcs;

  const CrossingArc& arc(const std::string& related_pin, const std::string& pin, const std::string& timing_type) const;
};

// the file that `gipicap characterise` writes beside CELL.lib; throws InputError with the
// file and line on anything garbled
Crossings read_crossings(const std::filesystem::path& path);

}  // namespace gipicap
