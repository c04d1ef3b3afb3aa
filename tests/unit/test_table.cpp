#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include "timing/table.h"

using Catch::Matchers::WithinAbs;
using gipicap::interpolate;
using gipicap::Table;

namespace {

//         10    20    40
//   1      1     3     9
//   2      2     5    13
//   4      6    10    30
Table grid() {
  Table table({1, 2, 4}, {10, 20, 40});
  table.values = {1, 3, 9, 2, 5, 13, 6, 10, 30};
  return table;
}

}  // namespace

TEST_CASE("table: at is row major with index_1 outer", "[table]") {
  Table table = grid();

  CHECK(table.at(0, 2) == 9);
  CHECK(table.at(2, 0) == 6);
  CHECK(table.at(1, 1) == 5);
}

TEST_CASE("table: off the grid in both axes", "[table]") {
  Table table = grid();

  CHECK_THAT(interpolate(table, 1.5, 15), WithinAbs(2.75, 1e-12));
  CHECK_THAT(interpolate(table, 1.25, 12.5), WithinAbs(1.8125, 1e-12));
}

TEST_CASE("table: in the last interval of each axis", "[table]") {
  Table table = grid();

  CHECK_THAT(interpolate(table, 3.5, 35), WithinAbs(21.5, 1e-12));
  CHECK_THAT(interpolate(table, 2.5, 25), WithinAbs(9.0, 1e-12));
  CHECK_THAT(interpolate(table, 3, 15), WithinAbs(5.75, 1e-12));
  CHECK_THAT(interpolate(table, 1.5, 30), WithinAbs(7.5, 1e-12));
}

TEST_CASE("table: exactly on grid points and grid lines", "[table]") {
  Table table = grid();

  CHECK_THAT(interpolate(table, 1, 10), WithinAbs(1.0, 1e-12));
  CHECK_THAT(interpolate(table, 2, 20), WithinAbs(5.0, 1e-12));
  CHECK_THAT(interpolate(table, 4, 10), WithinAbs(6.0, 1e-12));
  CHECK_THAT(interpolate(table, 1, 40), WithinAbs(9.0, 1e-12));
  CHECK_THAT(interpolate(table, 4, 40), WithinAbs(30.0, 1e-12));
  CHECK_THAT(interpolate(table, 2, 15), WithinAbs(3.5, 1e-12));
}

TEST_CASE("table: outside the grid the end intervals extend linearly", "[table]") {
  Table table = grid();

  CHECK_THAT(interpolate(table, 0.5, 5), WithinAbs(-0.25, 1e-12));
  CHECK_THAT(interpolate(table, 6, 60), WithinAbs(79.0, 1e-12));
  CHECK_THAT(interpolate(table, 3, 5), WithinAbs(2.25, 1e-12));
}

TEST_CASE("table: unfilled table or short axis throws", "[table]") {
  Table table = grid();
  table.values.pop_back();
  CHECK_THROWS(interpolate(table, 1.5, 15));

  Table flat({1}, {10, 20});
  CHECK_THROWS(interpolate(flat, 1, 15));
}

TEST_CASE("table: linear between two points", "[table]") {
  CHECK(gipicap::linear(1, 10, 3, 20, 2) == 15);
  CHECK(gipicap::linear(1, 10, 3, 20, 4) == 25);
  CHECK_THROWS(gipicap::linear(2, 10, 2, 20, 2));
}
