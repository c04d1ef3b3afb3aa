#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <set>

#include "liberty/corner.h"
#include "net/sets.h"
#include "net/spef.h"
#include "net/tree.h"
#include "spice/digest.h"
#include "verify/slew_limit.h"

namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;
using namespace gipicap;
using namespace gipicap::net;

namespace {

const fs::path kSource = GIPICAP_SOURCE_DIR;
const fs::path kLiberty = kSource / "liberty/tt_025C_1v80";
const CellFiles kFiles(kLiberty, kSource / "left-out/tt_025C_1v80");

std::vector<DriverCell> drivers() {
  return {{"sky130_fd_sc_hd__dfrtp_1", {"Q"}},         {"sky130_fd_sc_hd__sdfxtp_4", {"Q"}},
          {"sky130_fd_sc_hd__edfxtp_1", {"Q"}},        {"sky130_fd_sc_hd__dlxtn_2", {"Q"}},
          {"sky130_fd_sc_hd__dlclkp_4", {"GCLK"}},     {"sky130_fd_sc_hd__dfxbp_2", {"Q", "Q_N"}}};
}

Technology technology() {
  return read_set_rc(spice::expand_environment("$FLOW_HOME/platforms/sky130hd/setRC.tcl"));
}

// the sets that need no timing; the long set has its own test on the Ceff stage's slew limit
std::vector<NetSet> committed_sets() {
  Seeds seeds = read_seeds(kSource / "tests/cases/nets/seeds.toml");
  seeds.sets.erase("long");
  return grow_sets(technology(), seeds, drivers(), kFiles);
}

Seeds seeds_of(const std::map<std::string, std::vector<SeedPart>>& sets) {
  Seeds seeds;
  seeds.sets = sets;
  return seeds;
}

// a stand-in for the Ceff stage: slew grows with the largest resistance to a sink times the wire
RunLimits stand_in_limits(double max_transition) {
  RunLimits limits;
  limits.max_transition = [=](const std::string&) { return max_transition; };
  limits.worst_slew = [](const RcNet& net) {
    double wire = 0;
    for (const auto& [node, farads] : net.capacitance) wire += farads;
    return largest_resistance_to_sink(net) * wire;
  };
  return limits;
}

}  // namespace

TEST_CASE("sets: the seeds give byte-identical SPEF on two runs, equal to the committed files", "[net]") {
  std::vector<NetSet> first = committed_sets();
  std::vector<NetSet> second = committed_sets();
  REQUIRE(first.size() == 3);
  for (std::size_t k = 0; k < first.size(); ++k) {
    std::string a = write_spef({"nets_" + first[k].name, first[k].nets}, "test");
    std::string b = write_spef({"nets_" + second[k].name, second[k].nets}, "test");
    CHECK(a == b);
    std::string committed = spice::read_text(kSource / "tests/cases/nets/tt_025C_1v80" / (first[k].name + ".spef"));
    auto body = [](const std::string& text) { return text.substr(text.find("*SPEF")); };
    CHECK(body(committed) == body(a));
  }
}

TEST_CASE("sets: ten trees a cell from the pins to max_capacitance, the short net and ten stress trees a cell", "[net]") {
  std::vector<NetSet> sets = committed_sets();
  const NetSet& acceptance = sets[0];
  CHECK(acceptance.name == "acceptance");
  REQUIRE(acceptance.nets.size() == 60);
  for (const RcNet& net : acceptance.nets) {
    check_tree(net);
    CHECK(net.sinks.size() >= 1);
    CHECK(net.sinks.size() <= 6);
  }

  // the last tree of dfrtp_1 carries its max_capacitance with the larger of its rising and falling pins
  const RcNet& largest = acceptance.nets[9];
  double wire = 0, rise = 0, fall = 0;
  for (const auto& [node, farads] : largest.capacitance) wire += farads;
  for (const Connection& sink : largest.sinks) {
    Receiver pin = liberty_inputs(kFiles.file(sink.cell, ".lib"), sink.cell).at(sink.pin);
    rise += pin.rise_capacitance;
    fall += pin.fall_capacitance;
  }
  double max = liberty_max_capacitance(kLiberty / "sky130_fd_sc_hd__dfrtp_1.lib", "sky130_fd_sc_hd__dfrtp_1", "Q");
  CHECK(wire + std::max(rise, fall) <= max * (1 + 1e-9));
  CHECK(std::fabs(wire + std::max(rise, fall) - max) < 1e-3 * max);

  REQUIRE(sets[1].nets.size() == 1);
  CHECK(sets[1].nets[0].driver.cell == "sky130_fd_sc_hd__dlclkp_4");
  CHECK(sets[1].nets[0].sinks.size() == 8);
  REQUIRE(sets[2].nets.size() == 60);
  CHECK(sets[2].nets[0].name == "s_dfrtp_1_0");
  CHECK(sets[2].nets[9].name == "s_dfrtp_1_9");
  CHECK(sets[2].nets[10].name == "s_sdfxtp_4_0");
  double stress = 0;
  for (const RcNet& net : sets[2].nets) stress = std::max(stress, largest_resistance_to_sink(net));
  double routed = 0;
  for (const RcNet& net : acceptance.nets) routed = std::max(routed, largest_resistance_to_sink(net));
  CHECK(stress > 2000);
  CHECK(routed < stress);
}

TEST_CASE("sets: pin capacitance in farads from our Liberty", "[net]") {
  Receiver d = liberty_inputs(kLiberty / "sky130_fd_sc_hd__dfrtp_1.lib", "sky130_fd_sc_hd__dfrtp_1").at("D");
  // rise_capacitance 0.0010901800 pF
  CHECK(std::fabs(d.rise_capacitance - 1.09018e-15) < 1e-21);
  CHECK_THROWS(liberty_inputs(kLiberty / "sky130_fd_sc_hd__dfrtp_1.lib", "sky130_fd_sc_hd__nokit_1"));
}

TEST_CASE("sets: largest resistance to a sink, worked out in the test", "[net]") {
  RcNet net;
  net.name = "n";
  net.driver = {"u0:Q", "u0", "cell", "Q"};
  net.sinks = {{"u1:D", "u1", "cell", "D"}, {"u2:D", "u2", "cell", "D"}};
  net.capacitance = {{"u0:Q", 1e-15}, {"n:1", 1e-15}, {"u1:D", 1e-15}, {"u2:D", 1e-15}};
  // driver 100 to n:1, then 300 to u1 and 250 to u2: 400 ohm to u1 is the largest, in either order
  net.resistors = {{"u0:Q", "n:1", 100}, {"n:1", "u1:D", 300}, {"n:1", "u2:D", 250}};
  CHECK(largest_resistance_to_sink(net) == 400);
  std::swap(net.resistors[1].ohms, net.resistors[2].ohms);
  CHECK(largest_resistance_to_sink(net) == 400);
}

TEST_CASE("sets: garbled seeds fail", "[net]") {
  auto fails = [](const std::string& file, const std::string& text) {
    CHECK_THROWS_MATCHES(read_seeds(kSource / "tests/cases/nets_seeds" / file), std::runtime_error,
                         MessageMatches(ContainsSubstring(text)));
  };
  fails("shared_seed.toml", "seeds of their own");
  fails("missing_stress.toml", "no set stress");
  fails("one_tree.toml", "trees of at least 2");
  fails("unknown_set.toml", "unknown set");
  fails("draw_three.toml", "serves the long set only");
  fails("draw_four.toml", "draw = 1, 2 or 3");
  fails("draw_zero.toml", "draw = 1, 2 or 3");
  fails("draw_word.toml", "draw = 1, 2 or 3");
  fails("long_draw_three_trees.toml", "takes no trees");
  fails("two_stress_trees.toml", "one tree a cell");
  fails("long_draw_one.toml", "draw 2 or 3");
  fails("short_trees.toml", "takes no trees");
  fails("unknown_key.toml", "unknown key");
  fails("missing_seed.toml", "no seed");
  fails("plain_table.toml", "[[acceptance]]");
  CHECK_THROWS(read_seeds(kSource / "tests/cases/nets_seeds/absent.toml"));
}

TEST_CASE("sets: a long part under draw 3 reads with no trees", "[net]") {
  Seeds seeds = read_seeds(kSource / "tests/cases/nets_seeds/long_draw_three.toml");
  REQUIRE(seeds.sets.at("long").size() == 2);
  CHECK(seeds.sets.at("long")[1].draw == 3);
  CHECK(seeds.sets.at("long")[1].seed == 9);
  CHECK(seeds.sets.at("long")[1].trees == 0);

  Seeds committed = read_seeds(kSource / "tests/cases/nets/seeds.toml");
  REQUIRE(committed.sets.at("long").size() == 2);
  CHECK(committed.sets.at("long")[0].draw == 2);
  CHECK(committed.sets.at("long")[1].draw == 3);
}

TEST_CASE("sets: a draw other than 1, 2 or 3, or draw 3 outside the long set, does not grow", "[net]") {
  RunLimits limits = stand_in_limits(1.0);
  auto grows = [&](const std::map<std::string, std::vector<SeedPart>>& parts, const std::string& text) {
    CHECK_THROWS_MATCHES(grow_sets(technology(), seeds_of(parts), drivers(), kFiles, &limits), std::runtime_error,
                         MessageMatches(ContainsSubstring(text)));
  };
  grows({{"acceptance", {{1, 11, 3}}}, {"short", {{1, 12, 0}}}, {"stress", {{1, 13, 1}}}, {"long", {{4, 14, 2}}}},
        "draw 4 is not 1, 2 or 3");
  grows({{"acceptance", {{0, 11, 3}}}, {"short", {{1, 12, 0}}}, {"stress", {{1, 13, 1}}}}, "draw 0 is not 1, 2 or 3");
  grows({{"acceptance", {{1, 11, 3}}}, {"short", {{1, 12, 0}}}, {"stress", {{3, 13, 1}}}}, "long set only");
  grows({{"acceptance", {{1, 11, 3}}}, {"short", {{3, 12, 0}}}, {"stress", {{1, 13, 1}}}}, "long set only");
}

namespace {

NetSet long_set(const std::vector<SeedPart>& parts, const std::vector<DriverCell>& cells, const RunLimits& limits) {
  return grow_sets(technology(),
                   seeds_of({{"acceptance", {{1, 11, 3}}}, {"short", {{1, 12, 0}}}, {"stress", {{1, 13, 1}}},
                             {"long", parts}}),
                   cells, kFiles, &limits)
      .at(3);
}

// the runs of one cell in the order grown: name, driving output and layer
std::vector<std::string> runs_of(const NetSet& set, const std::string& cell) {
  std::vector<std::string> runs;
  for (std::size_t k = 0; k < set.nets.size(); ++k)
    if (set.nets[k].driver.cell == cell)
      runs.push_back(set.nets[k].name + " " + set.nets[k].driver.pin + " " + set.runs[k].layer);
  return runs;
}

}  // namespace

TEST_CASE("sets: under draw 3 exactly the outputs without a met1 and a met2 run get one of each", "[net]") {
  RunLimits limits = stand_in_limits(1.0);

  // the committed seeds: draw 2 put both runs of dfxbp_2 on Q_N, so Q gets runs 2 and 3
  NetSet committed = long_set({{2, 640271, 2}, {3, 640283, 0}}, drivers(), limits);
  REQUIRE(committed.nets.size() == 14);
  CHECK(runs_of(committed, "sky130_fd_sc_hd__dfxbp_2") ==
        std::vector<std::string>{"l_dfxbp_2_0 Q_N met1", "l_dfxbp_2_1 Q_N met2", "l_dfxbp_2_2 Q met1",
                                 "l_dfxbp_2_3 Q met2"});
  CHECK(runs_of(committed, "sky130_fd_sc_hd__dfrtp_1") ==
        std::vector<std::string>{"l_dfrtp_1_0 Q met1", "l_dfrtp_1_1 Q met2"});

  // any seed: the runs after the draw-2 part are on exactly the outputs it left short, a met1 and a met2 each
  for (int trees : {1, 2, 3}) {
    NetSet grown = long_set({{2, 14, trees}, {3, 15, 0}}, drivers(), limits);
    for (const DriverCell& cell : drivers()) {
      std::vector<std::size_t> runs;
      for (std::size_t k = 0; k < grown.nets.size(); ++k)
        if (grown.nets[k].driver.cell == cell.cell) runs.push_back(k);
      REQUIRE(runs.size() >= static_cast<std::size_t>(trees));

      std::map<std::string, std::set<std::string>> earlier, after;
      std::vector<std::string> expected, added;
      for (int k = 0; k < trees; ++k) earlier[grown.nets[runs[k]].driver.pin].insert(grown.runs[runs[k]].layer);
      for (const std::string& output : cell.outputs)
        if (earlier[output].size() < 2) {
          expected.push_back(output + " met1");
          expected.push_back(output + " met2");
        }
      for (std::size_t k = static_cast<std::size_t>(trees); k < runs.size(); ++k)
        added.push_back(grown.nets[runs[k]].driver.pin + " " + grown.runs[runs[k]].layer);
      CHECK(added == expected);

      // every output ends with both, and the numbers run on after the cell's earlier runs
      for (std::size_t k = 0; k < runs.size(); ++k) {
        after[grown.nets[runs[k]].driver.pin].insert(grown.runs[runs[k]].layer);
        CHECK(grown.nets[runs[k]].name ==
              "l_" + cell.cell.substr(std::string("sky130_fd_sc_hd__").size()) + "_" + std::to_string(k));
      }
      for (const std::string& output : cell.outputs) CHECK(after[output] == std::set<std::string>{"met1", "met2"});
    }
  }

  // one draw-2 run a cell leaves every output short of met2, so each of the seven gets a pair
  NetSet one = long_set({{2, 14, 1}, {3, 15, 0}}, drivers(), limits);
  CHECK(one.nets.size() == 6 + 2 * 7);
}

TEST_CASE("sets: a draw-3 part grows nothing for a cell whose outputs all have both runs", "[net]") {
  RunLimits limits = stand_in_limits(1.0);

  // the first draw-3 part covers every output, so the second adds nothing
  NetSet first = long_set({{3, 15, 0}}, drivers(), limits);
  NetSet twice = long_set({{3, 15, 0}, {3, 16, 0}}, drivers(), limits);
  REQUIRE(first.nets.size() == 14);
  REQUIRE(twice.nets.size() == 14);
  for (std::size_t k = 0; k < first.nets.size(); ++k) CHECK(twice.nets[k].name == first.nets[k].name);

  // a cell of one output with runs in met1 and met2 gets nothing; the flop with two outputs gets a pair on each
  // output short of them, in the order of its outputs
  NetSet grown = long_set({{2, 14, 2}, {3, 15, 0}}, drivers(), limits);
  for (const char* cell : {"sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__sdfxtp_4", "sky130_fd_sc_hd__edfxtp_1",
                           "sky130_fd_sc_hd__dlxtn_2", "sky130_fd_sc_hd__dlclkp_4"})
    CHECK(runs_of(grown, cell).size() == 2);
  std::vector<DriverCell> swapped = {{"sky130_fd_sc_hd__dfxbp_2", {"Q_N", "Q"}}};
  CHECK(runs_of(long_set({{3, 15, 0}}, swapped, limits), "sky130_fd_sc_hd__dfxbp_2") ==
        std::vector<std::string>{"l_dfxbp_2_0 Q_N met1", "l_dfxbp_2_1 Q_N met2", "l_dfxbp_2_2 Q met1",
                                 "l_dfxbp_2_3 Q met2"});
  std::vector<DriverCell> in_order = {{"sky130_fd_sc_hd__dfxbp_2", {"Q", "Q_N"}}};
  CHECK(runs_of(long_set({{3, 15, 0}}, in_order, limits), "sky130_fd_sc_hd__dfxbp_2") ==
        std::vector<std::string>{"l_dfxbp_2_0 Q met1", "l_dfxbp_2_1 Q met2", "l_dfxbp_2_2 Q_N met1",
                                 "l_dfxbp_2_3 Q_N met2"});
}

TEST_CASE("sets: draw 3 draws sinks, receivers, taps and stubs from its seed and sizes runs as draw 2", "[net]") {
  RunLimits limits = stand_in_limits(1.0);
  NetSet one = long_set({{2, 14, 2}, {3, 15, 0}}, drivers(), limits);
  NetSet again = long_set({{2, 14, 2}, {3, 15, 0}}, drivers(), limits);
  NetSet other = long_set({{2, 14, 2}, {3, 16, 0}}, drivers(), limits);
  REQUIRE(one.nets.size() == other.nets.size());
  REQUIRE(one.nets.size() > 12);

  // Only dfxbp_2, the last cell, has an output short of runs, so the runs past the first twelve are draw 3's.
  for (std::size_t k = 12; k < one.nets.size(); ++k) REQUIRE(one.nets[k].driver.cell == "sky130_fd_sc_hd__dfxbp_2");

  // the same seed the same runs; another seed the same outputs and layers with other sinks
  int differ = 0;
  for (std::size_t k = 12; k < one.nets.size(); ++k) {
    CHECK(write_spef({"n", {one.nets[k]}}, "test") == write_spef({"n", {again.nets[k]}}, "test"));
    CHECK(one.nets[k].driver.pin == other.nets[k].driver.pin);
    CHECK(one.runs[k].layer == other.runs[k].layer);
    differ += write_spef({"n", {one.nets[k]}}, "test") != write_spef({"n", {other.nets[k]}}, "test");
  }
  CHECK(differ == static_cast<int>(one.nets.size()) - 12);

  // no slew limit reached: each draw-3 run carries its output's max_capacitance within a micron of metal
  for (std::size_t k = 12; k < one.nets.size(); ++k) {
    const RcNet& net = one.nets[k];
    double max = liberty_max_capacitance(kFiles.file(net.driver.cell, ".lib"), net.driver.cell, net.driver.pin);
    CHECK(one.runs[k].bound == "max_capacitance");
    CHECK(one.runs[k].capacitance <= max * (1 + 1e-9));
    CHECK(one.runs[k].capacitance + technology().layer(one.runs[k].layer).farads_per_um > max);
  }

  // a slew limit a quarter of the first draw-3 run's slew stops every draw-3 run short of it
  double limit = limits.worst_slew(one.nets[12]) / 4;
  RunLimits tight = stand_in_limits(limit);
  NetSet slowed = long_set({{2, 14, 2}, {3, 15, 0}}, drivers(), tight);
  REQUIRE(slowed.nets.size() == one.nets.size());
  for (std::size_t k = 12; k < slowed.nets.size(); ++k) {
    CHECK(slowed.runs[k].worst_slew <= limit);
    if (slowed.runs[k].bound == "max_transition") CHECK(slowed.runs[k].length < one.runs[k].length);
  }
  CHECK(slowed.runs[12].bound == "max_transition");
}

TEST_CASE("sets: the committed long set regrows byte for byte on the Ceff stage's slew limit", "[net]") {
  verify::SlewLimit timing(kFiles, kSource / "cells",
                           read_corner(read_corner_spec(kSource / "corners/tt_025C_1v80.toml")), 0.1);
  RunLimits limits{[&](const std::string& cell) { return timing.max_transition(cell); },
                   [&](const RcNet& net) { return timing.worst_slew(net); }};
  Seeds seeds = read_seeds(kSource / "tests/cases/nets/seeds.toml");
  NetSet grown = grow_sets(technology(), seeds, drivers(), kFiles, &limits).at(3);
  REQUIRE(grown.name == "long");
  REQUIRE(grown.nets.size() == 14);

  std::string written = write_spef({"nets_long", grown.nets}, "test");
  std::string committed = spice::read_text(kSource / "tests/cases/nets/tt_025C_1v80/long.spef");
  auto body = [](const std::string& text) { return text.substr(text.find("*SPEF")); };
  CHECK(body(committed) == body(written));
  CHECK(write_set_verilog(grown, "nets_long") == spice::read_text(kSource / "tests/cases/nets/tt_025C_1v80/long.v"));
}

TEST_CASE("sets: under draw 1 a seed moves the geometry only, under draw 2 the whole tree", "[net]") {
  auto grown = [](int draw, std::uint64_t seed) {
    return grow_sets(technology(),
                     seeds_of({{"acceptance", {{1, 11, 3}}}, {"short", {{1, 12, 0}}}, {"stress", {{draw, seed, 2}}}}),
                     drivers(), kFiles)
        .at(2);
  };
  auto shape = [](const RcNet& net) {
    double wire = 0;
    for (const auto& [node, farads] : net.capacitance) wire += farads;
    std::string receivers = net.driver.pin;
    for (const Connection& sink : net.sinks) receivers += " " + sink.cell + "/" + sink.pin;
    return std::make_pair(receivers, wire);
  };

  // draw 1 grows one stress tree a cell; the loads and receivers stay with a new seed
  NetSet one = grow_sets(technology(), seeds_of({{"acceptance", {{1, 11, 3}}}, {"short", {{1, 12, 0}}},
                                                  {"stress", {{1, 13, 1}}}}), drivers(), kFiles).at(2);
  NetSet other = grow_sets(technology(), seeds_of({{"acceptance", {{1, 11, 3}}}, {"short", {{1, 12, 0}}},
                                                    {"stress", {{1, 14, 1}}}}), drivers(), kFiles).at(2);
  REQUIRE(one.nets.size() == 6);
  int moved = 0;
  for (std::size_t k = 0; k < one.nets.size(); ++k) {
    CHECK(shape(one.nets[k]).first == shape(other.nets[k]).first);
    CHECK(std::fabs(shape(one.nets[k]).second - shape(other.nets[k]).second) < 1e-3 * shape(one.nets[k]).second);
    moved += one.nets[k].resistors.size() != other.nets[k].resistors.size() ||
             one.nets[k].resistors[0].ohms != other.nets[k].resistors[0].ohms;
  }
  CHECK(moved > 0);

  // draw 2: another seed draws other receivers and loads, the same seed the same set
  NetSet first = grown(2, 21), again = grown(2, 21), second = grown(2, 22);
  REQUIRE(first.nets.size() == 12);
  int receivers_differ = 0, loads_differ = 0;
  for (std::size_t k = 0; k < first.nets.size(); ++k) {
    CHECK(shape(first.nets[k]) == shape(again.nets[k]));
    receivers_differ += shape(first.nets[k]).first != shape(second.nets[k]).first;
    loads_differ += std::fabs(shape(first.nets[k]).second - shape(second.nets[k]).second) > 0.01 * shape(first.nets[k]).second;
  }
  CHECK(receivers_differ >= 6);
  CHECK(loads_differ >= 10);

  // every tree within its cell's range
  for (const RcNet& net : first.nets) {
    CHECK(net.sinks.size() >= 1);
    CHECK(net.sinks.size() <= 6);
    double wire = shape(net).second, rise = 0, fall = 0;
    for (const Connection& sink : net.sinks) {
      Receiver pin = liberty_inputs(kFiles.file(sink.cell, ".lib"), sink.cell).at(sink.pin);
      rise += pin.rise_capacitance;
      fall += pin.fall_capacitance;
    }
    double max = liberty_max_capacitance(kFiles.file(net.driver.cell, ".lib"), net.driver.cell, net.driver.pin);
    CHECK(wire + std::max(rise, fall) <= max * (1 + 1e-9));
  }
}

TEST_CASE("sets: the longest run stops at one micron under each limit", "[net]") {
  // a limit of 517.9 um that everything fits, then a slew limit that stops at 312 um
  CHECK(longest_run(517.9, [](double) { return true; }) == 517);
  CHECK(longest_run(517.9, [](double length) { return length <= 312; }) == 312);
  CHECK(longest_run(517.9, [](double length) { return length <= 313; }) == 313);
  CHECK(longest_run(517.9, [](double length) { return length <= 1; }) == 1);
  CHECK_THROWS_WITH(longest_run(517.9, [](double) { return false; }), ContainsSubstring("one um"));
  CHECK_THROWS_WITH(longest_run(0.5, [](double) { return true; }), ContainsSubstring("one um"));
}

TEST_CASE("sets: long runs stop at the slew limit or at max_capacitance, whichever comes first", "[net]") {
  std::map<std::string, std::vector<SeedPart>> parts = {
      {"acceptance", {{1, 11, 3}}}, {"short", {{1, 12, 0}}}, {"stress", {{1, 13, 1}}}, {"long", {{2, 14, 2}}}};

  // a slew limit no run reaches: every run carries max_capacitance within one micron of metal
  RunLimits loose = stand_in_limits(1.0);
  NetSet capped = grow_sets(technology(), seeds_of(parts), drivers(), kFiles, &loose).at(3);
  REQUIRE(capped.nets.size() == 12);
  REQUIRE(capped.runs.size() == 12);
  for (std::size_t k = 0; k < capped.nets.size(); ++k) {
    const RcNet& net = capped.nets[k];
    const LongRun& run = capped.runs[k];
    CHECK(run.layer == (k % 2 == 0 ? "met1" : "met2"));
    CHECK(run.bound == "max_capacitance");
    double max = liberty_max_capacitance(kFiles.file(net.driver.cell, ".lib"), net.driver.cell, net.driver.pin);
    double per_um = technology().layer(run.layer).farads_per_um;
    CHECK(run.capacitance <= max * (1 + 1e-9));
    CHECK(run.capacitance + per_um > max);
  }

  // a tight one, from the stand-in's figure on the first run at half its length
  RunLimits probe = stand_in_limits(1.0);
  double limit = probe.worst_slew(capped.nets[0]) / 4;
  RunLimits tight = stand_in_limits(limit);
  NetSet slowed = grow_sets(technology(), seeds_of(parts), drivers(), kFiles, &tight).at(3);
  for (std::size_t k = 0; k < slowed.nets.size(); ++k) {
    const LongRun& run = slowed.runs[k];
    CHECK(run.worst_slew <= limit);
    if (run.bound == "max_transition") CHECK(run.length < capped.runs[k].length);
  }
  CHECK(slowed.runs[0].bound == "max_transition");
  CHECK(slowed.runs[0].length < capped.runs[0].length);

  // without limits the long set cannot grow
  CHECK_THROWS_WITH(grow_sets(technology(), seeds_of(parts), drivers(), kFiles), ContainsSubstring("slew limit"));
}

TEST_CASE("sets: a set's Verilog holds cells only, so a net with a port fails", "[net]") {
  SpefFile routed = read_spef_file(kSource / "tests/cases/spef/routed.spef");
  NetSet cells{"routed", {routed.nets.at(2)}, {}};
  cells.nets[0].sinks.erase(cells.nets[0].sinks.begin());
  CHECK(write_set_verilog(cells, "nets_routed").find("sky130_fd_sc_hd__sdfxtp_4 capture_c (.SCD(q));\n") != std::string::npos);

  NetSet sink{"routed", {routed.nets.at(2)}, {}};
  CHECK_THROWS_MATCHES(write_set_verilog(sink, "nets_routed"), std::invalid_argument,
                       MessageMatches(ContainsSubstring("net q connects port q")));
  NetSet driver{"routed", {routed.nets.at(0)}, {}};
  CHECK_THROWS_MATCHES(write_set_verilog(driver, "nets_routed"), std::invalid_argument,
                       MessageMatches(ContainsSubstring("net clk connects port clk")));
}
