#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <filesystem>

#include "cell/cell.h"
#include "liberty/corner.h"
#include "liberty/liberty_parser.h"
#include "views/liberty_writer.h"

namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;
using namespace gipicap;

namespace {

const fs::path kSource = GIPICAP_SOURCE_DIR;

const Corner& tt() {
  static Corner corner = read_corner(read_corner_spec(kSource / "corners/tt_025C_1v80.toml"));
  return corner;
}

// a written cell with no arcs and made-up pin figures, read back by our own parser
liberty::Group written(const CellSpec& cell, const LibertyCell& figures) {
  LibertyCell input = figures;
  input.cell = &cell;
  input.corner = &tt();
  input.area = 21.2704;
  input.provenance = "writer test";
  return liberty::parse(write_liberty(input), "writer test");
}

std::string value(const liberty::Group& group, const std::string& name) {
  const liberty::Attribute* attribute = group.find(name);
  REQUIRE(attribute);
  return attribute->values.at(0);
}

}  // namespace

TEST_CASE("liberty writer: clock gate groups and pin roles", "[liberty_writer]") {
  CellSpec cell = read_cell(kSource / "cells/sky130_fd_sc_hd__dlclkp_4.toml");
  LibertyCell figures;
  figures.capacitance["CLK"] = {0.0051, 0.0047, 0.0049};
  figures.capacitance["GATE"] = {0.0017, 0.0016, 0.00165};
  figures.max_capacitance["GCLK"] = 0.5;
  liberty::Group library = written(cell, figures);
  const liberty::Group* written_cell = library.child("cell", "sky130_fd_sc_hd__dlclkp_4");
  REQUIRE(written_cell);

  CHECK(value(*written_cell, "clock_gating_integrated_cell") == "latch_posedge");
  CHECK(value(*written_cell->child("pin", "CLK"), "clock_gate_clock_pin") == "true");
  CHECK(value(*written_cell->child("pin", "GATE"), "clock_gate_enable_pin") == "true");
  const liberty::Group* gclk = written_cell->child("pin", "GCLK");
  CHECK(value(*gclk, "clock_gate_out_pin") == "true");
  CHECK(value(*gclk, "state_function") == "(CLK*M0)");
  CHECK(gclk->find("function") == nullptr);
  CHECK(value(*gclk, "max_capacitance") == "0.5000000000");
  const liberty::Group* internal = written_cell->child("pin", "M0");
  REQUIRE(internal);
  CHECK(value(*internal, "direction") == "internal");
  CHECK(value(*internal, "internal_node") == "M0");
  const liberty::Group* table = written_cell->child("statetable", "CLK GATE");
  REQUIRE(table);
  CHECK(table->names == std::vector<std::string>{"CLK GATE", "M0"});
  CHECK(value(*table, "table") == "L L : - : L,L H : - : H,H - : - : N");
}

TEST_CASE("liberty writer: latch group and measured pin capacitance", "[liberty_writer]") {
  CellSpec cell = read_cell(kSource / "cells/sky130_fd_sc_hd__dlxtn_2.toml");
  LibertyCell figures;
  figures.capacitance["D"] = {0.0019, 0.0017, 0.0018};
  figures.capacitance["GATE_N"] = {0.0018, 0.0016, 0.0017};
  liberty::Group library = written(cell, figures);
  const liberty::Group* written_cell = library.child("cell", "sky130_fd_sc_hd__dlxtn_2");
  REQUIRE(written_cell);

  const liberty::Group* latch = written_cell->child("latch", "IQ");
  REQUIRE(latch);
  CHECK(latch->names == std::vector<std::string>{"IQ", "IQ_N"});
  CHECK(value(*latch, "enable") == "!GATE_N");
  CHECK(value(*latch, "data_in") == "D");
  CHECK(written_cell->child("ff", "IQ") == nullptr);

  const liberty::Group* d = written_cell->child("pin", "D");
  CHECK(value(*d, "rise_capacitance") == "0.0019000000");
  CHECK(value(*d, "fall_capacitance") == "0.0017000000");
  CHECK(value(*d, "capacitance") == "0.0018000000");
  CHECK(written_cell->child("pin", "Q")->find("max_capacitance") == nullptr);
}

TEST_CASE("liberty writer: an input without a measured capacitance fails", "[liberty_writer]") {
  CellSpec cell = read_cell(kSource / "cells/sky130_fd_sc_hd__dlxtn_2.toml");
  LibertyCell figures;
  figures.capacitance["D"] = {0.0019, 0.0017, 0.0018};
  CHECK_THROWS_MATCHES(written(cell, figures), std::runtime_error, MessageMatches(ContainsSubstring("GATE_N")));
}
