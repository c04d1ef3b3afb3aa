#pragma once

#include <map>
#include <string>
#include <vector>

namespace gipicap::verify {

// A figure against ngspice: the allowance is the larger of fraction of ngspice's value and
// absolute, and the worst figure of a cell is the one furthest past its allowance.
struct Bound {
  double fraction = 0;
  double absolute = 0;
};

inline constexpr Bound kDelayBound{0.05, 2e-12};   // delay and slew, seconds
inline constexpr Bound kCeffBound{0.05, 0.5e-15};  // Ceff, farads

struct Worst {
  double ratio = -1;  // error over its allowance; above 1 misses, below 0 nothing judged yet
  double error = 0;   // ours less ngspice, over ngspice
  std::string where;
  double ours = 0, ngspice = 0;
  std::string note;  // printed after where, such as the delay that a Ceff error amounts to
  bool judged() const { return ratio >= 0; }
  bool passes() const { return judged() && ratio <= 1; }
};

// keeps the worse of worst and this figure; throws on a non-finite value or a zero reference
void judge(Worst& worst, double ours, double ngspice, const Bound& bound, const std::string& where,
           const std::string& note = "");

// a figure that could not be worked out at all, which misses and is kept as the worst
void no_figure(Worst& worst, const std::string& where);

// Whether the error lies within band of ngspice's value from the allowance, on either side. Two
// copies in one transient move ngspice's figures by up to 0.30 %, so a figure this close to its
// bound is run again on its tree alone before it is judged.
bool near_bound(double ours, double ngspice, const Bound& bound, double band = 0.005);

}  // namespace gipicap::verify
