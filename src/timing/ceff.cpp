#include "timing/ceff.h"

#include <algorithm>
#include <cmath>

#include "net/response.h"
#include "util/text.h"

namespace gipicap {

namespace {

// time from the start of the ramp to the half crossing, less that to the first one
double gap(double tau, double dt, double first, double half) {
  return rc_ramp_crossing(tau, dt, half) - rc_ramp_crossing(tau, dt, first);
}

double lookup(const EdgeTables& tables, const Table* table, double input_slew, double load) {
  double x2 = load / tables.capacitance_unit;
  if (x2 < table->index_2.front() || x2 > table->index_2.back())
    throw CeffError("load " + format_number("%.6g", load * 1e15) + " fF leaves the table's grid (" + format_number("%.6g", table->index_2.front()) +
                    " to " + format_number("%.6g", table->index_2.back()) + ")");
  return interpolate(*table, input_slew, x2) * tables.time_unit;
}

// The load of one part of the edge may pass the grid's last load, because the far capacitor
// catches up after the half crossing, so it is extended along the end interval as OpenSTA reads
// a table.
double segment_lookup(const EdgeTables& tables, const Table* table, double input_slew, double load) {
  if (!std::isfinite(load) || load <= 0)
    throw CeffError("a part of the edge takes a load of " + format_number("%.6g", load * 1e15) + " fF, which is not positive");
  return interpolate(*table, input_slew, load / tables.capacitance_unit) * tables.time_unit;
}

// the pi model as a two-node tree, C1 at the driving point
net::RcNet pi_net(const net::PiModel& pi) {
  net::RcNet net;
  net.name = "pi";
  net.driver = {"pi:1", "", "", ""};
  const double least = 1e-21;
  if (pi.r <= 0 || pi.c2 <= 0) {
    net.capacitance["pi:1"] = std::max(pi.c1 + pi.c2, least);
    return net;
  }

  // A C1 under 1 zF, such as the rounding left of a C1 of 0 when the tree's capacitance all
  // sits behind one resistor, is taken as none: a capacitance that small at the driving point
  // would make the response too stiff to solve.
  net.capacitance["pi:1"] = pi.c1 < least ? 0.0 : pi.c1;
  net.capacitance["pi:2"] = pi.c2;
  net.resistors.push_back({"pi:1", "pi:2", pi.r});
  return net;
}

}  // namespace

EdgeTables edge_tables(const CrossingArc& arc, const Crossings& file, const Corner& corner, const std::string& edge) {
  check_corner(file, corner);
  const Thresholds& t = corner.thresholds;
  auto table = [&](const std::string& name) {
    auto found = arc.tables.find(name);
    if (found == arc.tables.end())
      throw CeffError(file.cell + " " + arc.related_pin + "->" + arc.pin + " has no crossing table " + name);
    return &found->second;
  };
  EdgeTables tables;
  tables.time_unit = file.time_unit_seconds;
  tables.capacitance_unit = corner.capacitance_unit_farads;
  tables.slew_derate = t.slew_derate;
  if (edge == "rise") {
    tables.first = table("rise_slew_lower");
    tables.half = table("rise_output");
    tables.last = table("rise_slew_upper");
    tables.first_fraction = t.slew_lower_rise / 100;
    tables.half_fraction = t.output_rise / 100;
    tables.last_fraction = t.slew_upper_rise / 100;
  } else if (edge == "fall") {
    tables.first = table("fall_slew_upper");
    tables.half = table("fall_output");
    tables.last = table("fall_slew_lower");
    tables.first_fraction = 1 - t.slew_upper_fall / 100;
    tables.half_fraction = 1 - t.output_fall / 100;
    tables.last_fraction = 1 - t.slew_lower_fall / 100;
  } else {
    throw CeffError("edge must be rise or fall, not " + edge);
  }
  return tables;
}

double rc_ramp_voltage(double tau, double dt, double t) {
  if (!(tau > 0)) throw CeffError("the RC time constant must be positive");
  if (t <= 0) return 0;
  if (dt <= 0) return -std::expm1(-t / tau);
  if (t <= dt) return (t + tau * std::expm1(-t / tau)) / dt;
  double ratio = dt / tau;
  return 1 - std::exp(-t / tau) * std::expm1(ratio) / ratio;
}

double rc_ramp_crossing(double tau, double dt, double fraction) {
  if (!(fraction > 0 && fraction < 1)) throw CeffError("a crossing fraction must lie between 0 and 1");
  double low = 0, high = std::max(dt, 0.0) + tau;
  while (rc_ramp_voltage(tau, dt, high) < fraction) high *= 2;
  for (int k = 0; k < 200 && high - low > 1e-18; ++k) {
    double middle = 0.5 * (low + high);
    (rc_ramp_voltage(tau, dt, middle) < fraction ? low : high) = middle;
  }
  return 0.5 * (low + high);
}

Thevenin fit_thevenin(double r, double c, double first, double t_first, double half, double t_half) {
  if (!(r > 0) || !(c > 0)) throw CeffError("the driver resistance and the load must be positive");
  if (!(first < half)) throw CeffError("the first crossing must come before the half one");
  double tau = r * c;
  double wanted = t_half - t_first;
  double step = gap(tau, 0, first, half);
  if (!(wanted >= step))
    throw CeffError("no ramp fits: the table goes from " + format_number("%.6g", first) + " to " + format_number("%.6g", half) + " of the swing in " +
                    format_number("%.6g", wanted * 1e12) + " ps, while a step behind " + format_number("%.6g", r) + " ohm into " + format_number("%.6g", c * 1e15) +
                    " fF takes " + format_number("%.6g", step * 1e12) + " ps");

  double low = 0, high = tau;
  while (gap(tau, high, first, half) < wanted) high *= 2;
  for (int k = 0; k < 200 && high - low > 1e-18; ++k) {
    double middle = 0.5 * (low + high);
    (gap(tau, middle, first, half) < wanted ? low : high) = middle;
  }
  Thevenin driver;
  driver.r = r;
  driver.dt = 0.5 * (low + high);
  driver.t0 = t_half - rc_ramp_crossing(tau, driver.dt, half);
  return driver;
}

double load_of_delay(const EdgeTables& tables, double input_slew, double delay) {
  const Table& table = *tables.half;
  std::vector<double> delays;
  for (double load : table.index_2) delays.push_back(interpolate(table, input_slew, load) * tables.time_unit);
  for (std::size_t j = 0; j + 1 < delays.size(); ++j) {
    if (delay >= delays[j] && delay <= delays[j + 1] && delays[j + 1] > delays[j]) {
      double load = linear(delays[j], table.index_2[j], delays[j + 1], table.index_2[j + 1], delay);
      return load * tables.capacitance_unit;
    }
  }
  throw CeffError("delay " + format_number("%.6g", delay * 1e12) + " ps lies outside the table at slew " + format_number("%.6g", input_slew) + " (" +
                  format_number("%.6g", delays.front() * 1e12) + " to " + format_number("%.6g", delays.back() * 1e12) + " ps)");
}

CeffResult effective_capacitance(const net::RcNet& net, const std::map<std::string, double>& pin_capacitance,
                                 const EdgeTables& tables, double input_slew, double r_driver, const CeffOptions& options) {
  if (!tables.first || !tables.half || !tables.last) throw CeffError("net " + net.name + ": a crossing table is missing");
  net::PiModel pi = net::pi_model(net, pin_capacitance);
  net::RcNet model = pi_net(pi);
  net::TreeResponse driving(model, {}, r_driver);

  // CEFF ITERATION
  CeffResult result;
  double ceff = pi.c1 + pi.c2;
  double previous = ceff;
  for (int k = 0;; ++k) {
    if (k == options.max_iterations)
      throw CeffError("net " + net.name + ": Ceff did not settle in " + std::to_string(options.max_iterations) +
                      " steps; the last two were " + format_number("%.6g", previous * 1e15) + " and " + format_number("%.6g", ceff * 1e15) + " fF");
    double t_first = lookup(tables, tables.first, input_slew, ceff);
    double t_half = lookup(tables, tables.half, input_slew, ceff);
    Thevenin driver = fit_thevenin(r_driver, ceff, tables.first_fraction, t_first, tables.half_fraction, t_half);
    net::Ramp ramp{driver.t0, driver.dt, 1.0};
    double at = driving.crossing("pi:1", ramp, tables.half_fraction);
    double charge = 0;
    for (const auto& [node, farads] : model.capacitance) charge += farads * driving.voltage(node, ramp, at);
    double target = charge / tables.half_fraction;
    double next = ceff + options.damping * (target - ceff);
    result.iterations = k + 1;
    previous = ceff;
    ceff = next;
    if (std::fabs(ceff - previous) < options.tolerance * previous) break;
  }

  // DRIVING POINT AND SINKS AT THE SETTLED CEFF
  double t_first = lookup(tables, tables.first, input_slew, ceff);
  double t_half = lookup(tables, tables.half, input_slew, ceff);
  result.driver = fit_thevenin(r_driver, ceff, tables.first_fraction, t_first, tables.half_fraction, t_half);
  result.charge_ceff = ceff;
  net::Ramp ramp{result.driver.t0, result.driver.dt, 1.0};
  result.delay = driving.crossing("pi:1", ramp, tables.half_fraction);
  double at_first = driving.crossing("pi:1", ramp, tables.first_fraction);
  double at_last = driving.crossing("pi:1", ramp, tables.last_fraction);
  result.ramp_slew = (at_last - at_first) / tables.slew_derate;

  // DRIVER-PIN SLEW, ONE PART OF THE EDGE AT A TIME
  auto charge_at = [&](double t) {
    double charge = 0;
    for (const auto& [node, farads] : model.capacitance) charge += farads * driving.voltage(node, ramp, t);
    return charge;
  };
  result.early_ceff = (charge_at(result.delay) - charge_at(at_first)) / (tables.half_fraction - tables.first_fraction);
  result.late_ceff = (charge_at(at_last) - charge_at(result.delay)) / (tables.last_fraction - tables.half_fraction);
  double early = segment_lookup(tables, tables.half, input_slew, result.early_ceff) -
                 segment_lookup(tables, tables.first, input_slew, result.early_ceff);
  double late = segment_lookup(tables, tables.last, input_slew, result.late_ceff) -
                segment_lookup(tables, tables.half, input_slew, result.late_ceff);
  result.slew = (early + late) / tables.slew_derate;
  result.ceff = load_of_delay(tables, input_slew, result.delay);

  // SINKS THROUGH THE WHOLE TREE
  net::TreeResponse tree(net, pin_capacitance, r_driver);
  auto slew_of = [&](const std::string& node) {
    return (tree.crossing(node, ramp, tables.last_fraction) - tree.crossing(node, ramp, tables.first_fraction)) /
           tables.slew_derate;
  };
  double driving_slew = slew_of(net.driver.node);
  for (const net::Connection& sink : net.sinks) {
    result.sink_delay[sink.node] = tree.crossing(sink.node, ramp, tables.half_fraction);
    result.sink_slew[sink.node] = result.slew * slew_of(sink.node) / driving_slew;
  }
  return result;
}

}  // namespace gipicap
