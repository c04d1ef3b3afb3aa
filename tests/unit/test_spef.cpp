#include <unistd.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <limits>
#include <regex>
#include <sstream>
#include <string>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "net/spef.h"
#include "net/tree.h"

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinRel;
using gipicap::net::check_tree;
using gipicap::net::Connection;
using gipicap::net::RcNet;
using gipicap::net::read_spef;
using gipicap::net::read_spef_file;
using gipicap::net::Resistor;
using gipicap::net::SpefError;
using gipicap::net::SpefFile;
using gipicap::net::TreeError;
using gipicap::net::write_spef;

namespace fs = std::filesystem;

namespace {

const std::string kCell = "sky130_fd_sc_hd__dfrtp_1";
const std::string kComment = "hand-made net of the SPEF unit tests";

fs::path spef_case(const std::string& name) { return fs::path(GIPICAP_SOURCE_DIR) / "tests/cases/spef" / name; }

std::string read_text(const fs::path& path) {
  std::ifstream in(path, std::ios::binary);
  REQUIRE(in);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
  std::size_t at = text.find(from);
  REQUIRE(at != std::string::npos);
  return text.replace(at, from.size(), to);
}

// u1:Q drives u2:D and u3:D through fanout:1, fanout:2 and fanout:10; 7.8 fF of wire
RcNet fanout_net() {
  RcNet net;
  net.name = "fanout";
  net.driver = {"u1:Q", "u1", kCell, "Q"};
  net.sinks = {{"u2:D", "u2", kCell, "D"}, {"u3:D", "u3", kCell, "D"}};
  net.capacitance = {{"u1:Q", 0.8e-15},     {"fanout:1", 1.25e-15}, {"fanout:2", 2.5e-15},
                     {"fanout:10", 1.75e-15}, {"u2:D", 0.6e-15},     {"u3:D", 0.9e-15}};
  net.resistors = {{"u1:Q", "fanout:1", 12.5},
                   {"fanout:1", "fanout:2", 40},
                   {"fanout:2", "u2:D", 33.3},
                   {"fanout:2", "fanout:10", 27},
                   {"fanout:10", "u3:D", 18.75}};
  return net;
}

SpefFile fanout_file() { return {"spef_fanout", {fanout_net()}}; }

void check_connection(const Connection& read, const Connection& written) {
  CHECK(read.node == written.node);
  CHECK(read.instance == written.instance);
  CHECK(read.cell == written.cell);
  CHECK(read.pin == written.pin);
}

void check_same_net(const RcNet& read, const RcNet& written) {
  CHECK(read.name == written.name);
  check_connection(read.driver, written.driver);
  REQUIRE(read.sinks.size() == written.sinks.size());
  for (std::size_t i = 0; i < read.sinks.size(); ++i) check_connection(read.sinks[i], written.sinks[i]);

  REQUIRE(read.capacitance.size() == written.capacitance.size());
  for (const auto& [node, farads] : written.capacitance) {
    INFO(node);
    REQUIRE(read.capacitance.count(node) == 1);
    CHECK_THAT(read.capacitance.at(node), WithinRel(farads, 1e-12));
  }

  REQUIRE(read.resistors.size() == written.resistors.size());
  for (std::size_t i = 0; i < read.resistors.size(); ++i) {
    CHECK(read.resistors[i].a == written.resistors[i].a);
    CHECK(read.resistors[i].b == written.resistors[i].b);
    CHECK_THAT(read.resistors[i].ohms, WithinRel(written.resistors[i].ohms, 1e-12));
  }
}

void check_garbled(const std::string& name, int line, const std::string& field) {
  INFO(name);
  CHECK_THROWS_AS(read_spef_file(spef_case(name)), SpefError);
  CHECK_THROWS_WITH(read_spef_file(spef_case(name)),
                    ContainsSubstring(name + ":" + std::to_string(line) + ": " + field + ":"));
}

void check_tree_error(const RcNet& net, const std::string& node) {
  INFO(node);
  CHECK_THROWS_AS(check_tree(net), TreeError);
  CHECK_THROWS_WITH(check_tree(net), ContainsSubstring("net " + net.name + ": node " + node + ":"));
}

}  // namespace

// Round trip

TEST_CASE("spef: a written net reads back equal", "[net]") {
  SpefFile read = read_spef(write_spef(fanout_file(), kComment), "written.spef");

  CHECK(read.design == "spef_fanout");
  REQUIRE(read.nets.size() == 1);
  check_same_net(read.nets[0], fanout_net());
}

TEST_CASE("spef: the same net is written byte for byte the same", "[net]") {
  std::string first = write_spef(fanout_file(), kComment);

  CHECK(write_spef(fanout_file(), kComment) == first);
  CHECK(first == read_text(spef_case("fanout.spef")));
  CHECK(write_spef(read_spef(first, "written.spef"), kComment) == first);
}

TEST_CASE("spef: the comment is written as // lines and skipped on reading", "[net]") {
  std::string text = write_spef(fanout_file(), "first line\n\nthird line");

  CHECK(text.rfind("// first line\n//\n// third line\n*SPEF ", 0) == 0);
  check_same_net(read_spef(text, "commented.spef").nets.at(0), fanout_net());
}

TEST_CASE("spef: capacitors are written from the driver through the sinks to internal nodes by number", "[net]") {
  std::string text = write_spef(fanout_file(), "");

  std::size_t driver = text.find("\n1 u1:Q 0.8\n");
  std::size_t first_sink = text.find("\n2 u2:D 0.6\n");
  std::size_t second_sink = text.find("\n3 u3:D 0.9\n");
  std::size_t node_2 = text.find("\n5 fanout:2 2.5\n");
  std::size_t node_10 = text.find("\n6 fanout:10 1.75\n");
  REQUIRE(node_10 != std::string::npos);
  CHECK(driver < first_sink);
  CHECK(first_sink < second_sink);
  CHECK(second_sink < node_2);
  CHECK(node_2 < node_10);
  CHECK(text.find("*D_NET fanout 7.8\n") != std::string::npos);
}

// Units and name map

TEST_CASE("spef: PF and KOHM units read to the same farads and ohms", "[net]") {
  SpefFile read = read_spef_file(spef_case("fanout_units.spef"));

  REQUIRE(read.nets.size() == 1);
  check_same_net(read.nets[0], fanout_net());
}

TEST_CASE("spef: unit multipliers scale the values", "[net]") {
  std::string text = read_text(spef_case("fanout.spef"));
  std::string scaled = replaced(replaced(text, "*C_UNIT 1 FF", "*C_UNIT 10 FF"), "*R_UNIT 1 OHM", "*R_UNIT 0.5 OHM");

  RcNet net = read_spef(scaled, "scaled.spef").nets.at(0);
  CHECK_THAT(net.capacitance.at("fanout:2"), WithinRel(25e-15, 1e-12));
  CHECK_THAT(net.resistors.at(1).ohms, WithinRel(20.0, 1e-12));
}

TEST_CASE("spef: names from the name map are resolved", "[net]") {
  SpefFile read = read_spef_file(spef_case("fanout_name_map.spef"));

  REQUIRE(read.nets.size() == 1);
  check_same_net(read.nets[0], fanout_net());
}

// Garbled files

TEST_CASE("spef: each garbled file fails naming its file and line and field", "[net]") {
  check_garbled("missing_unit.spef", 16, "*R_UNIT");
  check_garbled("unknown_node.spef", 37, "*RES node");
  check_garbled("non_numeric.spef", 28, "*CAP value");
  check_garbled("coupling_cap.spef", 30, "*CAP");
  check_garbled("bad_total.spef", 17, "*D_NET total capacitance");
  check_garbled("missing_end.spef", 37, "*END");
}

TEST_CASE("spef: a missing file fails", "[net]") {
  CHECK_THROWS_AS(read_spef_file(spef_case("absent.spef")), SpefError);
}

TEST_CASE("spef: the net total may differ from the capacitor sum by 0.1 % and no more", "[net]") {
  std::string text = read_text(spef_case("fanout.spef"));

  CHECK_NOTHROW(read_spef(replaced(text, "*D_NET fanout 7.8", "*D_NET fanout 7.80702"), "high.spef"));
  CHECK_NOTHROW(read_spef(replaced(text, "*D_NET fanout 7.8", "*D_NET fanout 7.79298"), "low.spef"));
  CHECK_THROWS_WITH(read_spef(replaced(text, "*D_NET fanout 7.8", "*D_NET fanout 7.80858"), "high.spef"),
                    ContainsSubstring("high.spef:17: *D_NET total capacitance:"));
  CHECK_THROWS_WITH(read_spef(replaced(text, "*D_NET fanout 7.8", "*D_NET fanout 7.79142"), "low.spef"),
                    ContainsSubstring("low.spef:17: *D_NET total capacitance:"));
}

TEST_CASE("spef: a net opened before the end of the last fails", "[net]") {
  std::string text = read_text(spef_case("fanout.spef"));
  std::string second = replaced(text.substr(text.find("*D_NET")), "fanout", "other");
  std::string unended = replaced(text, "*END\n", "") + "\n" + second;

  CHECK_THROWS_WITH(read_spef(unended, "unended.spef"), ContainsSubstring("unended.spef:39: *END:"));
}

TEST_CASE("spef: other garbled lines fail", "[net]") {
  std::string text = read_text(spef_case("fanout.spef"));

  CHECK_THROWS_WITH(read_spef(replaced(text, "*C_UNIT 1 FF", "*C_UNIT 1 NF"), "unit.spef"), ContainsSubstring("unit.spef:13: *C_UNIT:"));
  CHECK_THROWS_WITH(read_spef(replaced(text, "*C_UNIT 1 FF", "*C_UNIT 0 FF"), "unit.spef"), ContainsSubstring("unit.spef:13: *C_UNIT:"));
  CHECK_THROWS_WITH(read_spef(replaced(text, "*T_UNIT 1 PS", "*T_UNIT 1 PS\n*T_UNIT 1 PS"), "twice.spef"),
                    ContainsSubstring("twice.spef:13: *T_UNIT:"));
  CHECK_THROWS_WITH(read_spef(replaced(text, "*CAP\n1 u1:Q 0.8", "*CAP\n1 u1:Q 0.8\n7 u1:Q 0.8"), "second.spef"),
                    ContainsSubstring("second.spef:26: *CAP node:"));
  CHECK_THROWS_WITH(read_spef(replaced(text, "*I u1:Q O", "*I u1:Q I"), "driverless.spef"),
                    ContainsSubstring("driverless.spef:17: *CONN:"));
  CHECK_THROWS_WITH(read_spef(replaced(text, "*I u2:D I", "*I u2:D O"), "drivers.spef"),
                    ContainsSubstring("drivers.spef:21: *CONN direction:"));
  CHECK_THROWS_WITH(read_spef(replaced(text, "*I u2:D I", "*I u2:D B"), "both.spef"),
                    ContainsSubstring("both.spef:21: *CONN direction:"));
  CHECK_THROWS_WITH(read_spef(replaced(text, "*I u2:D I *D " + kCell, "*I u2:D I"), "cell.spef"),
                    ContainsSubstring("cell.spef:21: *CONN:"));
  CHECK_THROWS_WITH(read_spef(replaced(text, "3 fanout:2 u2:D 33.3", "3 fanout:2 u2:D"), "short.spef"),
                    ContainsSubstring("short.spef:35: *RES:"));
  CHECK_THROWS_WITH(read_spef(replaced(text, "3 fanout:2 u2:D 33.3", "3 fanout:2 u2:D inf"), "inf.spef"),
                    ContainsSubstring("inf.spef:35: *RES value:"));
  CHECK_THROWS_WITH(read_spef(replaced(text, "3 fanout:2 u2:D 33.3", "3 fanout:x u2:D 33.3"), "internal.spef"),
                    ContainsSubstring("internal.spef:35: *RES node:"));
  CHECK_THROWS_WITH(read_spef(replaced(text, "*D_NET fanout", "*D_NET *4"), "map.spef"),
                    ContainsSubstring("map.spef:17: *D_NET name:"));
  CHECK_THROWS_WITH(read_spef(text.substr(0, text.find("\n*D_NET")), "empty.spef"),
                    ContainsSubstring("empty.spef:15: *D_NET:"));
  CHECK_THROWS_AS(read_spef("", "blank.spef"), SpefError);
}

// Writer refusals

TEST_CASE("spef: a net that cannot be read back is not written", "[net]") {
  RcNet stray = fanout_net();
  stray.capacitance["other:1"] = 1e-15;
  CHECK_THROWS_AS(write_spef({"spef_fanout", {stray}}, ""), SpefError);

  RcNet mismatched = fanout_net();
  mismatched.sinks[0].node = "u4:D";
  CHECK_THROWS_AS(write_spef({"spef_fanout", {mismatched}}, ""), SpefError);

  RcNet spaced = fanout_net();
  spaced.driver.cell = "sky130 cell";
  CHECK_THROWS_AS(write_spef({"spef_fanout", {spaced}}, ""), SpefError);

  RcNet infinite = fanout_net();
  infinite.resistors[2].ohms = std::numeric_limits<double>::infinity();
  CHECK_THROWS_AS(write_spef({"spef_fanout", {infinite}}, ""), SpefError);

  CHECK_THROWS_AS(write_spef({"spef_fanout", {fanout_net(), fanout_net()}}, ""), SpefError);
  CHECK_THROWS_AS(write_spef({"spef_fanout", {}}, ""), SpefError);
}

// Tree checks

TEST_CASE("tree: the hand-made net is a tree", "[net]") {
  CHECK_NOTHROW(check_tree(fanout_net()));
}

TEST_CASE("tree: a lone driver node without resistors is a tree", "[net]") {
  RcNet lone;
  lone.name = "lone";
  lone.driver = {"u1:Q", "u1", kCell, "Q"};
  lone.capacitance["u1:Q"] = 1e-15;
  CHECK_NOTHROW(check_tree(lone));

  lone.sinks = {{"u2:D", "u2", kCell, "D"}};
  check_tree_error(lone, "u2:D");
}

TEST_CASE("tree: a resistor loop fails", "[net]") {
  RcNet loop = fanout_net();
  loop.resistors.push_back({"fanout:10", "fanout:1", 5});
  check_tree_error(loop, "fanout:10");

  RcNet parallel = fanout_net();
  parallel.resistors.push_back({"fanout:2", "fanout:1", 5});
  check_tree_error(parallel, "fanout:2");

  RcNet self = fanout_net();
  self.resistors.push_back({"fanout:2", "fanout:2", 5});
  check_tree_error(self, "fanout:2");
}

TEST_CASE("tree: a resistor to ground fails", "[net]") {
  for (const std::string& ground : {"0", "gnd", "GND"}) {
    RcNet grounded = fanout_net();
    grounded.resistors.push_back({"fanout:2", ground, 1e6});
    check_tree_error(grounded, ground);

    RcNet reversed = fanout_net();
    reversed.resistors.push_back({ground, "fanout:2", 1e6});
    check_tree_error(reversed, ground);
  }
}

TEST_CASE("tree: a floating node fails", "[net]") {
  RcNet island = fanout_net();
  island.capacitance["fanout:4"] = 0.5e-15;
  check_tree_error(island, "fanout:4");

  RcNet pair = fanout_net();
  pair.resistors.push_back({"fanout:5", "fanout:6", 10});
  check_tree_error(pair, "fanout:5");
}

TEST_CASE("tree: a negative or non-finite capacitor fails and a zero one passes", "[net]") {
  RcNet zero = fanout_net();
  zero.capacitance["u2:D"] = 0;
  CHECK_NOTHROW(check_tree(zero));

  for (double farads : {-1e-21, std::nan(""), std::numeric_limits<double>::infinity()}) {
    RcNet bad = fanout_net();
    bad.capacitance["u2:D"] = farads;
    check_tree_error(bad, "u2:D");
  }
}

TEST_CASE("tree: a zero or negative or non-finite resistor fails and a small one passes", "[net]") {
  RcNet small = fanout_net();
  small.resistors[3].ohms = 1e-6;
  CHECK_NOTHROW(check_tree(small));

  for (double ohms : {0.0, -1e-6, std::nan(""), std::numeric_limits<double>::infinity()}) {
    RcNet bad = fanout_net();
    bad.resistors[3].ohms = ohms;
    check_tree_error(bad, "fanout:2");
  }
}

TEST_CASE("tree: a sink with no path to the driver fails", "[net]") {
  RcNet cut = fanout_net();
  cut.resistors.pop_back();
  check_tree_error(cut, "u3:D");

  RcNet unknown = fanout_net();
  unknown.sinks.push_back({"u4:D", "u4", kCell, "D"});
  check_tree_error(unknown, "u4:D");
}

TEST_CASE("tree: a driver or sink node that appears twice fails", "[net]") {
  RcNet twice = fanout_net();
  twice.sinks.push_back(twice.sinks[0]);
  check_tree_error(twice, "u2:D");

  RcNet looped = fanout_net();
  looped.sinks.push_back(looped.driver);
  check_tree_error(looped, "u1:Q");
}

// OpenSTA

TEST_CASE("spef: OpenSTA reads a written SPEF without a warning", "[net]") {
  fs::path folder = fs::temp_directory_path() / ("gipicap-spef-" + std::to_string(getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  std::ofstream(folder / "fanout.spef") << write_spef(fanout_file(), kComment);

  // Run without HOME, so that sta reads no init file of the user's
  std::string command = "cd '" + std::string(GIPICAP_SOURCE_DIR) + "' && env -u HOME GIPICAP_SPEF='" +
                        (folder / "fanout.spef").string() +
                        "' sta -no_init -no_splash -exit tests/cases/spef/fanout.tcl > '" + (folder / "sta.log").string() +
                        "' 2>&1";
  int status = std::system(command.c_str());
  std::string log = read_text(folder / "sta.log");
  INFO(log);
  REQUIRE(status == 0);

  std::istringstream lines(log);
  std::string line;
  while (std::getline(lines, line)) {
    CHECK_THAT(line, !ContainsSubstring("Warning"));
    CHECK_THAT(line, !ContainsSubstring("Error"));
  }
  CHECK_THAT(log, ContainsSubstring("Found 0 partially unannotated drivers."));
  CHECK_THAT(log, !ContainsSubstring(" u1/Q\n"));
  CHECK_THAT(log, ContainsSubstring("Net fanout\n"));
  CHECK(std::regex_search(log, std::regex("\n Wire capacitance: 0\\.007800(-0\\.007800)?\n")));
  fs::remove_all(folder);
}
