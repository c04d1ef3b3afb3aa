#include "device/measure.h"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <sstream>

#include "spice/digest.h"
#include "spice/template.h"
#include "util/text.h"

namespace gipicap::device {

namespace {

using spice::starts_with;
using spice::trim;

constexpr double kGateFraction = 0.6;   // V_GS of Q and Q', of VDD
constexpr double kDrainFraction = 0.75;  // V_DS of Q, of VDD
constexpr double kDiodeStep = 0.01;     // V
// ngspice prints six significant digits, so a printed bias of up to 2 V may be off by 5 uV
constexpr double kBiasMatch = 1e-5;    // V

// the lines "gipicap KIND name=value ..." of one run, each with the names in order
std::vector<std::vector<double>> read_lines(const spice::RunOutput& run, const std::string& device,
                                            const std::string& kind, const std::vector<std::string>& names) {
  std::string where = "device " + device + ", " + kind + " deck";
  std::vector<std::vector<double>> rows;
  std::istringstream in(run.output);
  std::string raw;
  while (std::getline(in, raw)) {
    std::string line = trim(raw);
    if (starts_with(line, "Error") || starts_with(line, "error:") || line.find("Error:") != std::string::npos ||
        line.find("simulation(s) aborted") != std::string::npos)
      throw FitError(where + ": ngspice reports '" + line + "'");
    if (!starts_with(line, "gipicap")) continue;

    std::istringstream words(line);
    std::string head, word;
    words >> head >> word;
    if (head != "gipicap" || word != kind) throw FitError(where + ": unexpected line '" + line + "'");
    std::vector<double> row;
    for (const std::string& name : names) {
      if (!(words >> word) || !starts_with(word, name + "="))
        throw FitError(where + ": line '" + line + "' has no " + name + "=");
      std::string text = word.substr(name.size() + 1);
      errno = 0;
      char* stop = nullptr;
      double value = std::strtod(text.c_str(), &stop);
      if (text.empty() || stop != text.c_str() + text.size() || errno == ERANGE)
        throw FitError(where + ": garbled " + name + " in line '" + line + "'");
      if (!std::isfinite(value)) throw FitError(where + ": " + name + " is not finite in line '" + line + "'");
      row.push_back(value);
    }
    if (words >> word) throw FitError(where + ": extra field '" + word + "' in line '" + line + "'");
    rows.push_back(row);
  }
  if (run.exit_status != 0)
    throw FitError(where + ": ngspice stopped with status " + std::to_string(run.exit_status));
  return rows;
}

void check_count(const std::vector<std::vector<double>>& rows, std::size_t expected, const std::string& device,
                 const std::string& kind) {
  if (rows.size() != expected)
    throw FitError("device " + device + ", " + kind + " deck: " + std::to_string(rows.size()) + " '" + kind +
                   "' line(s) where " + std::to_string(expected) + " are due");
}

void check_bias(double printed, double wanted, const std::string& device, const std::string& kind,
                const std::string& name, std::size_t line) {
  if (std::fabs(printed - wanted) > kBiasMatch)
    throw FitError("device " + device + ", " + kind + " deck: " + kind + " line " + std::to_string(line) + " has " +
                   name + "=" + format_number("%.6g", printed) + " where " + format_number("%.6g", wanted) +
                   " V was set");
}

// source rail and the sign of gate and drain voltages taken from the source
double rail(const DeviceUnderTest& device, double vdd) { return device.p_channel ? vdd : 0.0; }
double sign(const DeviceUnderTest& device) { return device.p_channel ? -1.0 : 1.0; }

spice::Values common_values(const DeviceUnderTest& device, const DeviceConditions& conditions) {
  if (!std::isfinite(conditions.vdd) || conditions.vdd <= 0)
    throw FitError("device " + device_name(device) + ": vdd " + format_number("%.6g", conditions.vdd) +
                   " is not usable");
  spice::Values values;
  values.text("device", device_name(device));
  values.text("models", "\"" + conditions.models + "\"");
  values.text("section", conditions.section);
  values.celsius("temperature", conditions.temperature);
  values.volts("rail", rail(device, conditions.vdd));
  values.text("instance", device_line(device));
  return values;
}

}  // namespace

std::string device_name(const DeviceUnderTest& device) {
  char size[80];
  std::snprintf(size, sizeof size, " w=%.12g l=%.12g m=%d", device.w, device.l, device.m);
  return device.line_model + size;
}

std::string device_line(const DeviceUnderTest& device) {
  if (device.line_model.empty() || device.line_model.find_first_of(" \t\r\n") != std::string::npos)
    throw FitError("device '" + device.line_model + "': the model name is empty or holds a space");
  if (!(device.w > 0) || !(device.l > 0) || !std::isfinite(device.w) || !std::isfinite(device.l) || device.m < 1)
    throw FitError("device " + device_name(device) + ": w, l and m must be positive");
  return std::string(device.subckt ? "xdut" : "mdut") + " d g s b " + device_name(device);
}

int diode_steps(double vdd) {
  if (!std::isfinite(vdd) || vdd <= 0)
    throw FitError("diode sweep: vdd " + format_number("%.6g", vdd) + " is not usable");
  return static_cast<int>(std::ceil(vdd / kDiodeStep - 1e-6));
}

std::string render_lambda_deck(const DeviceUnderTest& device, const DeviceConditions& conditions) {
  spice::Values values = common_values(device, conditions);
  double vdd = conditions.vdd;
  values.volts("v_gs", sign(device) * kGateFraction * vdd);
  values.volts("v_ds", sign(device) * kDrainFraction * vdd);
  values.volts("v_ds2", sign(device) * vdd);
  return spice::Template::load(conditions.decks / "device_lambda.sp").render(values);
}

std::string render_diode_deck(const DeviceUnderTest& device, const DeviceConditions& conditions) {
  spice::Values values = common_values(device, conditions);
  double vdd = conditions.vdd;
  values.volts("v_stop", sign(device) * vdd);
  values.volts("v_step", sign(device) * vdd / diode_steps(vdd));
  return spice::Template::load(conditions.decks / "device_diode.sp").render(values);
}

std::string level1_card(const SquareLaw& law, bool p_channel, double temperature) {
  for (double value : {law.k, law.vt, law.lambda, temperature})
    if (!std::isfinite(value)) throw FitError("level-1 card: a parameter is not finite");
  if (!(law.k > 0) || law.lambda < 0) throw FitError("level-1 card: k must be positive and lambda not negative");
  std::string vto = spice::format_si(p_channel ? -law.vt : law.vt);
  return ".model fit " + std::string(p_channel ? "pmos" : "nmos") + " level=1 kp=" + spice::format_si(law.k) +
         " vto=" + vto + " lambda=" + spice::format_si(law.lambda) + " tnom=" + spice::format_si(temperature);
}

std::string render_playback_deck(const SquareLaw& law, const DeviceUnderTest& device,
                                 const DeviceConditions& conditions) {
  if (!std::isfinite(conditions.vdd) || conditions.vdd <= 0)
    throw FitError("device " + device_name(device) + ": vdd " + format_number("%.6g", conditions.vdd) +
                   " is not usable");
  spice::Values values;
  values.text("device", device_name(device));
  values.celsius("temperature", conditions.temperature);
  values.text("card", level1_card(law, device.p_channel, conditions.temperature));
  values.volts("rail", rail(device, conditions.vdd));
  values.volts("v_ds", sign(device) * conditions.vdd);
  return spice::Template::load(conditions.decks / "device_playback.sp").render(values);
}

LambdaPoints parse_lambda_output(const spice::RunOutput& run, const std::string& device, double vdd) {
  auto rows = read_lines(run, device, "lambda", {"v_ds", "i_d"});
  check_count(rows, 2, device, "lambda");
  check_bias(rows[0][0], kDrainFraction * vdd, device, "lambda", "v_ds", 1);
  check_bias(rows[1][0], vdd, device, "lambda", "v_ds", 2);
  return {rows[0][0], rows[0][1], rows[1][0], rows[1][1]};
}

DiodeSweep parse_diode_output(const spice::RunOutput& run, const std::string& device, double vdd) {
  int steps = diode_steps(vdd);
  auto rows = read_lines(run, device, "diode", {"v", "i"});
  check_count(rows, steps + 1, device, "diode");
  DiodeSweep sweep;
  for (int n = 0; n <= steps; ++n) {
    check_bias(rows[n][0], vdd * n / steps, device, "diode", "v", n + 1);
    sweep.v.push_back(rows[n][0]);
    sweep.i.push_back(rows[n][1]);
  }
  return sweep;
}

double parse_playback_output(const spice::RunOutput& run, const std::string& device, double vdd) {
  auto rows = read_lines(run, device, "playback", {"v_gs", "v_ds", "i_d"});
  check_count(rows, 1, device, "playback");
  check_bias(rows[0][0], vdd, device, "playback", "v_gs", 1);
  check_bias(rows[0][1], vdd, device, "playback", "v_ds", 1);
  return rows[0][2];
}

DeviceMeasurement measure_device(const DeviceUnderTest& device, const DeviceConditions& conditions,
                                 const spice::PoolOptions& pool) {
  std::vector<std::string> decks = {render_lambda_deck(device, conditions), render_diode_deck(device, conditions)};
  std::vector<spice::RunOutput> runs = spice::run_decks(decks, pool);
  std::string name = device_name(device);
  DeviceMeasurement measured;
  measured.lambda = parse_lambda_output(runs.at(0), name, conditions.vdd);
  measured.diode = parse_diode_output(runs.at(1), name, conditions.vdd);
  return measured;
}

DeviceFit fit_device(const DeviceUnderTest& device, const DeviceConditions& conditions,
                     const spice::PoolOptions& pool) {
  DeviceFit fit;
  fit.measured = measure_device(device, conditions, pool);
  try {
    const LambdaPoints& q = fit.measured.lambda;
    double lambda = lambda_from_points(q.v_ds, q.i_d, q.v_ds2, q.i_d2);
    fit.law = fit_square_law(fit.measured.diode.v, fit.measured.diode.i, lambda, conditions.vdd);
    fit.r_ds = r_ds(fit.law, conditions.vdd);
  } catch (const FitError& error) {
    throw FitError("device " + device_name(device) + ": " + error.what());
  }
  return fit;
}

Playback play_back(const SquareLaw& law, const DeviceUnderTest& device, const DeviceConditions& conditions,
                   const spice::PoolOptions& pool) {
  Playback playback;
  playback.card = level1_card(law, device.p_channel, conditions.temperature);
  std::vector<spice::RunOutput> runs = spice::run_decks({render_playback_deck(law, device, conditions)}, pool);
  playback.simulated = parse_playback_output(runs.at(0), device_name(device), conditions.vdd);
  try {
    playback.predicted = square_law_current(law, conditions.vdd, conditions.vdd);
  } catch (const FitError& error) {
    throw FitError("device " + device_name(device) + ": " + error.what());
  }
  return playback;
}

}  // namespace gipicap::device
