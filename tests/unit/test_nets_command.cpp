#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <stdexcept>
#include <vector>

#include "net/nets_command.h"

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;
using namespace gipicap::net;

TEST_CASE("nets command: the greatest figure of a set, in both orders, the first on a tie", "[net]") {
  std::vector<NamedFigure> figures = {{0.20, "a"}, {-0.35, "b"}, {0.30, "c"}};
  CHECK(greatest(figures, false).name == "c");
  CHECK(greatest(figures, true).name == "b");
  std::vector<NamedFigure> reversed(figures.rbegin(), figures.rend());
  CHECK(greatest(reversed, false).name == "c");
  CHECK(greatest(reversed, true).name == "b");

  // a magnitude just past another's, and a tie
  CHECK(greatest({{0.3, "a"}, {-0.3000001, "b"}}, true).name == "b");
  CHECK(greatest({{-0.3, "a"}, {0.3, "b"}}, true).name == "a");
  CHECK(greatest({{0.3, "a"}, {0.3, "b"}}, false).name == "a");

  CHECK_THROWS_AS(greatest({}, false), std::invalid_argument);
  CHECK_THROWS_AS(greatest({{0.1, "a"}, {std::nan(""), "b"}}, true), std::invalid_argument);
}

namespace {

LongRun stopped(const std::string& net, const std::string& bound) {
  LongRun run;
  run.net = net;
  run.bound = bound;
  return run;
}

}  // namespace

TEST_CASE("nets command: the report names every long run by the bound that stops it", "[net]") {
  // some runs at each bound, in both orders
  std::vector<LongRun> mixed = {stopped("l_a_0", "max_transition"), stopped("l_a_1", "max_capacitance"),
                                stopped("l_b_0", "max_transition"), stopped("l_b_1", "max_transition")};
  CHECK(run_bounds(mixed) ==
        "The slew limit, `max_transition`, stops 3 of the 4 runs before `max_capacitance`: l_a_0, l_b_0 and l_b_1. "
        "`max_capacitance` stops 1 of the 4 runs with every slew within `max_transition`: l_a_1.");
  std::vector<LongRun> reversed(mixed.rbegin(), mixed.rend());
  CHECK(run_bounds(reversed) ==
        "The slew limit, `max_transition`, stops 3 of the 4 runs before `max_capacitance`: l_b_1, l_b_0 and l_a_0. "
        "`max_capacitance` stops 1 of the 4 runs with every slew within `max_transition`: l_a_1.");
  std::vector<LongRun> capacitance_first = {stopped("l_a_0", "max_capacitance"), stopped("l_a_1", "max_capacitance"),
                                            stopped("l_b_0", "max_transition")};
  CHECK(run_bounds(capacitance_first) ==
        "The slew limit, `max_transition`, stops 1 of the 3 runs before `max_capacitance`: l_b_0. "
        "`max_capacitance` stops 2 of the 3 runs with every slew within `max_transition`: l_a_0 and l_a_1.");

  // every run at one bound, and one run alone
  CHECK(run_bounds({stopped("l_a_0", "max_transition"), stopped("l_a_1", "max_transition"),
                    stopped("l_b_0", "max_transition")}) ==
        "The slew limit, `max_transition`, stops all 3 runs before `max_capacitance`: l_a_0, l_a_1 and l_b_0.");
  CHECK(run_bounds({stopped("l_a_0", "max_capacitance"), stopped("l_a_1", "max_capacitance")}) ==
        "`max_capacitance` stops both runs with every slew within `max_transition`: l_a_0 and l_a_1.");
  CHECK(run_bounds({stopped("l_a_0", "max_capacitance")}) ==
        "`max_capacitance` stops the one run with every slew within `max_transition`: l_a_0.");

  // no runs, or a bound that is neither
  CHECK_THROWS_MATCHES(run_bounds({}), std::invalid_argument, MessageMatches(ContainsSubstring("no long runs")));
  CHECK_THROWS_MATCHES(run_bounds({stopped("l_a_0", "max_transition"), stopped("l_a_1", "")}), std::invalid_argument,
                       MessageMatches(ContainsSubstring("l_a_1 stops at \"\"")));
  CHECK_THROWS_MATCHES(run_bounds({stopped("l_a_0", "max_fanout")}), std::invalid_argument,
                       MessageMatches(ContainsSubstring("neither max_transition nor max_capacitance")));
}
