#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <limits>
#include <map>
#include <stdexcept>
#include <string>

#include "net/pi.h"
#include "net/pi_check.h"

namespace fs = std::filesystem;
using namespace gipicap::net;
using Catch::Approx;

namespace {

const fs::path kSource = GIPICAP_SOURCE_DIR;
const double kNaN = std::numeric_limits<double>::quiet_NaN();

Connection connection(const std::string& instance, const std::string& pin) {
  return {instance + ":" + pin, instance, "sky130_fd_sc_hd__dfrtp_1", pin};
}

// driver u0:Q, sink u1:D at the far end, N resistors of R/N. Each section is a pi of
// C/2N at both ends, so the inner nodes hold C/N and the two end nodes C/2N.
RcNet pi_ladder(int sections, double ohms, double farads) {
  RcNet net;
  net.name = "ladder";
  net.driver = connection("u0", "Q");
  net.sinks = {connection("u1", "D")};
  auto node = [&](int k) {
    if (k == 0) return net.driver.node;
    if (k == sections) return net.sinks[0].node;
    return "ladder:" + std::to_string(k);
  };
  for (int k = 0; k <= sections; ++k)
    net.capacitance[node(k)] = (k == 0 || k == sections) ? farads / (2 * sections) : farads / sections;
  for (int k = 1; k <= sections; ++k) net.resistors.push_back({node(k - 1), node(k), ohms / sections});
  return net;
}

// the same wire with C/N at the far end of each section and none at the driver
RcNet l_ladder(int sections, double ohms, double farads) {
  RcNet net = pi_ladder(sections, ohms, farads);
  for (auto& [node, value] : net.capacitance) value = node == net.driver.node ? 0 : farads / sections;
  return net;
}

// driver d, R1 = 100 Ohm to branch point a, then R2 = 200 Ohm to sink b and
// R3 = 300 Ohm to sink c; 1, 2, 3 and 4 fF at d, a, b and c
RcNet two_branch(const std::string& first_sink = "b") {
  RcNet net;
  net.name = "two_branch";
  net.driver = connection("d", "Q");
  Connection b = connection("b", "D"), c = connection("c", "D");
  net.sinks = first_sink == "b" ? std::vector<Connection>{b, c} : std::vector<Connection>{c, b};
  net.capacitance = {{"d:Q", 1e-15}, {"two_branch:a", 2e-15}, {"b:D", 3e-15}, {"c:D", 4e-15}};
  net.resistors = {{"d:Q", "two_branch:a", 100}, {"two_branch:a", "b:D", 200}, {"c:D", "two_branch:a", 300}};
  return net;
}

const std::map<std::string, double> kNoPins = {{"b:D", 0}, {"c:D", 0}};

void same_moments(const Moments& got, const Moments& expected) {
  CHECK(got.y1 == Approx(expected.y1).epsilon(1e-12));
  CHECK(got.y2 == Approx(expected.y2).epsilon(1e-12));
  CHECK(got.y3 == Approx(expected.y3).epsilon(1e-12));
}

fs::path fresh_folder(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("gipicap-pi-" + name + "-" + std::to_string(getpid()));
  fs::remove_all(folder);
  return folder;
}

}  // namespace

// MOMENTS AND REDUCTION

TEST_CASE("pi: a two-branch tree gives the moments worked out in the test", "[net]") {
  // branch b behind R2: a1 = 3f, a2 = -200 (3f)^2 = -1.8e-27, a3 = 200^2 (3f)^3 = 1.08e-39
  // branch c behind R3: a1 = 4f, a2 = -300 (4f)^2 = -4.8e-27, a3 = 300^2 (4f)^3 = 5.76e-39
  // at a: y1 = 2f + 3f + 4f = 9f, y2 = -6.6e-27, y3 = 6.84e-39
  // behind R1: a2 = -6.6e-27 - 100 (9f)^2 = -14.7e-27
  //            a3 = 6.84e-39 - 2 100 9f (-6.6e-27) + 100^2 (9f)^3 = 6.84e-39 + 11.88e-39 + 7.29e-39 = 26.01e-39
  // at d: y1 = 10f
  Moments moments = driving_point_moments(two_branch(), kNoPins);
  same_moments(moments, {10e-15, -14.7e-27, 26.01e-39});

  // y2 again as minus each resistor times its downstream capacitance squared
  CHECK(moments.y2 == Approx(-(100 * 81e-30 + 200 * 9e-30 + 300 * 16e-30)).epsilon(1e-12));

  // C2 = 14.7^2 / 26.01 fF, R = 26.01^2 / 14.7^3 kOhm
  PiModel pi = reduce(moments);
  CHECK(pi.c2 == Approx(14.7 * 14.7 / 26.01 * 1e-15).epsilon(1e-12));
  CHECK(pi.c1 == Approx((10 - 14.7 * 14.7 / 26.01) * 1e-15).epsilon(1e-12));
  CHECK(pi.r == Approx(26.01 * 26.01 / (14.7 * 14.7 * 14.7) * 1e3).epsilon(1e-12));
  CHECK(pi.c1 > 0);
}

TEST_CASE("pi: a 100-section ladder comes within 1 % of the uniform line's C/6, 12R/25, 5C/6", "[net]") {
  // Y = sqrt(sC/R) tanh(sqrt(sRC)) = C s - R C^2 s^2 / 3 + 2 R^2 C^3 s^3 / 15 - ..., so
  // C2 = (RC^2/3)^2 / (2R^2C^3/15) = 5C/6 and R_pi = (2R^2C^3/15)^2 / (RC^2/3)^3 = 12R/25
  const double ohms = 1e3, farads = 100e-15;
  PiModel pi = pi_model(pi_ladder(100, ohms, farads), {{"u1:D", 0}});
  CHECK(std::fabs(pi.c1 / (farads / 6) - 1) < 0.01);
  CHECK(std::fabs(pi.r / (12 * ohms / 25) - 1) < 0.01);
  CHECK(std::fabs(pi.c2 / (5 * farads / 6) - 1) < 0.01);
  CHECK(pi.c1 + pi.c2 == Approx(farads).epsilon(1e-12));

  // Downstream of resistor k sit (N - k + 1/2) C/N, so
  // y2 = -(R/N)(C/N)^2 sum over j < N of (j + 1/2)^2 = -(RC^2/3)(1 - 1/(4N^2))
  Moments moments = driving_point_moments(pi_ladder(100, ohms, farads), {{"u1:D", 0}});
  CHECK(moments.y1 == Approx(farads).epsilon(1e-12));
  CHECK(moments.y2 == Approx(-ohms * farads * farads / 3 * (1 - 1 / 4e4)).epsilon(1e-12));
}

TEST_CASE("pi: with C/N at the far end of each section the ladder's C1 misses C/6 by 2.5 %", "[net]") {
  // Downstream of resistor k sit (N - k + 1) C/N, so
  // y2 = -(R/N)(C/N)^2 sum over j <= N of j^2 = -(RC^2/3)(1 + 3/(2N) + 1/(2N^2))
  const double ohms = 1e3, farads = 100e-15;
  Moments moments = driving_point_moments(l_ladder(100, ohms, farads), {{"u1:D", 0}});
  CHECK(moments.y2 == Approx(-ohms * farads * farads / 3 * (1 + 3 / 200.0 + 1 / 2e4)).epsilon(1e-12));

  PiModel pi = reduce(moments);
  CHECK(pi.c1 / (farads / 6) - 1 < -0.02);
}

// 1 kOhm into 20 fF
RcNet single() {
  RcNet net;
  net.name = "single";
  net.driver = connection("u0", "Q");
  net.sinks = {connection("u1", "D")};
  net.capacitance = {{"u1:D", 20e-15}};
  net.resistors = {{"u0:Q", "u1:D", 1e3}};
  return net;
}

TEST_CASE("pi: one resistor into one capacitor is its own pi with C1 = 0", "[net]") {
  RcNet net = single();

  Moments moments = driving_point_moments(net, {{"u1:D", 0}});
  same_moments(moments, {20e-15, -1e3 * 400e-30, 1e6 * 8000e-45});
  PiModel pi = reduce(moments);
  CHECK(pi.c1 >= 0);
  CHECK(pi.c1 < 1e-12 * 20e-15);
  CHECK(pi.r == Approx(1e3).epsilon(1e-12));
  CHECK(pi.c2 == Approx(20e-15).epsilon(1e-12));
}

TEST_CASE("pi: the shielding factor of one resistor into one capacitor is R over R_d", "[net]") {
  // C1 = 0, R = 1 kOhm, C2 = 20 fF behind 4 kOhm: 1e3 * 20e-15 / (4e3 * 20e-15) = 0.25
  RcNet net = single();
  PiModel pi = pi_model(net, {{"u1:D", 0}});
  CHECK(shielding_factor(pi, 4e3, 20e-15) == Approx(0.25).epsilon(1e-9));

  CHECK_THROWS_AS(shielding_factor(pi, 0, 20e-15), std::invalid_argument);
  CHECK_THROWS_AS(shielding_factor(pi, 4e3, 0), std::invalid_argument);
  CHECK_THROWS_AS(shielding_factor(pi, std::nan(""), 20e-15), std::invalid_argument);
}

// RECEIVER PINS

TEST_CASE("pi: receiver pins of unequal capacitance land on their own sinks, in both sink orders", "[net]") {
  std::map<std::string, double> pins = {{"b:D", 1.5e-15}, {"c:D", 0.5e-15}};

  RcNet with_pins = two_branch();
  with_pins.capacitance["b:D"] += 1.5e-15;
  with_pins.capacitance["c:D"] += 0.5e-15;
  Moments expected = driving_point_moments(with_pins, kNoPins);

  for (const std::string& first : {"b", "c"}) {
    INFO("first sink " << first);
    same_moments(driving_point_moments(two_branch(first), pins), expected);
  }

  // the pins the other way round give other moments, so a swap would be seen
  Moments swapped = driving_point_moments(two_branch(), {{"b:D", 0.5e-15}, {"c:D", 1.5e-15}});
  CHECK(swapped.y1 == Approx(expected.y1).epsilon(1e-12));
  CHECK(std::fabs(swapped.y2 / expected.y2 - 1) > 0.01);
  CHECK(std::fabs(swapped.y3 / expected.y3 - 1) > 0.01);
}

TEST_CASE("pi: a pin capacitance of 0 is taken and one just below 0 throws", "[net]") {
  CHECK_NOTHROW(pi_model(two_branch(), {{"b:D", 0}, {"c:D", 0}}));
  CHECK_THROWS_AS(pi_model(two_branch(), {{"b:D", -1e-18}, {"c:D", 0}}), std::invalid_argument);
  CHECK_THROWS_AS(pi_model(two_branch(), {{"b:D", 0}, {"c:D", kNaN}}), std::invalid_argument);
}

TEST_CASE("pi: a pin capacitance on a node that is no sink throws", "[net]") {
  CHECK_THROWS_AS(pi_model(two_branch(), {{"b:D", 0}, {"c:D", 0}, {"two_branch:a", 1e-15}}), std::invalid_argument);
  CHECK_THROWS_AS(pi_model(two_branch(), {{"b:D", 0}, {"c:D", 0}, {"d:Q", 1e-15}}), std::invalid_argument);
  CHECK_THROWS_AS(pi_model(two_branch(), {{"b:D", 0}, {"c:D", 0}, {"e:D", 0}}), std::invalid_argument);
}

TEST_CASE("pi: a sink without a pin capacitance throws", "[net]") {
  CHECK_THROWS_AS(pi_model(two_branch(), {{"b:D", 1e-15}}), std::invalid_argument);
  CHECK_THROWS_AS(pi_model(two_branch("c"), {{"c:D", 1e-15}}), std::invalid_argument);
  CHECK_THROWS_AS(pi_model(two_branch(), {}), std::invalid_argument);
}

// PURELY CAPACITIVE

TEST_CASE("pi: a purely capacitive net is C1 alone", "[net]") {
  SECTION("a 0 Ohm resistor") {
    RcNet net = two_branch();
    for (Resistor& resistor : net.resistors) resistor.ohms = 0;
    Moments moments = driving_point_moments(net, {{"b:D", 1e-15}, {"c:D", 0}});
    CHECK(moments.y1 == Approx(11e-15).epsilon(1e-12));
    CHECK(moments.y2 == 0);
    CHECK(moments.y3 == 0);
    PiModel pi = reduce(moments);
    CHECK(pi.c1 == Approx(11e-15).epsilon(1e-12));
    CHECK(pi.r == 0);
    CHECK(pi.c2 == 0);
  }
  SECTION("no resistors, the sink on the driver node") {
    RcNet net;
    net.name = "lumped";
    net.driver = connection("u0", "Q");
    net.sinks = {{"u0:Q", "u1", "sky130_fd_sc_hd__dfrtp_1", "D"}};
    net.capacitance = {{"u0:Q", 3e-15}};
    PiModel pi = pi_model(net, {{"u0:Q", 2e-15}});
    CHECK(pi.c1 == Approx(5e-15).epsilon(1e-12));
    CHECK(pi.r == 0);
    CHECK(pi.c2 == 0);
  }
  SECTION("just past it, 1 mOhm, the pi has a resistor") {
    RcNet net = two_branch();
    for (Resistor& resistor : net.resistors) resistor.ohms = 1e-3;
    PiModel pi = pi_model(net, kNoPins);
    CHECK(pi.r > 0);
    CHECK(pi.c2 > 0);
    CHECK(pi.c1 + pi.c2 == Approx(10e-15).epsilon(1e-12));
  }
}

TEST_CASE("pi: moments no RC tree gives throw", "[net]") {
  CHECK_NOTHROW(reduce({1e-15, 0, 0}));
  CHECK_THROWS_AS(reduce({1e-15, 1e-40, 1e-50}), std::invalid_argument);
  CHECK_THROWS_AS(reduce({1e-15, 0, 1e-50}), std::invalid_argument);
  CHECK_THROWS_AS(reduce({1e-15, -1e-27, 0}), std::invalid_argument);
  CHECK_THROWS_AS(reduce({1e-15, -1e-27, -1e-39}), std::invalid_argument);
  CHECK_THROWS_AS(reduce({-1e-15, 0, 0}), std::invalid_argument);
  CHECK_THROWS_AS(reduce({kNaN, -1e-27, 1e-39}), std::invalid_argument);

  // C2 = y2^2 / y3 = 1e-15 is all of y1; twice that is more than the tree holds
  PiModel whole = reduce({1e-15, -1e-27, 1e-39});
  CHECK(whole.c1 >= 0);
  CHECK(whole.c1 < 1e-12 * 1e-15);
  CHECK_THROWS_AS(reduce({1e-15, -1e-27, 0.5e-39}), std::invalid_argument);
}

// TREE CHECKS

TEST_CASE("pi: a loop, an unreachable node or a bad value throws", "[net]") {
  SECTION("a third resistor closing a loop") {
    RcNet net = two_branch();
    net.resistors.push_back({"b:D", "c:D", 50});
    CHECK_THROWS_AS(pi_model(net, kNoPins), std::invalid_argument);
  }
  SECTION("two resistors in parallel") {
    RcNet net = two_branch();
    net.resistors.push_back({"two_branch:a", "d:Q", 100});
    CHECK_THROWS_AS(pi_model(net, kNoPins), std::invalid_argument);
  }
  SECTION("a resistor from a node to itself") {
    RcNet net = two_branch();
    net.resistors.push_back({"b:D", "b:D", 10});
    CHECK_THROWS_AS(pi_model(net, kNoPins), std::invalid_argument);
  }
  SECTION("a capacitance on a node no resistor reaches") {
    RcNet net = two_branch();
    net.capacitance["two_branch:island"] = 1e-15;
    CHECK_THROWS_AS(pi_model(net, kNoPins), std::invalid_argument);
  }
  SECTION("two nodes joined only to each other") {
    RcNet net = two_branch();
    net.resistors.push_back({"two_branch:x", "two_branch:y", 10});
    CHECK_THROWS_AS(pi_model(net, kNoPins), std::invalid_argument);
  }
  SECTION("a sink cut off") {
    RcNet net = two_branch();
    net.resistors.pop_back();
    CHECK_THROWS_AS(pi_model(net, kNoPins), std::invalid_argument);
  }
  SECTION("a negative resistor or capacitance, a non-finite one") {
    RcNet net = two_branch();
    net.resistors[1].ohms = -1e-6;
    CHECK_THROWS_AS(pi_model(net, kNoPins), std::invalid_argument);
    net = two_branch();
    net.capacitance["two_branch:a"] = -1e-21;
    CHECK_THROWS_AS(pi_model(net, kNoPins), std::invalid_argument);
    net = two_branch();
    net.capacitance["two_branch:a"] = kNaN;
    CHECK_THROWS_AS(pi_model(net, kNoPins), std::invalid_argument);
  }
  SECTION("two sinks on one node") {
    RcNet net = two_branch();
    net.sinks.push_back({"b:D", "b2", "sky130_fd_sc_hd__dfrtp_1", "D"});
    CHECK_THROWS_AS(pi_model(net, kNoPins), std::invalid_argument);
  }
}

// PRINTED RESULTS

TEST_CASE("pi check: the printed delays are read strictly", "[net]") {
  const std::string good = "Circuit: x\ngipicap tree_delay=4.1446E-11\ngipicap pi_delay=4.1501E-11\n";
  PiCheck check = parse_pi_check(good, 0);
  CHECK(check.tree_delay == 4.1446e-11);
  CHECK(check.pi_delay == 4.1501e-11);

  CHECK_THROWS_AS(parse_pi_check(good, 1), std::runtime_error);
  CHECK_THROWS_AS(parse_pi_check("gipicap tree_delay=4.1446E-11\n", 0), std::runtime_error);
  CHECK_THROWS_AS(parse_pi_check("gipicap pi_delay=4.1446E-11\n", 0), std::runtime_error);
  CHECK_THROWS_AS(parse_pi_check("gipicap tree_delay=\ngipicap pi_delay=4.1501E-11\n", 0), std::runtime_error);
  CHECK_THROWS_AS(parse_pi_check("gipicap tree_delay=4.1446E-11x\ngipicap pi_delay=4.1501E-11\n", 0),
                  std::runtime_error);
  CHECK_THROWS_AS(parse_pi_check("gipicap tree_delay=nan\ngipicap pi_delay=4.1501E-11\n", 0), std::runtime_error);
  CHECK_THROWS_AS(parse_pi_check(good + "gipicap pi_delay=4.1501E-11\n", 0), std::runtime_error);
  CHECK_THROWS_AS(parse_pi_check(good + "gipicap far_delay=1E-11\n", 0), std::runtime_error);
  CHECK_THROWS_AS(parse_pi_check(good + "gipicap tree_delay 4E-11\n", 0), std::runtime_error);
  CHECK_THROWS_AS(parse_pi_check(good + "Error: measure  tree_cross  when(WHEN) : out of interval\n", 0),
                  std::runtime_error);
}

TEST_CASE("pi check: a driver, ramp or supply that is not positive throws before any run", "[net]") {
  RcNet net = pi_ladder(10, 1e3, 100e-15);
  std::map<std::string, double> pins = {{"u1:D", 0}};
  PiModel pi = pi_model(net, pins);
  fs::path decks = kSource / "decks";
  CHECK_NOTHROW(pi_check_deck(net, pins, pi, 500, 100e-12, 1.8, decks));
  CHECK_THROWS_AS(pi_check_deck(net, pins, pi, 0, 100e-12, 1.8, decks), std::invalid_argument);
  CHECK_THROWS_AS(pi_check_deck(net, pins, pi, 500, 0, 1.8, decks), std::invalid_argument);
  CHECK_THROWS_AS(pi_check_deck(net, pins, pi, 500, 100e-12, -1.8, decks), std::invalid_argument);
  CHECK_THROWS_AS(pi_check_deck(net, pins, pi, 500, kNaN, 1.8, decks), std::invalid_argument);
  CHECK_THROWS_AS(pi_check_deck(net, pins, {pi.c1, -1, pi.c2}, 500, 100e-12, 1.8, decks), std::invalid_argument);
}

TEST_CASE("pi check: a driver node of 0 F and a C1 of 0 get no capacitor in the deck", "[net]") {
  RcNet net;
  net.name = "single";
  net.driver = connection("u0", "Q");
  net.sinks = {connection("u1", "D")};
  net.capacitance = {{"u0:Q", 0}, {"u1:D", 20e-15}};
  net.resistors = {{"u0:Q", "u1:D", 1e3}};
  std::map<std::string, double> pins = {{"u1:D", 0}};
  std::string deck = pi_check_deck(net, pins, {0, 1e3, 20e-15}, 500, 100e-12, 1.8, kSource / "decks");
  CHECK(deck.find("\nct0 ") == std::string::npos);
  CHECK(deck.find("\nct1 t1 0 ") != std::string::npos);
  CHECK(deck.find("\nrt1 t0 t1 ") != std::string::npos);
  CHECK(deck.find("\ncp1 ") == std::string::npos);
  CHECK(deck.find("\ncp2 p2 0 ") != std::string::npos);
}

// THROUGH NGSPICE

TEST_CASE("pi check: on the 100-section ladder the pi model's driving point delay is within 1 % of the tree's",
          "[net][ngspice]") {
  // 1 kOhm and 100 fF behind 500 Ohm, a 100 ps ramp to 1.8 V
  RcNet net = pi_ladder(100, 1e3, 100e-15);
  std::map<std::string, double> pins = {{"u1:D", 0}};
  fs::path folder = fresh_folder("ladder");

  PiCheck check = check_pi(net, pins, 500, 100e-12, 1.8, folder, kSource / "decks");
  INFO("tree " << check.tree_delay << " s, pi " << check.pi_delay << " s");
  CHECK(check.tree_delay > 0);
  CHECK(std::fabs(check.pi_delay / check.tree_delay - 1) < 0.01);

  // C1 and C2 swapped
  PiModel pi = pi_model(net, pins);
  PiCheck swapped = check_pi(net, pins, {pi.c2, pi.r, pi.c1}, 500, 100e-12, 1.8, folder, kSource / "decks");
  INFO("swapped: tree " << swapped.tree_delay << " s, pi " << swapped.pi_delay << " s");
  CHECK(swapped.tree_delay == check.tree_delay);
  CHECK(std::fabs(swapped.pi_delay / swapped.tree_delay - 1) > 0.01);
  fs::remove_all(folder);
}
