#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <string>
#include <unistd.h>

#include "device/seed.h"
#include "liberty/corner.h"
#include "net/rc_net.h"
#include "net/sets.h"
#include "timing/ceff.h"
#include "timing/crossings.h"
#include "verify/slew_limit.h"

namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinRel;
using namespace gipicap;
using namespace gipicap::verify;

namespace {

const fs::path kSource = GIPICAP_SOURCE_DIR;
const fs::path kLiberty = kSource / "liberty/tt_025C_1v80";
const std::string kFlop = "sky130_fd_sc_hd__dfrtp_1";

Corner tt() { return read_corner(read_corner_spec(kSource / "corners/tt_025C_1v80.toml")); }

// dfrtp_1 Q into a near D pin and, behind 1.5 kOhm of wire, a far one; the far sink listed first or last
net::RcNet two_sinks(bool far_first) {
  net::RcNet net;
  net.name = "n";
  net.driver = {"u0:Q", "u0", kFlop, "Q"};
  net::Connection near{"u1:D", "u1", kFlop, "D"}, far{"u2:D", "u2", kFlop, "D"};
  net.sinks = far_first ? std::vector<net::Connection>{far, near} : std::vector<net::Connection>{near, far};
  net.capacitance = {{"u0:Q", 5e-15}, {"n:1", 20e-15}, {"u1:D", 1e-15}, {"u2:D", 40e-15}};
  net.resistors = {{"u0:Q", "n:1", 100}, {"n:1", "u1:D", 20}, {"n:1", "u2:D", 1500}};
  return net;
}

// the Ceff stage on one arc and edge with the D pins' capacitance of the edge from the Liberty
CeffResult one_arc(const net::RcNet& net, const std::string& related, const std::string& edge) {
  Crossings crossings = read_crossings(kLiberty / (kFlop + ".crossings"));
  const CrossingArc* arc = nullptr;
  for (const CrossingArc& written : crossings.arcs)
    if (written.related_pin == related && written.pin == "Q") arc = &written;
  REQUIRE(arc != nullptr);
  net::Receiver d = net::liberty_inputs(kLiberty / (kFlop + ".lib"), kFlop).at("D");
  double pin = edge == "rise" ? d.rise_capacitance : d.fall_capacitance;
  std::map<std::string, double> pins = {{"u1:D", pin}, {"u2:D", pin}};
  return effective_capacitance(net, pins, edge_tables(*arc, crossings, tt(), edge), 0.1,
                               device::read_seed_r_ds(kLiberty / (kFlop + ".devices"), "Q", edge, tt().spec));
}

double worst_of(const CeffResult& result) {
  double worst = result.slew;
  for (const auto& [node, slew] : result.sink_slew) worst = std::max(worst, slew);
  return worst;
}

}  // namespace

TEST_CASE("slew limit: the worst of the driver pin and every sink over every written arc and edge", "[verify]") {
  SlewLimit limit(CellFiles(kLiberty, kSource / "left-out/tt_025C_1v80"), kSource / "cells", tt(), 0.1);
  double worst = limit.worst_slew(two_sinks(false));
  CHECK(worst == limit.worst_slew(two_sinks(true)));

  // CLK->Q on both edges and the clear's fall, each taken alone
  std::vector<CeffResult> arcs = {one_arc(two_sinks(false), "CLK", "rise"), one_arc(two_sinks(false), "CLK", "fall"),
                                  one_arc(two_sinks(false), "RESET_B", "fall")};
  double expected = 0;
  for (const CeffResult& result : arcs) expected = std::max(expected, worst_of(result));
  CHECK(worst == expected);

  // behind 1.5 kOhm the far sink is slower than the driver pin on every arc
  for (const CeffResult& result : arcs) CHECK(result.sink_slew.at("u2:D") > result.slew);
}

TEST_CASE("slew limit: default_max_transition in seconds, and a missing or garbled input fails", "[verify]") {
  SlewLimit limit(CellFiles(kLiberty, kSource / "left-out/tt_025C_1v80"), kSource / "cells", tt(), 0.1);
  CHECK_THAT(limit.max_transition(kFlop), WithinRel(1.5e-9, 1e-12));
  CHECK_THROWS(limit.max_transition("sky130_fd_sc_hd__nokit_1"));

  // no written arc to the pin, and no crossings for the cell
  net::RcNet net = two_sinks(false);
  net.driver.pin = "D";
  net.driver.node = "u0:D";
  net.capacitance["u0:D"] = net.capacitance["u0:Q"];
  net.capacitance.erase("u0:Q");
  net.resistors[0].a = "u0:D";
  CHECK_THROWS_WITH(limit.worst_slew(net), ContainsSubstring("no written arc to D"));
  SlewLimit empty(CellFiles(kSource / "tests/cases/liberty", kSource / "tests/cases/liberty"), kSource / "cells", tt(), 0.1);
  CHECK_THROWS(empty.worst_slew(two_sinks(false)));

  // a Liberty without default_max_transition
  fs::path folder = fs::temp_directory_path() / ("gipicap-slew-limit-" + std::to_string(getpid()));
  fs::create_directories(folder);
  std::ifstream in(kLiberty / (kFlop + ".lib"));
  std::ofstream out(folder / (kFlop + ".lib"));
  std::string line;
  while (std::getline(in, line))
    if (line.find("default_max_transition") == std::string::npos) out << line << "\n";
  out.close();
  SlewLimit garbled(CellFiles(folder, folder / "left-out"), kSource / "cells", tt(), 0.1);
  CHECK_THROWS_WITH(garbled.max_transition(kFlop), ContainsSubstring("default_max_transition"));
  fs::remove_all(folder);
}
