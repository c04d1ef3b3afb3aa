#include "device/seed.h"

#include <cmath>
#include <cstdlib>
#include <sstream>
#include <stdexcept>

#include "liberty/liberty_parser.h"
#include "spice/digest.h"
#include "util/text.h"

namespace gipicap::device {

namespace {

// the numbers the device line carries under the combined library's scale of 1 um
DeviceUnderTest device_of(const Group& group) {
  DeviceUnderTest device;
  device.line_model = group.model;
  device.subckt = true;
  device.p_channel = group.p_channel;
  device.w = group.w * 1e6;
  device.l = group.l * 1e6;
  device.m = group.fingers;
  return device;
}

DeviceConditions conditions_of(const SeedOptions& options, const Corner& corner) {
  return {options.models, corner.spec.section, corner.spec.vdd, corner.spec.temperature, options.decks};
}

// the one value of a top-level attribute, or InputError naming the file and the attribute
std::string attribute_text(const liberty::Group& file, const std::filesystem::path& devices, const std::string& name) {
  const liberty::Attribute* attribute = file.find(name);
  if (!attribute || attribute->values.size() != 1 || attribute->values.front().empty())
    throw InputError(devices.string() + ": no " + name);
  return attribute->values.front();
}

// Numbers are compared with the corner's as the writer prints them, to ten digits, so that a
// file written at this corner always matches it.
void check_corner(const liberty::Group& file, const std::filesystem::path& devices, const CornerSpec& corner) {
  std::string where = devices.string() + ": ";
  std::string name = attribute_text(file, devices, "corner");
  if (name != corner.name) throw InputError(where + "corner " + name + " against corner " + corner.name);

  const std::vector<std::pair<std::string, double>> conditions = {{"vdd", corner.vdd},
                                                                  {"temperature", corner.temperature}};
  for (const auto& [field, value] : conditions) {
    std::string text = attribute_text(file, devices, field);
    std::vector<double> numbers;
    try {
      numbers = liberty::parse_numbers(text);
    } catch (const liberty::ParseError& error) {
      throw InputError(where + field + ": " + error.what());
    }
    if (numbers.size() != 1) throw InputError(where + field + " must hold one number, not '" + text + "'");
    std::string written = format_number("%.10g", value);
    if (numbers.front() != std::strtod(written.c_str(), nullptr))
      throw InputError(where + field + " " + text + " against corner " + corner.name + "'s " + written);
  }
}

}  // namespace

bool CellSeed::ok() const {
  for (const GroupFit& fit : groups)
    if (!fit.ok) return false;
  return true;
}

double CellSeed::r_ds(const std::string& pin, const std::string& edge) const {
  std::string side = edge == "rise" ? "pull_up" : edge == "fall" ? "pull_down" : "";
  if (side.empty()) throw std::invalid_argument("edge must be rise or fall, not " + edge);
  double conductance = 0;
  for (const GroupFit& fit : groups) {
    if (fit.group.pin != pin || fit.group.side != side) continue;
    if (!fit.ok) throw std::runtime_error(cell->name + " " + pin + " " + side + " group has no r_DS: " + fit.failure);
    conductance += 1.0 / fit.r_ds;
  }
  if (conductance <= 0) throw std::runtime_error(cell->name + " " + pin + " has no " + side + " group");
  return 1.0 / conductance;
}

std::vector<CellSeed> fit_seeds(const std::vector<CellSpec>& cells, const std::vector<Corner>& corners,
                                const SeedOptions& options, const spice::PoolOptions& pool) {
  // GROUPS OF EVERY CELL AND CORNER
  std::vector<CellSeed> seeds;
  for (const CellSpec& cell : cells) {
    std::string text = spice::read_text(spice::expand_environment(netlist_of(options.netlist, cell)));
    std::vector<Transistor> transistors = read_transistors(text, cell.name);
    std::vector<std::string> outputs;
    for (const PinSpec& pin : cell.pins)
      if (pin.direction == "output") outputs.push_back(pin.name);
    std::vector<Group> groups = output_groups(transistors, outputs);
    for (const Corner& corner : corners) {
      CellSeed seed;
      seed.cell = &cell;
      seed.corner = &corner;
      for (const Group& group : groups) seed.groups.push_back({group, false, "", {}, 0, {}});
      seeds.push_back(seed);
    }
  }

  // LAMBDA AND DIODE DECKS
  std::vector<std::string> decks;
  for (const CellSeed& seed : seeds)
    for (const GroupFit& fit : seed.groups) {
      DeviceUnderTest device = device_of(fit.group);
      DeviceConditions conditions = conditions_of(options, *seed.corner);
      decks.push_back(render_lambda_deck(device, conditions));
      decks.push_back(render_diode_deck(device, conditions));
    }
  std::vector<spice::RunOutput> runs = spice::run_decks(decks, pool);

  // FITS
  std::size_t next = 0;
  for (CellSeed& seed : seeds)
    for (GroupFit& fit : seed.groups) {
      DeviceUnderTest device = device_of(fit.group);
      std::string name = device_name(device);
      double vdd = seed.corner->spec.vdd;
      const spice::RunOutput& lambda_run = runs.at(next++);
      const spice::RunOutput& diode_run = runs.at(next++);
      try {
        LambdaPoints q = parse_lambda_output(lambda_run, name, vdd);
        DiodeSweep sweep = parse_diode_output(diode_run, name, vdd);
        double lambda = lambda_from_points(q.v_ds, q.i_d, q.v_ds2, q.i_d2);
        fit.law = fit_square_law(sweep.v, sweep.i, lambda, vdd);
        fit.r_ds = r_ds(fit.law, vdd);
        fit.ok = true;
      } catch (const FitError& error) {
        fit.failure = error.what();
      }
    }

  // PLAYBACK OF EACH FITTED CARD
  std::vector<std::string> playbacks;
  for (const CellSeed& seed : seeds)
    for (const GroupFit& fit : seed.groups)
      if (fit.ok) playbacks.push_back(render_playback_deck(fit.law, device_of(fit.group), conditions_of(options, *seed.corner)));
  std::vector<spice::RunOutput> played = spice::run_decks(playbacks, pool);
  next = 0;
  for (CellSeed& seed : seeds)
    for (GroupFit& fit : seed.groups) {
      if (!fit.ok) continue;
      DeviceUnderTest device = device_of(fit.group);
      double vdd = seed.corner->spec.vdd;
      try {
        fit.playback.card = level1_card(fit.law, device.p_channel, seed.corner->spec.temperature);
        fit.playback.simulated = parse_playback_output(played.at(next++), device_name(device), vdd);
        fit.playback.predicted = square_law_current(fit.law, vdd, vdd);
        if (!playback_within(fit.playback.simulated, fit.playback.predicted, options.playback_fraction))
          throw FitError("the level-1 card gives " + format_number("%.6e", fit.playback.simulated) +
                         " A where the fit gives " + format_number("%.6e", fit.playback.predicted) + " A");
      } catch (const FitError& error) {
        fit.ok = false;
        fit.failure = std::string("playback: ") + error.what();
      }
    }
  return seeds;
}

double read_seed_r_ds(const std::filesystem::path& devices, const std::string& pin, const std::string& edge,
                      const CornerSpec& corner) {
  liberty::Group file = liberty::parse_file(devices);
  check_corner(file, devices, corner);

  const liberty::Group* group = file.child("pin", pin);
  if (!group) throw std::runtime_error(devices.string() + " has no pin " + pin);
  const liberty::Attribute* value = group->find(edge + "_r_ds");
  if (!value || value->values.empty()) throw std::runtime_error(devices.string() + " pin " + pin + " has no " + edge + "_r_ds");
  double ohms = std::stod(value->values[0]);
  if (!(ohms > 0) || !std::isfinite(ohms)) throw std::runtime_error(devices.string() + " pin " + pin + ": " + edge + "_r_ds is not positive");
  return ohms;
}

std::string write_devices(const CellSeed& seed, const std::string& provenance) {
  const CellSpec& cell = *seed.cell;
  std::ostringstream out;
  out << "/* " << provenance << " */\n";
  out << "/* Square-law fit of each output group, one finger at its drawn W and L with m fingers. Units: V, A, "
         "ohm, um; k in A/V^2, lambda in 1/V. rise_r_ds is the pull-up groups in parallel, fall_r_ds the "
         "pull-down ones. */\n";
  out << "devices (\"" << cell.name << "\") {\n";
  out << "  corner : \"" << seed.corner->spec.name << "\";\n";
  out << "  vdd : " << format_number("%.10g", seed.corner->spec.vdd) << ";\n";
  out << "  temperature : " << format_number("%.10g", seed.corner->spec.temperature) << ";\n";
  for (const PinSpec& pin : cell.pins) {
    if (pin.direction != "output") continue;
    out << "  pin (\"" << pin.name << "\") {\n";
    for (const char* edge : {"rise", "fall"}) {
      try {
        out << "    " << edge << "_r_ds : " << format_number("%.6e", seed.r_ds(pin.name, edge)) << ";\n";
      } catch (const std::runtime_error&) {
        // no seed for a side with a failed group; the group below says why
      }
    }
    for (const GroupFit& fit : seed.groups) {
      if (fit.group.pin != pin.name) continue;
      std::string names;
      for (const std::string& name : fit.group.names) names += (names.empty() ? "" : " ") + name;
      out << "    group (\"" << fit.group.side << "\") {\n";
      out << "      model : \"" << fit.group.model << "\";\n";
      out << "      devices : \"" << names << "\";\n";
      out << "      w : " << format_number("%.10g", fit.group.w * 1e6) << ";\n";
      out << "      l : " << format_number("%.10g", fit.group.l * 1e6) << ";\n";
      out << "      m : " << fit.group.fingers << ";\n";
      if (!fit.ok) {
        std::string failure = fit.failure;
        for (char& c : failure)
          if (c == '"' || c == '\n') c = '\'';
        out << "      failed : \"" << failure << "\";\n";
      } else {
        out << "      k : " << format_number("%.6e", fit.law.k) << ";\n";
        out << "      vt : " << format_number("%.6e", fit.law.vt) << ";\n";
        out << "      lambda : " << format_number("%.6e", fit.law.lambda) << ";\n";
        out << "      r_ds : " << format_number("%.6e", fit.r_ds) << ";\n";
        out << "      rms_error : " << format_number("%.6e", fit.law.rms_error) << ";\n";
        out << "      window : \"" << format_number("%.10g", fit.law.window_low) << " "
            << format_number("%.10g", fit.law.window_high) << " " << fit.law.points << "\";\n";
        out << "      playback : \"" << format_number("%.6e", fit.playback.simulated) << " "
            << format_number("%.6e", fit.playback.predicted) << "\";\n";
      }
      out << "    }\n";
    }
    out << "  }\n";
  }
  out << "}\n";
  return out.str();
}

}  // namespace gipicap::device
