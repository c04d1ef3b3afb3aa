#include <unistd.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <limits>
#include <regex>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "net/response.h"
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
const std::string kComment = "a net of the SPEF unit tests";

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
  check_garbled("bad_total.spef", 17, "*D_NET total capacitance");
  check_garbled("missing_end.spef", 37, "*END");
}

TEST_CASE("spef: each garbled file of ports, attributes, coupling and name map fails naming its line and field", "[net]") {
  check_garbled("ports_direction.spef", 19, "*PORTS direction");
  check_garbled("port_undeclared.spef", 42, "*CONN port");
  check_garbled("conn_attribute_garbled.spef", 21, "*CONN *C");
  check_garbled("coupling_both.spef", 34, "*CAP node");
  check_garbled("coupling_neither.spef", 34, "*CAP node");
  check_garbled("name_map_unknown.spef", 32, "*CONN pin");
}

TEST_CASE("spef: garbled ports and attributes fail", "[net]") {
  std::string ports = read_text(spef_case("ports.spef"));
  auto fails = [](const std::string& text, const std::string& part) {
    CAPTURE(part);
    CHECK_THROWS_WITH(read_spef(text, "ports.spef"), ContainsSubstring(part));
  };

  fails(replaced(ports, "*P d I", "*P d B"), "ports.spef:27: *CONN direction:");
  fails(replaced(replaced(ports, "\nd I *C", "\nd B *C"), "*P d I", "*P d B"), "ports.spef:27: *CONN direction:");
  fails(replaced(ports, "*P out O", "*P out I"), "ports.spef:43: *CONN direction:");
  fails(replaced(ports, "*P out O", "*P out"), "ports.spef:43: *CONN:");
  fails(replaced(ports, "*P out O", "*P out O\n*P out O"), "ports.spef:44: *CONN pin:");
  fails(replaced(ports, "\nclk I\n", "\nclk I\nclk I\n"), "ports.spef:20: *PORTS port:");
  fails(replaced(ports, "\nclk I\n", "\nclk\n"), "ports.spef:19: *PORTS:");
  fails(replaced(ports, "\nclk I\n", "\nclk I *L\n"), "ports.spef:19: *PORTS *L:");
  fails(replaced(ports, "\nclk I\n", "\n*9 I\n"), "ports.spef:19: *PORTS port:");
  fails(replaced(ports, "*P d I", "*P d I *L 0.1 0.2"), "ports.spef:27: *CONN *L:");
  fails(replaced(ports, "*P d I", "*P d I *S 0.1 0.2 0.3"), "ports.spef:27: *CONN *S:");
  fails(replaced(ports, "*P d I", "*P d I *C 1 y"), "ports.spef:27: *CONN *C:");
  fails(replaced(ports, "*P d I", "*P d I *C 1 2 *C 1 2"), "ports.spef:27: *CONN *C:");
  fails(replaced(ports, "*P d I", "*P d I *X 1"), "ports.spef:27: *CONN:");
  fails(replaced(ports, "*P d I", "*P d I *D"), "ports.spef:27: *CONN *D:");
  fails(replaced(ports, "u1:D I *D sky130_fd_sc_hd__dfrtp_1\n", "u1:D I *C 1 2\n"), "ports.spef:28: *CONN:");
  fails(replaced(ports, "\n*PORTS\n", "\n*PHYSICAL_PORTS\n"), "ports.spef:18: *PHYSICAL_PORTS:");
  fails(ports + "\n*PORTS\nreq I\n", "ports.spef:57: *PORTS:");

  // a port that drives a net with a cell driver, and a net with two driving ports
  fails(replaced(ports, "*P out O", "*P d I"), "ports.spef:44: *CONN direction:");
  fails(replaced(ports, "*I u1:D I *D sky130_fd_sc_hd__dfrtp_1", "*P clk I"), "ports.spef:28: *CONN direction:");

  CHECK_NOTHROW(read_spef(replaced(ports, "*P d I", "*P d I *S 0.1 0.2 0.2 0.8 *D sky130_fd_sc_hd__buf_2"), "ports.spef"));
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

// Routed nets as OpenROAD writes them

TEST_CASE("spef: a name map in OpenROAD's form resolves indices, bus bits and escaped characters", "[net]") {
  SpefFile read = read_spef_file(spef_case("openroad_name_map.spef"));

  REQUIRE(read.nets.size() == 1);
  const RcNet& net = read.nets[0];
  CHECK(net.name == "data_q[3]");
  check_connection(net.driver, {"launch.out[3]$_DFF_P_:Q", "launch.out[3]$_DFF_P_", kCell, "Q"});
  REQUIRE(net.sinks.size() == 3);
  check_connection(net.sinks[0], {"u2:D", "u2", kCell, "D"});
  check_connection(net.sinks[1], {"u3[1]:D", "u3[1]", "sky130_fd_sc_hd__dfxbp_2", "D"});
  check_connection(net.sinks[2], {"_119_/_177_:SCD", "_119_/_177_", "sky130_fd_sc_hd__sdfxtp_4", "SCD"});
  CHECK(net.resistors.at(0).a == "launch.out[3]$_DFF_P_:Q");
  CHECK(net.resistors.at(0).b == "data_q[3]:3");
  CHECK(net.resistors.at(3).b == "u3[1]:D");

  // *12:3 holds 0.0021 pF to ground and 0.0006 pF coupled to *1:2 of net clk
  CHECK_THAT(net.capacitance.at("data_q[3]:3"), WithinRel(2.7e-15, 1e-12));
  CHECK(net.capacitance.at("u3[1]:D") == 0);
  CHECK(net.capacitance.count("clk:2") == 0);
  CHECK_NOTHROW(check_tree(net));
}

TEST_CASE("spef: ports keep their directions, and a net may be driven by one or drive one", "[net]") {
  SpefFile read = read_spef_file(spef_case("ports.spef"));

  REQUIRE(read.ports.size() == 4);
  std::vector<std::pair<std::string, std::string>> ports;
  for (const auto& port : read.ports) ports.emplace_back(port.name, port.direction);
  CHECK(ports == std::vector<std::pair<std::string, std::string>>{{"clk", "I"}, {"d", "I"}, {"out", "O"}, {"pad", "B"}});

  REQUIRE(read.nets.size() == 2);
  const RcNet& driven = read.nets[0];
  CHECK(driven.name == "d");
  CHECK(driven.driver.port);
  check_connection(driven.driver, {"d", "", "", ""});
  REQUIRE(driven.sinks.size() == 1);
  CHECK_FALSE(driven.sinks[0].port);
  check_connection(driven.sinks[0], {"u1:D", "u1", kCell, "D"});
  CHECK_THAT(driven.capacitance.at("d"), WithinRel(0.5e-15, 1e-12));

  const RcNet& fanout = read.nets[1];
  CHECK_FALSE(fanout.driver.port);
  check_connection(fanout.driver, {"u1:Q", "u1", kCell, "Q"});
  REQUIRE(fanout.sinks.size() == 2);
  CHECK(fanout.sinks[1].port);
  check_connection(fanout.sinks[1], {"out", "", "", ""});
  CHECK_THAT(fanout.capacitance.at("out"), WithinRel(1.5e-15, 1e-12));
  CHECK(fanout.capacitance.count("u1:Q") == 0);

  for (const RcNet& net : read.nets) CHECK_NOTHROW(check_tree(net));
}

TEST_CASE("spef: a port given by its name map index is the port of that name", "[net]") {
  std::string text = read_text(spef_case("ports.spef"));
  std::string mapped = replaced(replaced(replaced(text, "\n*PORTS\n", "\n*NAME_MAP\n*3 out\n\n*PORTS\n"), "\nout O\n", "\n*3 O\n"),
                                "*P out O", "*P *3 O");

  SpefFile read = read_spef(mapped, "mapped.spef");
  CHECK(read.ports.at(2).name == "out");
  check_connection(read.nets.at(1).sinks.at(1), {"out", "", "", ""});
}

TEST_CASE("spef: a net with ports writes back as *P and *PORTS and reads back equal", "[net]") {
  SpefFile read = read_spef_file(spef_case("ports.spef"));
  std::string text = write_spef(read, kComment);

  CHECK(text.find("\n*PORTS\nclk I\nd I\nout O\npad B\n") != std::string::npos);
  CHECK(text.find("\n*CONN\n*P d I\n*I u1:D I *D " + kCell + "\n") != std::string::npos);
  CHECK(text.find("\n*CONN\n*I u1:Q O *D " + kCell + "\n*I u2:D I *D " + kCell + "\n*P out O\n") != std::string::npos);
  SpefFile again = read_spef(text, "written.spef");
  REQUIRE(again.nets.size() == 2);
  for (std::size_t i = 0; i < 2; ++i) {
    check_same_net(again.nets[i], read.nets[i]);
    CHECK(again.nets[i].driver.port == read.nets[i].driver.port);
    for (std::size_t j = 0; j < read.nets[i].sinks.size(); ++j) CHECK(again.nets[i].sinks[j].port == read.nets[i].sinks[j].port);
  }
  CHECK(write_spef(again, kComment) == text);
}

TEST_CASE("spef: connection attributes in any order read the same net", "[net]") {
  SpefFile read = read_spef_file(spef_case("conn_attributes.spef"));

  REQUIRE(read.nets.size() == 1);
  check_same_net(read.nets[0], fanout_net());
}

TEST_CASE("spef: coupling capacitors are grounded at this net's node, whichever node comes first", "[net]") {
  std::string text = read_text(spef_case("coupling_cap.spef"));
  std::string swapped = replaced(replaced(replaced(text, "7 fanout:10 other:3 0.4", "7 other:3 fanout:10 0.4"),
                                          "8 other:5 fanout:10 0.25", "8 fanout:10 other:5 0.25"),
                                 "9 u2:D u7:A 0.3", "9 u7:A u2:D 0.3");

  for (const std::string& form : {text, swapped}) {
    RcNet net = read_spef(form, "coupling.spef").nets.at(0);
    // fanout:10: 1.75 fF to ground, 0.4 and 0.25 fF coupled; u2:D: 0.6 fF to ground, 0.3 fF coupled
    CHECK_THAT(net.capacitance.at("fanout:10"), WithinRel(2.4e-15, 1e-12));
    CHECK_THAT(net.capacitance.at("u2:D"), WithinRel(0.9e-15, 1e-12));
    CHECK_THAT(net.capacitance.at("fanout:2"), WithinRel(2.5e-15, 1e-12));
    CHECK(net.capacitance.size() == 6);
    double total = 0;
    for (const auto& [node, farads] : net.capacitance) total += farads;
    CHECK_THAT(total, WithinRel(8.75e-15, 1e-12));
    CHECK_NOTHROW(check_tree(net));
  }
}

TEST_CASE("spef: the net total counts the coupling capacitors", "[net]") {
  std::string text = read_text(spef_case("coupling_cap.spef"));

  // 7.8 fF to ground and 0.95 fF coupled
  CHECK_THROWS_WITH(read_spef(replaced(text, "*D_NET fanout 8.75", "*D_NET fanout 7.8"), "ground.spef"),
                    ContainsSubstring("ground.spef:17: *D_NET total capacitance:"));
}

TEST_CASE("spef: a driver pin without a capacitor line, or with 0, reads as 0 F and is a tree", "[net]") {
  RcNet net = read_spef_file(spef_case("driver_zero.spef")).nets.at(0);

  CHECK(net.capacitance.count("u1:Q") == 0);
  CHECK(net.capacitance.at("u2:D") == 0);
  CHECK(net.capacitance.size() == 5);
  CHECK_NOTHROW(check_tree(net));

  std::string text = read_text(spef_case("driver_zero.spef"));
  RcNet zero = read_spef(replaced(text, "*CAP\n", "*CAP\n6 u1:Q 0\n"), "zero.spef").nets.at(0);
  CHECK(zero.capacitance.at("u1:Q") == 0);
  CHECK_NOTHROW(check_tree(zero));
}

// The pins of net q are 0 F, as the router writes them; its wire adds up to 137 um of met1 and
// met2 at 0.8929 ohm/um behind four contacts of 9.24915 ohm and three vias of 4.5 ohm.
TEST_CASE("spef: the routed design reads with its ports, coupling and 0 F driver pin", "[net]") {
  SpefFile read = read_spef_file(spef_case("routed.spef"));

  CHECK(read.design == "spef_routed");
  REQUIRE(read.ports.size() == 4);
  REQUIRE(read.nets.size() == 4);
  for (const RcNet& net : read.nets) {
    INFO(net.name);
    CHECK_NOTHROW(check_tree(net));
    CHECK(net.driver.port == (net.name != "q"));
  }

  const RcNet& q = read.nets[2];
  REQUIRE(q.name == "q");
  check_connection(q.driver, {"launch:Q", "launch", kCell, "Q"});
  REQUIRE(q.sinks.size() == 4);
  check_connection(q.sinks[0], {"q", "", "", ""});
  CHECK(q.sinks[0].port);
  check_connection(q.sinks[1], {"capture_a:D", "capture_a", kCell, "D"});
  check_connection(q.sinks[2], {"capture_b:D", "capture_b", "sky130_fd_sc_hd__dfxbp_2", "D"});
  check_connection(q.sinks[3], {"capture_c:SCD", "capture_c", "sky130_fd_sc_hd__sdfxtp_4", "SCD"});
  CHECK(q.capacitance.count("launch:Q") == 0);

  // table values to ground plus the coupling to rst_n, in pF
  CHECK_THAT(q.capacitance.at("q:3"), WithinRel((0.00299713 + 0.00035) * 1e-12, 1e-12));
  CHECK_THAT(q.capacitance.at("q:4"), WithinRel((0.00422322 + 0.00021) * 1e-12, 1e-12));
  CHECK_THAT(q.capacitance.at("q:6"), WithinRel((0.00103425 + 0.00008) * 1e-12, 1e-12));
  const RcNet& reset = read.nets[3];
  CHECK_THAT(reset.capacitance.at("rst_n:1"), WithinRel((0.00374641 + 0.00035) * 1e-12, 1e-12));
  CHECK_THAT(reset.capacitance.at("capture_a:RESET_B"), WithinRel(0.00008 * 1e-12, 1e-12));

  double total = 0;
  for (const auto& [node, farads] : q.capacitance) total += farads;
  CHECK_THAT(total, WithinRel(0.0216531e-12, 1e-5));
  double wire = 0;
  for (const Resistor& resistor : q.resistors) wire += resistor.ohms;
  CHECK_THAT((wire - 4 * 9.24915 - 3 * 4.5) / 0.8929, WithinRel(137.0, 1e-5));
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

TEST_CASE("spef: a port that its file does not list with its direction is not written", "[net]") {
  SpefFile file = read_spef_file(spef_case("ports.spef"));
  CHECK_NOTHROW(write_spef(file, ""));

  SpefFile unlisted = file;
  unlisted.ports.erase(unlisted.ports.begin() + 2);
  CHECK_THROWS_WITH(write_spef(unlisted, ""), ContainsSubstring("port 'out' is not among the file's ports"));

  SpefFile turned = file;
  turned.ports[1].direction = "O";
  CHECK_THROWS_WITH(write_spef(turned, ""), ContainsSubstring("port 'd' is not among the file's ports"));

  SpefFile garbled = file;
  garbled.ports[3].direction = "X";
  CHECK_THROWS_AS(write_spef(garbled, ""), SpefError);
  garbled = file;
  garbled.ports.push_back(garbled.ports[0]);
  CHECK_THROWS_AS(write_spef(garbled, ""), SpefError);

  SpefFile celled = file;
  celled.nets[0].driver.cell = kCell;
  CHECK_THROWS_WITH(write_spef(celled, ""), ContainsSubstring("port 'd' names an instance, cell or pin"));
}

// Tree checks

TEST_CASE("spef: the flow's routed gcd, as OpenROAD writes it, reads whole and every cell's net solves", "[net]") {
  // tests/fixtures/openroad/make-gcd-spef wrote it from the flow's own gcd design
  fs::path fixture = fs::path(GIPICAP_SOURCE_DIR) / "tests/fixtures/openroad/gcd_sky130hd.spef";
  std::string text = read_text(fixture);
  CHECK(text.find("\n*PORTS\n") != std::string::npos);

  // coupling capacitors: lines of four words between *CAP and *RES
  int coupling = 0;
  bool in_cap = false;
  std::istringstream lines(text);
  for (std::string line; std::getline(lines, line);) {
    if (line == "*CAP" || line == "*RES") in_cap = line == "*CAP";
    std::istringstream words(line);
    std::vector<std::string> fields{std::istream_iterator<std::string>(words), {}};
    coupling += in_cap && fields.size() == 4;
  }
  CHECK(coupling == 7544);

  SpefFile file = read_spef_file(fixture);
  CHECK(file.design == "gcd");
  REQUIRE(file.nets.size() == 504);
  int by_port = 0, bare_driver = 0;
  for (const RcNet& net : file.nets) {
    INFO(net.name);
    CHECK_NOTHROW(check_tree(net));
    if (net.driver.port) {
      ++by_port;
      continue;
    }

    // 1 fF at every cell pin and none at a port, behind 1 kOhm
    auto at_driver = net.capacitance.find(net.driver.node);
    bare_driver += at_driver == net.capacitance.end() || at_driver->second == 0;
    std::map<std::string, double> pins;
    for (const Connection& sink : net.sinks) pins[sink.node] = sink.port ? 0 : 1e-15;
    gipicap::net::TreeResponse response(net, pins, 1e3);
    for (const Connection& sink : net.sinks) CHECK(response.crossing(sink.node, {0, 50e-12, 1.8}, 0.5) > 0);
  }
  CHECK(by_port == 36);
  CHECK(bare_driver > 0);
}

TEST_CASE("tree: the fanout net of the tests is a tree", "[net]") {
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
