#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <limits>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>

#include "apart.h"
#include "net/response.h"
#include "spice/digest.h"

namespace fs = std::filesystem;
using namespace gipicap;
using namespace gipicap::net;
using Catch::Approx;

namespace {

const double kNaN = std::numeric_limits<double>::quiet_NaN();

Connection connection(const std::string& instance, const std::string& pin) {
  return {instance + ":" + pin, instance, "sky130_fd_sc_hd__dfrtp_1", pin};
}

// three 20 fF nodes joined by two 500 Ohm segments, the sink on the middle one
RcNet middle_sink() {
  RcNet net;
  net.name = "middle";
  net.driver = connection("u0", "Q");
  net.sinks = {connection("u1", "D")};
  net.capacitance = {{"u0:Q", 20e-15}, {"u1:D", 20e-15}, {"middle:3", 20e-15}};
  net.resistors = {{"u0:Q", "u1:D", 500}, {"u1:D", "middle:3", 500}};
  return net;
}

const std::map<std::string, double> kMiddlePins = {{"u1:D", 0}};

// 15 fF of wire and a 5 fF pin, both on the driver node
RcNet single_node() {
  RcNet net;
  net.name = "single";
  net.driver = connection("u0", "Q");
  net.sinks = {{"u0:Q", "u1", "sky130_fd_sc_hd__dfrtp_1", "D"}};
  net.capacitance = {{"u0:Q", 15e-15}};
  return net;
}

const std::map<std::string, double> kSinglePins = {{"u0:Q", 5e-15}};

// The tree of tests/cases/response/branch_ramps.sp: a trunk d-n1-n2-n3 with sinks
// s1 off n2, s2 off n3 and s3 off n1.
RcNet branching() {
  RcNet net;
  net.name = "branch";
  net.driver = connection("u0", "Q");
  net.sinks = {connection("u1", "D"), connection("u2", "D"), connection("u3", "D")};
  net.capacitance = {{"u0:Q", 1.2e-15},   {"branch:1", 2.5e-15}, {"branch:2", 1.8e-15}, {"u1:D", 0.9e-15},
                     {"branch:3", 3.1e-15}, {"u2:D", 0.6e-15},     {"u3:D", 1.1e-15}};
  net.resistors = {{"u0:Q", "branch:1", 120},     {"branch:1", "branch:2", 250}, {"branch:2", "u1:D", 80},
                   {"branch:2", "branch:3", 400}, {"branch:3", "u2:D", 150},     {"branch:1", "u3:D", 60}};
  return net;
}

const std::map<std::string, double> kBranchPins = {{"u1:D", 1.7e-15}, {"u2:D", 2.3e-15}, {"u3:D", 1.5e-15}};

// net node to deck node
const std::map<std::string, std::string> kBranchDeckNodes = {
    {"u0:Q", "d"},     {"branch:1", "n1"}, {"branch:2", "n2"}, {"u1:D", "s1"},
    {"branch:3", "n3"}, {"u2:D", "s2"},     {"u3:D", "s3"}};

// the middle-sink tree driven at its first node, here named middle:1
RcNet unpinned() {
  RcNet net;
  net.name = "unpinned";
  net.driver = {"middle:1", "", "", ""};
  net.sinks = {connection("u1", "D")};
  net.capacitance = {{"middle:1", 20e-15}, {"u1:D", 20e-15}, {"middle:3", 20e-15}};
  net.resistors = {{"middle:1", "u1:D", 500}, {"u1:D", "middle:3", 500}};
  return net;
}

// the same behind a driver pin u0:Q of 0 F, joined to middle:1 through ohms
RcNet pinned(double ohms) {
  RcNet net = unpinned();
  net.name = "pinned";
  net.driver = connection("u0", "Q");
  net.capacitance["u0:Q"] = 0;
  net.resistors.push_back({"u0:Q", "middle:1", ohms});
  return net;
}

// the source itself, 0 to vdd over the ramp
double source_voltage(const Ramp& ramp, double t) {
  double tau = t - ramp.t0;
  if (tau <= 0) return 0;
  if (tau >= ramp.dt) return ramp.vdd;
  return ramp.vdd * tau / ramp.dt;
}

// Every "gipicap NAME=VALUE" line, each expected name once as a finite number; anything
// else printed under gipicap, or an error line, throws.
std::map<std::string, double> printed_strictly(const std::string& text, const std::set<std::string>& names) {
  std::map<std::string, double> values;
  std::istringstream in(text);
  std::string raw;
  while (std::getline(in, raw)) {
    std::string line = spice::trim(raw);
    if (spice::starts_with(line, "Error") || spice::starts_with(line, "error:") ||
        line.find("simulation(s) aborted") != std::string::npos)
      throw std::runtime_error("ngspice: " + line);
    if (!spice::starts_with(line, "gipicap ")) continue;
    std::string pair = spice::trim(line.substr(8));
    std::size_t equals = pair.find('=');
    if (equals == std::string::npos || pair.find_first_of(" \t") != std::string::npos)
      throw std::runtime_error("line does not parse: " + line);
    std::string name = pair.substr(0, equals);
    std::string number = pair.substr(equals + 1);
    if (!names.count(name)) throw std::runtime_error("unknown value " + name);
    if (values.count(name)) throw std::runtime_error(name + " printed twice");
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(number.c_str(), &end);
    if (number.empty() || end != number.c_str() + number.size() || errno == ERANGE || !std::isfinite(value))
      throw std::runtime_error("garbled value for " + name + ": '" + number + "'");
    values[name] = value;
  }
  for (const std::string& name : names)
    if (!values.count(name)) throw std::runtime_error("no " + name + " printed");
  return values;
}

std::map<std::string, double> run_deck(const std::string& deck, const std::string& name,
                                       const std::set<std::string>& names) {
  fs::path folder = apart::run(deck, spice::Values{}, name);
  std::map<std::string, double> values = printed_strictly(spice::read_text(folder / "deck.log"), names);
  fs::remove_all(folder);
  return values;
}

}  // namespace

// SINGLE RC

TEST_CASE("response: one node behind R_d is 1 - exp(-t/RC) after a step", "[net]") {
  // R_d = 1 kOhm into 15 fF of wire and a 5 fF pin, RC = 20 ps
  const double rc = 20e-12;
  TreeResponse response(single_node(), kSinglePins, 1e3);
  REQUIRE(response.nodes() == std::vector<std::string>{"u0:Q"});
  CHECK(response.rates().front() == Approx(1 / rc).epsilon(1e-12));

  const Ramp step{0, 0, 1.8};
  CHECK(response.voltage("u0:Q", step, -1e-12) == 0);
  CHECK(response.voltage("u0:Q", step, 0) == 0);
  for (double t : {1e-12, 5e-12, 13.8e-12, 20e-12, 47e-12, 100e-12, 400e-12}) {
    INFO("t = " << t);
    CHECK(response.voltage("u0:Q", step, t) == Approx(1.8 * (1 - std::exp(-t / rc))).epsilon(1e-12));
  }

  // RC ln 2, RC ln(10/9), RC ln 10
  CHECK(std::fabs(response.crossing("u0:Q", step, 0.5) - rc * std::log(2.0)) < 1e-15);
  CHECK(std::fabs(response.crossing("u0:Q", step, 0.1) - rc * std::log(10.0 / 9)) < 1e-15);
  CHECK(std::fabs(response.crossing("u0:Q", step, 0.9) - rc * std::log(10.0)) < 1e-15);

  // a later step only moves the crossing
  const Ramp later{30e-12, 0, 1.8};
  CHECK(std::fabs(response.crossing("u0:Q", later, 0.5) - (30e-12 + rc * std::log(2.0))) < 1e-15);
}

TEST_CASE("response: one node behind R_d follows the ramp response worked out in the test", "[net]") {
  // Over the ramp, v = (vdd/dt)(tau - RC(1 - exp(-tau/RC))) with tau = t - t0; after it,
  // v = vdd(1 - (RC/dt)(exp(-(tau - dt)/RC) - exp(-tau/RC))).
  const double rc = 20e-12, t0 = 5e-12, dt = 30e-12, vdd = 1.8;
  auto by_hand = [&](double t) {
    double tau = t - t0;
    if (tau <= 0) return 0.0;
    if (tau < dt) return vdd / dt * (tau - rc * (1 - std::exp(-tau / rc)));
    return vdd * (1 - rc / dt * (std::exp(-(tau - dt) / rc) - std::exp(-tau / rc)));
  };

  TreeResponse response(single_node(), kSinglePins, 1e3);
  const Ramp ramp{t0, dt, vdd};
  CHECK(response.voltage("u0:Q", ramp, 0) == 0);
  CHECK(response.voltage("u0:Q", ramp, t0) == 0);
  for (double t : {6e-12, 12e-12, 20e-12, 34.9e-12, 35e-12, 35.1e-12, 50e-12, 120e-12, 300e-12}) {
    INFO("t = " << t);
    CHECK(response.voltage("u0:Q", ramp, t) == Approx(by_hand(t)).epsilon(1e-10).margin(1e-15));
  }

  // the 50 % crossing lies after the ramp: bisect the hand formula to compare
  double lo = t0 + dt, hi = 200e-12;
  REQUIRE(by_hand(lo) < 0.9);
  REQUIRE(by_hand(hi) > 0.9);
  for (int k = 0; k < 200; ++k) (by_hand((lo + hi) / 2) < 0.9 ? lo : hi) = (lo + hi) / 2;
  CHECK(std::fabs(response.crossing("u0:Q", ramp, 0.5) - lo) < 2e-15);
}

// MIDDLE-SINK TREE

TEST_CASE("response: the middle-sink tree's sink crosses 50 % at 55.6 ps after a step", "[net]") {
  // In units of 500 Ohm, 20 fF and 10 ps, G = [1.5 -1 0; -1 2 -1; 0 -1 1] and C = 1, so the
  // rates are the roots of x^3 - 4.5 x^2 + 4.5 x - 0.5.
  TreeResponse response(middle_sink(), kMiddlePins, 1e3);
  REQUIRE(response.nodes() == std::vector<std::string>{"u0:Q", "u1:D", "middle:3"});
  REQUIRE(response.rates().size() == 3);
  for (double rate : response.rates()) {
    double x = rate * 10e-12;
    INFO("rate " << rate);
    CHECK(std::fabs(x * x * x - 4.5 * x * x + 4.5 * x - 0.5) < 1e-12);
  }
  CHECK(response.rates()[0] < response.rates()[1]);
  CHECK(response.rates()[1] < response.rates()[2]);

  const Ramp step{0, 0, 1.8};
  double sink = response.crossing("u1:D", step, 0.5);
  CHECK(std::fabs(sink - 55.6e-12) < 0.1e-12);
  CHECK(response.voltage("u1:D", step, sink - 2e-15) < 0.9);
  CHECK(response.voltage("u1:D", step, sink + 2e-15) > 0.9);

  // settled, every node at vdd
  for (const std::string& node : response.nodes()) CHECK(response.voltage(node, step, 2e-9) == Approx(1.8));

  // nearer the driver is earlier
  CHECK(response.crossing("u0:Q", step, 0.5) < sink);
  CHECK(sink < response.crossing("middle:3", step, 0.5));
}

TEST_CASE("response: ngspice puts the middle-sink tree's crossings within 0.5 ps of the eigen ones",
          "[net][ngspice]") {
  TreeResponse response(middle_sink(), kMiddlePins, 1e3);
  std::map<std::string, double> delay =
      run_deck("response/middle_sink_step.sp", "response-middle", {"delay_n1", "delay_n2", "delay_n3"});
  const Ramp step{0, 0, 1.8};
  const std::map<std::string, std::string> deck_names = {
      {"u0:Q", "delay_n1"}, {"u1:D", "delay_n2"}, {"middle:3", "delay_n3"}};
  for (const auto& [node, name] : deck_names) {
    double eigen = response.crossing(node, step, 0.5);
    INFO(node << ": eigen " << eigen * 1e12 << " ps, ngspice " << delay.at(name) * 1e12 << " ps");
    CHECK(std::fabs(eigen - delay.at(name)) < 0.5e-12);
  }
}

// BRANCHING TREE

TEST_CASE("response: on a branching tree every node settles at vdd and no crossing comes before its parent's",
          "[net]") {
  TreeResponse response(branching(), kBranchPins, 1.5e3);
  REQUIRE(response.nodes().size() == 7);
  CHECK(response.nodes().front() == "u0:Q");
  for (const Ramp& ramp : {Ramp{20e-12, 10e-12, 1.8}, Ramp{20e-12, 500e-12, 1.8}}) {
    for (const std::string& node : response.nodes()) {
      INFO(node << " under a " << ramp.dt * 1e12 << " ps ramp");
      CHECK(response.voltage(node, ramp, 20e-12) == 0);
      CHECK(response.voltage(node, ramp, 3e-9) == Approx(1.8));
      CHECK(response.crossing(node, ramp, 0.5) > ramp.t0 + ramp.dt / 2);
    }
    // the sink off the far branch point trails it
    CHECK(response.crossing("branch:3", ramp, 0.5) < response.crossing("u2:D", ramp, 0.5));
    CHECK(response.crossing("u0:Q", ramp, 0.5) < response.crossing("branch:1", ramp, 0.5));
  }
}

namespace {

// 50 % crossings of a 10 ps and a 500 ps ramp from 20 ps against those the deck printed as
// fast_NODE and slow_NODE, within 0.5 % of the delay or 0.2 ps
void same_as_ngspice(const TreeResponse& response, const std::map<std::string, double>& crossings,
                     const std::map<std::string, std::string>& deck_nodes) {
  const std::map<std::string, Ramp> ramps = {{"fast", {20e-12, 10e-12, 1.8}}, {"slow", {20e-12, 500e-12, 1.8}}};
  for (const auto& [prefix, ramp] : ramps) {
    for (const auto& [node, deck_node] : deck_nodes) {
      double eigen = response.crossing(node, ramp, 0.5);
      double ngspice = crossings.at(prefix + "_" + deck_node);
      double delay = ngspice - (ramp.t0 + ramp.dt / 2);
      INFO(prefix << " " << node << ": eigen " << eigen * 1e12 << " ps, ngspice " << ngspice * 1e12 << " ps");
      CHECK(delay > 0);
      CHECK(std::fabs(eigen - ngspice) <= std::max(0.005 * delay, 0.2e-12));
    }
  }
}

}  // namespace

TEST_CASE("response: a 10 ps and a 500 ps ramp on a branching tree cross 50 % where ngspice does",
          "[net][ngspice]") {
  std::set<std::string> names;
  for (const auto& [node, deck_node] : kBranchDeckNodes) {
    names.insert("fast_" + deck_node);
    names.insert("slow_" + deck_node);
  }
  std::map<std::string, double> crossings = run_deck("response/branch_ramps.sp", "response-branch", names);

  same_as_ngspice(TreeResponse(branching(), kBranchPins, 1.5e3), crossings, kBranchDeckNodes);
}

// NODES WITHOUT CAPACITANCE

TEST_CASE("response: a driver pin of 0 F behind one resistor puts that resistor in series with R_d", "[net]") {
  // No current leaves the pin to ground, so the rest of the tree sees R_d + R1 as one driver
  // resistance, and the pin divides between the source and middle:1:
  // v_pin = (R1 v_source + R_d v_1) / (R_d + R1).
  const double r_driver = 1e3, r1 = 120;
  TreeResponse response(pinned(r1), kMiddlePins, r_driver);
  TreeResponse reference(unpinned(), kMiddlePins, r_driver + r1);
  REQUIRE(response.nodes() == std::vector<std::string>{"u0:Q", "middle:1", "u1:D", "middle:3"});
  REQUIRE(response.rates().size() == 3);
  for (std::size_t j = 0; j < 3; ++j) CHECK(response.rates()[j] == Approx(reference.rates()[j]).epsilon(1e-12));

  for (const Ramp& ramp : {Ramp{0, 0, 1.8}, Ramp{5e-12, 30e-12, 1.8}}) {
    for (double t : {20e-12, 35e-12, 60e-12, 150e-12, 400e-12}) {
      INFO(ramp.dt * 1e12 << " ps ramp, t = " << t);
      for (const std::string& node : reference.nodes()) {
        INFO(node);
        CHECK(response.voltage(node, ramp, t) == Approx(reference.voltage(node, ramp, t)).epsilon(1e-12));
      }
      double pin = (r1 * source_voltage(ramp, t) + r_driver * reference.voltage("middle:1", ramp, t)) / (r_driver + r1);
      CHECK(response.voltage("u0:Q", ramp, t) == Approx(pin).epsilon(1e-12));
    }
  }

  // after a step the pin jumps to R1 / (R_d + R1) of vdd, so its 10 % crossing comes at once
  const Ramp step{10e-12, 0, 1.8};
  CHECK(response.voltage("u0:Q", step, 10e-12) == 0);
  CHECK(response.voltage("u0:Q", step, 10.001e-12) > r1 / (r_driver + r1) * 1.8);
  CHECK(std::fabs(response.crossing("u0:Q", step, 0.1) - 10e-12) < 2e-15);
  CHECK(response.crossing("u0:Q", step, 0.5) < response.crossing("middle:1", step, 0.5));
}

TEST_CASE("response: an inner node of 0 F between 200 and 300 Ohm acts as one resistor of 500 Ohm", "[net]") {
  RcNet split = middle_sink();
  split.resistors[0] = {"u0:Q", "series:1", 200};
  split.resistors.push_back({"series:1", "u1:D", 300});
  split.capacitance["series:1"] = 0;
  TreeResponse response(split, kMiddlePins, 1e3);
  TreeResponse reference(middle_sink(), kMiddlePins, 1e3);
  REQUIRE(response.rates().size() == 3);
  for (std::size_t j = 0; j < 3; ++j) CHECK(response.rates()[j] == Approx(reference.rates()[j]).epsilon(1e-12));

  // the inner node divides between its two neighbours: (300 v_u0 + 200 v_u1) / 500
  for (const Ramp& ramp : {Ramp{0, 0, 1.8}, Ramp{5e-12, 30e-12, 1.8}}) {
    for (double t : {20e-12, 35e-12, 60e-12, 150e-12, 400e-12}) {
      INFO(ramp.dt * 1e12 << " ps ramp, t = " << t);
      for (const std::string& node : reference.nodes()) {
        INFO(node);
        CHECK(response.voltage(node, ramp, t) == Approx(reference.voltage(node, ramp, t)).epsilon(1e-12));
      }
      double inner = (300 * reference.voltage("u0:Q", ramp, t) + 200 * reference.voltage("u1:D", ramp, t)) / 500;
      CHECK(response.voltage("series:1", ramp, t) == Approx(inner).epsilon(1e-12));
    }
  }
  CHECK(response.crossing("u0:Q", {0, 0, 1.8}, 0.5) < response.crossing("series:1", {0, 0, 1.8}, 0.5));
  CHECK(response.crossing("series:1", {0, 0, 1.8}, 0.5) < response.crossing("u1:D", {0, 0, 1.8}, 0.5));
}

TEST_CASE("response: a branching node of 0 F crosses 50 % where ngspice puts it, and so do the sinks",
          "[net][ngspice]") {
  const std::set<std::string> names = {"fast_n1", "fast_s2", "fast_s3", "slow_n1", "slow_s2", "slow_s3"};
  std::map<std::string, double> crossings = run_deck("response/branch_zero_cap.sp", "response-zero-cap", names);

  RcNet net = branching();
  net.capacitance["branch:1"] = 0;
  same_as_ngspice(TreeResponse(net, kBranchPins, 1.5e3), crossings,
                  {{"branch:1", "n1"}, {"u2:D", "s2"}, {"u3:D", "s3"}});
}

TEST_CASE("response: a driver pin of 0 F behind 9.25 Ohm leaves the rates of the tree without it", "[net]") {
  // A 1 aF stand-in at the pin would add a mode near (1/R_d + 1/R1) / 1 aF, 1.08e17/s to first
  // order, against a slowest rate of 2.29e9/s here: a spread of about 5e7. Taking the pin out
  // leaves the three rates of the tree behind R_d + R1, whose spread is 132.
  const double r_driver = 7e3, r1 = 9.25;
  TreeResponse response(pinned(r1), kMiddlePins, r_driver);
  TreeResponse reference(unpinned(), kMiddlePins, r_driver + r1);
  REQUIRE(response.rates().size() == 3);
  for (std::size_t j = 0; j < 3; ++j) CHECK(response.rates()[j] == Approx(reference.rates()[j]).epsilon(1e-12));

  double spread = response.rates().back() / response.rates().front();
  double stand_in = (1 / r_driver + 1 / r1) / 1e-18 / response.rates().front();
  INFO("spread " << spread << ", with a stand-in " << stand_in);
  CHECK(spread < 140);
  CHECK(stand_in > 4e7);
  CHECK(stand_in < 6e7);
}

TEST_CASE("response: a tree of only 0 F nodes throws, one with a single charged node follows its RC", "[net]") {
  RcNet net = middle_sink();
  for (auto& [node, farads] : net.capacitance) farads = 0;
  CHECK_THROWS_AS(TreeResponse(net, kMiddlePins, 1e3), std::invalid_argument);
  RcNet lone = single_node();
  lone.capacitance["u0:Q"] = 0;
  CHECK_THROWS_AS(TreeResponse(lone, {{"u0:Q", 0}}, 1e3), std::invalid_argument);
  CHECK_NOTHROW(TreeResponse(lone, {{"u0:Q", 5e-15}}, 1e3));
  RcNet named_only = middle_sink();
  named_only.capacitance.clear();
  CHECK_THROWS_AS(TreeResponse(named_only, kMiddlePins, 1e3), std::invalid_argument);

  // With 20 fF on middle:3 alone, one current flows through R_d and both segments:
  // RC = 2 kOhm * 20 fF, and each node lies on the straight line from the source to middle:3.
  net.capacitance["middle:3"] = 20e-15;
  const double rc = 2e3 * 20e-15;
  TreeResponse response(net, kMiddlePins, 1e3);
  REQUIRE(response.rates().size() == 1);
  CHECK(response.rates().front() == Approx(1 / rc).epsilon(1e-12));
  const Ramp step{0, 0, 1.8};
  for (double t : {5e-12, 20e-12, 40e-12, 100e-12}) {
    INFO("t = " << t);
    double far = 1.8 * (1 - std::exp(-t / rc));
    CHECK(response.voltage("middle:3", step, t) == Approx(far).epsilon(1e-12));
    CHECK(response.voltage("u1:D", step, t) == Approx(far + (1.8 - far) * 500 / 2e3).epsilon(1e-12));
    CHECK(response.voltage("u0:Q", step, t) == Approx(far + (1.8 - far) * 1e3 / 2e3).epsilon(1e-12));
  }
}

TEST_CASE("response: 0 F at a node named only by a resistor, at the driver or at a sink without pin", "[net]") {
  const Ramp step{0, 0, 1.8};

  // A dangling node carries no current, so it follows middle:3.
  RcNet net = middle_sink();
  net.resistors.push_back({"middle:3", "middle:4", 100});
  TreeResponse dangling(net, kMiddlePins, 1e3);
  TreeResponse reference(middle_sink(), kMiddlePins, 1e3);
  for (double t : {20e-12, 60e-12, 200e-12}) {
    CHECK(dangling.voltage("middle:4", step, t) == Approx(reference.voltage("middle:3", step, t)).epsilon(1e-12));
    CHECK(dangling.voltage("u1:D", step, t) == Approx(reference.voltage("u1:D", step, t)).epsilon(1e-12));
  }

  // the driver node and a sink with their wire capacitance gone, the sink's pin at 0
  for (const std::string& gone : {"u0:Q", "u1:D"}) {
    INFO(gone);
    net = middle_sink();
    net.capacitance.erase(gone);
    TreeResponse response(net, kMiddlePins, 1e3);
    CHECK(response.nodes().size() == 3);
    CHECK(response.rates().size() == 2);
    for (const std::string& node : response.nodes()) CHECK(response.voltage(node, step, 2e-9) == Approx(1.8));
    CHECK(response.crossing("u0:Q", step, 0.5) < response.crossing("u1:D", step, 0.5));
    CHECK(response.crossing("u1:D", step, 0.5) < response.crossing("middle:3", step, 0.5));
  }
}

TEST_CASE("response: a 0 Ohm resistor from a driver pin of 0 F throws, 1 mOhm does not", "[net]") {
  CHECK_THROWS_AS(TreeResponse(pinned(0), kMiddlePins, 1e3), std::invalid_argument);
  CHECK_NOTHROW(TreeResponse(pinned(1e-3), kMiddlePins, 1e3));
}

// ERRORS

TEST_CASE("response: a pin capacitance on a node that is no sink throws", "[net]") {
  CHECK_THROWS_AS(TreeResponse(middle_sink(), {{"u1:D", 0}, {"middle:3", 1e-15}}, 1e3), std::invalid_argument);
  CHECK_THROWS_AS(TreeResponse(middle_sink(), {{"u1:D", 0}, {"u0:Q", 1e-15}}, 1e3), std::invalid_argument);
  CHECK_THROWS_AS(TreeResponse(middle_sink(), {}, 1e3), std::invalid_argument);
}

TEST_CASE("response: the pins land on their own sinks, in either order of unequal values", "[net]") {
  const Ramp step{0, 0, 1.8};
  TreeResponse first(branching(), {{"u1:D", 1.7e-15}, {"u2:D", 2.3e-15}, {"u3:D", 1.5e-15}}, 1.5e3);
  TreeResponse swapped(branching(), {{"u1:D", 2.3e-15}, {"u2:D", 1.7e-15}, {"u3:D", 1.5e-15}}, 1.5e3);

  // the same tree with the pins written into the wire capacitance
  RcNet lumped = branching();
  lumped.capacitance["u1:D"] += 1.7e-15;
  lumped.capacitance["u2:D"] += 2.3e-15;
  lumped.capacitance["u3:D"] += 1.5e-15;
  TreeResponse reference(lumped, {{"u1:D", 0}, {"u2:D", 0}, {"u3:D", 0}}, 1.5e3);
  for (const std::string& node : reference.nodes())
    CHECK(first.crossing(node, step, 0.5) == Approx(reference.crossing(node, step, 0.5)).epsilon(1e-9));

  // moving 0.6 fF from u2:D to u1:D makes u1:D later and u2:D earlier
  CHECK(swapped.crossing("u1:D", step, 0.5) > first.crossing("u1:D", step, 0.5) + 0.1e-12);
  CHECK(swapped.crossing("u2:D", step, 0.5) < first.crossing("u2:D", step, 0.5) - 0.1e-12);
}

TEST_CASE("response: a driver resistance that is not positive throws, 1 mOhm does not", "[net]") {
  CHECK_THROWS_AS(TreeResponse(middle_sink(), kMiddlePins, 0), std::invalid_argument);
  CHECK_THROWS_AS(TreeResponse(middle_sink(), kMiddlePins, -1e3), std::invalid_argument);
  CHECK_THROWS_AS(TreeResponse(middle_sink(), kMiddlePins, kNaN), std::invalid_argument);
  CHECK_THROWS_AS(TreeResponse(middle_sink(), kMiddlePins, std::numeric_limits<double>::infinity()),
                  std::invalid_argument);
  CHECK_NOTHROW(TreeResponse(middle_sink(), kMiddlePins, 1e-3));
}

TEST_CASE("response: a 0 Ohm resistor throws, 1 mOhm does not", "[net]") {
  RcNet net = middle_sink();
  net.resistors[1].ohms = 0;
  CHECK_THROWS_AS(TreeResponse(net, kMiddlePins, 1e3), std::invalid_argument);
  net.resistors[1].ohms = 1e-3;
  CHECK_NOTHROW(TreeResponse(net, kMiddlePins, 1e3));
}

TEST_CASE("response: a loop or a node the driver does not reach throws", "[net]") {
  RcNet net = middle_sink();
  net.resistors.push_back({"middle:3", "u0:Q", 500});
  CHECK_THROWS_AS(TreeResponse(net, kMiddlePins, 1e3), std::invalid_argument);
  net = middle_sink();
  net.capacitance["middle:island"] = 1e-15;
  CHECK_THROWS_AS(TreeResponse(net, kMiddlePins, 1e3), std::invalid_argument);
}

TEST_CASE("response: an unknown node throws", "[net]") {
  TreeResponse response(middle_sink(), kMiddlePins, 1e3);
  const Ramp step{0, 0, 1.8};
  CHECK_THROWS_AS(response.voltage("u9:D", step, 50e-12), std::invalid_argument);
  CHECK_THROWS_AS(response.crossing("u9:D", step, 0.5), std::invalid_argument);
  CHECK_THROWS_AS(response.crossing("", step, 0.5), std::invalid_argument);
}

TEST_CASE("response: a fraction outside (0, 1) throws, one just inside does not", "[net]") {
  TreeResponse response(middle_sink(), kMiddlePins, 1e3);
  const Ramp step{0, 0, 1.8};
  for (double fraction : {0.0, 1.0, -0.1, 1.1, kNaN}) {
    INFO("fraction " << fraction);
    CHECK_THROWS_AS(response.crossing("u1:D", step, fraction), std::invalid_argument);
  }
  double low = response.crossing("u1:D", step, 1e-6);
  double high = response.crossing("u1:D", step, 0.999999);
  CHECK(low > 0);
  CHECK(low < response.crossing("u1:D", step, 0.5));
  CHECK(high > response.crossing("u1:D", step, 0.5));
}

TEST_CASE("response: a node that settles short of the fraction throws, one that reaches it does not", "[net]") {
  const Ramp step{0, 0, 1};
  const double fraction = std::nextafter(1.0, 0.0);

  // The middle-sink tree's modes sum to a few ulps below 1 at every node.
  TreeResponse short_of(middle_sink(), kMiddlePins, 1e3);
  for (const std::string& node : short_of.nodes()) {
    INFO(node);
    REQUIRE(short_of.voltage(node, step, 1) < fraction);
    CHECK_THROWS_AS(short_of.crossing(node, step, fraction), std::runtime_error);
  }

  // One mode settles at exactly 1. 1 - exp(-t/RC) rounds to the largest double below 1
  // once exp(-t/RC) is under 1.5 2^-53, at 36.3 RC.
  TreeResponse single(single_node(), kSinglePins, 1e3);
  REQUIRE(single.voltage("u0:Q", step, 1) == 1);
  double last = single.crossing("u0:Q", step, fraction);
  CHECK(last > 36 * 20e-12);
  CHECK(last < 37 * 20e-12);
}

TEST_CASE("response: a ramp or a time that is not finite, a negative ramp or a supply of 0 throws", "[net]") {
  TreeResponse response(middle_sink(), kMiddlePins, 1e3);
  CHECK_NOTHROW(response.voltage("u1:D", {0, 0, 1.8}, 50e-12));
  CHECK_THROWS_AS(response.voltage("u1:D", {0, -1e-15, 1.8}, 50e-12), std::invalid_argument);
  CHECK_THROWS_AS(response.voltage("u1:D", {kNaN, 0, 1.8}, 50e-12), std::invalid_argument);
  CHECK_THROWS_AS(response.voltage("u1:D", {0, kNaN, 1.8}, 50e-12), std::invalid_argument);
  CHECK_THROWS_AS(response.voltage("u1:D", {0, 0, 0}, 50e-12), std::invalid_argument);
  CHECK_THROWS_AS(response.voltage("u1:D", {0, 0, -1.8}, 50e-12), std::invalid_argument);
  CHECK_THROWS_AS(response.voltage("u1:D", {0, 0, 1.8}, kNaN), std::invalid_argument);
  CHECK_THROWS_AS(response.crossing("u1:D", {0, 0, 0}, 0.5), std::invalid_argument);
  CHECK_THROWS_AS(response.crossing("u1:D", {0, -1e-15, 1.8}, 0.5), std::invalid_argument);
}

TEST_CASE("response: a stiff tree still settles, one the solver loses throws", "[net]") {
  // two nodes of tiny capacitance behind tiny resistors between the driver and the sink
  auto stiff = [](double farads, double ohms) {
    RcNet net = middle_sink();
    net.capacitance = {{"u0:Q", 20e-15}, {"stiff:1", farads}, {"stiff:2", farads}, {"u1:D", 20e-15}};
    net.resistors = {{"u0:Q", "stiff:1", ohms}, {"stiff:1", "stiff:2", ohms}, {"stiff:2", "u1:D", 500}};
    return net;
  };
  const Ramp step{0, 0, 1.8};

  // Fastest to slowest mode 1e22, and still within a femtosecond of the same tree without
  // the two tiny nodes, which they move by 2e-4 Ohm times 40 fF, 8e-18 s.
  TreeResponse held(stiff(1e-28, 1e-4), kMiddlePins, 1e3);
  CHECK(held.rates().back() / held.rates().front() > 1e22);
  RcNet plain = middle_sink();
  plain.capacitance.erase("middle:3");
  plain.resistors.pop_back();
  TreeResponse reference(plain, kMiddlePins, 1e3);
  CHECK(std::fabs(held.crossing("u1:D", step, 0.5) - reference.crossing("u1:D", step, 0.5)) < 1e-15);

  // At 1 uOhm, fastest to slowest mode 1e24, the solver loses the slow modes and the driver
  // node settles at a third of vdd.
  CHECK_THROWS_AS(TreeResponse(stiff(1e-28, 1e-6), kMiddlePins, 1e3), std::runtime_error);
}

// PRINTED VALUES

TEST_CASE("response: the printed values are read strictly", "[net]") {
  const std::set<std::string> names = {"delay_n1", "delay_n2"};
  const std::string good = "Circuit: x\ngipicap delay_n1=3.12168E-11\ngipicap delay_n2=5.55853E-11\n";
  std::map<std::string, double> values = printed_strictly(good, names);
  CHECK(values.at("delay_n1") == 3.12168e-11);
  CHECK(values.at("delay_n2") == 5.55853e-11);

  CHECK_THROWS_AS(printed_strictly("gipicap delay_n1=3.12168E-11\n", names), std::runtime_error);
  CHECK_THROWS_AS(printed_strictly(good + "gipicap delay_n2=5.55853E-11\n", names), std::runtime_error);
  CHECK_THROWS_AS(printed_strictly(good + "gipicap delay_n3=1E-11\n", names), std::runtime_error);
  CHECK_THROWS_AS(printed_strictly(good + "gipicap delay_n1 3E-11\n", names), std::runtime_error);
  CHECK_THROWS_AS(printed_strictly("gipicap delay_n1=\ngipicap delay_n2=5.55853E-11\n", names),
                  std::runtime_error);
  CHECK_THROWS_AS(printed_strictly("gipicap delay_n1=$&delay_n1\ngipicap delay_n2=5.55853E-11\n", names),
                  std::runtime_error);
  CHECK_THROWS_AS(printed_strictly("gipicap delay_n1=3E-11x\ngipicap delay_n2=5.55853E-11\n", names),
                  std::runtime_error);
  CHECK_THROWS_AS(printed_strictly("gipicap delay_n1=nan\ngipicap delay_n2=5.55853E-11\n", names),
                  std::runtime_error);
  CHECK_THROWS_AS(printed_strictly(good + "Error: measure  cross_n1  when(WHEN) : out of interval\n", names),
                  std::runtime_error);
}
