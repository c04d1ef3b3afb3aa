#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "cell/cell.h"
#include "liberty/corner.h"

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;
using gipicap::CellSpec;
using gipicap::InputError;
using gipicap::read_cell;

namespace {

const std::filesystem::path source = GIPICAP_SOURCE_DIR;

std::filesystem::path cell_case(const std::string& name) { return source / "tests/cases/cells" / (name + ".toml"); }

}  // namespace

TEST_CASE("cell: dfrtp_1 pins and flop", "[cell]") {
  CellSpec cell = read_cell(source / "cells/sky130_fd_sc_hd__dfrtp_1.toml");

  CHECK(cell.name == "sky130_fd_sc_hd__dfrtp_1");
  REQUIRE(cell.pins.size() == 4);
  CHECK(cell.pins[0].name == "CLK");
  CHECK(cell.pins[0].clock);
  CHECK(cell.pin("D").direction == "input");
  CHECK_FALSE(cell.pin("D").clock);
  CHECK(cell.pin("RESET_B").node == "rn");
  CHECK(cell.pin("Q").direction == "output");
  CHECK(cell.pin("Q").function == "IQ");
  CHECK(cell.pg_pins.size() == 4);
  CHECK(cell.node("VNB") == "vgnd");
  CHECK(cell.node("VPB") == "vpwr");

  REQUIRE(cell.ff);
  CHECK(cell.ff->state == "IQ");
  CHECK(cell.ff->state_inverted == "IQ_N");
  CHECK(cell.ff->clocked_on == "CLK");
  CHECK(cell.ff->next_state == "D");
  CHECK(cell.ff->clear == "!RESET_B");
  CHECK(cell.ff->preset.empty());
}

TEST_CASE("cell: dfrtp_1 arcs and side states", "[cell]") {
  CellSpec cell = read_cell(source / "cells/sky130_fd_sc_hd__dfrtp_1.toml");

  REQUIRE(cell.arcs.size() == 2);
  const gipicap::ArcSpec& clock = cell.arcs[0];
  CHECK(clock.label() == "CLK->Q rising_edge");
  CHECK(clock.deck == "flop_clk_to_q");
  CHECK(clock.tables == std::vector<std::string>{"cell_rise", "rise_transition", "cell_fall", "fall_transition"});
  REQUIRE(clock.side_states.size() == 1);
  CHECK(clock.side_states[0].label() == "-");

  const gipicap::ArcSpec& clear = cell.arcs[1];
  CHECK(clear.label() == "RESET_B->Q clear");
  CHECK(clear.timing_sense == "positive_unate");
  CHECK(clear.tables == std::vector<std::string>{"cell_fall", "fall_transition"});
  REQUIRE(clear.side_states.size() == 4);
  CHECK(clear.side_states[0].label() == "CLK=0 D=0");
  CHECK(clear.side_states[1].label() == "CLK=0 D=1");
  CHECK(clear.side_states[2].label() == "CLK=1 D=0");
  CHECK(clear.side_states[3].label() == "CLK=1 D=1");
}

TEST_CASE("cell: made-up flop reads", "[cell]") {
  CellSpec cell = read_cell(cell_case("good_flop"));

  CHECK(cell.window.base_ns == 1.0);
  CHECK(cell.window.per_pf_ns == 20.0);
  CHECK(cell.window.step_ps == 50.0);
  REQUIRE(cell.arcs.size() == 1);
  CHECK(cell.arcs[0].side_states.at(0).levels == std::map<std::string, int>{{"CLK", 0}, {"D", 1}});
}

TEST_CASE("cell: unknown key fails", "[cell]") {
  CHECK_THROWS_MATCHES(read_cell(cell_case("unknown_key")), InputError,
                       MessageMatches(ContainsSubstring("timing_sence")));
}

TEST_CASE("cell: side state on the related pin fails", "[cell]") {
  CHECK_THROWS_MATCHES(read_cell(cell_case("side_state_on_related_pin")), InputError,
                       MessageMatches(ContainsSubstring("RESET_B")));
}

TEST_CASE("cell: side state on an output fails", "[cell]") {
  CHECK_THROWS_AS(read_cell(cell_case("side_state_on_output")), InputError);
}

TEST_CASE("cell: side level of 2 fails", "[cell]") {
  CHECK_THROWS_MATCHES(read_cell(cell_case("side_level_2")), InputError,
                       MessageMatches(ContainsSubstring("0 or 1")));
}

TEST_CASE("cell: output without function fails", "[cell]") {
  CHECK_THROWS_MATCHES(read_cell(cell_case("output_without_function")), InputError,
                       MessageMatches(ContainsSubstring("function")));
}

TEST_CASE("cell: clock flag that is not a boolean fails", "[cell]") {
  CHECK_THROWS_MATCHES(read_cell(cell_case("clock_not_boolean")), InputError,
                       MessageMatches(ContainsSubstring("clock")));
}

TEST_CASE("cell: side states that are not an array fail", "[cell]") {
  CHECK_THROWS_MATCHES(read_cell(cell_case("side_states_not_array")), InputError,
                       MessageMatches(ContainsSubstring("side")));
}

TEST_CASE("cell: missing cell file fails", "[cell]") {
  CHECK_THROWS_AS(read_cell(cell_case("absent")), InputError);
}
