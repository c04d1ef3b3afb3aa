#include "verify/bounds.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace gipicap::verify {

void judge(Worst& worst, double ours, double ngspice, const Bound& bound, const std::string& where) {
  if (!std::isfinite(ours) || !std::isfinite(ngspice) || ngspice == 0)
    throw std::invalid_argument(where + ": a figure is not finite, or ngspice's is zero");
  double allowed = std::max(bound.fraction * std::fabs(ngspice), bound.absolute);
  double ratio = std::fabs(ours - ngspice) / allowed;
  if (ratio > worst.ratio) worst = {ratio, (ours - ngspice) / ngspice, where};
}

std::vector<std::string> claim_failures(const std::map<std::string, std::vector<bool>>& passes,
                                        const std::vector<std::string>& left_out) {
  std::vector<std::string> failures;
  for (const auto& [cell, sets] : passes) {
    bool every = !sets.empty() && std::all_of(sets.begin(), sets.end(), [](bool pass) { return pass; });
    bool claimed = std::find(left_out.begin(), left_out.end(), cell) == left_out.end();
    if (claimed && !every) failures.push_back(cell + " misses a bound");
    if (!claimed && every) failures.push_back(cell + " passes on every set now, so it must leave the list of cells left out");
  }
  return failures;
}

}  // namespace gipicap::verify
