#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <filesystem>
#include <string>
#include <vector>

#include "cell/cell.h"
#include "liberty/cell_files.h"
#include "liberty/corner.h"
#include "timing/crossings.h"
#include "verify/run.h"

namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;
using namespace gipicap;
using namespace gipicap::verify;

namespace {

const fs::path kSource = GIPICAP_SOURCE_DIR;

CellSpec cell(const std::string& name) { return read_cell(kSource / "cells" / (name + ".toml")); }

Crossings crossings(const std::string& name) {
  return read_crossings(CellFiles(kSource / "liberty/tt_025C_1v80", kSource / "left-out/tt_025C_1v80").file(name, ".crossings"));
}

std::vector<std::string> labels(const std::vector<WrittenArc>& arcs) {
  std::vector<std::string> out;
  for (const WrittenArc& arc : arcs) out.push_back(arc.arc->label());
  return out;
}

}  // namespace

TEST_CASE("verify run: an output with two written arcs gets both, each with its own edges", "[verify]") {
  CellSpec dfrtp = cell("sky130_fd_sc_hd__dfrtp_1");
  Crossings dfrtp_crossings = crossings("sky130_fd_sc_hd__dfrtp_1");
  std::vector<WrittenArc> arcs = written_arcs(dfrtp, dfrtp_crossings, "Q");
  REQUIRE(labels(arcs) == std::vector<std::string>{"CLK->Q rising_edge", "RESET_B->Q clear"});
  CHECK(arcs[0].edges == std::vector<Edge>{Edge::rise, Edge::fall});
  CHECK(arcs[1].edges == std::vector<Edge>{Edge::fall});
  CHECK(arcs[1].crossings->timing_type == "clear");
  CHECK(arcs[1].arc->side_states.size() == 4);

  CellSpec latch = cell("sky130_fd_sc_hd__dlxtn_2");
  std::vector<WrittenArc> latch_arcs = written_arcs(latch, crossings("sky130_fd_sc_hd__dlxtn_2"), "Q");
  REQUIRE(labels(latch_arcs) == std::vector<std::string>{"GATE_N->Q falling_edge", "D->Q combinational"});
  CHECK(latch_arcs[1].edges == std::vector<Edge>{Edge::rise, Edge::fall});

  CellSpec dfxbp = cell("sky130_fd_sc_hd__dfxbp_2");
  Crossings dfxbp_crossings = crossings("sky130_fd_sc_hd__dfxbp_2");
  CHECK(labels(written_arcs(dfxbp, dfxbp_crossings, "Q_N")) == std::vector<std::string>{"CLK->Q_N rising_edge"});
}

TEST_CASE("verify run: an arc left out of the written library is not run, and a garbled pairing fails", "[verify]") {
  CellSpec dfrtp = cell("sky130_fd_sc_hd__dfrtp_1");
  Crossings without_clear = crossings("sky130_fd_sc_hd__dfrtp_1");
  without_clear.arcs.pop_back();
  REQUIRE(without_clear.arcs.back().timing_type == "rising_edge");
  CHECK(labels(written_arcs(dfrtp, without_clear, "Q")) == std::vector<std::string>{"CLK->Q rising_edge"});

  Crossings none = without_clear;
  none.arcs.clear();
  CHECK_THROWS_MATCHES(written_arcs(dfrtp, none, "Q"), InputError,
                       MessageMatches(ContainsSubstring("has no written arc to Q")));

  Crossings stranger = crossings("sky130_fd_sc_hd__dfrtp_1");
  stranger.arcs[1].related_pin = "SET_B";
  CHECK_THROWS_MATCHES(written_arcs(dfrtp, stranger, "Q"), InputError,
                       MessageMatches(ContainsSubstring("hold SET_B->Q clear")));

  Crossings rising_clear = crossings("sky130_fd_sc_hd__dfrtp_1");
  rising_clear.arcs[1].tables["rise_output"] = rising_clear.arcs[1].tables.at("fall_output");
  CHECK_THROWS_MATCHES(written_arcs(dfrtp, rising_clear, "Q"), InputError,
                       MessageMatches(ContainsSubstring("RESET_B->Q clear hold the rise edge")));
}

TEST_CASE("verify run: OpenSTA's figures stand beside every arc but a latch's D->Q", "[verify]") {
  CellSpec latch = cell("sky130_fd_sc_hd__dlxtn_2");
  CHECK(opensta_times(latch, latch.arcs.at(0)));
  CHECK_FALSE(opensta_times(latch, latch.arcs.at(1)));
  CellSpec gate = cell("sky130_fd_sc_hd__dlclkp_4");
  CHECK(opensta_times(gate, gate.arcs.at(0)));
  CellSpec dfrtp = cell("sky130_fd_sc_hd__dfrtp_1");
  CHECK(opensta_times(dfrtp, dfrtp.arcs.at(1)));
}
