#include "views/liberty_writer.h"

#include <sstream>
#include <stdexcept>

#include "util/text.h"

namespace gipicap {

std::string header_number(double value) { return format_number("%.10g", value); }

namespace {

std::string list(const std::vector<double>& values) {
  std::string out;
  for (double value : values) {
    if (!out.empty()) out += ", ";
    out += format_number("%.10f", value);
  }
  return out;
}

void write_thresholds(std::ostringstream& out, const Thresholds& t) {
  out << "  input_threshold_pct_rise : " << header_number(t.input_rise) << ";\n";
  out << "  input_threshold_pct_fall : " << header_number(t.input_fall) << ";\n";
  out << "  output_threshold_pct_rise : " << header_number(t.output_rise) << ";\n";
  out << "  output_threshold_pct_fall : " << header_number(t.output_fall) << ";\n";
  out << "  slew_lower_threshold_pct_rise : " << header_number(t.slew_lower_rise) << ";\n";
  out << "  slew_upper_threshold_pct_rise : " << header_number(t.slew_upper_rise) << ";\n";
  out << "  slew_lower_threshold_pct_fall : " << header_number(t.slew_lower_fall) << ";\n";
  out << "  slew_upper_threshold_pct_fall : " << header_number(t.slew_upper_fall) << ";\n";
}

}  // namespace

std::string template_name(const ArcSpec& arc) {
  return "delay_" + arc.related_pin + "_" + arc.pin + "_" + arc.timing_type;
}

void write_table(std::ostringstream& out, const std::string& name, const std::string& tmpl, const Table& table,
                 const std::string& indent) {
  out << indent << name << " (\"" << tmpl << "\") {\n";
  out << indent << "  index_1 (\"" << list(table.index_1) << "\");\n";
  out << indent << "  index_2 (\"" << list(table.index_2) << "\");\n";
  out << indent << "  values (";
  for (std::size_t i = 0; i < table.index_1.size(); ++i) {
    std::vector<double> row;
    for (std::size_t j = 0; j < table.index_2.size(); ++j) row.push_back(table.at(i, j));
    if (i) out << ", \\\n" << indent << "    ";
    out << "\"" << list(row) << "\"";
  }
  out << ");\n";
  out << indent << "}\n";
}

std::string library_name(const CellSpec& cell, const Corner& corner) {
  return "gipicap_" + corner.spec.name + "_" + cell.name;
}

std::string write_liberty(const LibertyCell& input) {
  const CellSpec& cell = *input.cell;
  const Corner& corner = *input.corner;
  const Thresholds& t = corner.thresholds;
  std::ostringstream out;

  // FIRST COMMENT
  out << "/* " << input.provenance << " */\n";
  out << "library (\"" << library_name(cell, corner) << "\") {\n";

  // HEADER
  out << "  technology (\"cmos\");\n";
  out << "  delay_model : \"table_lookup\";\n";
  out << "  time_unit : \"" << corner.time_unit << "\";\n";
  out << "  voltage_unit : \"" << corner.voltage_unit << "\";\n";
  out << "  current_unit : \"" << corner.current_unit << "\";\n";
  out << "  pulling_resistance_unit : \"" << corner.pulling_resistance_unit << "\";\n";
  out << "  leakage_power_unit : \"" << corner.leakage_power_unit << "\";\n";
  out << "  capacitive_load_unit (" << header_number(corner.capacitive_load_value) << ", \""
      << corner.capacitive_load_unit << "\");\n";
  out << "  nom_process : " << header_number(corner.nom_process) << ";\n";
  out << "  nom_temperature : " << header_number(corner.nom_temperature) << ";\n";
  out << "  nom_voltage : " << header_number(corner.nom_voltage) << ";\n";
  out << "  operating_conditions (\"" << corner.operating_conditions << "\") {\n";
  out << "    process : " << header_number(corner.process) << ";\n";
  out << "    temperature : " << header_number(corner.temperature) << ";\n";
  out << "    voltage : " << header_number(corner.voltage) << ";\n";
  out << "    tree_type : \"" << corner.tree_type << "\";\n";
  out << "  }\n";
  out << "  default_operating_conditions : \"" << corner.operating_conditions << "\";\n";
  write_thresholds(out, t);
  out << "  slew_derate_from_library : " << header_number(t.slew_derate) << ";\n";
  out << "  default_max_transition : " << header_number(corner.default_max_transition) << ";\n";
  for (const PgPinSpec& pg : cell.pg_pins) {
    bool found = false;
    for (const auto& [name, volts] : corner.voltage_map)
      if (name == pg.name) {
        out << "  voltage_map (\"" << name << "\", " << header_number(volts) << ");\n";
        found = true;
      }
    if (!found) throw std::runtime_error(corner.kit_path.filename().string() + " has no voltage_map for " + pg.name);
  }

  // TEMPLATES
  for (const ArcResult* arc : input.arcs) {
    out << "  lu_table_template (\"" << template_name(arc->arc) << "\") {\n";
    out << "    variable_1 : \"input_net_transition\";\n";
    out << "    variable_2 : \"total_output_net_capacitance\";\n";
    out << "    index_1 (\"" << list(arc->index_1) << "\");\n";
    out << "    index_2 (\"" << list(arc->index_2) << "\");\n";
    out << "  }\n";
  }

  // CELL
  std::string power, ground;
  for (const PgPinSpec& pg : cell.pg_pins) {
    if (pg.pg_type == "primary_power") power = pg.name;
    if (pg.pg_type == "primary_ground") ground = pg.name;
  }
  if (power.empty() || ground.empty()) throw std::runtime_error(cell.name + " needs a primary_power and a primary_ground pg_pin");

  out << "  cell (\"" << cell.name << "\") {\n";
  out << "    area : " << format_number("%.10f", input.area) << ";\n";
  if (!cell.clock_gating.empty()) out << "    clock_gating_integrated_cell : \"" << cell.clock_gating << "\";\n";
  if (cell.ff) {
    const FfSpec& ff = *cell.ff;
    out << "    ff (\"" << ff.state << "\", \"" << ff.state_inverted << "\") {\n";
    if (!ff.clear.empty()) out << "      clear : \"" << ff.clear << "\";\n";
    out << "      clocked_on : \"" << ff.clocked_on << "\";\n";
    out << "      next_state : \"" << ff.next_state << "\";\n";
    if (!ff.preset.empty()) out << "      preset : \"" << ff.preset << "\";\n";
    out << "    }\n";
  }
  if (cell.latch) {
    const LatchSpec& latch = *cell.latch;
    out << "    latch (\"" << latch.state << "\", \"" << latch.state_inverted << "\") {\n";
    out << "      data_in : \"" << latch.data_in << "\";\n";
    out << "      enable : \"" << latch.enable << "\";\n";
    out << "    }\n";
  }
  for (const PgPinSpec& pg : cell.pg_pins) {
    out << "    pg_pin (\"" << pg.name << "\") {\n";
    out << "      pg_type : \"" << pg.pg_type << "\";\n";
    out << "      voltage_name : \"" << pg.name << "\";\n";
    out << "    }\n";
  }
  for (const PinSpec& pin : cell.pins) {
    out << "    pin (\"" << pin.name << "\") {\n";
    out << "      direction : \"" << pin.direction << "\";\n";
    if (pin.clock) out << "      clock : \"true\";\n";
    if (!pin.clock_gate.empty()) out << "      clock_gate_" << pin.clock_gate << "_pin : \"true\";\n";
    if (pin.direction == "input") {
      auto found = input.capacitance.find(pin.name);
      if (found == input.capacitance.end()) throw std::runtime_error(cell.name + " pin " + pin.name + " has no measured capacitance");
      out << "      capacitance : " << format_number("%.10f", found->second.capacitance) << ";\n";
      out << "      rise_capacitance : " << format_number("%.10f", found->second.rise) << ";\n";
      out << "      fall_capacitance : " << format_number("%.10f", found->second.fall) << ";\n";
    }
    if (!pin.function.empty()) out << "      function : \"" << pin.function << "\";\n";
    if (!pin.state_function.empty()) out << "      state_function : \"" << pin.state_function << "\";\n";
    if (pin.direction == "output") {
      auto found = input.max_capacitance.find(pin.name);
      if (found != input.max_capacitance.end())
        out << "      max_capacitance : " << format_number("%.10f", found->second) << ";\n";
    }
    out << "      related_power_pin : \"" << power << "\";\n";
    out << "      related_ground_pin : \"" << ground << "\";\n";
    for (const ArcResult* arc : input.arcs) {
      if (arc->arc.pin != pin.name) continue;
      out << "      timing () {\n";
      out << "        related_pin : \"" << arc->arc.related_pin << "\";\n";
      out << "        timing_sense : \"" << arc->arc.timing_sense << "\";\n";
      out << "        timing_type : \"" << arc->arc.timing_type << "\";\n";
      for (const std::string& name : arc->arc.tables)
        write_table(out, name, template_name(arc->arc), arc->tables.at(name), "        ");
      out << "      }\n";
    }
    out << "    }\n";
  }
  if (cell.statetable) {
    const StatetableSpec& table = *cell.statetable;
    out << "    pin (\"" << table.internal << "\") {\n";
    out << "      direction : \"internal\";\n";
    out << "      internal_node : \"" << table.internal << "\";\n";
    out << "    }\n";
    out << "    statetable (\"" << table.inputs << "\", \"" << table.internal << "\") {\n";
    out << "      table : \"" << table.table << "\";\n";
    out << "    }\n";
  }
  out << "  }\n";
  out << "}\n";
  return out.str();
}

std::string write_crossings(const LibertyCell& input) {
  const CellSpec& cell = *input.cell;
  const Corner& corner = *input.corner;
  const Thresholds& t = corner.thresholds;
  std::ostringstream out;

  out << "/* " << input.provenance << " */\n";
  out << "/* Output threshold crossings of each delay table, timed like the delay from the related pin's input "
         "threshold crossing, not derated. */\n";
  out << "crossings (\"" << cell.name << "\") {\n";
  out << "  library : \"" << library_name(cell, corner) << "\";\n";
  out << "  corner : \"" << corner.spec.name << "\";\n";
  out << "  voltage : " << header_number(corner.spec.vdd) << ";\n";
  out << "  temperature : " << header_number(corner.spec.temperature) << ";\n";
  out << "  time_unit : \"" << corner.time_unit << "\";\n";
  out << "  capacitive_load_unit (" << header_number(corner.capacitive_load_value) << ", \""
      << corner.capacitive_load_unit << "\");\n";
  write_thresholds(out, t);
  for (const ArcResult* arc : input.arcs) {
    out << "  timing () {\n";
    out << "    related_pin : \"" << arc->arc.related_pin << "\";\n";
    out << "    pin : \"" << arc->arc.pin << "\";\n";
    out << "    timing_type : \"" << arc->arc.timing_type << "\";\n";
    for (const char* edge : {"rise", "fall"}) {
      std::string e = edge;
      std::vector<std::string> order = e == "rise"
                                           ? std::vector<std::string>{"rise_slew_lower", "rise_output", "rise_slew_upper"}
                                           : std::vector<std::string>{"fall_slew_upper", "fall_output", "fall_slew_lower"};
      for (const std::string& name : order) {
        auto found = arc->crossings.find(name);
        if (found != arc->crossings.end()) write_table(out, name, template_name(arc->arc), found->second, "    ");
      }
    }
    out << "  }\n";
  }
  out << "}\n";
  return out.str();
}

}  // namespace gipicap
