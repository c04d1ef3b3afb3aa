#include <catch2/catch_test_macros.hpp>

#include "timing/characterise.h"
#include "timing/refine.h"

using gipicap::refine::Bound;
using gipicap::refine::middle;
using gipicap::refine::misses;
using gipicap::refine::needed_points;
using gipicap::refine::Point;
using gipicap::refine::refine_step;
using gipicap::refine::Samples;

namespace {

// a quarter of 5 % or 2 ps, in ps
const Bound quarter{0.0125, 0.5};

const std::vector<double> x{1, 4};
const std::vector<double> y{1, 4};

Samples flat(double value) {
  Samples samples;
  for (const Point& point : needed_points(x, y)) samples[point] = {value};
  return samples;
}

}  // namespace

// MISSES

TEST_CASE("refine: fraction bound, just past and just inside", "[refine]") {
  Bound fraction{0.0125, 0};

  CHECK(misses(101.26, 100, fraction));
  CHECK(misses(98.74, 100, fraction));
  CHECK_FALSE(misses(101.24, 100, fraction));
  CHECK_FALSE(misses(98.76, 100, fraction));
}

TEST_CASE("refine: absolute bound, just past and just inside", "[refine]") {
  Bound absolute{0, 0.5};

  CHECK(misses(10.51, 10, absolute));
  CHECK(misses(9.49, 10, absolute));
  CHECK_FALSE(misses(10.49, 10, absolute));
  CHECK_FALSE(misses(9.51, 10, absolute));
}

TEST_CASE("refine: larger fraction bound applies", "[refine]") {
  // 1.25 ps allowed at 100 ps
  CHECK_FALSE(misses(101.24, 100, quarter));
  CHECK(misses(101.26, 100, quarter));
}

TEST_CASE("refine: larger absolute bound applies", "[refine]") {
  // 0.125 ps from the fraction at 10 ps, so the 0.5 ps floor governs
  CHECK_FALSE(misses(10.49, 10, quarter));
  CHECK(misses(10.51, 10, quarter));
}

TEST_CASE("refine: fraction applies to the size of a negative value", "[refine]") {
  CHECK(misses(-101.26, -100, quarter));
  CHECK_FALSE(misses(-101.24, -100, quarter));
}

// MIDDLES AND NEEDED POINTS

TEST_CASE("refine: middle is geometric", "[refine]") {
  CHECK(middle(1, 4) == 2);
  CHECK(middle(2, 8) == 4);
  CHECK(middle(0.25, 1) == 0.5);
}

TEST_CASE("refine: middle rejects a at or below zero", "[refine]") {
  CHECK_THROWS(middle(0, 1));
  CHECK_THROWS(middle(-1, 4));
  CHECK_THROWS(middle(4, 4));
  CHECK_THROWS(middle(4, 1));
}

TEST_CASE("refine: needed points of a 2x3 grid", "[refine]") {
  auto points = needed_points({1, 4}, {1, 4, 16});

  // 6 grid, 3 middles along index_1, 4 along index_2, 2 centres
  std::vector<Point> expected{
      {1, 1}, {1, 2}, {1, 4}, {1, 8}, {1, 16},
      {2, 1}, {2, 2}, {2, 4}, {2, 8}, {2, 16},
      {4, 1}, {4, 2}, {4, 4}, {4, 8}, {4, 16},
  };
  CHECK(points.size() == 15);
  CHECK(points == expected);
}

// REFINE STEP

TEST_CASE("refine: smooth samples change nothing", "[refine]") {
  auto step = refine_step(x, y, flat(120), quarter);

  CHECK_FALSE(step.changed());
  CHECK(step.x == x);
  CHECK(step.y == y);
}

TEST_CASE("refine: index_1 middle just past the bound is split", "[refine]") {
  Samples samples = flat(121.51);
  samples[{2, 1}] = {120};

  auto step = refine_step(x, y, samples, quarter);

  CHECK(step.x == std::vector<double>{1, 2, 4});
  CHECK(step.y == y);
  REQUIRE(step.misses.size() == 1);
  CHECK(step.misses[0].at == Point{2, 1});
  CHECK(step.misses[0].table == 0);
  CHECK(step.misses[0].interpolated == 121.51);
  CHECK(step.misses[0].simulated == 120);
}

TEST_CASE("refine: index_1 middle just inside the bound is kept", "[refine]") {
  Samples samples = flat(121.49);
  samples[{2, 1}] = {120};

  auto step = refine_step(x, y, samples, quarter);

  CHECK_FALSE(step.changed());
  CHECK(step.x == x);
}

TEST_CASE("refine: index_2 middle just past the bound is split", "[refine]") {
  Samples samples = flat(20.51);
  samples[{4, 2}] = {20};

  auto step = refine_step(x, y, samples, quarter);

  CHECK(step.x == x);
  CHECK(step.y == std::vector<double>{1, 2, 4});
  REQUIRE(step.misses.size() == 1);
  CHECK(step.misses[0].at == Point{4, 2});
}

TEST_CASE("refine: index_2 middle just inside the bound is kept", "[refine]") {
  Samples samples = flat(20.49);
  samples[{4, 2}] = {20};

  auto step = refine_step(x, y, samples, quarter);

  CHECK_FALSE(step.changed());
  CHECK(step.y == y);
}

TEST_CASE("refine: square centre that misses splits both intervals", "[refine]") {
  Samples samples = flat(121.51);
  samples[{2, 2}] = {120};

  auto step = refine_step(x, y, samples, quarter);

  CHECK(step.x == std::vector<double>{1, 2, 4});
  CHECK(step.y == std::vector<double>{1, 2, 4});
  REQUIRE(step.misses.size() == 1);
  CHECK(step.misses[0].at == Point{2, 2});
}

TEST_CASE("refine: miss names the table that missed", "[refine]") {
  Samples samples;
  for (const Point& point : needed_points(x, y)) samples[point] = {120, 121.51};
  samples[{2, 1}] = {120, 120};

  auto step = refine_step(x, y, samples, quarter);

  REQUIRE(step.misses.size() == 1);
  CHECK(step.misses[0].table == 1);
}

TEST_CASE("refine: missing sample throws", "[refine]") {
  Samples samples = flat(120);
  samples.erase({2, 2});

  CHECK_THROWS(refine_step(x, y, samples, quarter));
}

// SLOWEST SIDE STATE

namespace {

gipicap::ArcSpec clock_arc() {
  gipicap::ArcSpec arc;
  arc.tables = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};
  return arc;
}

std::map<std::string, double> state(double rise, double rise_slew, double fall, double fall_slew) {
  return {{"cell_rise", rise},
          {"rise_transition", rise_slew},
          {"cell_fall", fall},
          {"fall_transition", fall_slew},
          {"rise_slew_lower", rise - 0.4 * rise_slew},
          {"rise_slew_upper", rise + 0.6 * rise_slew},
          {"fall_slew_upper", fall - 0.5 * fall_slew},
          {"fall_slew_lower", fall + 0.5 * fall_slew}};
}

}  // namespace

TEST_CASE("slowest_state: one state is taken whole", "[refine]") {
  auto only = state(0.2, 0.05, 0.25, 0.04);
  CHECK(gipicap::slowest_state({only}, clock_arc()) == only);
}

TEST_CASE("slowest_state: each table keeps its largest value in either order", "[refine]") {
  auto a = state(0.20, 0.09, 0.30, 0.04);
  auto b = state(0.25, 0.05, 0.28, 0.06);
  for (const auto& states : {std::vector<std::map<std::string, double>>{a, b}, std::vector<std::map<std::string, double>>{b, a}}) {
    auto kept = gipicap::slowest_state(states, clock_arc());
    CHECK(kept.at("cell_rise") == 0.25);
    CHECK(kept.at("rise_transition") == 0.09);
    CHECK(kept.at("cell_fall") == 0.30);
    CHECK(kept.at("fall_transition") == 0.06);
  }
}

TEST_CASE("slowest_state: the crossings of an edge come from the state of its largest delay", "[refine]") {
  // the slower rise is b's, the slower fall is a's, whatever the order
  auto a = state(0.20, 0.09, 0.30, 0.04);
  auto b = state(0.25, 0.05, 0.28, 0.06);
  for (const auto& states : {std::vector<std::map<std::string, double>>{a, b}, std::vector<std::map<std::string, double>>{b, a}}) {
    auto kept = gipicap::slowest_state(states, clock_arc());
    CHECK(kept.at("rise_slew_lower") == b.at("rise_slew_lower"));
    CHECK(kept.at("rise_slew_upper") == b.at("rise_slew_upper"));
    CHECK(kept.at("fall_slew_upper") == a.at("fall_slew_upper"));
    CHECK(kept.at("fall_slew_lower") == a.at("fall_slew_lower"));
  }
}

TEST_CASE("slowest_state: a missing measure or no state throws", "[refine]") {
  auto a = state(0.20, 0.09, 0.30, 0.04);
  auto b = a;
  b.erase("fall_slew_lower");
  CHECK_THROWS(gipicap::slowest_state({a, b}, clock_arc()));
  CHECK_THROWS(gipicap::slowest_state({}, clock_arc()));
}

// WORST MISS AT THE COUNT

TEST_CASE("describe_worst_miss: the miss furthest past its allowance, in either order", "[refine]") {
  gipicap::ArcSpec arc = clock_arc();
  // 3 ps off at 100 ps (allowed 1.25 ps) against 1 ps off at 10 ps (allowed the 0.5 ps floor)
  gipicap::refine::Miss big{{0.1, 0.01}, 0, 103, 100};
  gipicap::refine::Miss floor{{0.01, 0.002}, 2, 11, 10};
  for (const auto& misses : {std::vector<gipicap::refine::Miss>{big, floor}, std::vector<gipicap::refine::Miss>{floor, big}}) {
    gipicap::refine::Step step;
    step.misses = misses;
    std::string text = gipicap::describe_worst_miss(step, arc, quarter);
    CAPTURE(text);
    CHECK(text.find("2 middles still miss; worst cell_rise at slew 0.1 load 0.01: interpolated 103, simulated 100") == 0);
    CHECK(text.find("against 1.25 allowed (3 %)") != std::string::npos);
  }

  // the larger absolute error loses to the larger share of its allowance
  gipicap::refine::Miss near{{0.1, 0.01}, 0, 101.3, 100};
  gipicap::refine::Step step;
  step.misses = {near, floor};
  CHECK(gipicap::describe_worst_miss(step, arc, quarter).find("worst cell_fall at slew 0.01 load 0.002") != std::string::npos);
  step.misses = {floor, near};
  CHECK(gipicap::describe_worst_miss(step, arc, quarter).find("worst cell_fall at slew 0.01 load 0.002") != std::string::npos);

  CHECK_THROWS(gipicap::describe_worst_miss(gipicap::refine::Step{}, arc, quarter));
}
