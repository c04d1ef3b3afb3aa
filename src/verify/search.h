#pragma once

#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

namespace gipicap::verify {

struct LoadRange {
  double lowest = 0, highest = 0;  // farads
};

struct SearchLimits {
  int steps = 8;
  double fraction = 1e-3;      // of the load
  double absolute = 0.05e-15;  // farads
};

struct SearchStart {
  double target = 0;             // seconds
  double first = 0, second = 0;  // farads, two distinct loads to begin from
};

struct SearchResult {
  double load = 0;           // farads
  double low = 0, high = 0;  // the last bracket
  int steps = 0;
};

// a search that ends without its load: the last bracket, or the last two loads if none was found
class SearchError : public std::runtime_error {
 public:
  SearchError(const std::string& message, double low, double high)
      : std::runtime_error(message), low(low), high(high) {}
  double low, high;
};

struct Probe {
  std::size_t search = 0;
  double load = 0;
};

// The load whose delay meets each search's target. Each step is one call of delays_of with the
// probes of every open search, the first with both starts, and it returns their delays in order.
// Inside a bracket a probe keeps half the tolerance from either end, so that the last steps close
// the bracket from both sides; an end kept twice has its weight halved (Illinois). Probes stay in
// the range, whose lower end is clamped at zero. A search is done when its bracket is no wider
// than the larger of fraction * load and absolute.
std::vector<SearchResult> secant_search(const std::vector<SearchStart>& searches, LoadRange range,
                                        const std::function<std::vector<double>(const std::vector<Probe>&)>& delays_of,
                                        const SearchLimits& limits = {});

}  // namespace gipicap::verify
