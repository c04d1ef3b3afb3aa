#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace gipicap::spice {

// A fault of the whole deck: an error before the first point, an extra point,
// an unknown measure or a gipicap line that does not parse.
class DeckError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

struct PointResult {
  bool ok = false;
  std::map<std::string, double> values;
  std::string reason;  // why the point failed
};

// Reads the lines "gipicap begin point=N" and "gipicap point=N name=value".
// Each expected point must give every expected name once, as a finite number,
// with no "Error" line of its own.
std::map<int, PointResult> parse_output(const std::string& output, int exit_status, const std::vector<int>& points,
                                        const std::vector<std::string>& names);

}  // namespace gipicap::spice
