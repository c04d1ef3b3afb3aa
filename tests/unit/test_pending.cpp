#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <filesystem>

#include "cell/cell.h"
#include "liberty/corner.h"
#include "timing/pending.h"

using namespace gipicap;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;

namespace {

const std::filesystem::path kCases = std::filesystem::path(GIPICAP_SOURCE_DIR) / "tests/cases/pending";

struct Fixture {
  CellSpec cell = read_cell(std::filesystem::path(GIPICAP_SOURCE_DIR) / "cells/sky130_fd_sc_hd__dfrtp_1.toml");
  Corner corner;

  Fixture() { corner.spec.name = "tt_025C_1v80"; }

  // CLK->Q passes or not, and the clear arc passes or not
  std::vector<CellCornerResult> results(bool clock_ok, bool clear_ok) const {
    CellCornerResult result{&cell, &corner, {}};
    ArcResult clock;
    clock.arc = cell.arcs.at(0);
    clock.ok = clock_ok;
    ArcResult clear;
    clear.arc = cell.arcs.at(1);
    clear.ok = clear_ok;
    result.arcs = {clock, clear};
    return {result};
  }
};

}  // namespace

TEST_CASE("pending: rows are read by key", "[pending]") {
  PendingList list = PendingList::read(kCases / "good");
  CHECK(list.has("gipicap:liberty:ss_100C_1v60/present"));
  CHECK(list.has("arc:sky130_fd_sc_hd__dfrtp_1/tt_025C_1v80/RESET_B/Q/clear"));
  CHECK_FALSE(list.has("#"));
  CHECK_FALSE(list.has("a"));
  CHECK(list.rows().size() == list.keys().size());
  CHECK(list.rows().at("gipicap:liberty:ss_100C_1v60/present") == "plain median 34.1 %");
}

TEST_CASE("pending: a row without a reason, a row given twice and a missing file fail", "[pending]") {
  CHECK_THROWS_MATCHES(PendingList::read(kCases / "no_reason"), InputError, MessageMatches(ContainsSubstring("spec:cell:two")));
  CHECK_THROWS_MATCHES(PendingList::read(kCases / "twice"), InputError, MessageMatches(ContainsSubstring("twice")));
  CHECK_THROWS(PendingList::read(kCases / "absent"));
}

TEST_CASE("pending: the arc key names cell, corner, pins and timing type", "[pending]") {
  Fixture fixture;
  CHECK(arc_key(fixture.cell, fixture.corner, fixture.cell.arcs.at(1)) ==
        "arc:sky130_fd_sc_hd__dfrtp_1/tt_025C_1v80/RESET_B/Q/clear");
}

TEST_CASE("pending: a left-out arc needs its row and a passing arc loses it", "[pending]") {
  Fixture fixture;
  PendingList list = PendingList::read(kCases / "good");

  // the clear arc is listed, CLK->Q is not
  CHECK(pending_problems(fixture.results(true, false), list).empty());

  std::vector<std::string> unlisted = pending_problems(fixture.results(false, false), list);
  REQUIRE(unlisted.size() == 1);
  CHECK_THAT(unlisted.front(), ContainsSubstring("CLK/Q/rising_edge is left out"));

  std::vector<std::string> passing = pending_problems(fixture.results(true, true), list);
  REQUIRE(passing.size() == 1);
  CHECK_THAT(passing.front(), ContainsSubstring("RESET_B/Q/clear passes now"));

  CHECK(pending_problems(fixture.results(false, true), list).size() == 2);
}
