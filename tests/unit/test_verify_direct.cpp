#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <limits>
#include <map>
#include <string>
#include <vector>

#include "cell/cell.h"
#include "liberty/corner.h"
#include "net/pi.h"
#include "net/spef.h"
#include "spice/digest.h"
#include "spice/template.h"
#include "verify/direct.h"

namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;
using namespace gipicap;
using namespace gipicap::verify;

namespace {

const fs::path kSource = GIPICAP_SOURCE_DIR;
const char* kModels = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice";
const char* kNetlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";

const Corner& tt() {
  static Corner corner = read_corner(read_corner_spec(kSource / "corners/tt_025C_1v80.toml"));
  return corner;
}

const CellSpec& dfrtp() {
  static CellSpec cell = read_cell(kSource / "cells/sky130_fd_sc_hd__dfrtp_1.toml");
  return cell;
}

Stimulus clk_to_q(double window) {
  Stimulus stimulus;
  stimulus.cell = &dfrtp();
  stimulus.arc = &dfrtp().arcs.at(0);
  stimulus.corner = &tt();
  stimulus.slew = 0.1;
  stimulus.fast_slew = 0.01;
  stimulus.window = window;
  stimulus.models = kModels;
  stimulus.netlist = kNetlist;
  stimulus.decks = kSource / "decks";
  return stimulus;
}

net::Connection connection(const std::string& instance, const std::string& pin) {
  return {instance + ":" + pin, instance, "sky130_fd_sc_hd__dfrtp_1", pin};
}

// driver u0:Q, 100 Ohm to branch point w:1, then 200 Ohm to u1:D and 300 Ohm to u2:CLK;
// 1, 2, 3 and 4 fF of wire at u0:Q, w:1, u1:D and u2:CLK
Tree two_branch() {
  Tree tree;
  tree.net.name = "w";
  tree.net.driver = connection("u0", "Q");
  tree.net.sinks = {connection("u1", "D"), connection("u2", "CLK")};
  tree.net.capacitance = {{"u0:Q", 1e-15}, {"w:1", 2e-15}, {"u1:D", 3e-15}, {"u2:CLK", 4e-15}};
  tree.net.resistors = {{"u0:Q", "w:1", 100}, {"w:1", "u1:D", 200}, {"u2:CLK", "w:1", 300}};
  tree.pins = {{"u1:D", {1.5e-15, 1.6e-15}}, {"u2:CLK", {1.7e-15, 1.8e-15}}};
  return tree;
}

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

std::string si(double value) { return spice::format_si(value); }

// two copies of two_branch, rising and falling
std::vector<Copy> two_tree_copies(const Tree& tree) { return {{Edge::rise, &tree, 0}, {Edge::fall, &tree, 0}}; }

// printed lines of copy 1 (lumped) and copy 2 (two_branch)
std::string good_output() {
  return "Circuit: gipicap verify\n"
         "gipicap copy=1 driver_delay=2.5E-10\n"
         "gipicap copy=1 driver_slew=1.2E-10\n"
         "gipicap copy=2 driver_delay=2.6E-10\n"
         "gipicap copy=2 driver_slew=1.3E-10\n"
         "gipicap copy=2 sink1_delay=2.7E-10\n"
         "gipicap copy=2 sink1_slew=1.4E-10\n"
         "gipicap copy=2 sink2_delay=2.8E-10\n"
         "gipicap copy=2 sink2_slew=1.5E-10\n";
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
  std::size_t at = text.find(from);
  REQUIRE(at != std::string::npos);
  return text.replace(at, from.size(), to);
}

const LoadRange kTable = {0.5e-15, 174.876e-15};

}  // namespace

// DECK TEXT

TEST_CASE("verify: two tree copies share one subcircuit and carry their own edge's pins", "[verify]") {
  Tree tree = two_branch();
  Stimulus stimulus = clk_to_q(2e-9);
  std::string deck = copies_deck(stimulus, two_tree_copies(tree));

  // the tree once, driver d and sinks s1, s2 in the net's order
  CHECK(has(deck, "* w\n.subckt net1 d s1 s2\n"));
  CHECK(has(deck, "* d u0:Q\n"));
  CHECK(has(deck, "* s1 u1:D\n"));
  CHECK(has(deck, "* s2 u2:CLK\n"));
  CHECK(has(deck, "* n1 w:1\n"));
  CHECK(has(deck, " d n1 100\n"));
  CHECK(has(deck, " n1 s1 200\n"));
  CHECK(has(deck, " n1 s2 300\n"));
  CHECK(has(deck, " d 0 1e-15\n"));
  CHECK(has(deck, " n1 0 2e-15\n"));
  CHECK(has(deck, " s1 0 3e-15\n"));
  CHECK(has(deck, " s2 0 4e-15\n"));
  CHECK(has(deck, ".ends net1\n"));
  CHECK(deck.find(".subckt") == deck.rfind(".subckt"));

  // each copy: the cell on the common inputs, its own output, the tree and its pins
  CHECK(has(deck, "x1 clk d rn vgnd vgnd vpwr vpwr c1_q sky130_fd_sc_hd__dfrtp_1\n"));
  CHECK(has(deck, "xw1 c1_q c1_s1 c1_s2 net1\n"));
  CHECK(has(deck, "cpin1_1 c1_s1 0 1.5e-15\n"));
  CHECK(has(deck, "cpin1_2 c1_s2 0 1.7e-15\n"));
  CHECK(has(deck, "x2 clk d rn vgnd vgnd vpwr vpwr c2_q sky130_fd_sc_hd__dfrtp_1\n"));
  CHECK(has(deck, "xw2 c2_q c2_s1 c2_s2 net1\n"));
  CHECK(has(deck, "cpin2_1 c2_s1 0 1.6e-15\n"));
  CHECK(has(deck, "cpin2_2 c2_s2 0 1.8e-15\n"));

  // Q rises after the capture in window 2 and falls after the one in window 5
  CHECK(has(deck, "meas tran c1_driver_delay trig v(clk) val=0.9 rise=1 td=4e-09 targ v(c1_q) val=0.9 rise=1 td=4e-09\n"));
  CHECK(has(deck, "meas tran c1_sink2_slew trig v(c1_s2) val=0.36 rise=1 td=4e-09 targ v(c1_s2) val=1.44 rise=1 td=4e-09\n"));
  CHECK(has(deck, "meas tran c2_sink1_delay trig v(clk) val=0.9 rise=1 td=1e-08 targ v(c2_s1) val=0.9 fall=1 td=1e-08\n"));
  CHECK(has(deck, "meas tran c2_driver_slew trig v(c2_q) val=1.44 fall=1 td=1e-08 targ v(c2_q) val=0.36 fall=1 td=1e-08\n"));
  CHECK(has(deck, "echo \"gipicap copy=2 sink2_slew=$&c2_sink2_slew\"\n"));
  CHECK(has(deck, "save clk c1_q c1_s1 c1_s2 c2_q c2_s1 c2_s2\n"));
  CHECK(has(deck, "tran 10p 1.1998e-08 0 10p\n"));
  CHECK(has(deck, ".lib \"$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice\" tt\n"));
  CHECK(has(deck, "tw=2e-09"));
}

TEST_CASE("verify: a tree node of 0 F gets no wire capacitor and keeps its resistors", "[verify]") {
  Tree tree = two_branch();
  tree.net.capacitance["u0:Q"] = 0;
  tree.net.capacitance.erase("w:1");
  std::string deck = copies_deck(clk_to_q(2e-9), two_tree_copies(tree));
  std::size_t begin = deck.find(".subckt net1 ");
  std::size_t end = deck.find(".ends net1\n");
  REQUIRE(begin != std::string::npos);
  REQUIRE(end != std::string::npos);
  std::string subcircuit = deck.substr(begin, end - begin);
  CHECK(has(subcircuit, "* d u0:Q\n"));
  CHECK(has(subcircuit, "* n1 w:1\n"));
  CHECK(has(subcircuit, " d n1 100\n"));
  CHECK(has(subcircuit, " n1 s1 200\n"));
  CHECK(has(subcircuit, " n1 s2 300\n"));
  CHECK_FALSE(has(subcircuit, " d 0 "));
  CHECK_FALSE(has(subcircuit, " n1 0 "));
  CHECK(has(subcircuit, " s1 0 3e-15\n"));
  CHECK(has(subcircuit, " s2 0 4e-15\n"));
}

TEST_CASE("verify: transistor receivers replace the pin capacitors, their other inputs tied to the rails", "[verify]") {
  Tree tree = two_branch();
  std::map<std::string, CellSpec> cells = {{dfrtp().name, dfrtp()}};
  std::map<std::string, std::map<std::string, int>> levels = {{dfrtp().name, {{"CLK", 0}, {"D", 0}, {"RESET_B", 1}}}};
  tree.receivers = net_receivers(tree.net, cells, levels);
  REQUIRE(tree.receivers.size() == 2);
  CHECK(tree.receivers[0].levels == std::map<std::string, int>{{"CLK", 0}, {"RESET_B", 1}});
  CHECK(tree.receivers[1].levels == std::map<std::string, int>{{"D", 0}, {"RESET_B", 1}});

  std::string deck = copies_deck(clk_to_q(2e-9), two_tree_copies(tree));
  CHECK(has(deck, "* receiver sky130_fd_sc_hd__dfrtp_1 D\nxr1_1 vgnd c1_s1 vpwr vgnd vgnd vpwr vpwr xr1_1_q sky130_fd_sc_hd__dfrtp_1\n"));
  CHECK(has(deck, "xr1_2 c1_s2 vgnd vpwr vgnd vgnd vpwr vpwr xr1_2_q sky130_fd_sc_hd__dfrtp_1\n"));
  CHECK(has(deck, "xr2_1 vgnd c2_s1 vpwr vgnd vgnd vpwr vpwr xr2_1_q sky130_fd_sc_hd__dfrtp_1\n"));
  CHECK_FALSE(has(deck, "cpin"));
  CHECK(has(deck, "save clk c1_q c1_s1 c1_s2 c2_q c2_s1 c2_s2\n"));
}

TEST_CASE("verify: receivers need their cell and exactly their other inputs held", "[verify]") {
  Tree tree = two_branch();
  std::map<std::string, CellSpec> cells = {{dfrtp().name, dfrtp()}};
  std::map<std::string, int> all = {{"CLK", 0}, {"D", 0}, {"RESET_B", 1}};

  CHECK_THROWS_WITH(net_receivers(tree.net, {}, {{dfrtp().name, all}}), ContainsSubstring("no description of"));
  CHECK_THROWS_WITH(net_receivers(tree.net, cells, {}), ContainsSubstring("no held levels of"));
  CHECK_THROWS_WITH(net_receivers(tree.net, cells, {{dfrtp().name, {{"CLK", 0}, {"D", 0}}}}),
                    ContainsSubstring("sink u1:D: no held level of sky130_fd_sc_hd__dfrtp_1 RESET_B"));
  std::map<std::string, int> extra = all;
  extra["SCE"] = 0;
  CHECK_THROWS_WITH(net_receivers(tree.net, cells, {{dfrtp().name, extra}}), ContainsSubstring("has no input SCE to hold"));
  tree.net.sinks[1].pin = "Q";
  CHECK_THROWS_WITH(net_receivers(tree.net, cells, {{dfrtp().name, all}}), ContainsSubstring("has no input Q"));

  // a receiver of another cell than the sink's, and one receiver short
  Tree mixed = two_branch();
  mixed.receivers = net_receivers(mixed.net, cells, {{dfrtp().name, all}});
  CellSpec other = dfrtp();
  other.name = "sky130_fd_sc_hd__dfrtp_2";
  mixed.receivers[1].cell = &other;
  CHECK_THROWS_WITH(copies_deck(clk_to_q(2e-9), two_tree_copies(mixed)), ContainsSubstring("the receiver at u2:CLK is not"));
  mixed.receivers.pop_back();
  CHECK_THROWS_WITH(copies_deck(clk_to_q(2e-9), two_tree_copies(mixed)), ContainsSubstring("1 receivers for 2 sinks"));
}

TEST_CASE("verify: a port sink has no receiver, so 0 F of pin and no transistors", "[verify]") {
  net::RcNet q = net::read_spef_file(kSource / "tests/cases/spef/routed.spef").nets.at(2);
  REQUIRE(q.sinks.at(0).port);

  std::map<std::string, PinLoad> pins = receiver_pins(q, CellFiles(kSource / "liberty/tt_025C_1v80", kSource / "left-out/tt_025C_1v80"));
  REQUIRE(pins.size() == 4);
  CHECK(pins.at("q").rise == 0);
  CHECK(pins.at("q").fall == 0);
  CHECK(pins.at("capture_a:D").rise > 0);
  CHECK(pins.at("capture_c:SCD").fall > 0);

  std::map<std::string, CellSpec> cells = {{dfrtp().name, dfrtp()}};
  std::map<std::string, std::map<std::string, int>> levels = {{dfrtp().name, {{"CLK", 0}, {"D", 0}, {"RESET_B", 1}}}};
  CHECK_THROWS_MATCHES(net_receivers(q, cells, levels), DirectError,
                       MessageMatches(ContainsSubstring("net q sink q: a port has no receiver's transistors to run")));
}

TEST_CASE("verify: held levels read from TOML, and a level other than 0 or 1 fails", "[verify]") {
  fs::path folder = fs::temp_directory_path() / ("gipicap-levels-" + std::to_string(getpid()));
  fs::create_directories(folder);
  auto levels_of = [&](const std::string& text) {
    std::ofstream(folder / "levels.toml") << text;
    return read_receiver_levels(folder / "levels.toml");
  };
  auto good = levels_of("[sky130_fd_sc_hd__dfrtp_1]\nCLK = 0\nRESET_B = 1\n");
  CHECK(good.at("sky130_fd_sc_hd__dfrtp_1") == std::map<std::string, int>{{"CLK", 0}, {"RESET_B", 1}});
  CHECK_THROWS_WITH(levels_of("[c]\nCLK = 2\n"), ContainsSubstring("the level of c CLK must be 0 or 1"));
  CHECK_THROWS_WITH(levels_of("[c]\nCLK = \"low\"\n"), ContainsSubstring("must be 0 or 1"));
  CHECK_THROWS_WITH(levels_of("[c]\nCLK = 1.0\n"), ContainsSubstring("must be 0 or 1"));
  CHECK_THROWS_WITH(levels_of("c = 1\n"), ContainsSubstring("c is not a table of levels"));
  CHECK_THROWS_WITH(levels_of("[c\n"), ContainsSubstring("levels.toml"));
  CHECK_THROWS(read_receiver_levels(folder / "missing.toml"));
  fs::remove_all(folder);

  // the committed levels cover every input of the six cells but the one on the net
  auto committed = read_receiver_levels(kSource / "tests/cases/verify/receivers.toml");
  CHECK(committed.size() == 6);
  for (const auto& entry : fs::directory_iterator(kSource / "cells")) {
    CellSpec cell = read_cell(entry.path());
    REQUIRE(committed.count(cell.name));
    for (const PinSpec& pin : cell.pins) CHECK(committed.at(cell.name).count(pin.name) == (pin.direction == "input"));
  }
}

TEST_CASE("verify: a lumped copy drives one capacitor and a deck of rising copies stops just short of the next window",
          "[verify]") {
  std::string deck = copies_deck(clk_to_q(2e-9), {{Edge::rise, nullptr, 4e-15}});
  CHECK(has(deck, "cload1 c1_q 0 4e-15\n"));
  CHECK_FALSE(has(deck, ".subckt"));
  CHECK_FALSE(has(deck, "sink1"));
  CHECK(has(deck, "tran 10p 5.998e-09 0 10p\n"));
}

TEST_CASE("verify: an inverted output is timed in the other capture window", "[verify]") {
  CellSpec cell = read_cell(kSource / "cells/sky130_fd_sc_hd__dfxbp_2.toml");
  Stimulus stimulus = clk_to_q(2e-9);
  stimulus.cell = &cell;
  stimulus.arc = &cell.arcs.at(1);
  REQUIRE(stimulus.arc->inverting);
  std::string deck = copies_deck(stimulus, {{Edge::rise, nullptr, 4e-15}, {Edge::fall, nullptr, 4e-15}});
  CHECK(has(deck, "meas tran c1_driver_delay trig v(clk) val=0.9 rise=1 td=1.2e-08 targ v(c1_q_n) val=0.9 rise=1 td=1.2e-08\n"));
  CHECK(has(deck, "meas tran c2_driver_delay trig v(clk) val=0.9 rise=1 td=8e-09 targ v(c2_q_n) val=0.9 fall=1 td=8e-09\n"));
  // both outputs of each copy are its own
  CHECK(has(deck, " c1_q c1_q_n sky130_fd_sc_hd__dfxbp_2\n"));
  CHECK(has(deck, "vdata d 0 pwl("));
}

TEST_CASE("verify: the latch and the clock gate trigger on their related pin's own edge", "[verify]") {
  CellSpec latch = read_cell(kSource / "cells/sky130_fd_sc_hd__dlxtn_2.toml");
  Stimulus stimulus = clk_to_q(2e-9);
  stimulus.cell = &latch;
  stimulus.arc = &latch.arcs.at(0);
  std::string deck = copies_deck(stimulus, {{Edge::rise, nullptr, 4e-15}});
  CHECK(has(deck, "trig v(gate_n) val=0.9 fall=1 td=6e-09 targ v(c1_q) val=0.9 rise=1 td=6e-09"));

  CellSpec gate = read_cell(kSource / "cells/sky130_fd_sc_hd__dlclkp_4.toml");
  stimulus.cell = &gate;
  stimulus.arc = &gate.arcs.at(0);
  deck = copies_deck(stimulus, {{Edge::fall, nullptr, 4e-15}});
  CHECK(has(deck, "trig v(clk) val=0.9 fall=1 td=4e-09 targ v(c1_gclk) val=0.9 fall=1 td=4e-09"));
  CHECK(has(deck, "vgate gate 0 pwl(0 {vdd} {1.5*tw} {vdd} {1.5*tw+ramp_fast} 1.8)"));
}

TEST_CASE("verify: a deck refuses missing pins, bad loads and an arc without a verify deck", "[verify]") {
  Tree tree = two_branch();
  Stimulus stimulus = clk_to_q(2e-9);

  Tree no_pin = tree;
  no_pin.pins.erase("u2:CLK");
  CHECK_THROWS_MATCHES(copies_deck(stimulus, {{Edge::rise, &no_pin, 0}}), DirectError,
                       MessageMatches(ContainsSubstring("no pin capacitance for sink u2:CLK")));
  Tree stray_pin = tree;
  stray_pin.pins["w:1"] = {1e-15, 1e-15};
  CHECK_THROWS_MATCHES(copies_deck(stimulus, {{Edge::rise, &stray_pin, 0}}), DirectError,
                       MessageMatches(ContainsSubstring("w:1, which is no sink")));
  Tree bad_pin = tree;
  bad_pin.pins["u1:D"].fall = std::numeric_limits<double>::quiet_NaN();
  CHECK_THROWS_AS(copies_deck(stimulus, {{Edge::rise, &bad_pin, 0}}), DirectError);
  Tree loop = tree;
  loop.net.resistors.push_back({"u1:D", "u2:CLK", 50});
  CHECK_THROWS_AS(copies_deck(stimulus, {{Edge::rise, &loop, 0}}), DirectError);

  CHECK_THROWS_AS(copies_deck(stimulus, {{Edge::rise, nullptr, -1e-15}}), DirectError);
  CHECK_THROWS_AS(copies_deck(stimulus, {}), DirectError);
  Stimulus no_window = stimulus;
  no_window.window = 0;
  CHECK_THROWS_AS(copies_deck(no_window, {{Edge::rise, nullptr, 1e-15}}), DirectError);

  ArcSpec no_deck = dfrtp().arcs.at(1);
  no_deck.deck = "pin_capacitance";
  Stimulus other = stimulus;
  other.arc = &no_deck;
  CHECK_THROWS_MATCHES(copies_deck(other, {{Edge::fall, nullptr, 1e-15}}), DirectError,
                       MessageMatches(ContainsSubstring("verify_pin_capacitance.sp")));
}

TEST_CASE("verify: the clear deck times the falling output after RESET_B falls, in each side state", "[verify]") {
  Stimulus clear = clk_to_q(2e-9);
  clear.arc = &dfrtp().arcs.at(1);
  REQUIRE(clear.arc->timing_type == "clear");
  REQUIRE(clear.arc->side_states.size() == 4);
  clear.side_state = 2;
  REQUIRE(clear.arc->side_states[2].label() == "CLK=1 D=0");
  std::string deck = copies_deck(clear, {{Edge::fall, nullptr, 4e-15}});
  // window 4 of 2 ns, and the deck stops just short of window 5
  CHECK(has(deck, "meas tran c1_driver_delay trig v(rn) val=0.9 fall=1 td=8e-09 targ v(c1_q) val=0.9 fall=1 td=8e-09\n"));
  CHECK(has(deck, ".param side_clk=1.8 side_d=0\n"));
  CHECK(has(deck, "tran 10p 9.998e-09 0 10p\n"));
  CHECK(has(deck, " clk d rn vgnd vgnd vpwr vpwr c1_q sky130_fd_sc_hd__dfrtp_1\n"));
  CHECK_THROWS_MATCHES(copies_deck(clear, {{Edge::rise, nullptr, 4e-15}}), DirectError,
                       MessageMatches(ContainsSubstring("verify_flop_clear times no rise output")));
}

TEST_CASE("verify: the latch's D->Q deck follows D with the gate held open", "[verify]") {
  CellSpec latch = read_cell(kSource / "cells/sky130_fd_sc_hd__dlxtn_2.toml");
  Stimulus stimulus = clk_to_q(2e-9);
  stimulus.cell = &latch;
  stimulus.arc = &latch.arcs.at(1);
  REQUIRE(stimulus.arc->label() == "D->Q combinational");
  std::string deck = copies_deck(stimulus, {{Edge::rise, nullptr, 4e-15}, {Edge::fall, nullptr, 4e-15}});
  CHECK(has(deck, "trig v(d) val=0.9 rise=1 td=2e-09 targ v(c1_q) val=0.9 rise=1 td=2e-09"));
  CHECK(has(deck, "trig v(d) val=0.9 fall=1 td=4e-09 targ v(c2_q) val=0.9 fall=1 td=4e-09"));
  CHECK(has(deck, "vside_gate_n gate_n 0 0\n"));
  CHECK(has(deck, "vinput d 0 pwl("));
}

// WINDOW

TEST_CASE("verify: the window follows the largest load and the slowest sink whatever their order", "[verify]") {
  Tree small = two_branch();
  Tree large = two_branch();
  large.net.name = "large";
  for (auto& [node, farads] : large.net.capacitance) farads *= 10;
  for (auto& resistor : large.net.resistors) resistor.ohms *= 10;

  double alone = stimulus_window(dfrtp(), tt(), 0.1, {large}, 0);
  CHECK(stimulus_window(dfrtp(), tt(), 0.1, {small, large}, 0) == alone);
  CHECK(stimulus_window(dfrtp(), tt(), 0.1, {large, small}, 0) == alone);
  CHECK(alone > stimulus_window(dfrtp(), tt(), 0.1, {small}, 0));

  // 100 fF of wire and 1.6 + 1.8 fF of pins, the larger of rise and fall; Elmore delay to
  // u2:CLK 1 kOhm * 93.4 fF + 3 kOhm * 41.8 fF, 218.8 ps
  double expected = 1.5e-9 + 25e-9 * 0.1034 + 2 * 0.1e-9 / 0.6 + 5 * 218.8e-12;
  CHECK(std::fabs(alone - expected) < 1e-15);

  // a lumped load above the trees sets the window, one below does not
  CHECK(stimulus_window(dfrtp(), tt(), 0.1, {large}, 103.5e-15) > alone);
  CHECK(stimulus_window(dfrtp(), tt(), 0.1, {large}, 103.3e-15) == alone);
  CHECK(std::fabs(window_load(dfrtp(), tt(), 0.1, stimulus_window(dfrtp(), tt(), 0.1, {}, 40e-15)) - 40e-15) < 1e-21);

  CHECK_THROWS_AS(stimulus_window(dfrtp(), tt(), 0.1, {}, -1e-15), DirectError);
  Tree no_pin = small;
  no_pin.pins.erase("u1:D");
  CHECK_THROWS_AS(stimulus_window(dfrtp(), tt(), 0.1, {no_pin}, 0), DirectError);
}

TEST_CASE("verify: a template whose output windows do not read fails", "[verify]") {
  std::string good = spice::read_text(kSource / "decks/verify_flop_clk_to_q.sp");
  fs::path folder = fs::temp_directory_path() / ("gipicap-verify-templates-" + std::to_string(getpid()));
  fs::create_directories(folder);
  Stimulus stimulus = clk_to_q(2e-9);
  stimulus.decks = folder;
  auto fails = [&](const std::string& text, const std::string& part) {
    std::ofstream(folder / "verify_flop_clk_to_q.sp") << text;
    CAPTURE(part);
    CHECK_THROWS_MATCHES(copies_deck(stimulus, {{Edge::rise, nullptr, 1e-15}}), DirectError,
                         MessageMatches(ContainsSubstring(part)));
  };
  fails(replaced(replaced(good, "* fall window 5 after related rise\n", ""), "* rise window 2 after related rise\n", ""),
        "has no '* rise window' or '* fall window' line");
  fails(replaced(good, "* fall window 5 after related rise\n", "* fall window 5 after related rise\n* fall window 4 after related rise\n"),
        "gives its fall window twice");
  fails(replaced(good, "* windows 6\n", ""), "no '* windows N' line");
  fails(replaced(good, "* rise window 2 after related rise", "* rise window 2 after related edge"),
        "is not '* rise window N after related rise|fall'");
  fails(replaced(good, "* fall window 5", "* fall window 6"), "outside its windows");

  // a template that times one edge renders copies of that edge only
  std::ofstream(folder / "verify_flop_clk_to_q.sp") << replaced(good, "* fall window 5 after related rise\n", "");
  CHECK_NOTHROW(copies_deck(stimulus, {{Edge::rise, nullptr, 1e-15}}));
  CHECK_THROWS_MATCHES(copies_deck(stimulus, {{Edge::rise, nullptr, 1e-15}, {Edge::fall, nullptr, 1e-15}}), DirectError,
                       MessageMatches(ContainsSubstring("verify_flop_clk_to_q times no fall output of CLK->Q rising_edge")));
  fs::remove_all(folder);
}

// PARSING

TEST_CASE("verify: good output gives each copy's delays and derated slews", "[verify]") {
  Tree tree = two_branch();
  std::vector<Copy> copies = {{Edge::rise, nullptr, 4e-15}, {Edge::fall, &tree, 0}};
  std::vector<CopyRun> runs = parse_copies(good_output(), 0, copies, 0.5);
  REQUIRE(runs.size() == 2);
  CHECK(runs[0].driver.delay == 2.5e-10);
  CHECK(runs[0].driver.slew == 2.4e-10);
  CHECK(runs[0].sinks.empty());
  CHECK(runs[1].driver.delay == 2.6e-10);
  REQUIRE(runs[1].sinks.size() == 2);
  CHECK(runs[1].sinks[0].delay == 2.7e-10);
  CHECK(runs[1].sinks[1].slew == 3e-10);
}

TEST_CASE("verify: missing, extra and garbled output fails naming the copy and the measure", "[verify]") {
  Tree tree = two_branch();
  std::vector<Copy> copies = {{Edge::rise, nullptr, 4e-15}, {Edge::fall, &tree, 0}};
  auto fails = [&](const std::string& output, const std::string& part, int status = 0) {
    CAPTURE(part);
    CHECK_THROWS_MATCHES(parse_copies(output, status, copies, 1.0), DirectError, MessageMatches(ContainsSubstring(part)));
  };

  fails(replaced(good_output(), "gipicap copy=2 sink2_slew=1.5E-10\n", ""), "copy 2 sink2_slew: not printed");
  fails(good_output() + "gipicap copy=3 driver_delay=2E-10\n", "copy 3 is not in the deck");
  fails(good_output() + "gipicap copy=0 driver_delay=2E-10\n", "copy 0 is not in the deck");
  fails(good_output() + "gipicap copy=1 sink1_delay=2E-10\n", "copy 1 sink1_delay: no such measure");
  fails(good_output() + "gipicap copy=2 sink1_delay=2E-10\n", "copy 2 sink1_delay: printed twice");
  fails(replaced(good_output(), "sink1_delay=2.7E-10", "sink1_delay=2.7E-1O"), "copy 2 sink1_delay: garbled value");
  fails(replaced(good_output(), "driver_slew=1.2E-10", "driver_slew=nan"), "copy 1 driver_slew: value 'nan' is not finite");
  fails(replaced(good_output(), "driver_slew=1.3E-10", "driver_slew=inf"), "copy 2 driver_slew: value 'inf' is not finite");
  fails(replaced(good_output(), "gipicap copy=1 driver_delay=2.5E-10\n",
                 "Error: measure  c1_driver_delay  trig(TARG) : out of interval\ngipicap copy=1 driver_delay=\n"),
        "copy 1 driver_delay: no value (Error: measure  c1_driver_delay");
  fails(replaced(good_output(), "copy=1 driver_delay=2.5E-10", "copy=1 driver_delay=2.5E-10 extra"), "line does not parse");
  fails(replaced(good_output(), "copy=1 driver_delay", "copy=one driver_delay"), "line does not parse");
  fails(replaced(good_output(), "copy=1 driver_delay=2.5E-10", "copy=1 driver_delay"), "line does not parse");
  fails(good_output() + "Error: simulation(s) aborted\n", "ngspice reported an error");
  fails(good_output(), "stopped with status 1", 1);
  fails("", "copy 1 driver_delay: not printed");
}

TEST_CASE("verify: runs refuse targets without a tree or delay, no edges and empty decks before ngspice", "[verify]") {
  std::vector<Tree> trees = {two_branch()};
  spice::PoolOptions pool;
  pool.runs = fs::temp_directory_path() / ("gipicap-verify-unused-" + std::to_string(getpid()));
  Stimulus stimulus = clk_to_q(2e-9);
  CHECK_THROWS_MATCHES(equal_delay_loads(stimulus, {{nullptr, Edge::rise, 100e-12}}, kTable, pool), DirectError,
                       MessageMatches(ContainsSubstring("target 0 has no tree")));
  CHECK_THROWS_MATCHES(equal_delay_loads(stimulus, {{&trees[0], Edge::rise, 0}}, kTable, pool), DirectError,
                       MessageMatches(ContainsSubstring("on net w has no positive delay")));
  CHECK_THROWS_AS(equal_delay_loads(stimulus, {{&trees[0], Edge::rise, std::nan("")}}, kTable, pool), DirectError);
  CHECK_THROWS_MATCHES(run_trees(stimulus, trees, {}, pool), DirectError, MessageMatches(ContainsSubstring("no output edge")));
  CHECK_THROWS_AS(run_trees(stimulus, trees, {Edge::fall, Edge::fall}, pool, 8), DirectError);
  CHECK_THROWS_AS(run_copies(stimulus, {{Edge::rise, nullptr, 1e-15}}, pool, 0), DirectError);
  CHECK_FALSE(fs::exists(pool.runs));
}

// SIDE STATES

TEST_CASE("verify: the slowest side state is the one of largest driver-pin delay, in either order", "[verify]") {
  CopyRun fast, slow, same;
  fast.driver.delay = 200e-12;
  slow.driver.delay = 200.5e-12;
  same.driver.delay = 200.5e-12;
  CHECK(slowest_state({&fast, &slow}) == 1);
  CHECK(slowest_state({&slow, &fast}) == 0);
  CHECK(slowest_state({&fast, &slow, &fast, &fast}) == 1);
  // a tie keeps the first
  CHECK(slowest_state({&fast, &slow, &same}) == 1);
  CHECK(slowest_state({&same}) == 0);
  CHECK_THROWS_AS(slowest_state({}), DirectError);
  CHECK_THROWS_AS(slowest_state({&fast, nullptr}), DirectError);
}

// TRANSISTOR-LEVEL RUN

TEST_CASE("verify: dfrtp_1 CLK->Q on two acceptance trees, their total as a lumped load and the equal-delay load",
          "[verify][ngspice]") {
  net::SpefFile spef = net::read_spef_file(kSource / "tests/cases/nets/tt_025C_1v80/acceptance.spef");
  std::vector<Tree> trees;
  for (const char* name : {"a_dfrtp_1_0", "a_dfrtp_1_5"})
    for (const net::RcNet& net : spef.nets)
      if (net.name == name) trees.push_back({net, receiver_pins(net, CellFiles(kSource / "liberty/tt_025C_1v80", kSource / "left-out/tt_025C_1v80"))});
  REQUIRE(trees.size() == 2);

  Axes axes = delay_axes(tt(), dfrtp().name, "Q", "CLK", "rising_edge");
  double unit = tt().capacitance_unit_farads;
  LoadRange range = {axes.index_2.front() * unit, axes.index_2.back() * unit};
  Stimulus stimulus = clk_to_q(0);
  stimulus.fast_slew = axes.index_1.front();
  stimulus.window = stimulus_window(dfrtp(), tt(), stimulus.slew, trees, 0);

  spice::PoolOptions pool;
  pool.workers = 4;
  pool.runs = fs::temp_directory_path() / ("gipicap-verify-direct-" + std::to_string(getpid()));
  pool.project_root = kSource;
  pool.spiceinit = spice::read_text(kSource / "decks/spiceinit");
  fs::remove_all(pool.runs);

  DirectStats tree_stats, lumped_stats, search_stats;
  std::vector<TreeRun> runs = run_trees(stimulus, trees, {Edge::rise, Edge::fall}, pool, 2, &tree_stats);
  REQUIRE(runs.size() == 2);

  // totals and pi models per edge
  std::vector<Copy> totals;
  std::vector<net::PiModel> pis;
  for (const Tree& tree : trees)
    for (Edge edge : {Edge::rise, Edge::fall}) {
      std::map<std::string, double> pins;
      for (const auto& [node, pin] : tree.pins) pins[node] = edge == Edge::rise ? pin.rise : pin.fall;
      pis.push_back(net::pi_model(tree.net, pins));
      totals.push_back({edge, nullptr, pis.back().c1 + pis.back().c2});
    }
  std::vector<CopyRun> lumped = run_copies(stimulus, totals, pool, 2, &lumped_stats);
  std::vector<EqualTarget> targets;
  for (std::size_t i = 0; i < trees.size(); ++i)
    for (Edge edge : {Edge::rise, Edge::fall}) targets.push_back({&trees[i], edge, runs[i].edges.at(edge).driver.delay});
  std::vector<SearchResult> equal = equal_delay_loads(stimulus, targets, range, pool, 2, &search_stats);
  fs::remove_all(pool.runs);

  for (std::size_t i = 0; i < trees.size(); ++i) {
    for (Edge edge : {Edge::rise, Edge::fall}) {
      std::size_t k = 2 * i + (edge == Edge::fall);
      const CopyRun& tree = runs[i].edges.at(edge);
      double load = equal[k].load;
      INFO(trees[i].net.name << " " << edge_name(edge) << ": tree delay " << tree.driver.delay * 1e12 << " ps, slew "
                             << tree.driver.slew * 1e12 << " ps; total " << totals[k].lumped * 1e15 << " fF delay "
                             << lumped[k].driver.delay * 1e12 << " ps; C1 " << pis[k].c1 * 1e15 << " fF; equal-delay "
                             << load * 1e15 << " fF in " << equal[k].steps
                             << " steps");
      REQUIRE(tree.sinks.size() == trees[i].net.sinks.size());
      for (const Timing& sink : tree.sinks) {
        CHECK(sink.delay >= tree.driver.delay);
        CHECK(sink.slew > 0);
      }
      CHECK(lumped[k].driver.delay >= tree.driver.delay);
      CHECK(load >= pis[k].c1);
      CHECK(load <= totals[k].lumped);
    }
  }
  INFO("tree decks " << tree_stats.decks << " of " << tree_stats.copies << " copies, " << tree_stats.seconds
                     << " s; lumped decks " << lumped_stats.decks << ", " << lumped_stats.seconds << " s; search decks "
                     << search_stats.decks << " of " << search_stats.copies << " copies, " << search_stats.seconds << " s");
  CHECK(search_stats.decks > 0);
}
