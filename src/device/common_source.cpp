#include "device/common_source.h"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <map>
#include <sstream>
#include <utility>
#include <vector>

#include "liberty/liberty_parser.h"
#include "spice/digest.h"
#include "spice/template.h"
#include "util/text.h"

namespace gipicap::device {

namespace {

using spice::starts_with;
using spice::trim;

// ngspice prints six significant digits
constexpr double kBiasMatch = 1e-5;       // V
constexpr double kFrequencyMatch = 1e-5;  // of the frequency set
constexpr double kPhaseMatch = 1e-3;      // degrees
constexpr double kPi = 3.14159265358979323846;

// the whole text as one number
bool read_number(const std::string& text, double& value) {
  if (text.empty() || std::isspace(static_cast<unsigned char>(text.front()))) return false;
  errno = 0;
  char* stop = nullptr;
  value = std::strtod(text.c_str(), &stop);
  return stop == text.c_str() + text.size() && errno != ERANGE;
}

// .DEVICES FILE

const liberty::Group& only_child(const liberty::Group& parent, const std::string& type, const std::string& name,
                                 const std::string& where) {
  const liberty::Group* found = nullptr;
  for (const liberty::Group* group : parent.children(type)) {
    if (group->name() != name) continue;
    if (found) throw FitError(where + " has " + type + " " + name + " twice");
    found = group;
  }
  if (!found) throw FitError(where + " has no " + type + " " + name);
  return *found;
}

const liberty::Attribute& only_attribute(const liberty::Group& group, const std::string& name, const std::string& where) {
  std::vector<const liberty::Attribute*> found = group.find_all(name);
  if (found.empty()) throw FitError(where + " has no " + name);
  if (found.size() > 1) throw FitError(where + " has " + name + " twice");
  if (found.front()->complex || found.front()->values.size() != 1)
    throw FitError(where + ": " + name + " is not a single value");
  return *found.front();
}

std::string text_of(const liberty::Group& group, const std::string& name, const std::string& where) {
  std::string text = only_attribute(group, name, where).values.front();
  if (text.empty()) throw FitError(where + ": " + name + " is empty");
  return text;
}

double number_of(const liberty::Group& group, const std::string& name, const std::string& where) {
  std::string text = only_attribute(group, name, where).values.front();
  double value = 0;
  if (!read_number(text, value)) throw FitError(where + ": garbled " + name + " '" + text + "'");
  if (!std::isfinite(value)) throw FitError(where + ": " + name + " is not finite");
  return value;
}

// OUTPUT LINES

struct Line {
  std::string kind;
  std::vector<std::string> names;
};

const std::vector<Line> kLines = {{"op", {"v_g", "v_d", "i_d", "g_m"}}, {"ac", {"frequency", "gain", "phase"}}};

std::string listed(const std::vector<std::string>& names) {
  std::string text;
  for (const std::string& name : names) text += (text.empty() ? "" : ", ") + name;
  return text;
}

// the figures of one "gipicap KIND name=value ..." line
std::map<std::string, double> read_fields(std::istringstream& words, const Line& expected, const std::string& line,
                                          const std::string& where) {
  std::map<std::string, double> fields;
  std::string word;
  while (words >> word) {
    std::size_t equals = word.find('=');
    std::string name = word.substr(0, equals);
    bool known = false;
    for (const std::string& wanted : expected.names) known = known || wanted == name;
    if (equals == std::string::npos || !known)
      throw FitError(where + ": unexpected field '" + word + "' in line '" + line + "'");
    if (fields.count(name)) throw FitError(where + ": " + name + " twice in line '" + line + "'");
    std::string text = word.substr(equals + 1);
    double value = 0;
    if (!read_number(text, value)) throw FitError(where + ": garbled " + name + " in line '" + line + "'");
    if (!std::isfinite(value)) throw FitError(where + ": " + name + " is not finite in line '" + line + "'");
    fields[name] = value;
  }
  for (const std::string& name : expected.names)
    if (!fields.count(name)) throw FitError(where + ": line '" + line + "' has no " + name);
  return fields;
}

}  // namespace

FittedGroup read_fitted_group(const std::filesystem::path& devices, const std::string& pin, const std::string& side) {
  std::string where = devices.string();
  liberty::Group file;
  try {
    file = liberty::parse_file(devices);
  } catch (const liberty::ParseError& error) {
    throw FitError(error.what());
  }
  if (file.type != "devices" || file.names.size() != 1 || file.name().empty())
    throw FitError(where + " is not a devices file of one cell");

  FittedGroup fitted;
  fitted.cell = file.name();
  fitted.pin = pin;
  fitted.side = side;
  fitted.corner = text_of(file, "corner", where);
  fitted.vdd = number_of(file, "vdd", where);

  const liberty::Group& pin_group = only_child(file, "pin", pin, where);
  where += " pin " + pin;
  const liberty::Group& group = only_child(pin_group, "group", side, where);
  where += " group " + side;
  if (const liberty::Attribute* failed = group.find("failed"))
    throw FitError(where + " failed its fit: " + (failed->values.empty() ? std::string() : failed->values.front()));

  // device as the fit ran it
  DeviceUnderTest& device = fitted.device;
  device.line_model = text_of(group, "model", where);
  device.subckt = true;
  device.p_channel = side == "pull_up";
  bool pfet = device.line_model.find("pfet") != std::string::npos;
  bool nfet = device.line_model.find("nfet") != std::string::npos;
  if ((side != "pull_up" && side != "pull_down") || pfet == nfet || pfet != device.p_channel)
    throw FitError(where + ": model " + device.line_model + " is not of the side " + side);
  device.w = number_of(group, "w", where);
  device.l = number_of(group, "l", where);
  double m = number_of(group, "m", where);
  if (!(m >= 1 && m <= 1e6) || m != std::floor(m))
    throw FitError(where + ": m " + format_number("%.6g", m) + " is not a whole count");
  device.m = static_cast<int>(m);
  if (!(device.w > 0) || !(device.l > 0)) throw FitError(where + ": w and l must be positive");

  // square law
  fitted.law.k = number_of(group, "k", where);
  fitted.law.vt = number_of(group, "vt", where);
  fitted.law.lambda = number_of(group, "lambda", where);
  return fitted;
}

CommonSourcePrediction predict_common_source(const SquareLaw& law, double vdd) {
  for (double value : {law.k, law.vt, law.lambda, vdd})
    if (!std::isfinite(value)) throw FitError("common-source stage: a parameter is not finite");
  if (!(law.k > 0)) throw FitError("common-source stage: k " + format_number("%.6g", law.k) + " A/V^2 is not positive");
  if (!(law.lambda > 0))
    throw FitError("common-source stage: lambda " + format_number("%.6g", law.lambda) + " 1/V is not positive");
  if (!(vdd > 0)) throw FitError("common-source stage: vdd " + format_number("%.6g", vdd) + " V is not positive");

  CommonSourcePrediction stage;
  stage.vdd = vdd;
  stage.v_g = vdd / 2;
  stage.v_d = vdd / 2;
  double overdrive = stage.v_g - law.vt;
  if (!(overdrive > 0))
    throw FitError("common-source stage: V_G " + format_number("%.6g", stage.v_g) + " V is not above Vt " +
                   format_number("%.6g", law.vt) + " V, an overdrive of " + format_number("%.6g", overdrive) +
                   " V, so the stage cannot be biased");

  double v_ds = stage.v_d;
  try {
    stage.i_d = square_law_current(law, stage.v_g, v_ds);
  } catch (const FitError& error) {
    throw FitError(std::string("common-source stage: ") + error.what());
  }
  stage.r_d = (vdd - stage.v_d) / stage.i_d;
  stage.g_m = std::sqrt(2 * law.k * stage.i_d * (1 + law.lambda * v_ds));
  stage.r_o = (1 / law.lambda + v_ds) / stage.i_d;
  stage.a_v = -stage.g_m * (stage.r_o * stage.r_d / (stage.r_o + stage.r_d));
  return stage;
}

std::string op_point_vector(const DeviceUnderTest& device, const std::string& quantity) {
  // The kit's subckt holds one M device named after the subckt itself.
  std::string name = device.subckt ? "m.xdut.m" + device.line_model : "mdut";
  for (char& c : name) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return "@" + name + "[" + quantity + "]";
}

std::string render_common_source_deck(const DeviceUnderTest& device, const DeviceConditions& conditions,
                                      const CommonSourcePrediction& prediction) {
  std::string instance = device_line(device);
  if (device.p_channel)
    throw FitError("device " + device_name(device) + ": the common-source deck takes an n-channel device");
  if (!(conditions.vdd > 0) || conditions.vdd != prediction.vdd)
    throw FitError("device " + device_name(device) + ": the stage was predicted at " +
                   format_number("%.6g", prediction.vdd) + " V, the deck runs at " +
                   format_number("%.6g", conditions.vdd) + " V");
  if (!(prediction.r_d > 0) || !std::isfinite(prediction.r_d))
    throw FitError("device " + device_name(device) + ": R_D " + format_number("%.6g", prediction.r_d) +
                   " ohm is not usable");

  spice::Values values;
  values.text("device", device_name(device));
  values.text("models", "\"" + conditions.models + "\"");
  values.text("section", conditions.section);
  values.celsius("temperature", conditions.temperature);
  values.volts("vdd", conditions.vdd);
  values.volts("v_g", prediction.v_g);
  values.text("r_d", spice::format_si(prediction.r_d));
  values.text("instance", instance);
  values.text("g_m", op_point_vector(device, "gm"));
  values.text("frequency", spice::format_si(kCommonSourceFrequency));
  return spice::Template::load(conditions.decks / "device_common_source.sp").render(values);
}

CommonSourceRun parse_common_source_output(const spice::RunOutput& run, const std::string& device, double v_g) {
  std::string where = "device " + device + ", common_source deck";

  // errors and exit status
  std::vector<std::string> lines;
  std::istringstream in(run.output);
  std::string raw;
  while (std::getline(in, raw)) {
    std::string line = trim(raw);
    if (starts_with(line, "Error") || starts_with(line, "error:") || line.find("Error:") != std::string::npos ||
        line.find("simulation(s) aborted") != std::string::npos)
      throw FitError(where + ": ngspice reports '" + line + "'");
    if (starts_with(line, "gipicap")) lines.push_back(line);
  }
  if (run.exit_status != 0)
    throw FitError(where + ": ngspice stopped with status " + std::to_string(run.exit_status));

  // one line of each kind
  std::map<std::string, std::map<std::string, double>> read;
  for (const std::string& line : lines) {
    std::istringstream words(line);
    std::string head, kind;
    words >> head >> kind;
    const Line* expected = nullptr;
    for (const Line& known : kLines)
      if (known.kind == kind) expected = &known;
    if (head != "gipicap" || !expected) throw FitError(where + ": unexpected line '" + line + "'");
    if (read.count(kind))
      throw FitError(where + ": the " + kind + " line (" + listed(expected->names) + ") is printed twice");
    read[kind] = read_fields(words, *expected, line, where);
  }
  for (const Line& known : kLines)
    if (!read.count(known.kind))
      throw FitError(where + ": no " + known.kind + " line, so " + listed(known.names) + " are missing");

  // figures
  std::map<std::string, double>& op = read["op"];
  std::map<std::string, double>& ac = read["ac"];
  if (std::fabs(op["v_g"] - v_g) > kBiasMatch)
    throw FitError(where + ": v_g=" + format_number("%.6g", op["v_g"]) + " where " + format_number("%.6g", v_g) +
                   " V was set");
  if (std::fabs(ac["frequency"] - kCommonSourceFrequency) > kFrequencyMatch * kCommonSourceFrequency)
    throw FitError(where + ": frequency=" + format_number("%.6g", ac["frequency"]) + " where " +
                   format_number("%.6g", kCommonSourceFrequency) + " Hz was set");
  if (ac["gain"] < 0)
    throw FitError(where + ": gain=" + format_number("%.6g", ac["gain"]) + " is a negative magnitude");
  if (std::fabs(ac["phase"]) > 180 + kPhaseMatch)
    throw FitError(where + ": phase=" + format_number("%.6g", ac["phase"]) + " is outside +-180 degrees");

  CommonSourceRun result;
  result.v_g = op["v_g"];
  result.v_d = op["v_d"];
  result.i_d = op["i_d"];
  result.g_m = op["g_m"];
  result.frequency = ac["frequency"];
  result.gain = ac["gain"];
  result.phase = ac["phase"];
  result.a_v = result.gain * std::cos(result.phase * kPi / 180);
  return result;
}

CommonSourceRun run_common_source(const DeviceUnderTest& device, const DeviceConditions& conditions,
                                  const CommonSourcePrediction& prediction, const spice::PoolOptions& pool) {
  std::vector<spice::RunOutput> runs =
      spice::run_decks({render_common_source_deck(device, conditions, prediction)}, pool);
  return parse_common_source_output(runs.at(0), device_name(device), prediction.v_g);
}

std::string write_common_source(const FittedGroup& fitted, const CommonSourcePrediction& prediction,
                                const CommonSourceRun& run, const std::string& provenance) {
  std::ostringstream out;
  out << "/* " << provenance << " */\n";
  out << "/* Common-source stage of one fitted group at mid-supply: the gate at VDD/2, the source and body at "
         "ground, and R_D from VDD chosen so that the square law puts the drain at VDD/2. Each figure is "
         "predicted from the fit and simulated by ngspice with the device at its drawn W, L and m. Units: V, A, S, "
         "ohm, Hz, degrees, um; k in A/V^2, lambda in 1/V. The simulated A_v is |v(d)| cos(phase) for 1 V at the "
         "gate. */\n";
  out << "common_source (\"" << fitted.cell << "\") {\n";
  out << "  corner : \"" << fitted.corner << "\";\n";
  out << "  vdd : " << format_number("%.10g", prediction.vdd) << ";\n";
  out << "  pin (\"" << fitted.pin << "\") {\n";
  out << "    group (\"" << fitted.side << "\") {\n";
  out << "      model : \"" << fitted.device.line_model << "\";\n";
  out << "      w : " << format_number("%.10g", fitted.device.w) << ";\n";
  out << "      l : " << format_number("%.10g", fitted.device.l) << ";\n";
  out << "      m : " << fitted.device.m << ";\n";
  out << "      k : " << format_number("%.6e", fitted.law.k) << ";\n";
  out << "      vt : " << format_number("%.6e", fitted.law.vt) << ";\n";
  out << "      lambda : " << format_number("%.6e", fitted.law.lambda) << ";\n";
  out << "      v_g : " << format_number("%.10g", prediction.v_g) << ";\n";
  out << "      r_d : " << format_number("%.6e", prediction.r_d) << ";\n";
  out << "      r_o : " << format_number("%.6e", prediction.r_o) << ";\n";
  out << "      frequency : " << format_number("%.10g", run.frequency) << ";\n";
  out << "      predicted_v_d : " << format_number("%.6e", prediction.v_d) << ";\n";
  out << "      simulated_v_d : " << format_number("%.6e", run.v_d) << ";\n";
  out << "      predicted_i_d : " << format_number("%.6e", prediction.i_d) << ";\n";
  out << "      simulated_i_d : " << format_number("%.6e", run.i_d) << ";\n";
  out << "      predicted_g_m : " << format_number("%.6e", prediction.g_m) << ";\n";
  out << "      simulated_g_m : " << format_number("%.6e", run.g_m) << ";\n";
  out << "      predicted_a_v : " << format_number("%.6e", prediction.a_v) << ";\n";
  out << "      simulated_a_v : " << format_number("%.6e", run.a_v) << ";\n";
  out << "      simulated_phase : " << format_number("%.6e", run.phase) << ";\n";
  out << "    }\n";
  out << "  }\n";
  out << "}\n";
  return out.str();
}

}  // namespace gipicap::device
