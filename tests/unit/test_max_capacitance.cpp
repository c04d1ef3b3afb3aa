#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <limits>
#include <stdexcept>

#include "timing/max_capacitance.h"
#include "timing/table.h"

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinRel;
using gipicap::interpolate;
using gipicap::max_capacitance;
using gipicap::MaxCapacitance;
using gipicap::Table;

namespace {

const std::string kRise = "CLK->Q rising_edge rise_transition";
const std::string kFall = "CLK->Q rising_edge fall_transition";

//             0.0005  0.005  0.02   0.08
//   0.01      0.030   0.070  0.210  0.780
//   0.1       0.045   0.085  0.230  0.800
//   0.5       0.120   0.160  0.290  0.850
Table grid() {
  Table table({0.01, 0.1, 0.5}, {0.0005, 0.005, 0.02, 0.08});
  table.values = {0.030, 0.070, 0.210, 0.780, 0.045, 0.085, 0.230, 0.800, 0.120, 0.160, 0.290, 0.850};
  return table;
}

// the same rows with the first and last swapped
Table swapped() {
  Table table({0.01, 0.1, 0.5}, {0.0005, 0.005, 0.02, 0.08});
  table.values = {0.120, 0.160, 0.290, 0.850, 0.045, 0.085, 0.230, 0.800, 0.030, 0.070, 0.210, 0.780};
  return table;
}

MaxCapacitance one(const Table& table, double limit) { return max_capacitance({{kRise, &table}}, limit); }

void fails_with(const Table& table, double limit, const std::string& words) {
  CHECK_THROWS_MATCHES(one(table, limit), std::invalid_argument,
                       Catch::Matchers::MessageMatches(ContainsSubstring(words)));
}

}  // namespace

TEST_CASE("max_capacitance: the crossing interpolates back to the limit", "[max_capacitance]") {
  Table table = grid();
  const double limit = 0.5;

  MaxCapacitance result = one(table, limit);
  REQUIRE(result.reached);
  CHECK(result.table == kRise);
  CHECK(result.slew == 0.5);
  CHECK_THAT(result.load, WithinRel(0.02 + 0.06 * 0.21 / 0.56, 1e-12));
  CHECK_THAT(interpolate(table, result.slew, result.load), WithinRel(limit, 1e-12));

  // either side of it
  CHECK(interpolate(table, result.slew, result.load * (1 + 1e-6)) > limit);
  CHECK(interpolate(table, result.slew, result.load * (1 - 1e-6)) < limit);
}

TEST_CASE("max_capacitance: crossing in the last and the first interval", "[max_capacitance]") {
  Table table = grid();

  SECTION("last interval") {
    MaxCapacitance result = one(table, 0.5);
    CHECK(result.load > table.index_2[2]);
    CHECK(result.load < table.index_2[3]);
  }

  SECTION("first interval") {
    MaxCapacitance result = one(table, 0.14);
    REQUIRE(result.reached);
    CHECK(result.slew == 0.5);
    CHECK_THAT(result.load, WithinRel(0.0005 + 0.0045 * 0.02 / 0.04, 1e-12));
    CHECK(result.load < table.index_2[1]);
    CHECK_THAT(interpolate(table, result.slew, result.load), WithinRel(0.14, 1e-12));
  }

  SECTION("middle interval, off a grid row in both axes") {
    MaxCapacitance result = one(table, 0.2);
    REQUIRE(result.reached);
    CHECK(result.slew == 0.5);
    CHECK_THAT(result.load, WithinRel(0.005 + 0.015 * 0.04 / 0.13, 1e-12));
    CHECK_THAT(interpolate(table, result.slew, result.load), WithinRel(0.2, 1e-12));
    CHECK(interpolate(table, 0.3, result.load) < 0.2);
  }
}

TEST_CASE("max_capacitance: a value equal to the limit reaches it", "[max_capacitance]") {
  Table table = grid();

  MaxCapacitance at = one(table, 0.290);
  REQUIRE(at.reached);
  CHECK_THAT(at.load, WithinRel(0.02, 1e-12));

  MaxCapacitance past = one(table, 0.290 * (1 + 1e-9));
  REQUIRE(past.reached);
  CHECK(past.load > 0.02);
}

TEST_CASE("max_capacitance: the smallest over rows, first and last row", "[max_capacitance]") {
  Table last = grid();
  Table first = swapped();

  MaxCapacitance from_last = one(last, 0.5);
  MaxCapacitance from_first = one(first, 0.5);

  CHECK(from_last.slew == 0.5);
  CHECK(from_first.slew == 0.01);
  CHECK_THAT(from_last.load, WithinRel(0.02 + 0.06 * 0.21 / 0.56, 1e-12));
  CHECK_THAT(from_first.load, WithinRel(from_last.load, 1e-12));
}

TEST_CASE("max_capacitance: the smallest over two tables, in both orders", "[max_capacitance]") {
  Table rise = grid();
  Table fall({0.01, 0.1, 0.5}, {0.0005, 0.005, 0.02, 0.08});
  fall.values = {0.025, 0.060, 0.190, 0.700, 0.040, 0.075, 0.200, 0.720, 0.100, 0.140, 0.330, 0.900};
  const double expected = 0.02 + 0.06 * 0.17 / 0.57;

  MaxCapacitance forward = max_capacitance({{kRise, &rise}, {kFall, &fall}}, 0.5);
  MaxCapacitance backward = max_capacitance({{kFall, &fall}, {kRise, &rise}}, 0.5);

  for (const MaxCapacitance& result : {forward, backward}) {
    REQUIRE(result.reached);
    CHECK(result.table == kFall);
    CHECK(result.slew == 0.5);
    CHECK_THAT(result.load, WithinRel(expected, 1e-12));
    CHECK_THAT(interpolate(fall, result.slew, result.load), WithinRel(0.5, 1e-12));
  }
}

TEST_CASE("max_capacitance: a tie goes to the first table found", "[max_capacitance]") {
  Table rise = grid();
  Table fall = grid();

  CHECK(max_capacitance({{kRise, &rise}, {kFall, &fall}}, 0.5).table == kRise);
  CHECK(max_capacitance({{kFall, &fall}, {kRise, &rise}}, 0.5).table == kFall);
}

TEST_CASE("max_capacitance: a row that dips uses its first crossing", "[max_capacitance]") {
  Table table({0.01, 0.5}, {0.001, 0.01, 0.03, 0.09});
  table.values = {0.10, 0.40, 0.20, 0.70, 0.15, 0.25, 0.35, 0.55};

  MaxCapacitance result = one(table, 0.3);
  REQUIRE(result.reached);
  CHECK(result.slew == 0.01);
  CHECK_THAT(result.load, WithinRel(0.001 + 0.009 * 0.2 / 0.3, 1e-12));
}

TEST_CASE("max_capacitance: no row reaches the limit", "[max_capacitance]") {
  Table table = grid();

  MaxCapacitance result = one(table, 1.5);
  CHECK_FALSE(result.reached);
  CHECK(result.load == 0.08);
  CHECK(result.table == kRise);

  // just past the largest value
  CHECK(one(table, 0.850).reached);
  CHECK_FALSE(one(table, 0.850 * (1 + 1e-9)).reached);
}

TEST_CASE("max_capacitance: with no crossing the shorter grid sets the load, in both orders", "[max_capacitance]") {
  Table rise = grid();
  Table fall({0.01, 0.1, 0.5}, {0.0005, 0.005, 0.02, 0.06});
  fall.values = {0.025, 0.060, 0.190, 0.600, 0.040, 0.075, 0.200, 0.620, 0.100, 0.140, 0.260, 0.640};

  for (const MaxCapacitance& result : {max_capacitance({{kRise, &rise}, {kFall, &fall}}, 1.5),
                                       max_capacitance({{kFall, &fall}, {kRise, &rise}}, 1.5)}) {
    CHECK_FALSE(result.reached);
    CHECK(result.load == 0.06);
    CHECK(result.table == kFall);
  }
}

TEST_CASE("max_capacitance: the first load already over the limit", "[max_capacitance]") {
  Table table = grid();

  MaxCapacitance result = one(table, 0.1);
  REQUIRE(result.reached);
  CHECK(result.load == 0.0005);
  CHECK(result.slew == 0.5);

  // at and just past the first value
  CHECK(one(table, 0.120).load == 0.0005);
  CHECK(one(table, 0.120 * (1 + 1e-9)).load > 0.0005);
}

TEST_CASE("max_capacitance: one load on index_2", "[max_capacitance]") {
  Table table({0.01, 0.5}, {0.002});
  table.values = {0.3, 0.4};

  MaxCapacitance over = one(table, 0.35);
  CHECK(over.reached);
  CHECK(over.load == 0.002);
  CHECK(over.slew == 0.5);

  MaxCapacitance under = one(table, 0.45);
  CHECK_FALSE(under.reached);
  CHECK(under.load == 0.002);
}

TEST_CASE("max_capacitance: garbled input throws", "[max_capacitance]") {
  const double nan = std::numeric_limits<double>::quiet_NaN();
  const double inf = std::numeric_limits<double>::infinity();

  SECTION("no tables") {
    CHECK_THROWS_AS(max_capacitance({}, 0.5), std::invalid_argument);
  }

  SECTION("a null table") {
    Table table = grid();
    CHECK_THROWS_MATCHES(max_capacitance({{kRise, &table}, {kFall, nullptr}}, 0.5), std::invalid_argument,
                         Catch::Matchers::MessageMatches(ContainsSubstring(kFall)));
  }

  SECTION("an empty axis") {
    Table no_slew = grid();
    no_slew.index_1.clear();
    no_slew.values.clear();
    fails_with(no_slew, 0.5, kRise);

    Table no_load = grid();
    no_load.index_2.clear();
    no_load.values.clear();
    fails_with(no_load, 0.5, kRise);
  }

  SECTION("values that do not fill the grid") {
    Table short_table = grid();
    short_table.values.pop_back();
    fails_with(short_table, 0.5, kRise);

    Table long_table = grid();
    long_table.values.push_back(0.9);
    fails_with(long_table, 0.5, kRise);
  }

  SECTION("index_2 not strictly increasing") {
    Table equal = grid();
    equal.index_2[2] = equal.index_2[1];
    fails_with(equal, 0.5, "strictly increasing");

    Table falling = grid();
    falling.index_2[3] = 0.015;
    fails_with(falling, 0.5, "strictly increasing");

    Table barely = grid();
    barely.index_2[2] = barely.index_2[1] * (1 + 1e-12);
    CHECK_NOTHROW(one(barely, 0.5));
  }

  SECTION("index_2 not positive") {
    Table zero = grid();
    zero.index_2[0] = 0;
    fails_with(zero, 0.5, "positive");

    Table negative = grid();
    negative.index_2[0] = -0.0005;
    fails_with(negative, 0.5, "positive");

    Table tiny = grid();
    tiny.index_2[0] = std::numeric_limits<double>::denorm_min();
    CHECK_NOTHROW(one(tiny, 0.5));
  }

  SECTION("a non-finite axis point") {
    Table load = grid();
    load.index_2[3] = inf;
    fails_with(load, 0.5, "finite");

    Table slew = grid();
    slew.index_1[1] = nan;
    fails_with(slew, 0.5, "non-finite index_1");
  }

  SECTION("a non-finite value") {
    Table not_a_number = grid();
    not_a_number.at(1, 2) = nan;
    fails_with(not_a_number, 0.5, "non-finite value");

    Table infinite = grid();
    infinite.at(2, 3) = inf;
    fails_with(infinite, 0.5, "non-finite value");

    // a bad table after a good one is still caught
    Table good = grid();
    CHECK_THROWS_MATCHES(max_capacitance({{kRise, &good}, {kFall, &infinite}}, 0.5), std::invalid_argument,
                         Catch::Matchers::MessageMatches(ContainsSubstring(kFall)));
  }

  SECTION("a limit that is not finite and positive") {
    Table table = grid();
    fails_with(table, 0, "limit");
    fails_with(table, -0.5, "limit");
    fails_with(table, nan, "limit");
    fails_with(table, inf, "limit");
    CHECK_NOTHROW(one(table, std::numeric_limits<double>::denorm_min()));
  }
}
