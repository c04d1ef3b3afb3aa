#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <limits>
#include <string>

#include "verify/bounds.h"

using namespace gipicap::verify;

TEST_CASE("bounds: delay just inside and just past 5 % and 2 ps", "[verify]") {
  // 100 ps: 5 % is 5 ps, above 2 ps
  Worst above_inside, above_past, below_inside, below_past;
  judge(above_inside, 104.999e-12, 100e-12, kDelayBound, "a");
  judge(above_past, 105.001e-12, 100e-12, kDelayBound, "a");
  judge(below_inside, 95.001e-12, 100e-12, kDelayBound, "a");
  judge(below_past, 94.999e-12, 100e-12, kDelayBound, "a");
  CHECK(above_inside.passes());
  CHECK_FALSE(above_past.passes());
  CHECK(below_inside.passes());
  CHECK_FALSE(below_past.passes());

  // 20 ps: 5 % is 1 ps, so 2 ps applies
  Worst small_above_inside, small_above_past, small_below_inside, small_below_past;
  judge(small_above_inside, 21.999e-12, 20e-12, kDelayBound, "b");
  judge(small_above_past, 22.001e-12, 20e-12, kDelayBound, "b");
  judge(small_below_inside, 18.001e-12, 20e-12, kDelayBound, "b");
  judge(small_below_past, 17.999e-12, 20e-12, kDelayBound, "b");
  CHECK(small_above_inside.passes());
  CHECK_FALSE(small_above_past.passes());
  CHECK(small_below_inside.passes());
  CHECK_FALSE(small_below_past.passes());
}

TEST_CASE("bounds: Ceff just inside and just past 5 % and 0.5 fF", "[verify]") {
  // 100 fF: 5 % is 5 fF, above 0.5 fF
  Worst above_inside, above_past, below_inside, below_past;
  judge(above_inside, 104.99e-15, 100e-15, kCeffBound, "c");
  judge(above_past, 105.01e-15, 100e-15, kCeffBound, "c");
  judge(below_inside, 95.01e-15, 100e-15, kCeffBound, "c");
  judge(below_past, 94.99e-15, 100e-15, kCeffBound, "c");
  CHECK(above_inside.passes());
  CHECK_FALSE(above_past.passes());
  CHECK(below_inside.passes());
  CHECK_FALSE(below_past.passes());

  // 3 fF: 5 % is 0.15 fF, so 0.5 fF applies
  Worst small_above_inside, small_above_past, small_below_inside, small_below_past;
  judge(small_above_inside, 3.499e-15, 3e-15, kCeffBound, "d");
  judge(small_above_past, 3.501e-15, 3e-15, kCeffBound, "d");
  judge(small_below_inside, 2.501e-15, 3e-15, kCeffBound, "d");
  judge(small_below_past, 2.499e-15, 3e-15, kCeffBound, "d");
  CHECK(small_above_inside.passes());
  CHECK_FALSE(small_above_past.passes());
  CHECK(small_below_inside.passes());
  CHECK_FALSE(small_below_past.passes());
}

TEST_CASE("bounds: the worst tree is kept over unequal errors in either order", "[verify]") {
  Worst forward, backward;
  judge(forward, 101e-12, 100e-12, kDelayBound, "small");
  judge(forward, 97e-12, 100e-12, kDelayBound, "large");
  judge(backward, 97e-12, 100e-12, kDelayBound, "large");
  judge(backward, 101e-12, 100e-12, kDelayBound, "small");
  CHECK(forward.where == "large");
  CHECK(backward.where == "large");
  CHECK(std::fabs(forward.error + 0.03) < 1e-12);
  CHECK(std::fabs(forward.ratio - 0.6) < 1e-9);
  CHECK(forward.ours == 97e-12);
  CHECK(forward.ngspice == 100e-12);
}

TEST_CASE("bounds: a figure within 0.5 % of ngspice's value from its bound is near it, on either side", "[verify]") {
  // 100 ps: the bound is 5 ps, so errors of 4.5 to 5.5 ps are near it, above and below ngspice
  for (double sign : {1.0, -1.0}) {
    CHECK(near_bound(100e-12 + sign * 4.501e-12, 100e-12, kDelayBound));
    CHECK_FALSE(near_bound(100e-12 + sign * 4.499e-12, 100e-12, kDelayBound));
    CHECK(near_bound(100e-12 + sign * 5.499e-12, 100e-12, kDelayBound));
    CHECK_FALSE(near_bound(100e-12 + sign * 5.501e-12, 100e-12, kDelayBound));
  }

  // 20 ps: the bound is 2 ps and the band 0.1 ps
  CHECK(near_bound(21.901e-12, 20e-12, kDelayBound));
  CHECK_FALSE(near_bound(21.899e-12, 20e-12, kDelayBound));
  CHECK(near_bound(17.901e-12, 20e-12, kDelayBound));
  CHECK_FALSE(near_bound(17.899e-12, 20e-12, kDelayBound));

  // Ceff of 3 fF: the bound is 0.5 fF and the band 0.015 fF
  CHECK(near_bound(3.4851e-15, 3e-15, kCeffBound));
  CHECK_FALSE(near_bound(3.4849e-15, 3e-15, kCeffBound));
  CHECK_THROWS(near_bound(1e-12, 0, kDelayBound));
  CHECK_THROWS(near_bound(std::numeric_limits<double>::infinity(), 1e-12, kDelayBound));
}

TEST_CASE("bounds: nothing judged does not pass, and a garbled figure throws", "[verify]") {
  Worst none;
  CHECK_FALSE(none.passes());
  CHECK_THROWS(judge(none, std::numeric_limits<double>::quiet_NaN(), 1e-12, kDelayBound, "e"));
  CHECK_THROWS(judge(none, 1e-12, 0, kDelayBound, "e"));
}
