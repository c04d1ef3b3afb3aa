#include <unistd.h>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <map>
#include <string>
#include <vector>

#include "net/rc_net.h"
#include "timing/ceff.h"

#include "apart.h"

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;
using namespace gipicap;

namespace {

// Tables made by an ideal driver: a ramp of 0-100 % time 2 slew, starting 0.1 ns + slew / 2 after
// the input threshold, behind 2 kOhm, into each lumped load, crossing the given fractions of its
// swing. Slews in ns, loads in pF.
constexpr double kR = 2000;

struct Synthetic {
  Table first, half, last;
  EdgeTables edge;
};

struct Fractions {
  double first = 0.2, half = 0.5, last = 0.8;
};

Synthetic synthetic(const std::vector<double>& loads = {0.001, 0.01, 0.1}, const Fractions& fractions = {}) {
  Synthetic s{Table({0.01, 0.1, 1.0}, loads), Table({0.01, 0.1, 1.0}, loads), Table({0.01, 0.1, 1.0}, loads), {}};
  for (std::size_t i = 0; i < 3; ++i)
    for (std::size_t j = 0; j < loads.size(); ++j) {
      double slew = s.first.index_1[i] * 1e-9, load = s.first.index_2[j] * 1e-12;
      double t0 = 0.1e-9 + slew / 2, dt = 2 * slew, tau = kR * load;
      s.first.at(i, j) = (t0 + rc_ramp_crossing(tau, dt, fractions.first)) / 1e-9;
      s.half.at(i, j) = (t0 + rc_ramp_crossing(tau, dt, fractions.half)) / 1e-9;
      s.last.at(i, j) = (t0 + rc_ramp_crossing(tau, dt, fractions.last)) / 1e-9;
    }
  return s;
}

EdgeTables edge_of(const Synthetic& s) {
  EdgeTables edge;
  edge.first = &s.first;
  edge.half = &s.half;
  edge.last = &s.last;
  edge.time_unit = 1e-9;
  edge.capacitance_unit = 1e-12;
  edge.first_fraction = 0.2;
  edge.half_fraction = 0.5;
  edge.last_fraction = 0.8;
  return edge;
}

net::RcNet lumped(double farads) {
  net::RcNet net;
  net.name = "lumped";
  net.driver = {"u0:Q", "u0", "cell", "Q"};
  net.capacitance["u0:Q"] = farads;
  return net;
}

net::RcNet line(double ohms, double farads) {
  net::RcNet net;
  net.name = "line";
  net.driver = {"u0:Q", "u0", "cell", "Q"};
  net.sinks = {{"u1:D", "u1", "cell", "D"}};
  net.capacitance = {{"u0:Q", farads / 4}, {"line:1", farads / 2}, {"u1:D", farads / 4}};
  net.resistors = {{"u0:Q", "line:1", ohms / 2}, {"line:1", "u1:D", ohms / 2}};
  return net;
}

// the line behind a driver pin u0:Y of 0 F, joined to the line's first node through ohms
net::RcNet pinned_line(double ohms) {
  net::RcNet net = line(2000, 50e-15);
  net.name = "pinned_line";
  net.driver = {"u0:Y", "u0", "cell", "Y"};
  net.capacitance["u0:Y"] = 0;
  net.resistors.push_back({"u0:Y", "u0:Q", ohms});
  return net;
}

// C1 at the driver and C2 at the sink, joined by ohms: a net that is its own pi model
net::RcNet two_node(double c1, double ohms, double c2) {
  net::RcNet net;
  net.name = "two_node";
  net.driver = {"u0:Q", "u0", "cell", "Q"};
  net.sinks = {{"u1:D", "u1", "cell", "D"}};
  net.capacitance = {{"u0:Q", c1}, {"u1:D", c2}};
  net.resistors = {{"u0:Q", "u1:D", ohms}};
  return net;
}

// CLOSED FORMS

// a node's response to a unit step from rest: 1 - sum of weight e^(-rate t)
struct Step {
  std::vector<double> rate, weight;
};

// The response to a unit ramp from t0 over dt, saturated: the step response integrated over the
// ramp, less the same delayed by dt, over dt.
double under_ramp(const Step& step, const Thevenin& ramp, double t) {
  auto integral = [&](double u) {
    if (u <= 0) return 0.0;
    double sum = u;
    for (std::size_t k = 0; k < step.rate.size(); ++k)
      sum += step.weight[k] * std::expm1(-step.rate[k] * u) / step.rate[k];
    return sum;
  };
  return (integral(t - ramp.t0) - integral(t - ramp.t0 - ramp.dt)) / ramp.dt;
}

// a lumped c behind r
Step lumped_step(double r, double c) { return {{1 / (r * c)}, {1}}; }

// The nodes of a pi model C1, R, C2 behind r_driver. The rates of the state equations are the
// roots of s^2 - (1/(Rd C1) + 1/(R C1) + 1/(R C2)) s + 1/(Rd R C1 C2); a node's two weights sum to 1,
// and weighted by the rates sum to its slope just after the step, 1/(Rd C1) at C1 and 0 at C2.
struct PiSteps {
  Step near, far;
};

PiSteps pi_steps(double r_driver, double c1, double r, double c2) {
  double sum = 1 / (r_driver * c1) + 1 / (r * c1) + 1 / (r * c2);
  double product = 1 / (r_driver * r * c1 * c2);
  double fast = (sum + std::sqrt(sum * sum - 4 * product)) / 2, slow = product / fast;
  auto node = [&](double slope) {
    return Step{{fast, slow}, {(slope - slow) / (fast - slow), (fast - slope) / (fast - slow)}};
  };
  return {node(1 / (r_driver * c1)), node(0)};
}

// first time a rising response reaches fraction, by bisection to the resolution of a double
template <typename Response>
double first_crossing(const Response& response, double fraction, double low, double high) {
  REQUIRE(response(low) < fraction);
  REQUIRE(response(high) >= fraction);
  for (int k = 0; k < 400; ++k) {
    double middle = low + (high - low) / 2;
    if (middle <= low || middle >= high) break;
    (response(middle) < fraction ? low : high) = middle;
  }
  return low + (high - low) / 2;
}

// a table in its own units, bilinear, the end intervals extended
double table_at(const Table& table, double slew, double load) {
  auto interval = [](const std::vector<double>& axis, double x) {
    std::size_t j = 0;
    while (j + 2 < axis.size() && x > axis[j + 1]) ++j;
    return j;
  };
  std::size_t i = interval(table.index_1, slew), j = interval(table.index_2, load);
  auto along = [&](std::size_t row) {
    return table.at(row, j) + (table.at(row, j + 1) - table.at(row, j)) * (load - table.index_2[j]) /
                                  (table.index_2[j + 1] - table.index_2[j]);
  };
  return along(i) + (along(i + 1) - along(i)) * (slew - table.index_1[i]) / (table.index_1[i + 1] - table.index_1[i]);
}

// a pi model C1, R, C2 behind kR under a ramp, in closed form
class PiUnderRamp {
 public:
  PiUnderRamp(double c1, double r, double c2, const Thevenin& ramp)
      : c1_(c1), r_(r), c2_(c2), steps_(pi_steps(kR, c1, r, c2)), ramp_(ramp) {}

  double near(double t) const { return under_ramp(steps_.near, ramp_, t); }
  double far(double t) const { return under_ramp(steps_.far, ramp_, t); }
  double charge(double t) const { return c1_ * near(t) + c2_ * far(t); }

  // well past the ramp and both time constants
  double end() const { return ramp_.t0 + ramp_.dt + 100 * (kR * (c1_ + c2_) + r_ * c2_); }

  double near_crossing(double fraction) const {
    return first_crossing([&](double t) { return near(t); }, fraction, ramp_.t0, end());
  }
  double far_crossing(double fraction) const {
    return first_crossing([&](double t) { return far(t); }, fraction, ramp_.t0, end());
  }

 private:
  double c1_, r_, c2_;
  PiSteps steps_;
  Thevenin ramp_;
};

// The code finds crossings to 1e-15 s. The current through the driver is at most the swing over
// kR, so such an error moves a charge by at most 1e-15 / kR.
constexpr double kResolution = 1e-15;
constexpr double kChargeResolution = kResolution / kR;

// the iteration run to 1e-10 on a two-node line, so that its tolerance does not blur a comparison
CeffResult settled(const Synthetic& s, double c1, double r, double c2, double pin, double slew) {
  CeffOptions options;
  options.tolerance = 1e-10;
  options.max_iterations = 200;
  return effective_capacitance(two_node(c1, r, c2 - pin), {{"u1:D", pin}}, edge_of(s), slew, kR, options);
}

// The load of each part of the edge: the charge that the line takes from the 20 % to the 50 %
// crossing of its driving point, and from 50 % to 80 %, over that part's 0.3 of the swing. Each
// is allowed the error of two crossings.
struct Parts {
  double early_ceff = 0, late_ceff = 0;
  double allowance = 2 * kChargeResolution / 0.3;
};

Parts parts_of(const PiUnderRamp& line) {
  double first = line.near_crossing(0.2), half = line.near_crossing(0.5), last = line.near_crossing(0.8);
  Parts parts;
  parts.early_ceff = (line.charge(half) - line.charge(first)) / 0.3;
  parts.late_ceff = (line.charge(last) - line.charge(half)) / 0.3;
  return parts;
}

}  // namespace

TEST_CASE("ceff: the ramp into RC against its closed form worked out in the test", "[ceff]") {
  double tau = 100e-12;
  CHECK(std::fabs(rc_ramp_voltage(tau, 0, tau) - (1 - std::exp(-1.0))) < 1e-12);
  // inside the ramp: (t - tau (1 - e^-t/tau)) / dt at t = dt = 2 tau gives (2 - 1 + e^-2) / 2
  CHECK(std::fabs(rc_ramp_voltage(tau, 2 * tau, 2 * tau) - (1 + std::exp(-2.0)) / 2) < 1e-12);
  CHECK(std::fabs(rc_ramp_crossing(tau, 0, 0.5) - tau * std::log(2.0)) < 1e-15);
  CHECK_THROWS_AS(rc_ramp_crossing(tau, 0, 1.0), CeffError);
  CHECK_THROWS_AS(rc_ramp_voltage(0, 0, 1e-12), CeffError);
}

TEST_CASE("ceff: the fit returns the ramp that made the crossings", "[ceff]") {
  double r = 1500, c = 20e-15, tau = r * c, t0 = 37e-12, dt = 80e-12;
  Thevenin fitted = fit_thevenin(r, c, 0.2, t0 + rc_ramp_crossing(tau, dt, 0.2), 0.5, t0 + rc_ramp_crossing(tau, dt, 0.5));
  CHECK(std::fabs(fitted.dt - dt) < 1e-15);
  CHECK(std::fabs(fitted.t0 - t0) < 1e-15);

  // a step gets from 20 % to 50 % in 0.470 tau; just faster than that, no ramp fits
  double step = tau * (std::log(2.0) - std::log(1 / 0.8));
  CHECK_NOTHROW(fit_thevenin(r, c, 0.2, 0, 0.5, step * (1 + 1e-6)));
  CHECK_THROWS_MATCHES(fit_thevenin(r, c, 0.2, 0, 0.5, step * (1 - 1e-6)), CeffError,
                       MessageMatches(ContainsSubstring("no ramp fits")));
}

TEST_CASE("ceff: a purely capacitive net gives its load and the table's delay", "[ceff]") {
  Synthetic s = synthetic();
  EdgeTables edge = edge_of(s);
  CeffResult result = effective_capacitance(lumped(10e-15), {}, edge, 0.1, kR);
  CHECK(std::fabs(result.ceff - 10e-15) < 1e-3 * 10e-15);
  CHECK(std::fabs(result.charge_ceff - 10e-15) < 1e-3 * 10e-15);
  CHECK(std::fabs(result.delay - s.half.at(1, 1) * 1e-9) < 1e-3 * s.half.at(1, 1) * 1e-9);
}

// The stored 20 % crossing drives the fit. A straight-line estimate half a slew before the half
// crossing would put the first crossing elsewhere, and the driver-pin slew would follow it.
TEST_CASE("ceff: the stored first crossing drives the fit, not a straight line from the slew", "[ceff]") {
  // the fastest slew into 10 fF, where the ramp and RC are alike and the edge spends 0.37 of its
  // 20-80 time before 50 %, against 0.5 on a straight line
  Synthetic s = synthetic();
  CeffResult result = effective_capacitance(lumped(10e-15), {}, edge_of(s), 0.01, kR);
  double table_slew = (s.last.at(0, 1) - s.first.at(0, 1)) * 1e-9;
  CHECK(std::fabs(result.slew - table_slew) < 1e-3 * table_slew);
  CHECK(std::fabs(result.ramp_slew - table_slew) < 1e-3 * table_slew);

  Synthetic straight = synthetic();
  for (std::size_t i = 0; i < 3; ++i)
    for (std::size_t j = 0; j < 3; ++j)
      straight.first.at(i, j) = straight.half.at(i, j) - 0.5 * (straight.last.at(i, j) - straight.first.at(i, j));
  CeffResult estimated = effective_capacitance(lumped(10e-15), {}, edge_of(straight), 0.01, kR);
  CAPTURE(table_slew, result.ramp_slew, estimated.ramp_slew);
  CHECK(std::fabs(estimated.ramp_slew - table_slew) > 0.05 * table_slew);
}

TEST_CASE("ceff: a resistive line shields part of its capacitance", "[ceff]") {
  Synthetic s = synthetic();
  CeffResult result = effective_capacitance(line(2000, 50e-15), {{"u1:D", 2e-15}}, edge_of(s), 0.1, kR);
  CHECK(result.ceff < 52e-15);
  CHECK(result.ceff > 0.5 * 52e-15);
  REQUIRE(result.sink_delay.count("u1:D"));
  CHECK(result.sink_delay.at("u1:D") > result.delay);
}

TEST_CASE("ceff: a net whose driver pin holds 0 F gives a finite delay and finite sink figures", "[ceff]") {
  Synthetic s = synthetic();
  const std::map<std::string, double> pins = {{"u1:D", 2e-15}};
  auto check_figures = [](const CeffResult& result, double total) {
    CAPTURE(result.delay, result.slew, result.ceff, result.charge_ceff);
    CHECK(std::isfinite(result.delay));
    CHECK(result.delay > 0);
    CHECK(std::isfinite(result.slew));
    CHECK(result.slew > 0);
    CHECK(result.charge_ceff > 0);
    CHECK(result.charge_ceff < total);
    REQUIRE(result.sink_delay.count("u1:D"));
    REQUIRE(result.sink_slew.count("u1:D"));
    CHECK(std::isfinite(result.sink_delay.at("u1:D")));
    CHECK(result.sink_delay.at("u1:D") > result.delay);
    CHECK(std::isfinite(result.sink_slew.at("u1:D")));
    CHECK(result.sink_slew.at("u1:D") > 0);
  };

  // the line behind 9.25 Ohm, whose pi model keeps the line's own C1
  INFO("line behind a pin");
  check_figures(effective_capacitance(pinned_line(9.25), pins, edge_of(s), 0.1, kR), 52e-15);

  // all the capacitance behind one resistor, so that the pi model's driving point has none either
  net::RcNet behind = two_node(0, 2000, 18e-15);
  REQUIRE(net::pi_model(behind, pins).c1 < 1e-21);
  INFO("sink behind one resistor");
  check_figures(effective_capacitance(behind, pins, edge_of(s), 0.1, kR), 20e-15);
}

TEST_CASE("ceff: an iteration that cannot settle in its count fails with its last two values", "[ceff]") {
  Synthetic s = synthetic();
  CeffOptions options;
  options.max_iterations = 1;
  options.tolerance = 1e-12;
  CHECK_THROWS_MATCHES(effective_capacitance(line(2000, 50e-15), {{"u1:D", 2e-15}}, edge_of(s), 0.1, kR, options),
                       CeffError, MessageMatches(ContainsSubstring("did not settle in 1 steps; the last two were")));
}

TEST_CASE("ceff: a net beyond the table's loads fails by name", "[ceff]") {
  Synthetic s = synthetic();
  CHECK_THROWS_MATCHES(effective_capacitance(lumped(150e-15), {}, edge_of(s), 0.1, kR), CeffError,
                       MessageMatches(ContainsSubstring("leaves the table's grid")));
}

TEST_CASE("ceff: load of equal delay inverts the table's own interpolation", "[ceff]") {
  Synthetic s = synthetic();
  EdgeTables edge = edge_of(s);
  // off the grid in both axes and in the last interval
  double slew = 0.37, load = 0.063;
  double delay = interpolate(s.half, slew, load) * 1e-9;
  CHECK(std::fabs(load_of_delay(edge, slew, delay) - load * 1e-12) < 1e-9 * load * 1e-12);
  CHECK_THROWS_AS(load_of_delay(edge, slew, delay * 100), CeffError);
}

// ngspice plays the fitted driver into the pi model of the line
TEST_CASE("ceff: the driver-pin delay against ngspice playing the fitted driver into the pi model", "[ceff][ngspice]") {
  Synthetic s = synthetic();
  net::RcNet net = line(2000, 50e-15);
  std::map<std::string, double> pins = {{"u1:D", 2e-15}};
  CeffResult result = effective_capacitance(net, pins, edge_of(s), 0.1, kR);
  net::PiModel pi = net::pi_model(net, pins);
  spice::Values values;
  values.seconds("t0", result.driver.t0);
  values.seconds("t1", result.driver.t0 + result.driver.dt);
  values.text("r_driver", std::to_string(kR));
  values.farads("c1", pi.c1);
  values.text("r_pi", std::to_string(pi.r));
  values.farads("c2", pi.c2);
  values.seconds("step", 0.01e-12);
  values.seconds("stop", 5 * result.delay);
  values.text("half", "0.5");
  std::filesystem::path folder = apart::run("ceff/pi_drive.sp", values, "ceff");
  std::map<std::string, double> printed = apart::printed(folder / "deck.log");
  REQUIRE(printed.count("half"));
  CAPTURE(result.delay, printed["half"]);
  CHECK(std::fabs(printed["half"] - result.delay) < 0.005 * result.delay);
  std::filesystem::remove_all(folder);
}

// The two-node line is its own pi model. The test takes the settled ramp, checks it against the
// tables in closed form, and drives the line with it in closed form (above), so that the
// crossings and charges here come from the test and not from the code's response.
TEST_CASE("ceff: the charge at the driving point's half crossing, in closed form, is the charge-matched Ceff",
          "[ceff]") {
  const double c1 = 10e-15, r = 5000, c2 = 40e-15, pin = 2e-15, slew = 0.2;
  Synthetic s = synthetic();
  CeffResult result = settled(s, c1, r, c2, pin, slew);
  PiUnderRamp line{c1, r, c2, result.driver};

  // the ramp into the lumped Ceff crosses 20 % and 50 % at the tables' times there
  auto lumped_at = [&](double t) { return under_ramp(lumped_step(kR, result.charge_ceff), result.driver, t); };
  double load = result.charge_ceff / 1e-12;
  CHECK(std::fabs(first_crossing(lumped_at, 0.2, result.driver.t0, line.end()) - table_at(s.first, slew, load) * 1e-9) <
        kResolution);
  CHECK(std::fabs(first_crossing(lumped_at, 0.5, result.driver.t0, line.end()) - table_at(s.half, slew, load) * 1e-9) <
        kResolution);

  // the charge on C1 and C2 at the driving point's half crossing, over half the swing, allowed
  // one crossing's error and the iteration's tolerance
  double half = line.near_crossing(0.5);
  double charge_ceff = line.charge(half) / 0.5;
  CAPTURE(half, result.delay, charge_ceff, result.charge_ceff);
  CHECK(std::fabs(result.delay - half) < kResolution);
  CHECK(std::fabs(result.charge_ceff - charge_ceff) < kChargeResolution / 0.5 + 1e-9 * charge_ceff);
  CHECK(charge_ceff < 0.6 * (c1 + c2));
  REQUIRE(result.sink_delay.count("u1:D"));
  CHECK(std::fabs(result.sink_delay.at("u1:D") - line.far_crossing(0.5)) < kResolution);
}

// A falling edge is read in its own sense. With fall slew thresholds of 20 % and 70 % of VDD and
// a fall output threshold of 40 %, it passes 70 % of VDD at 0.3 of its swing, 40 % at 0.6 and
// 20 % at 0.8. The rise thresholds differ, so that a mix-up of the edges shows.
TEST_CASE("ceff: a falling edge with unequal thresholds takes its fractions from the fall thresholds", "[ceff]") {
  Corner corner;
  corner.time_unit = "1ns";
  corner.capacitive_load_value = 1;
  corner.capacitive_load_unit = "pf";
  corner.capacitance_unit_farads = 1e-12;
  corner.thresholds.input_rise = corner.thresholds.input_fall = 50;
  corner.thresholds.output_rise = 50;
  corner.thresholds.output_fall = 40;
  corner.thresholds.slew_lower_rise = 10;
  corner.thresholds.slew_upper_rise = 90;
  corner.thresholds.slew_lower_fall = 20;
  corner.thresholds.slew_upper_fall = 70;
  corner.thresholds.slew_derate = 0.5;
  Synthetic s = synthetic({0.001, 0.01, 0.1}, {0.3, 0.6, 0.8});
  CrossingArc arc{"CLK", "Q", "rising_edge",
                  {{"fall_slew_upper", s.first}, {"fall_output", s.half}, {"fall_slew_lower", s.last}}};
  Crossings file;
  file.cell = "cell";
  file.time_unit = "1ns";
  file.time_unit_seconds = 1e-9;
  file.capacitive_load_value = 1;
  file.capacitive_load_unit = "pf";
  file.capacitance_unit_farads = 1e-12;
  file.thresholds = corner.thresholds;

  EdgeTables edge = edge_tables(arc, file, corner, "fall");
  CHECK(edge.first == &arc.tables.at("fall_slew_upper"));
  CHECK(edge.half == &arc.tables.at("fall_output"));
  CHECK(edge.last == &arc.tables.at("fall_slew_lower"));
  CHECK(std::fabs(edge.first_fraction - 0.3) < 1e-12);
  CHECK(std::fabs(edge.half_fraction - 0.6) < 1e-12);
  CHECK(std::fabs(edge.last_fraction - 0.8) < 1e-12);
  CHECK(edge.time_unit == 1e-9);
  CHECK(edge.capacitance_unit == 1e-12);
  CHECK(edge.slew_derate == 0.5);

  // on a capacitive net, the load, the table's delay and the table's slew over the derate
  CeffResult result = effective_capacitance(lumped(10e-15), {}, edge, 0.1, kR);
  double delay = s.half.at(1, 1) * 1e-9, slew = (s.last.at(1, 1) - s.first.at(1, 1)) * 1e-9 / 0.5;
  CAPTURE(result.ceff, result.charge_ceff, result.delay, delay, result.slew, slew);
  CHECK(std::fabs(result.ceff - 10e-15) < 1e-3 * 10e-15);
  CHECK(std::fabs(result.charge_ceff - 10e-15) < 1e-3 * 10e-15);
  CHECK(std::fabs(result.delay - delay) < 1e-3 * delay);
  CHECK(std::fabs(result.slew - slew) < 1e-3 * slew);

  // the arc has no rise tables, and an edge is rise or fall
  CHECK_THROWS_MATCHES(edge_tables(arc, file, corner, "rise"), CeffError,
                       MessageMatches(ContainsSubstring("CLK->Q has no crossing table rise_slew_lower")));
  CHECK_THROWS_MATCHES(edge_tables(arc, file, corner, "falling"), CeffError,
                       MessageMatches(ContainsSubstring("edge must be rise or fall")));
}

// Behind a resistive line the far capacitor catches up after the half crossing, so the late part
// of the edge takes more charge than the early part and is read at the larger load. Both loads are
// worked out in closed form under the settled ramp, as above.
TEST_CASE("ceff: each part of the edge is read from the tables at the load that takes its charge", "[ceff]") {
  const double c1 = 10e-15, r = 5000, c2 = 40e-15, pin = 2e-15, slew = 0.2;
  Synthetic s = synthetic();
  CeffResult result = settled(s, c1, r, c2, pin, slew);
  Parts parts = parts_of(PiUnderRamp{c1, r, c2, result.driver});
  CAPTURE(parts.early_ceff, parts.late_ceff, result.early_ceff, result.late_ceff);
  CHECK(std::fabs(result.early_ceff - parts.early_ceff) < parts.allowance);
  CHECK(std::fabs(result.late_ceff - parts.late_ceff) < parts.allowance);
  CHECK(parts.late_ceff > 1.2 * parts.early_ceff);

  // the slew from the tables at the two loads, off the grid in both axes, allowed what the loads'
  // allowance moves it by
  auto read = [&](const Table& table, double load) { return table_at(table, slew, load / 1e-12) * 1e-9; };
  auto early = [&](double load) { return read(s.half, load) - read(s.first, load); };
  auto late = [&](double load) { return read(s.last, load) - read(s.half, load); };
  double slew_allowance = std::fabs(early(parts.early_ceff + parts.allowance) - early(parts.early_ceff)) +
                          std::fabs(late(parts.late_ceff + parts.allowance) - late(parts.late_ceff));
  CHECK(std::fabs(result.slew - (early(parts.early_ceff) + late(parts.late_ceff))) < slew_allowance);

  // a lumped load takes its own capacitance over either part
  CeffResult lumped_result = effective_capacitance(lumped(c1 + c2), {}, edge_of(s), slew, kR);
  CHECK(std::fabs(lumped_result.early_ceff - (c1 + c2)) < parts.allowance);
  CHECK(std::fabs(lumped_result.late_ceff - (c1 + c2)) < parts.allowance);
}

// A grid that ends at 44 fF holds the Ceff of a two-node line of 42 fF but not the load of the
// late part of its edge, which is read along the end interval. Both loads are worked out in
// closed form under the settled ramp, and the slew from the table values at an input slew of
// 0.05 ns, off the grid's slews.
TEST_CASE("ceff: a part of the edge past the grid's last load is read along the end interval", "[ceff]") {
  const double c1 = 10e-15, r = 2000, c2 = 32e-15, pin = 2e-15, slew = 0.05;
  Synthetic s = synthetic({0.001, 0.01, 0.044});
  CeffResult result = settled(s, c1, r, c2, pin, slew);
  Parts parts = parts_of(PiUnderRamp{c1, r, c2, result.driver});
  CAPTURE(result.ceff, parts.early_ceff, parts.late_ceff, result.early_ceff, result.late_ceff);
  REQUIRE(result.ceff < 44e-15);
  REQUIRE(parts.early_ceff > 10e-15);
  REQUIRE(parts.late_ceff > 44e-15);
  CHECK(std::fabs(result.early_ceff - parts.early_ceff) < parts.allowance);
  CHECK(std::fabs(result.late_ceff - parts.late_ceff) < parts.allowance);

  // both loads lie past 10 fF, so both are read on the interval from 10 to 44 fF
  auto read = [&](const Table& table, double load) {
    double x = load / 1e-12;
    auto along = [&](std::size_t i) { return table.at(i, 1) + (table.at(i, 2) - table.at(i, 1)) * (x - 0.01) / (0.044 - 0.01); };
    return (along(0) + (along(1) - along(0)) * (slew - 0.01) / (0.1 - 0.01)) * 1e-9;
  };
  auto early = [&](double load) { return read(s.half, load) - read(s.first, load); };
  auto late = [&](double load) { return read(s.last, load) - read(s.half, load); };
  double slew_allowance = std::fabs(early(parts.early_ceff + parts.allowance) - early(parts.early_ceff)) +
                          std::fabs(late(parts.late_ceff + parts.allowance) - late(parts.late_ceff));
  CHECK(std::fabs(result.slew - (early(parts.early_ceff) + late(parts.late_ceff))) < slew_allowance);
}
