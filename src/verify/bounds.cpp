#include "verify/bounds.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace gipicap::verify {

void judge(Worst& worst, double ours, double ngspice, const Bound& bound, const std::string& where,
           const std::string& note) {
  if (!std::isfinite(ours) || !std::isfinite(ngspice) || ngspice == 0)
    throw std::invalid_argument(where + ": a figure is not finite, or ngspice's is zero");
  double allowed = std::max(bound.fraction * std::fabs(ngspice), bound.absolute);
  double ratio = std::fabs(ours - ngspice) / allowed;
  if (ratio > worst.ratio) worst = {ratio, (ours - ngspice) / ngspice, where, ours, ngspice, note};
}

bool near_bound(double ours, double ngspice, const Bound& bound, double band) {
  if (!std::isfinite(ours) || !std::isfinite(ngspice) || ngspice == 0)
    throw std::invalid_argument("near_bound: a figure is not finite, or ngspice's is zero");
  double allowed = std::max(bound.fraction * std::fabs(ngspice), bound.absolute);
  return std::fabs(std::fabs(ours - ngspice) - allowed) <= band * std::fabs(ngspice);
}

void no_figure(Worst& worst, const std::string& where) {
  if (std::isinf(worst.ratio)) return;
  double nan = std::numeric_limits<double>::quiet_NaN();
  worst = {std::numeric_limits<double>::infinity(), nan, where, nan, nan, ""};
}

}  // namespace gipicap::verify
