#include "liberty/corner.h"

#include <cmath>
#include <cstdlib>
#include <toml++/toml.hpp>

namespace gipicap {

namespace fs = std::filesystem;

namespace {

std::string text_of(const liberty::Attribute* attribute) {
  return attribute->values.empty() ? std::string() : attribute->values.front();
}

double number(const std::string& where, const std::string& name, const std::string& text) {
  std::vector<double> values;
  try {
    values = liberty::parse_numbers(text);
  } catch (const liberty::ParseError&) {
    throw InputError(where + ": " + name + " is not a number: '" + text + "'");
  }
  if (values.size() != 1) throw InputError(where + ": " + name + " must hold one number, not '" + text + "'");
  return values.front();
}

double required_number(const liberty::Group& group, const std::string& where, const std::string& name) {
  const liberty::Attribute* attribute = group.find(name);
  if (!attribute) throw InputError(where + ": the header has no " + name);
  return number(where, name, text_of(attribute));
}

std::string required_text(const liberty::Group& group, const std::string& where, const std::string& name) {
  const liberty::Attribute* attribute = group.find(name);
  if (!attribute || text_of(attribute).empty()) throw InputError(where + ": the header has no " + name);
  return text_of(attribute);
}

}  // namespace

double unit_scale(const std::string& where, const std::string& name, const std::string& text,
                  const std::string& base) {
  // "1ns", "10ps", "1V"
  char* stop = nullptr;
  double count = std::strtod(text.c_str(), &stop);
  std::size_t split = static_cast<std::size_t>(stop - text.c_str());
  if (split == 0 || !(count > 0)) throw InputError(where + ": " + name + " has no number: '" + text + "'");
  std::string unit = text.substr(split);
  if (unit.size() < base.size() || unit.compare(unit.size() - base.size(), base.size(), base) != 0)
    throw InputError(where + ": " + name + " is not in " + base + ": '" + text + "'");
  std::string prefix = unit.substr(0, unit.size() - base.size());
  double scale = 0;
  if (prefix.empty()) scale = 1;
  else if (prefix == "m") scale = 1e-3;
  else if (prefix == "u") scale = 1e-6;
  else if (prefix == "n") scale = 1e-9;
  else if (prefix == "p") scale = 1e-12;
  else if (prefix == "f") scale = 1e-15;
  else throw InputError(where + ": " + name + " has an unknown prefix: '" + text + "'");
  return count * scale;
}

double load_unit_farads(double value, const std::string& unit) {
  std::string lower = unit;
  for (char& c : lower) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return value * (lower == "pf" ? 1e-12 : lower == "ff" ? 1e-15 : 0);
}

CornerSpec read_corner_spec(const fs::path& path) {
  toml::table table;
  try {
    table = toml::parse_file(path.string());
  } catch (const toml::parse_error& error) {
    throw InputError(path.string() + ": " + std::string(error.description()));
  }
  CornerSpec spec;
  spec.source = path;
  auto text = [&](const char* key) {
    auto value = table[key].value<std::string>();
    if (!value) throw InputError(path.string() + ": missing string '" + key + "'");
    return *value;
  };
  auto real = [&](const char* key) {
    auto value = table[key].value<double>();
    if (!value) throw InputError(path.string() + ": missing number '" + key + "'");
    return *value;
  };
  spec.name = text("name");
  spec.section = text("section");
  spec.vdd = real("vdd");
  spec.temperature = real("temperature");
  spec.pdk = text("pdk");
  spec.kit = text("kit");
  spec.liberty = text("liberty");
  for (auto&& [key, value] : table) {
    std::string name(key.str());
    if (name != "name" && name != "section" && name != "vdd" && name != "temperature" && name != "pdk" &&
        name != "kit" && name != "liberty")
      throw InputError(path.string() + ": unknown key '" + name + "'");
  }
  return spec;
}

fs::path kit_liberty_path(const CornerSpec& spec) {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw InputError("PDK_ROOT is not set, so the kit " + spec.kit + " cannot be found");
  fs::path kit = fs::path(root) / spec.pdk / "libs.ref" / spec.kit;
  if (!fs::is_directory(kit))
    throw InputError("corner " + spec.name + ": kit " + spec.kit + " is not in $PDK_ROOT/" + spec.pdk + "/libs.ref");
  fs::path file = kit / "lib" / spec.liberty;
  if (!fs::is_regular_file(file))
    throw InputError("corner " + spec.name + ": kit " + spec.kit + " has no Liberty file " + spec.liberty);
  return file;
}

Corner read_corner(const CornerSpec& spec) { return read_corner(spec, kit_liberty_path(spec)); }

Corner read_corner(const CornerSpec& spec, const fs::path& liberty_file) {
  Corner corner;
  corner.spec = spec;
  corner.kit_path = liberty_file;
  std::string where = liberty_file.filename().string();

  auto library = std::make_shared<liberty::Group>();
  try {
    *library = liberty::parse_file(liberty_file);
  } catch (const liberty::ParseError& error) {
    throw InputError("corner " + spec.name + ": cannot read the kit header: " + error.what());
  }
  if (library->type != "library") throw InputError(where + ": not a Liberty library");
  const liberty::Group& lib = *library;
  corner.kit_library = lib.name();

  // UNITS
  corner.time_unit = required_text(lib, where, "time_unit");
  corner.time_unit_seconds = unit_scale(where, "time_unit", corner.time_unit, "s");
  corner.voltage_unit = required_text(lib, where, "voltage_unit");
  if (unit_scale(where, "voltage_unit", corner.voltage_unit, "V") != 1.0)
    throw InputError(where + ": voltage_unit must be 1V, not " + corner.voltage_unit);
  corner.current_unit = required_text(lib, where, "current_unit");
  corner.pulling_resistance_unit = required_text(lib, where, "pulling_resistance_unit");
  corner.leakage_power_unit = required_text(lib, where, "leakage_power_unit");
  const liberty::Attribute* load = lib.find("capacitive_load_unit");
  if (!load || load->values.size() != 2) throw InputError(where + ": the header has no capacitive_load_unit");
  corner.capacitive_load_value = number(where, "capacitive_load_unit", load->values[0]);
  corner.capacitive_load_unit = load->values[1];
  corner.capacitance_unit_farads = load_unit_farads(corner.capacitive_load_value, corner.capacitive_load_unit);
  if (corner.capacitance_unit_farads == 0)
    throw InputError(where + ": capacitive_load_unit is neither pf nor ff: " + corner.capacitive_load_unit);

  // THRESHOLDS
  Thresholds& t = corner.thresholds;
  t.input_rise = required_number(lib, where, "input_threshold_pct_rise");
  t.input_fall = required_number(lib, where, "input_threshold_pct_fall");
  t.output_rise = required_number(lib, where, "output_threshold_pct_rise");
  t.output_fall = required_number(lib, where, "output_threshold_pct_fall");
  t.slew_lower_rise = required_number(lib, where, "slew_lower_threshold_pct_rise");
  t.slew_upper_rise = required_number(lib, where, "slew_upper_threshold_pct_rise");
  t.slew_lower_fall = required_number(lib, where, "slew_lower_threshold_pct_fall");
  t.slew_upper_fall = required_number(lib, where, "slew_upper_threshold_pct_fall");
  t.slew_derate = required_number(lib, where, "slew_derate_from_library");
  for (double pct : {t.input_rise, t.input_fall, t.output_rise, t.output_fall, t.slew_lower_rise, t.slew_upper_rise,
                     t.slew_lower_fall, t.slew_upper_fall})
    if (pct <= 0 || pct >= 100) throw InputError(where + ": a threshold lies outside 0 to 100 %");
  if (t.slew_lower_rise >= t.slew_upper_rise || t.slew_lower_fall >= t.slew_upper_fall)
    throw InputError(where + ": a lower slew threshold is not below the upper one");
  if (t.slew_derate <= 0) throw InputError(where + ": slew_derate_from_library must be positive");

  // CONDITIONS
  corner.nom_process = required_number(lib, where, "nom_process");
  corner.nom_voltage = required_number(lib, where, "nom_voltage");
  corner.nom_temperature = required_number(lib, where, "nom_temperature");
  corner.default_max_transition = required_number(lib, where, "default_max_transition");
  corner.operating_conditions = required_text(lib, where, "default_operating_conditions");
  const liberty::Group* conditions = lib.child("operating_conditions", corner.operating_conditions);
  if (!conditions) throw InputError(where + ": no operating_conditions group " + corner.operating_conditions);
  corner.process = required_number(*conditions, where, "process");
  corner.voltage = required_number(*conditions, where, "voltage");
  corner.temperature = required_number(*conditions, where, "temperature");
  corner.tree_type = required_text(*conditions, where, "tree_type");
  if (std::fabs(corner.voltage - spec.vdd) > 1e-9)
    throw InputError("corner " + spec.name + " is at " + std::to_string(spec.vdd) + " V but " + where + " is at " +
                     std::to_string(corner.voltage) + " V");
  if (std::fabs(corner.temperature - spec.temperature) > 1e-9)
    throw InputError("corner " + spec.name + " is at " + std::to_string(spec.temperature) + " C but " + where +
                     " is at " + std::to_string(corner.temperature) + " C");

  for (const liberty::Attribute* entry : lib.find_all("voltage_map")) {
    if (entry->values.size() != 2) throw InputError(where + ":" + std::to_string(entry->line) + ": garbled voltage_map");
    corner.voltage_map.emplace_back(entry->values[0], number(where, "voltage_map", entry->values[1]));
  }
  if (corner.voltage_map.empty()) throw InputError(where + ": the header has no voltage_map");

  // DRIVER WAVEFORM
  const liberty::Group* waveform = nullptr;
  for (const liberty::Group* group : lib.children("normalized_driver_waveform"))
    if (!group->find("driver_waveform_name") || text_of(group->find("driver_waveform_name")) == "ramp") waveform = group;
  if (!waveform) throw InputError(where + ": the header has no normalized_driver_waveform named ramp");
  const liberty::Attribute* slews = waveform->find("index_1");
  const liberty::Attribute* voltages = waveform->find("index_2");
  const liberty::Attribute* values = waveform->find("values");
  if (!slews || !voltages || !values) throw InputError(where + ": the driver waveform lacks index_1, index_2 or values");
  corner.driver_waveform_slews = liberty::parse_numbers(slews->values.at(0));
  std::vector<double> levels = liberty::parse_numbers(voltages->values.at(0));
  if (values->values.size() != corner.driver_waveform_slews.size())
    throw InputError(where + ": the driver waveform has " + std::to_string(values->values.size()) + " rows for " +
                     std::to_string(corner.driver_waveform_slews.size()) + " slews");
  double span = (t.slew_upper_rise - t.slew_lower_rise) / 100.0;
  for (std::size_t i = 0; i < values->values.size(); ++i) {
    std::vector<double> times = liberty::parse_numbers(values->values[i]);
    if (times.size() != levels.size()) throw InputError(where + ": a driver waveform row has the wrong length");
    double full = corner.driver_waveform_slews[i] * t.slew_derate / span;
    for (std::size_t j = 0; j < levels.size(); ++j)
      if (std::fabs(times[j] - levels[j] * full) > 1e-6 * full + 1e-9)
        throw InputError(where + ": the driver waveform is not a straight ramp through the slew thresholds");
  }

  corner.kit = library;
  return corner;
}

Axes delay_axes(const Corner& corner, const std::string& cell, const std::string& pin, const std::string& related_pin,
                const std::string& timing_type) {
  std::string where = corner.kit_path.filename().string();
  const liberty::Group* kit_cell = corner.kit->child("cell", cell);
  if (!kit_cell) throw InputError(where + ": the kit has no cell " + cell);
  const liberty::Group* kit_pin = kit_cell->child("pin", pin);
  if (!kit_pin) throw InputError(where + ": " + cell + " has no pin " + pin);
  for (const liberty::Group* timing : kit_pin->children("timing")) {
    const liberty::Attribute* related = timing->find("related_pin");
    // Liberty's default timing_type is combinational
    const liberty::Attribute* type = timing->find("timing_type");
    std::string kind = type ? text_of(type) : "combinational";
    if (!related || text_of(related) != related_pin || kind != timing_type) continue;
    Axes axes;
    bool found = false;
    for (const char* table : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
      for (const liberty::Group* group : timing->children(table)) {
        const liberty::Attribute* index_1 = group->find("index_1");
        const liberty::Attribute* index_2 = group->find("index_2");
        if (!index_1 || !index_2) throw InputError(where + ":" + std::to_string(group->line) + ": " + table + " has no index");
        Axes these{liberty::parse_numbers(index_1->values.at(0)), liberty::parse_numbers(index_2->values.at(0))};
        if (!found) {
          axes = these;
          found = true;
        } else if (these.index_1 != axes.index_1 || these.index_2 != axes.index_2) {
          throw InputError(where + ": the delay tables of " + cell + " " + related_pin + "->" + pin + " " + timing_type +
                           " have different axes");
        }
      }
    }
    if (!found) throw InputError(where + ": " + cell + " " + related_pin + "->" + pin + " " + timing_type + " has no delay table");
    for (const std::vector<double>* axis : {&axes.index_1, &axes.index_2}) {
      if (axis->size() < 2) throw InputError(where + ": a delay axis of " + cell + " has fewer than two points");
      for (std::size_t i = 1; i < axis->size(); ++i)
        if (!((*axis)[i] > (*axis)[i - 1])) throw InputError(where + ": a delay axis of " + cell + " is not increasing");
    }
    return axes;
  }
  throw InputError(where + ": " + cell + " has no " + timing_type + " arc " + related_pin + "->" + pin);
}

}  // namespace gipicap
