#include <unistd.h>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <vector>

#include "net/rc_net.h"
#include "timing/ceff.h"

#include "apart.h"

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;
using namespace gipicap;

namespace {

// Tables made by an ideal driver: a ramp of 0-100 % time 2 slew, starting 0.1 ns + slew / 2 after
// the input threshold, behind 2 kOhm, into each lumped load. Slews in ns, loads in pF.
constexpr double kR = 2000;

struct Synthetic {
  Table first, half, last;
  EdgeTables edge;
};

Synthetic synthetic(const std::vector<double>& loads = {0.001, 0.01, 0.1}) {
  Synthetic s{Table({0.01, 0.1, 1.0}, loads), Table({0.01, 0.1, 1.0}, loads), Table({0.01, 0.1, 1.0}, loads), {}};
  for (std::size_t i = 0; i < 3; ++i)
    for (std::size_t j = 0; j < loads.size(); ++j) {
      double slew = s.first.index_1[i] * 1e-9, load = s.first.index_2[j] * 1e-12;
      double t0 = 0.1e-9 + slew / 2, dt = 2 * slew, tau = kR * load;
      s.first.at(i, j) = (t0 + rc_ramp_crossing(tau, dt, 0.2)) / 1e-9;
      s.half.at(i, j) = (t0 + rc_ramp_crossing(tau, dt, 0.5)) / 1e-9;
      s.last.at(i, j) = (t0 + rc_ramp_crossing(tau, dt, 0.8)) / 1e-9;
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

// Behind a resistive line the far capacitor catches up after the half crossing, so the late part
// of the edge takes more charge than the early part and is read at the larger load.
TEST_CASE("ceff: each part of the edge is read from the tables at the load that takes its charge", "[ceff]") {
  Synthetic s = synthetic();
  EdgeTables edge = edge_of(s);
  CeffResult result = effective_capacitance(line(2000, 50e-15), {{"u1:D", 2e-15}}, edge, 0.1, kR);
  CAPTURE(result.early_ceff, result.late_ceff, result.ceff);
  CHECK(result.early_ceff < result.late_ceff);
  CHECK(result.late_ceff < 52e-15 * 1.5);
  CHECK(result.early_ceff > 50e-15 / 4);

  // the slew worked out from the tables at the two loads, off the grid in both axes
  auto at = [&](const Table& table, double load) { return interpolate(table, 0.1, load / 1e-12) * 1e-9; };
  double early = at(s.half, result.early_ceff) - at(s.first, result.early_ceff);
  double late = at(s.last, result.late_ceff) - at(s.half, result.late_ceff);
  CHECK(std::fabs(result.slew - (early + late)) < 1e-6 * result.slew);
}

// A grid that ends at 44 fF holds the Ceff of a 40 fF line with a 2 fF pin but not the load of the
// late part of its edge, which is read along the end interval. The slew is worked out here from
// the table values at an input slew of 0.2 ns, off the grid's slews.
TEST_CASE("ceff: a part of the edge past the grid's last load is read along the end interval", "[ceff]") {
  Synthetic s = synthetic({0.001, 0.01, 0.044});
  EdgeTables edge = edge_of(s);
  CeffResult result = effective_capacitance(line(2000, 40e-15), {{"u1:D", 2e-15}}, edge, 0.05, kR);
  CAPTURE(result.ceff, result.early_ceff, result.late_ceff);
  REQUIRE(result.ceff < 44e-15);
  REQUIRE(result.early_ceff > 10e-15);
  REQUIRE(result.late_ceff > 44e-15);

  // both loads lie past 10 fF, so both are read on the interval from 10 to 44 fF
  auto read = [&](const Table& table, double load) {
    double x = load / 1e-12;
    auto along = [&](std::size_t i) { return table.at(i, 1) + (table.at(i, 2) - table.at(i, 1)) * (x - 0.01) / (0.044 - 0.01); };
    return (along(0) + (along(1) - along(0)) * (0.05 - 0.01) / (0.1 - 0.01)) * 1e-9;
  };
  double early = read(s.half, result.early_ceff) - read(s.first, result.early_ceff);
  double late = read(s.last, result.late_ceff) - read(s.half, result.late_ceff);
  CHECK(std::fabs(result.slew - (early + late)) < 1e-6 * result.slew);
}
