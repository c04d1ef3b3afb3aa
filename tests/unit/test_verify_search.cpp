#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <utility>
#include <vector>

#include "verify/search.h"

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;
using namespace gipicap::verify;

namespace {

// concave, rising delay: 30 ps + 6 kOhm * C + 40 ps * (1 - exp(-C / 5 fF))
double rising_delay(double load) { return 30e-12 + 6e3 * load + 40e-12 * (1 - std::exp(-load / 5e-15)); }

std::vector<double> evaluate(const std::vector<Probe>& probes, double (*delay)(double), std::vector<double>* seen = nullptr) {
  std::vector<double> delays;
  for (const Probe& probe : probes) {
    delays.push_back(delay(probe.load));
    if (seen) seen->push_back(probe.load);
  }
  return delays;
}

double tolerance(double load) { return std::max(1e-3 * load, 0.05e-15); }

const LoadRange kTable = {0.5e-15, 174.876e-15};

}  // namespace

TEST_CASE("verify: the search meets a rising delay within the tolerance from either order of its starts",
          "[verify]") {
  for (double root : {12.345e-15, 98.7e-15}) {
    for (auto [first, second] : {std::pair{3e-15, 150e-15}, std::pair{150e-15, 3e-15}}) {
      CAPTURE(root, first, second);
      int calls = 0;
      auto delays_of = [&](const std::vector<Probe>& probes) {
        ++calls;
        return evaluate(probes, rising_delay);
      };
      SearchResult found = secant_search({{rising_delay(root), first, second}}, kTable, delays_of).at(0);
      CHECK(std::fabs(found.load - root) <= tolerance(root));
      CHECK(found.low <= root);
      CHECK(found.high >= root);
      CHECK(found.high - found.low <= tolerance(found.load));
      CHECK(found.steps <= 8);
      CHECK(calls == found.steps);
    }
  }
}

TEST_CASE("verify: the search meets a falling delay from both sides of its bracket", "[verify]") {
  auto falling = [](double load) { return 1e-9 - rising_delay(load); };
  double root = 40e-15;
  for (auto [first, second] : {std::pair{10e-15, 60e-15}, std::pair{60e-15, 10e-15}}) {
    auto delays_of = [&](const std::vector<Probe>& probes) {
      std::vector<double> delays;
      for (const Probe& probe : probes) delays.push_back(falling(probe.load));
      return delays;
    };
    SearchResult found = secant_search({{falling(root), first, second}}, kTable, delays_of).at(0);
    CHECK(std::fabs(found.load - root) <= tolerance(root));
    CHECK(found.low <= root);
    CHECK(found.high >= root);
  }
}

TEST_CASE("verify: a search one step short of its count throws with its bracket", "[verify]") {
  double root = 12.345e-15;
  auto delays_of = [](const std::vector<Probe>& probes) { return evaluate(probes, rising_delay); };
  SearchLimits roomy;
  roomy.steps = 20;
  int needed = secant_search({{rising_delay(root), 3e-15, 150e-15}}, kTable, delays_of, roomy).at(0).steps;
  REQUIRE(needed >= 3);

  SearchLimits exact;
  exact.steps = needed;
  CHECK(std::fabs(secant_search({{rising_delay(root), 3e-15, 150e-15}}, kTable, delays_of, exact).at(0).load - root) <=
        tolerance(root));

  SearchLimits short_by_one;
  short_by_one.steps = needed - 1;
  try {
    secant_search({{rising_delay(root), 3e-15, 150e-15}}, kTable, delays_of, short_by_one);
    FAIL("the search did not throw");
  } catch (const SearchError& error) {
    CHECK(error.low <= root);
    CHECK(error.high >= root);
    CHECK(error.high - error.low > tolerance(root));
    CHECK_THAT(std::string(error.what()), ContainsSubstring("bracketed by"));
  }
}

TEST_CASE("verify: the search stops at a bracket as wide as the tolerance and steps on past it", "[verify]") {
  // linear, 8 kOhm, equal to the target halfway between the starts
  auto linear = [](double load) { return 50e-12 + 8e3 * load; };
  auto delays_of = [&](const std::vector<Probe>& probes) {
    std::vector<double> delays;
    for (const Probe& probe : probes) delays.push_back(linear(probe.load));
    return delays;
  };
  LoadRange range = {0, 200e-15};

  // 0.05 fF below 50 fF, 0.1 % above
  CHECK(secant_search({{linear(0.025e-15), 0, 0.05e-15}}, range, delays_of).at(0).steps == 1);
  CHECK(secant_search({{linear(0.02505e-15), 0, 0.0501e-15}}, range, delays_of).at(0).steps == 2);
  CHECK(secant_search({{linear(100.05e-15), 100e-15, 100.1e-15}}, range, delays_of).at(0).steps == 1);
  CHECK(secant_search({{linear(100.055e-15), 100e-15, 100.11e-15}}, range, delays_of).at(0).steps == 2);
}

TEST_CASE("verify: a secant step below zero is clamped at zero", "[verify]") {
  auto linear = [](double load) { return 50e-12 + 8e3 * load; };
  double root = 0.2e-15;
  std::vector<double> seen;
  auto delays_of = [&](const std::vector<Probe>& probes) {
    std::vector<double> delays;
    for (const Probe& probe : probes) {
      seen.push_back(probe.load);
      delays.push_back(linear(probe.load));
    }
    return delays;
  };
  SearchResult found = secant_search({{linear(root), 20e-15, 10e-15}}, {-5e-15, 200e-15}, delays_of).at(0);
  CHECK(std::fabs(found.load - root) <= tolerance(root));
  CHECK(*std::min_element(seen.begin(), seen.end()) == 0);

  // a target below the delay at zero load has no load
  CHECK_THROWS_MATCHES(secant_search({{linear(-1e-15), 20e-15, 10e-15}}, {-5e-15, 200e-15}, delays_of), SearchError,
                       MessageMatches(ContainsSubstring("lies outside 0 fF to 200 fF")));
}

TEST_CASE("verify: every step runs the open searches together", "[verify]") {
  std::vector<std::size_t> per_call;
  auto delays_of = [&](const std::vector<Probe>& probes) {
    per_call.push_back(probes.size());
    return evaluate(probes, rising_delay);
  };
  std::vector<SearchResult> found = secant_search(
      {{rising_delay(5e-15), 3e-15, 20e-15}, {rising_delay(80e-15), 3e-15, 150e-15}, {rising_delay(0.5e-15), 0.5e-15, 2e-15}},
      kTable, delays_of);
  REQUIRE(found.size() == 3);
  CHECK(found[2].steps == 1);
  CHECK(per_call.at(0) == 6);
  for (std::size_t k = 1; k < per_call.size(); ++k) CHECK(per_call[k] <= 2);
  CHECK(per_call.size() == static_cast<std::size_t>(std::max(found[0].steps, found[1].steps)));
}

TEST_CASE("verify: the search refuses garbled starts, ranges and delays", "[verify]") {
  auto delays_of = [](const std::vector<Probe>& probes) { return evaluate(probes, rising_delay); };
  double nan = std::numeric_limits<double>::quiet_NaN();
  CHECK_THROWS_AS(secant_search({{nan, 3e-15, 20e-15}}, kTable, delays_of), std::invalid_argument);
  CHECK_THROWS_AS(secant_search({{50e-12, nan, 20e-15}}, kTable, delays_of), std::invalid_argument);
  CHECK_THROWS_AS(secant_search({{50e-12, 300e-15, 400e-15}}, kTable, delays_of), std::invalid_argument);
  CHECK_THROWS_AS(secant_search({{50e-12, 3e-15, 20e-15}}, {20e-15, 10e-15}, delays_of), std::invalid_argument);
  CHECK_THROWS_AS(secant_search({{50e-12, 3e-15, 20e-15}}, {0, nan}, delays_of), std::invalid_argument);

  auto not_finite = [&](const std::vector<Probe>& probes) { return std::vector<double>(probes.size(), nan); };
  CHECK_THROWS_AS(secant_search({{50e-12, 3e-15, 20e-15}}, kTable, not_finite), std::runtime_error);
  auto one_short = [](const std::vector<Probe>& probes) { return std::vector<double>(probes.size() - 1, 50e-12); };
  CHECK_THROWS_AS(secant_search({{50e-12, 3e-15, 20e-15}}, kTable, one_short), std::runtime_error);
  auto flat = [](const std::vector<Probe>& probes) { return std::vector<double>(probes.size(), 50e-12); };
  CHECK_THROWS_MATCHES(secant_search({{60e-12, 3e-15, 20e-15}}, kTable, flat), SearchError,
                       MessageMatches(ContainsSubstring("the delay is the same")));
}
