#include <cstdlib>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "liberty/corner.h"
#include "views/lef.h"

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinRel;
using gipicap::InputError;
using gipicap::lef_area;

namespace {

std::filesystem::path lef_case(const std::string& name) {
  return std::filesystem::path(GIPICAP_SOURCE_DIR) / "tests/cases/lef" / name;
}

}  // namespace

TEST_CASE("lef: dfrtp_1 of the kit is 9.2 by 2.72", "[lef][kit]") {
  const char* root = std::getenv("PDK_ROOT");
  REQUIRE(root != nullptr);
  std::filesystem::path lef = std::filesystem::path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef";

  CHECK_THAT(lef_area(lef, "sky130_fd_sc_hd__dfrtp_1"), WithinRel(9.2 * 2.72, 1e-12));
}

TEST_CASE("lef: area is taken from the named macro only", "[lef]") {
  CHECK_THAT(lef_area(lef_case("two_macros.lef"), "test_cell_1"), WithinRel(1.38 * 2.72, 1e-12));
  CHECK_THAT(lef_area(lef_case("two_macros.lef"), "test_cell_12"), WithinRel(7.5, 1e-12));
}

TEST_CASE("lef: garbled SIZE fails", "[lef]") {
  CHECK_THROWS_WITH(lef_area(lef_case("garbled_size.lef"), "test_cell_1"), ContainsSubstring("garbled_size.lef:6"));
  CHECK_THROWS_WITH(lef_area(lef_case("garbled_size.lef"), "test_cell_2"), ContainsSubstring("garbled_size.lef:12"));
  CHECK_THROWS_WITH(lef_area(lef_case("garbled_size.lef"), "test_cell_3"), ContainsSubstring("garbled_size.lef:18"));
}

TEST_CASE("lef: macro without SIZE fails", "[lef]") {
  CHECK_THROWS_AS(lef_area(lef_case("garbled_size.lef"), "test_cell_4"), InputError);
}

TEST_CASE("lef: missing macro fails", "[lef]") {
  CHECK_THROWS_WITH(lef_area(lef_case("two_macros.lef"), "test_cell_2"), ContainsSubstring("test_cell_2"));
}

TEST_CASE("lef: missing file fails", "[lef]") {
  CHECK_THROWS_AS(lef_area(lef_case("absent.lef"), "test_cell_1"), InputError);
}
