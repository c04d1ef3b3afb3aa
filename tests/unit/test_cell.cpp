#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "cell/cell.h"
#include "liberty/corner.h"

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;
using gipicap::CellSpec;
using gipicap::InputError;
using gipicap::netlist_of;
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
                       MessageMatches(ContainsSubstring("must be 0, 1")));
}

TEST_CASE("cell: side level that is another word fails", "[cell]") {
  CHECK_THROWS_MATCHES(read_cell(cell_case("side_level_word")), InputError,
                       MessageMatches(ContainsSubstring("must be 0, 1")));
}

TEST_CASE("cell: a data pin in a side state is named in its label", "[cell]") {
  CellSpec cell = read_cell(cell_case("data_side_state"));
  const gipicap::SideState& state = cell.arcs.at(0).side_states.at(0);
  CHECK(state.data == "D");
  CHECK(state.levels == std::map<std::string, int>{{"CLK", 0}});
  CHECK(state.label() == "CLK=0 D=data");
}

TEST_CASE("cell: two data pins in one side state fail", "[cell]") {
  CHECK_THROWS_MATCHES(read_cell(cell_case("two_data_pins")), InputError,
                       MessageMatches(ContainsSubstring("two data pins")));
}

TEST_CASE("cell: scan flop has four side states, two for each data path", "[cell]") {
  CellSpec cell = read_cell(source / "cells/sky130_fd_sc_hd__sdfxtp_4.toml");
  REQUIRE(cell.ff);
  CHECK(cell.ff->next_state == "(D&!SCE) | (SCD&SCE)");
  REQUIRE(cell.arcs.size() == 1);
  const gipicap::ArcSpec& arc = cell.arcs[0];
  CHECK_FALSE(arc.inverting);
  REQUIRE(arc.side_states.size() == 4);
  CHECK(arc.side_states[0].label() == "D=data SCD=0 SCE=0");
  CHECK(arc.side_states[1].label() == "D=data SCD=1 SCE=0");
  CHECK(arc.side_states[2].label() == "D=0 SCD=data SCE=1");
  CHECK(arc.side_states[3].label() == "D=1 SCD=data SCE=1");
}

TEST_CASE("cell: the inverted output of a flop swaps its edges", "[cell]") {
  CellSpec cell = read_cell(source / "cells/sky130_fd_sc_hd__dfxbp_2.toml");
  REQUIRE(cell.arcs.size() == 2);
  CHECK(cell.arcs[0].label() == "CLK->Q rising_edge");
  CHECK_FALSE(cell.arcs[0].inverting);
  CHECK(cell.arcs[1].label() == "CLK->Q_N rising_edge");
  CHECK(cell.arcs[1].inverting);
}

TEST_CASE("cell: latch with an active-low gate", "[cell]") {
  CellSpec cell = read_cell(source / "cells/sky130_fd_sc_hd__dlxtn_2.toml");
  CHECK_FALSE(cell.ff);
  REQUIRE(cell.latch);
  CHECK(cell.latch->enable == "!GATE_N");
  CHECK(cell.latch->data_in == "D");
  REQUIRE(cell.arcs.size() == 2);
  CHECK(cell.arcs[0].label() == "GATE_N->Q falling_edge");
  CHECK(cell.arcs[0].side_states.at(0).data == "D");
  CHECK(cell.arcs[1].label() == "D->Q combinational");
  CHECK(cell.arcs[1].side_states.at(0).label() == "GATE_N=0");
}

TEST_CASE("cell: clock gate with its statetable and pin roles", "[cell]") {
  CellSpec cell = read_cell(source / "cells/sky130_fd_sc_hd__dlclkp_4.toml");
  CHECK(cell.clock_gating == "latch_posedge");
  REQUIRE(cell.statetable);
  CHECK(cell.statetable->inputs == "CLK GATE");
  CHECK(cell.statetable->internal == "M0");
  CHECK(cell.pin("CLK").clock_gate == "clock");
  CHECK(cell.pin("GATE").clock_gate == "enable");
  CHECK(cell.pin("GCLK").clock_gate == "out");
  CHECK(cell.pin("GCLK").state_function == "(CLK*M0)");
  CHECK(cell.pin("GCLK").function.empty());
  REQUIRE(cell.arcs.size() == 1);
  CHECK(cell.arcs[0].label() == "CLK->GCLK combinational");
  REQUIRE(cell.arcs[0].side_states.size() == 1);
  CHECK(cell.arcs[0].side_states[0].label() == "GATE=1");
}

TEST_CASE("cell: ff and latch together fail", "[cell]") {
  CHECK_THROWS_MATCHES(read_cell(cell_case("ff_and_latch")), InputError,
                       MessageMatches(ContainsSubstring("both [ff] and [latch]")));
}

TEST_CASE("cell: clock gate without its pin roles fails", "[cell]") {
  CHECK_THROWS_MATCHES(read_cell(cell_case("clock_gate_without_roles")), InputError,
                       MessageMatches(ContainsSubstring("clock_gate")));
}

TEST_CASE("cell: clock gate role on a cell that is no clock gate fails", "[cell]") {
  CHECK_THROWS_MATCHES(read_cell(cell_case("clock_gate_role_without_gate")), InputError,
                       MessageMatches(ContainsSubstring("no clock gate")));
}

TEST_CASE("cell: state_function without a statetable fails", "[cell]") {
  CHECK_THROWS_MATCHES(read_cell(cell_case("state_function_without_table")), InputError,
                       MessageMatches(ContainsSubstring("statetable")));
}

TEST_CASE("cell: function and state_function together fail", "[cell]") {
  CHECK_THROWS_MATCHES(read_cell(cell_case("function_and_state_function")), InputError,
                       MessageMatches(ContainsSubstring("exactly one")));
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

TEST_CASE("cell: the netlist of a cell names it where the pattern says {cell}", "[cell]") {
  CellSpec cell;
  cell.name = "sky130_fd_sc_hd__dfrtp_1";
  CHECK(netlist_of("$GIPICAP_ROOT/build/extracted/{cell}.spice", cell) ==
        "$GIPICAP_ROOT/build/extracted/sky130_fd_sc_hd__dfrtp_1.spice");
  CHECK(netlist_of("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice", cell) ==
        "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");
  CHECK(netlist_of("{cell}", cell) == "sky130_fd_sc_hd__dfrtp_1");
}
