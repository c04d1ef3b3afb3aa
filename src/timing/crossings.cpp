#include "timing/crossings.h"

#include <cstdio>
#include <cstdlib>

#include "liberty/corner.h"
#include "liberty/liberty_parser.h"
#include "views/liberty_writer.h"
#include "util/text.h"

namespace gipicap {

namespace {

const std::map<std::string, std::vector<std::string>> kEdges = {
    {"rise", {"rise_slew_lower", "rise_output", "rise_slew_upper"}},
    {"fall", {"fall_slew_upper", "fall_output", "fall_slew_lower"}},
};

std::string text(const liberty::Group& group, const std::string& name, const std::string& where) {
  const liberty::Attribute* attribute = group.find(name);
  if (!attribute || attribute->values.size() != 1 || attribute->values.front().empty())
    throw InputError(where + ":" + std::to_string(group.line) + ": no " + name);
  return attribute->values.front();
}

double one_number(const liberty::Attribute& attribute, const std::string& text, const std::string& where) {
  std::string at = where + ":" + std::to_string(attribute.line) + ": " + attribute.name;
  std::vector<double> values;
  try {
    values = liberty::parse_numbers(text);
  } catch (const liberty::ParseError& error) {
    throw InputError(at + ": " + error.what());
  }
  if (values.size() != 1) throw InputError(at + " must hold one number, not '" + text + "'");
  return values.front();
}

double number_attribute(const liberty::Group& group, const std::string& name, const std::string& where) {
  std::string value = text(group, name, where);
  return one_number(*group.find(name), value, where);
}

// the file's own number in full when ten digits would hide how it differs
std::string shown(double value) {
  std::string text = format_number("%.10g", value);
  return std::strtod(text.c_str(), nullptr) == value ? text : format_number("%.17g", value);
}

std::vector<double> numbers(const liberty::Attribute& attribute, const std::string& where) {
  try {
    return liberty::parse_numbers(attribute.values.at(0));
  } catch (const std::exception& error) {
    throw InputError(where + ":" + std::to_string(attribute.line) + ": " + attribute.name + ": " + error.what());
  }
}

Table read_table(const liberty::Group& group, const std::string& where) {
  std::string at = where + ":" + std::to_string(group.line) + ": " + group.type;
  const liberty::Attribute* index_1 = group.find("index_1");
  const liberty::Attribute* index_2 = group.find("index_2");
  const liberty::Attribute* values = group.find("values");
  if (!index_1 || !index_2 || !values || index_1->values.size() != 1 || index_2->values.size() != 1)
    throw InputError(at + " needs index_1, index_2 and values");
  Table table(numbers(*index_1, where), numbers(*index_2, where));
  if (table.index_1.size() < 2 || table.index_2.size() < 2) throw InputError(at + " has an axis of fewer than two points");
  if (values->values.size() != table.index_1.size())
    throw InputError(at + " has " + std::to_string(values->values.size()) + " rows for " +
                     std::to_string(table.index_1.size()) + " slews");
  for (std::size_t i = 0; i < table.index_1.size(); ++i) {
    liberty::Attribute row = *values;
    row.values = {values->values[i]};
    std::vector<double> entries = numbers(row, where);
    if (entries.size() != table.index_2.size())
      throw InputError(at + ": row " + std::to_string(i + 1) + " has " + std::to_string(entries.size()) + " values for " +
                       std::to_string(table.index_2.size()) + " loads");
    for (std::size_t j = 0; j < entries.size(); ++j) table.at(i, j) = entries[j];
  }
  return table;
}

}  // namespace

const CrossingArc& Crossings::arc(const std::string& related_pin, const std::string& pin,
                                  const std::string& timing_type) const {
  for (const CrossingArc& entry : arcs)
    if (entry.related_pin == related_pin && entry.pin == pin && entry.timing_type == timing_type) return entry;
  throw InputError("the crossings of " + cell + " have no arc " + related_pin + "->" + pin + " " + timing_type);
}

Crossings read_crossings(const std::filesystem::path& path) {
  std::string where = path.string();
  liberty::Group top;
  try {
    top = liberty::parse_file(path);
  } catch (const std::exception& error) {
    throw InputError(error.what());
  }
  if (top.type != "crossings" || top.names.size() != 1) throw InputError(where + ": not a crossings file");

  Crossings out;
  out.source = path;
  out.cell = top.name();
  out.library = text(top, "library", where);
  out.corner = text(top, "corner", where);
  out.voltage = number_attribute(top, "voltage", where);
  out.temperature = number_attribute(top, "temperature", where);
  out.time_unit = text(top, "time_unit", where);
  if (out.time_unit == "1ns") out.time_unit_seconds = 1e-9;
  else if (out.time_unit == "1ps") out.time_unit_seconds = 1e-12;
  else throw InputError(where + ": time_unit " + out.time_unit + " is not 1ns or 1ps");

  // LOAD UNIT
  const liberty::Attribute* load = top.find("capacitive_load_unit");
  if (!load) throw InputError(where + ":" + std::to_string(top.line) + ": no capacitive_load_unit");
  std::string at = where + ":" + std::to_string(load->line) + ": capacitive_load_unit";
  if (load->values.size() != 2) throw InputError(at + " needs a value and a unit");
  out.capacitive_load_value = one_number(*load, load->values[0], where);
  if (!(out.capacitive_load_value > 0)) throw InputError(at + " value " + load->values[0] + " is not positive");
  out.capacitive_load_unit = load->values[1];
  out.capacitance_unit_farads = load_unit_farads(out.capacitive_load_value, out.capacitive_load_unit);
  if (out.capacitance_unit_farads == 0) throw InputError(at + " is neither pf nor ff: " + out.capacitive_load_unit);

  // THRESHOLDS
  Thresholds& t = out.thresholds;
  t.input_rise = number_attribute(top, "input_threshold_pct_rise", where);
  t.input_fall = number_attribute(top, "input_threshold_pct_fall", where);
  t.output_rise = number_attribute(top, "output_threshold_pct_rise", where);
  t.output_fall = number_attribute(top, "output_threshold_pct_fall", where);
  t.slew_lower_rise = number_attribute(top, "slew_lower_threshold_pct_rise", where);
  t.slew_upper_rise = number_attribute(top, "slew_upper_threshold_pct_rise", where);
  t.slew_lower_fall = number_attribute(top, "slew_lower_threshold_pct_fall", where);
  t.slew_upper_fall = number_attribute(top, "slew_upper_threshold_pct_fall", where);

  for (const liberty::Group* timing : top.children("timing")) {
    CrossingArc arc;
    arc.related_pin = text(*timing, "related_pin", where);
    arc.pin = text(*timing, "pin", where);
    arc.timing_type = text(*timing, "timing_type", where);
    for (const liberty::Group& group : timing->groups) {
      bool known = false;
      for (const auto& [edge, names] : kEdges)
        for (const std::string& name : names) known = known || name == group.type;
      if (!known) throw InputError(where + ":" + std::to_string(group.line) + ": unknown table " + group.type);
      if (!arc.tables.emplace(group.type, read_table(group, where)).second)
        throw InputError(where + ":" + std::to_string(group.line) + ": " + group.type + " is given twice");
    }

    // each edge whole, on one grid, with its crossings in time order
    std::string label = arc.related_pin + "->" + arc.pin + " " + arc.timing_type;
    const Table* grid = nullptr;
    for (const auto& [edge, names] : kEdges) {
      int present = 0;
      for (const std::string& name : names) present += static_cast<int>(arc.tables.count(name));
      if (present == 0) continue;
      if (present != 3) throw InputError(where + ": " + label + " lacks a " + edge + " crossing table");
      for (const std::string& name : names) {
        const Table& table = arc.tables.at(name);
        if (!grid) grid = &table;
        if (table.index_1 != grid->index_1 || table.index_2 != grid->index_2)
          throw InputError(where + ": the crossing tables of " + label + " have different axes");
      }
      const Table& first = arc.tables.at(names[0]);
      const Table& middle = arc.tables.at(names[1]);
      const Table& last = arc.tables.at(names[2]);
      for (std::size_t k = 0; k < first.values.size(); ++k)
        if (!(first.values[k] < middle.values[k] && middle.values[k] < last.values[k]))
          throw InputError(where + ": " + label + " " + edge + " crossings are out of time order at entry " +
                           std::to_string(k + 1));
    }
    if (!grid) throw InputError(where + ": " + label + " has no crossing table");
    out.arcs.push_back(std::move(arc));
  }
  if (out.arcs.empty()) throw InputError(where + ": no timing group");
  return out;
}

void check_corner(const Crossings& file, const Corner& corner) {
  std::string where = file.source.string() + ": ";
  std::string against = " against corner " + corner.spec.name + "'s ";

  // CORNER
  // sky130's tt and ss headers share every unit and threshold, so only these tell the corners apart.
  if (file.corner != corner.spec.name)
    throw InputError(where + "corner " + file.corner + " against corner " + corner.spec.name);
  const std::vector<std::pair<const char*, std::pair<double, double>>> conditions = {
      {"voltage", {file.voltage, corner.spec.vdd}}, {"temperature", {file.temperature, corner.spec.temperature}}};
  for (const auto& [name, values] : conditions) {
    std::string written = header_number(values.second);
    if (values.first != std::strtod(written.c_str(), nullptr))
      throw InputError(where + name + " " + shown(values.first) + against + written);
  }

  // UNITS
  if (file.time_unit != corner.time_unit)
    throw InputError(where + "time_unit " + file.time_unit + against + corner.time_unit);
  // Numbers are compared with the corner's as the writer prints them, to ten digits, so that a
  // file written at this corner always matches it.
  double load_value = std::strtod(header_number(corner.capacitive_load_value).c_str(), nullptr);
  if (file.capacitive_load_value != load_value || file.capacitive_load_unit != corner.capacitive_load_unit)
    throw InputError(where + "capacitive_load_unit (" + shown(file.capacitive_load_value) + ", \"" +
                     file.capacitive_load_unit + "\")" + against + "(" + header_number(corner.capacitive_load_value) +
                     ", \"" + corner.capacitive_load_unit + "\")");

  // THRESHOLDS
  const Thresholds& ours = file.thresholds;
  const Thresholds& theirs = corner.thresholds;
  const std::vector<std::pair<const char*, std::pair<double, double>>> pairs = {
      {"input_threshold_pct_rise", {ours.input_rise, theirs.input_rise}},
      {"input_threshold_pct_fall", {ours.input_fall, theirs.input_fall}},
      {"output_threshold_pct_rise", {ours.output_rise, theirs.output_rise}},
      {"output_threshold_pct_fall", {ours.output_fall, theirs.output_fall}},
      {"slew_lower_threshold_pct_rise", {ours.slew_lower_rise, theirs.slew_lower_rise}},
      {"slew_upper_threshold_pct_rise", {ours.slew_upper_rise, theirs.slew_upper_rise}},
      {"slew_lower_threshold_pct_fall", {ours.slew_lower_fall, theirs.slew_lower_fall}},
      {"slew_upper_threshold_pct_fall", {ours.slew_upper_fall, theirs.slew_upper_fall}},
  };
  for (const auto& [name, values] : pairs) {
    std::string written = header_number(values.second);
    if (values.first != std::strtod(written.c_str(), nullptr))
      throw InputError(where + name + " " + shown(values.first) + against + written);
  }
}

}  // namespace gipicap
