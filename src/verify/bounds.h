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
  bool judged() const { return ratio >= 0; }
  bool passes() const { return judged() && ratio <= 1; }
};

// keeps the worse of worst and this figure; throws on a non-finite value or a zero reference
void judge(Worst& worst, double ours, double ngspice, const Bound& bound, const std::string& where);

// Passes of each cell over the sets that gate, one entry a set, against the cells left out. A
// claimed cell fails on any miss, and a left-out cell fails when it passes on every set, so that
// the list stays true. Returns one message per failure.
std::vector<std::string> claim_failures(const std::map<std::string, std::vector<bool>>& passes,
                                        const std::vector<std::string>& left_out);

}  // namespace gipicap::verify
