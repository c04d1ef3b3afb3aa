#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "liberty/corner.h"
#include "net/generate.h"
#include "net/pi.h"
#include "net/response.h"

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinRel;
using gipicap::InputError;
using namespace gipicap::net;

namespace {

constexpr double kFemtofarads = 1e-15;

// 30 um of li1 at 71.76 ohm/um
constexpr double kLongLi1Ohms = 30 * 71.76;

std::filesystem::path platform_set_rc() {
  const char* flow = std::getenv("FLOW_HOME");
  REQUIRE(flow != nullptr);
  return std::filesystem::path(flow) / "platforms/sky130hd/setRC.tcl";
}

std::filesystem::path generate_case(const std::string& name) {
  return std::filesystem::path(GIPICAP_SOURCE_DIR) / "tests/cases/generate" / name;
}

// pin capacitance of liberty/tt_025C_1v80
const std::vector<Receiver> kReceivers = {
    {"sky130_fd_sc_hd__dfrtp_1", "D", 1.0901800e-15, 1.0901600e-15},
    {"sky130_fd_sc_hd__sdfxtp_4", "SCE", 2.6425500e-15, 2.6425600e-15},
    {"sky130_fd_sc_hd__dfrtp_1", "CLK", 1.3311800e-15, 1.3311700e-15},
    {"sky130_fd_sc_hd__edfxtp_1", "DE", 2.6041900e-15, 2.6041700e-15},
    {"sky130_fd_sc_hd__dfrtp_1", "RESET_B", 1.8659900e-15, 1.8658700e-15},
    {"sky130_fd_sc_hd__sdfxtp_4", "D", 1.3311700e-15, 1.3311500e-15},
};

TreeSpec tree_spec(double femtofarads, std::size_t sinks, bool stress = false) {
  TreeSpec spec;
  spec.name = "n42";
  spec.driver = {"u0:Q", "u0", "sky130_fd_sc_hd__dfrtp_1", "Q"};
  spec.receivers.assign(kReceivers.begin(), kReceivers.begin() + sinks);
  spec.total_capacitance = femtofarads * kFemtofarads;
  spec.stress = stress;
  return spec;
}

double pins_of(const TreeSpec& spec) {
  double pins = 0;
  for (const Receiver& receiver : spec.receivers) pins += 0.5 * (receiver.rise_capacitance + receiver.fall_capacitance);
  return pins;
}

double wire_of(const RcNet& net) {
  double wire = 0;
  for (const auto& entry : net.capacitance) wire += entry.second;
  return wire;
}

// Walks the net from the driver and returns the resistance from it to every node. A connected net
// with one resistor fewer than nodes is a tree.
std::map<std::string, double> walk(const RcNet& net) {
  std::map<std::string, std::vector<std::pair<std::string, double>>> links;
  for (const Resistor& resistor : net.resistors) {
    REQUIRE(resistor.ohms > 0);
    REQUIRE(net.capacitance.count(resistor.a) == 1);
    REQUIRE(net.capacitance.count(resistor.b) == 1);
    links[resistor.a].push_back({resistor.b, resistor.ohms});
    links[resistor.b].push_back({resistor.a, resistor.ohms});
  }
  for (const auto& entry : net.capacitance) REQUIRE(entry.second > 0);
  REQUIRE(net.resistors.size() + 1 == net.capacitance.size());

  std::map<std::string, double> reach = {{net.driver.node, 0.0}};
  std::vector<std::string> open = {net.driver.node};
  while (!open.empty()) {
    std::string node = open.back();
    open.pop_back();
    for (const auto& link : links[node]) {
      if (reach.count(link.first) > 0) continue;
      reach[link.first] = reach[node] + link.second;
      open.push_back(link.first);
    }
  }
  REQUIRE(reach.size() == net.capacitance.size());
  return reach;
}

double worst_sink_ohms(const RcNet& net) {
  std::map<std::string, double> reach = walk(net);
  double worst = 0;
  for (const Connection& sink : net.sinks) worst = std::max(worst, reach.at(sink.node));
  return worst;
}

bool same_net(const RcNet& one, const RcNet& other) {
  auto same_connection = [](const Connection& a, const Connection& b) {
    return a.node == b.node && a.instance == b.instance && a.cell == b.cell && a.pin == b.pin;
  };
  if (one.name != other.name || !same_connection(one.driver, other.driver)) return false;
  if (one.sinks.size() != other.sinks.size() || one.resistors.size() != other.resistors.size()) return false;
  for (std::size_t k = 0; k < one.sinks.size(); ++k)
    if (!same_connection(one.sinks[k], other.sinks[k])) return false;
  for (std::size_t k = 0; k < one.resistors.size(); ++k) {
    const Resistor& a = one.resistors[k];
    const Resistor& b = other.resistors[k];
    if (a.a != b.a || a.b != b.b || a.ohms != b.ohms) return false;
  }
  return one.capacitance == other.capacitance;
}

}  // namespace

TEST_CASE("generate: setRC.tcl of the platform in ohms and farads", "[net]") {
  Technology technology = read_set_rc(platform_set_rc());

  // li1 7.176e-02 kOhm/um = 71.76 ohm/um, which is the tech LEF's 12.2 ohm/sq over 0.17 um;
  // 1.499e-04 pF/um = 1.499e-16 F/um
  CHECK_THAT(technology.layer("li1").ohms_per_um, WithinRel(71.76, 1e-12));
  CHECK_THAT(technology.layer("li1").farads_per_um, WithinRel(1.499e-16, 1e-12));

  // met1 8.929e-04 kOhm/um = 0.8929 ohm/um, the LEF's 0.125 ohm/sq over 0.14 um;
  // 1.72375E-04 pF/um = 1.72375e-16 F/um
  CHECK_THAT(technology.layer("met1").ohms_per_um, WithinRel(0.8929, 1e-12));
  CHECK_THAT(technology.layer("met1").farads_per_um, WithinRel(1.72375e-16, 1e-12));

  // mcon 9.249146E-3 kOhm = 9.249146 ohm a cut; via3 0.376635E-3 kOhm = 0.376635 ohm
  CHECK_THAT(technology.via("mcon").ohms, WithinRel(9.249146, 1e-12));
  CHECK_THAT(technology.via("via3").ohms, WithinRel(0.376635, 1e-12));

  CHECK(technology.layers.size() == 6);
  CHECK(technology.vias.size() == 5);
}

TEST_CASE("generate: garbled setRC.tcl fails naming the line or layer", "[net]") {
  CHECK_THROWS_WITH(read_set_rc(generate_case("missing_capacitance.tcl")),
                    ContainsSubstring("missing_capacitance.tcl:4") && ContainsSubstring("-capacitance"));
  CHECK_THROWS_WITH(read_set_rc(generate_case("non_numeric.tcl")),
                    ContainsSubstring("non_numeric.tcl:6") && ContainsSubstring("2.14962E-04pF"));
  CHECK_THROWS_WITH(read_set_rc(generate_case("zero_resistance.tcl")), ContainsSubstring("zero_resistance.tcl:13"));
  CHECK_THROWS_WITH(read_set_rc(generate_case("missing_layer.tcl")), ContainsSubstring("layer met2"));
  CHECK_THROWS_AS(read_set_rc(generate_case("absent.tcl")), InputError);
}

TEST_CASE("generate: a layer or via not in the technology fails naming it", "[net]") {
  Technology technology = read_set_rc(platform_set_rc());
  CHECK_THROWS_WITH(technology.layer("met6"), ContainsSubstring("met6"));
  CHECK_THROWS_WITH(technology.via("via5"), ContainsSubstring("via5"));

  technology.layers.erase(technology.layers.begin() + 3);
  CHECK_THROWS_WITH(grow_tree(technology, tree_spec(50, 3), 1), ContainsSubstring("met3"));
}

TEST_CASE("generate: the same seed grows the same net, another seed another", "[net]") {
  Technology technology = read_set_rc(platform_set_rc());
  for (bool stress : {false, true}) {
    TreeSpec spec = tree_spec(50, 4, stress);
    RcNet first = grow_tree(technology, spec, 7);
    RcNet again = grow_tree(technology, spec, 7);
    RcNet other = grow_tree(technology, spec, 8);

    CHECK(same_net(first, again));
    CHECK_FALSE(same_net(first, other));
  }
}

TEST_CASE("generate: wire and pins hold the target within 0.1 %", "[net]") {
  Technology technology = read_set_rc(platform_set_rc());
  for (double femtofarads : {5.0, 500.0})
    for (bool stress : {false, true})
      for (std::uint64_t seed = 1; seed <= 20; ++seed) {
        TreeSpec spec = tree_spec(femtofarads, 1 + seed % 2, stress);
        RcNet net = grow_tree(technology, spec, seed);
        CHECK_THAT(wire_of(net) + pins_of(spec), WithinRel(spec.total_capacitance, 1e-3));
      }
}

TEST_CASE("generate: every node hangs off the driver in one tree, sinks named u1 on", "[net]") {
  Technology technology = read_set_rc(platform_set_rc());
  for (std::size_t sinks = 1; sinks <= 6; ++sinks)
    for (bool stress : {false, true}) {
      TreeSpec spec = tree_spec(80, sinks, stress);
      RcNet net = grow_tree(technology, spec, 100 + sinks);
      std::map<std::string, double> reach = walk(net);

      REQUIRE(net.sinks.size() == sinks);
      for (std::size_t k = 0; k < sinks; ++k) {
        std::string instance = "u" + std::to_string(k + 1);
        CHECK(net.sinks[k].instance == instance);
        CHECK(net.sinks[k].node == instance + ":" + kReceivers[k].pin);
        CHECK(net.sinks[k].cell == kReceivers[k].cell);
        CHECK(reach.count(net.sinks[k].node) == 1);
      }
      CHECK(net.name == "n42");
      CHECK(net.driver.node == "u0:Q");
      CHECK(net.capacitance.count("n42:1") == 1);
    }
}

TEST_CASE("generate: no section is longer than 10 um", "[net]") {
  // li1 has the most ohms per um, and the tallest via stack, li1 to met4, is about 17.5 ohm
  Technology technology = read_set_rc(platform_set_rc());
  for (std::uint64_t seed = 1; seed <= 10; ++seed) {
    RcNet net = grow_tree(technology, tree_spec(500, 6, true), seed);
    for (const Resistor& resistor : net.resistors) CHECK(resistor.ohms <= 10 * 71.76 * (1 + 1e-12));
  }
}

TEST_CASE("generate: stress puts a sink behind kOhms, a normal tree has no long li1", "[net]") {
  // any li1 run of 30 um or more would put some node at least kLongLi1Ohms from the driver
  Technology technology = read_set_rc(platform_set_rc());
  for (std::uint64_t seed = 1; seed <= 20; ++seed) {
    TreeSpec spec = tree_spec(50, 1 + seed % 6);
    RcNet normal = grow_tree(technology, spec, seed);
    double farthest = 0;
    for (const auto& entry : walk(normal)) farthest = std::max(farthest, entry.second);
    CHECK(farthest < kLongLi1Ohms);

    spec.stress = true;
    CHECK(worst_sink_ohms(grow_tree(technology, spec, seed)) > 2000);
  }
}

TEST_CASE("generate: receiver pins at or above the target fail", "[net]") {
  Technology technology = read_set_rc(platform_set_rc());
  TreeSpec spec = tree_spec(1, 3);
  double pins = pins_of(spec);

  spec.total_capacitance = pins * (1 + 1e-9);
  RcNet net = grow_tree(technology, spec, 3);
  CHECK_THAT(wire_of(net) + pins, WithinRel(spec.total_capacitance, 1e-3));
  walk(net);

  spec.total_capacitance = pins;
  CHECK_THROWS_WITH(grow_tree(technology, spec, 3), ContainsSubstring("n42"));
  spec.total_capacitance = pins * (1 - 1e-9);
  CHECK_THROWS_AS(grow_tree(technology, spec, 3), std::invalid_argument);
}

TEST_CASE("generate: one to eight receivers", "[net]") {
  Technology technology = read_set_rc(platform_set_rc());
  TreeSpec spec = tree_spec(50, 6);
  CHECK(grow_tree(technology, spec, 5).sinks.size() == 6);
  spec.receivers.push_back(kReceivers[0]);
  spec.receivers.push_back(kReceivers[1]);
  CHECK(grow_tree(technology, spec, 5).sinks.size() == 8);

  spec.receivers.push_back(kReceivers[0]);
  CHECK_THROWS_AS(grow_tree(technology, spec, 5), std::invalid_argument);
  spec.receivers.clear();
  CHECK_THROWS_AS(grow_tree(technology, spec, 5), std::invalid_argument);
}

TEST_CASE("generate: garbled tree spec fails", "[net]") {
  Technology technology = read_set_rc(platform_set_rc());

  TreeSpec zero_pin = tree_spec(50, 2);
  zero_pin.receivers[1].fall_capacitance = 0;
  CHECK_THROWS_WITH(grow_tree(technology, zero_pin, 1), ContainsSubstring("SCE"));

  TreeSpec no_target = tree_spec(50, 2);
  no_target.total_capacitance = 0;
  CHECK_THROWS_AS(grow_tree(technology, no_target, 1), std::invalid_argument);

  TreeSpec clash = tree_spec(50, 2);
  clash.driver.node = "u1:D";
  CHECK_THROWS_AS(grow_tree(technology, clash, 1), std::invalid_argument);

  TreeSpec internal = tree_spec(50, 2);
  internal.driver.node = "n42:1";
  CHECK_THROWS_AS(grow_tree(technology, internal, 1), std::invalid_argument);
}

namespace {

RunSpec run_spec(const std::string& layer, double length, double section) {
  RunSpec spec;
  spec.name = "r7";
  spec.driver = {"u0:Q", "u0", "sky130_fd_sc_hd__sdfxtp_4", "Q"};
  spec.receivers.assign(kReceivers.begin(), kReceivers.begin() + 3);
  spec.layer = layer;
  spec.length = length;
  spec.driver_stub = 0.8;
  spec.taps = {0.35, 1.0, 0.7};
  spec.stubs = {1.2, 0.5, 0.9};
  spec.section = section;
  return spec;
}

}  // namespace

TEST_CASE("generate: a run's wire and resistance to each pin, worked out in the test", "[net]") {
  Technology technology = read_set_rc(platform_set_rc());
  for (const char* layer : {"met1", "met2"}) {
    RunSpec spec = run_spec(layer, 1000, 50);
    RcNet net = grow_run(technology, spec);
    const LayerRc& metal = technology.layer(layer);
    const LayerRc& li1 = technology.layer("li1");
    double stack = technology.via("mcon").ohms + (std::string(layer) == "met2" ? technology.via("via").ohms : 0);

    // li1 stubs of 0.8 + 1.2 + 0.5 + 0.9 um and 1000 um of metal
    CHECK_THAT(wire_of(net), WithinRel(3.4 * li1.farads_per_um + 1000 * metal.farads_per_um, 1e-12));
    CHECK_THAT(run_wire(technology, spec), WithinRel(wire_of(net), 1e-12));

    // to u2 at the far end: the driver stub, a via stack up, the whole run, a stack down and its stub
    std::map<std::string, double> reach = walk(net);
    CHECK_THAT(reach.at("u2:" + kReceivers[1].pin),
               WithinRel((0.8 + 0.5) * li1.ohms_per_um + 2 * stack + 1000 * metal.ohms_per_um, 1e-12));
    CHECK_THAT(reach.at("u1:" + kReceivers[0].pin),
               WithinRel((0.8 + 1.2) * li1.ohms_per_um + 2 * stack + 350 * metal.ohms_per_um, 1e-12));
    // one li1 section a stub, a via stack at each end of a stub, and 350, 350 and 300 um of run in 50 um sections
    CHECK(net.resistors.size() == 4 + 4 + 7 + 7 + 6);
  }
}

TEST_CASE("generate: a long run's pi model and sink delays hardly move from 10 um sections to 50 um", "[net]") {
  // 3.1 mm of met2 behind 1 kOhm, the scale of the longest runs behind the strong cells. The pi
  // parts move by at most 0.06 % and the sinks' 20, 50 and 80 % crossings by under 0.01 %, far
  // inside the 5 % bounds of verify.
  Technology technology = read_set_rc(platform_set_rc());
  std::map<std::string, double> pins;
  RcNet fine = grow_run(technology, run_spec("met2", 3100, 10));
  RcNet coarse = grow_run(technology, run_spec("met2", 3100, 50));
  for (const Connection& sink : fine.sinks) pins[sink.node] = 2e-15;
  REQUIRE(coarse.resistors.size() < fine.resistors.size() / 4);

  PiModel a = pi_model(fine, pins), b = pi_model(coarse, pins);
  CHECK_THAT(b.c1, WithinRel(a.c1, 1e-3));
  CHECK_THAT(b.r, WithinRel(a.r, 1e-3));
  CHECK_THAT(b.c2, WithinRel(a.c2, 1e-3));

  TreeResponse slow(fine, pins, 1000), fast(coarse, pins, 1000);
  Ramp ramp{0, 100e-12, 1.0};
  for (const Connection& sink : fine.sinks)
    for (double fraction : {0.2, 0.5, 0.8})
      CHECK_THAT(fast.crossing(sink.node, ramp, fraction), WithinRel(slow.crossing(sink.node, ramp, fraction), 1e-4));
}

TEST_CASE("generate: a garbled run fails", "[net]") {
  Technology technology = read_set_rc(platform_set_rc());
  auto fails = [&](RunSpec spec, const std::string& text) {
    CHECK_THROWS_WITH(grow_run(technology, spec), ContainsSubstring(text));
  };
  RunSpec spec = run_spec("met1", 100, 50);
  CHECK_NOTHROW(grow_run(technology, spec));
  RunSpec other = spec;
  other.layer = "met3";
  fails(other, "met1 or met2");
  other = spec;
  other.taps[1] = 1.0000001;
  fails(other, "outside (0, 1]");
  other.taps[1] = 0;
  fails(other, "outside (0, 1]");
  other = spec;
  other.stubs.pop_back();
  fails(other, "one tap and one stub");
  other = spec;
  other.length = 0;
  fails(other, "positive length");
  other = spec;
  other.section = -1;
  fails(other, "positive length");
  other = spec;
  other.receivers.clear();
  other.taps.clear();
  other.stubs.clear();
  fails(other, "receivers");
}
