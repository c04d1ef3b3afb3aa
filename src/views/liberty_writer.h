#pragma once

#include <string>
#include <vector>

#include "cell/cell.h"
#include "liberty/corner.h"
#include "timing/characterise.h"

namespace gipicap {

struct LibertyCell {
  const CellSpec* cell = nullptr;
  const Corner* corner = nullptr;
  double area = 0;                      // square microns, from the kit's LEF
  std::vector<const ArcResult*> arcs;   // arcs that passed; the others are left out
  std::string provenance;               // the first comment: who wrote it and from which run
};

std::string library_name(const CellSpec& cell, const Corner& corner);

// a whole library holding one cell, with the corner's header
std::string write_liberty(const LibertyCell& input);

}  // namespace gipicap
