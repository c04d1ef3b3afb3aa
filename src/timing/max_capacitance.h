#pragma once

#include <string>
#include <utility>
#include <vector>

#include "timing/table.h"

namespace gipicap {

struct MaxCapacitance {
  double load = 0;       // library capacitance unit
  bool reached = false;  // false: no row reaches the limit inside the table, and load is its largest index_2
  std::string table;     // the table that sets it, e.g. "CLK->Q rising_edge rise_transition"
  double slew = 0;       // index_1 of the row that sets it; 0 when nothing is reached
};

// The smallest load at which any row of any transition table of one output pin reaches
// limit, found by linear interpolation along index_2 inside the first interval that
// reaches it. When no row reaches it, the answer is the smallest last index_2 of the
// tables with reached false, since a table says nothing past its grid.
MaxCapacitance max_capacitance(const std::vector<std::pair<std::string, const Table*>>& tables, double limit);

}  // namespace gipicap
