#include "verify/search.h"
#include "util/text.h"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace gipicap::verify {

namespace {

std::string femtofarads(double farads) { return format_number("%.6g", farads * 1e15) + " fF"; }

}  // namespace

std::vector<SearchResult> secant_search(const std::vector<SearchStart>& searches, LoadRange range,
                                        const std::function<std::vector<double>(const std::vector<Probe>&)>& delays_of,
                                        const SearchLimits& limits) {
  if (limits.steps < 1 || !(limits.fraction > 0) || !(limits.absolute > 0))
    throw std::invalid_argument("equal-delay search: the limits need a step and a positive tolerance");
  if (!std::isfinite(range.lowest) || !std::isfinite(range.highest))
    throw std::invalid_argument("equal-delay search: the load range is not finite");
  const double lowest = std::max(range.lowest, 0.0);
  const double highest = range.highest;
  if (!(highest > lowest))
    throw std::invalid_argument("equal-delay search: the load range " + femtofarads(lowest) + " to " +
                                femtofarads(highest) + " is empty");
  if (searches.empty()) return {};
  auto tolerance = [&](double load) { return std::max(limits.fraction * std::fabs(load), limits.absolute); };
  auto clamp = [&](double load) { return std::min(highest, std::max(lowest, load)); };

  struct State {
    double target = 0;
    double a = 0, fa = 0, b = 0, fb = 0;  // the two latest loads, or the bracket once one is found
    double weight_a = 1, weight_b = 1;     // Illinois halving of a kept end
    int kept = 0;                          // end kept by the last step: 1 a, 2 b
    bool bracketed = false, done = false;
    SearchResult result;
  };
  std::vector<State> states(searches.size());
  for (std::size_t i = 0; i < searches.size(); ++i) {
    const SearchStart& s = searches[i];
    if (!std::isfinite(s.target) || !std::isfinite(s.first) || !std::isfinite(s.second))
      throw std::invalid_argument("equal-delay search " + std::to_string(i) + ": a target or start is not finite");
    states[i].target = s.target;
    states[i].a = clamp(s.first);
    states[i].b = clamp(s.second);
    if (states[i].a == states[i].b)
      throw std::invalid_argument("equal-delay search " + std::to_string(i) + ": both starts clamp to " +
                                  femtofarads(states[i].a));
  }
  auto checked = [&](const std::vector<Probe>& probes) {
    std::vector<double> delays = delays_of(probes);
    if (delays.size() != probes.size())
      throw std::runtime_error("equal-delay search: " + std::to_string(delays.size()) + " delays for " +
                               std::to_string(probes.size()) + " loads");
    for (std::size_t p = 0; p < delays.size(); ++p)
      if (!std::isfinite(delays[p]))
        throw std::runtime_error("equal-delay search " + std::to_string(probes[p].search) + ": the delay at " +
                                 femtofarads(probes[p].load) + " is not finite");
    return delays;
  };

  // Marks a search done once its bracket is narrow enough, with the load between the ends
  // where the delays, unweighted, meet the target.
  auto settle = [&](State& s, int step) {
    if (s.done || !s.bracketed) return;
    double load = s.fa == s.fb ? (s.a + s.b) / 2 : s.a - s.fa * (s.b - s.a) / (s.fb - s.fa);
    if (s.fa == 0) load = s.a;
    if (s.fb == 0) load = s.b;
    if (std::fabs(s.b - s.a) <= tolerance(load) || s.fa == 0 || s.fb == 0) {
      s.done = true;
      s.result = {load, std::min(s.a, s.b), std::max(s.a, s.b), step};
    }
  };

  // first step: both starts
  std::vector<Probe> probes;
  for (std::size_t i = 0; i < states.size(); ++i) {
    probes.push_back({i, states[i].a});
    probes.push_back({i, states[i].b});
  }
  std::vector<double> delays = checked(probes);
  for (std::size_t i = 0; i < states.size(); ++i) {
    State& s = states[i];
    s.fa = delays[2 * i] - s.target;
    s.fb = delays[2 * i + 1] - s.target;
    s.bracketed = (s.fa <= 0) != (s.fb <= 0) || s.fa == 0 || s.fb == 0;
    settle(s, 1);
  }

  for (int step = 2;; ++step) {
    probes.clear();
    for (std::size_t i = 0; i < states.size(); ++i) {
      State& s = states[i];
      if (s.done) continue;
      if (step > limits.steps) {
        double low = std::min(s.a, s.b), high = std::max(s.a, s.b);
        throw SearchError("equal-delay search " + std::to_string(i) + " is still open after " +
                              std::to_string(limits.steps) + " steps, " +
                              (s.bracketed ? "bracketed by " : "without a bracket, last at ") + femtofarads(low) +
                              " and " + femtofarads(high),
                          low, high);
      }
      double load = 0;
      if (s.bracketed) {
        double wa = s.fa * s.weight_a, wb = s.fb * s.weight_b;
        load = s.a - wa * (s.b - s.a) / (wb - wa);
        double margin = tolerance(load) / 2;
        load = std::min(std::max(load, std::min(s.a, s.b) + margin), std::max(s.a, s.b) - margin);
      } else {
        if (s.fa == s.fb) {
          double low = std::min(s.a, s.b), high = std::max(s.a, s.b);
          throw SearchError("equal-delay search " + std::to_string(i) + ": the delay is the same at " +
                                femtofarads(low) + " and " + femtofarads(high),
                            low, high);
        }
        // Overshoot the secant by a tenth so that the next step more likely brackets the load.
        double secant = s.b - s.fb * (s.b - s.a) / (s.fb - s.fa);
        load = clamp(s.b + 1.1 * (secant - s.b));
        if (load == s.a || load == s.b) {
          double low = std::min(s.a, s.b), high = std::max(s.a, s.b);
          throw SearchError("equal-delay search " + std::to_string(i) + ": the load of equal delay lies outside " +
                                femtofarads(lowest) + " to " + femtofarads(highest) + "; last at " +
                                femtofarads(low) + " and " + femtofarads(high),
                            low, high);
        }
      }
      probes.push_back({i, load});
    }
    if (probes.empty()) break;

    delays = checked(probes);
    for (std::size_t p = 0; p < probes.size(); ++p) {
      State& s = states[probes[p].search];
      double x = probes[p].load, fx = delays[p] - s.target;
      if (!s.bracketed) {
        s.a = s.b;
        s.fa = s.fb;
        s.b = x;
        s.fb = fx;
        s.bracketed = (s.fa <= 0) != (s.fb <= 0) || s.fb == 0;
      } else if ((fx <= 0) == (s.fa <= 0)) {
        s.a = x;
        s.fa = fx;
        s.weight_a = 1;
        if (s.kept == 2) s.weight_b /= 2;
        s.kept = 2;
      } else {
        s.b = x;
        s.fb = fx;
        s.weight_b = 1;
        if (s.kept == 1) s.weight_a /= 2;
        s.kept = 1;
      }
      settle(s, step);
    }
  }

  std::vector<SearchResult> results;
  for (const State& s : states) results.push_back(s.result);
  return results;
}

}  // namespace gipicap::verify
