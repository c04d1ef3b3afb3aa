#include "cell/cell.h"

#include <set>
#include <stdexcept>
#include <toml++/toml.hpp>

#include "liberty/corner.h"

namespace gipicap {

namespace {

const std::set<std::string> kTables = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};

class Reader {
 public:
  explicit Reader(std::string where) : where_(std::move(where)) {}

  std::string text(const toml::table& table, const char* key, const std::string& context) const {
    auto value = table[key].value<std::string>();
    if (!value || value->empty()) fail(context + " has no string '" + key + "'");
    return *value;
  }
  std::string optional_text(const toml::table& table, const char* key) const {
    return table[key].value<std::string>().value_or("");
  }
  double real(const toml::table& table, const char* key, const std::string& context) const {
    auto value = table[key].value<double>();
    if (!value) fail(context + " has no number '" + key + "'");
    return *value;
  }
  void only(const toml::table& table, std::set<std::string> keys, const std::string& context) const {
    for (auto&& [key, value] : table)
      if (!keys.count(std::string(key.str()))) fail(context + " has an unknown key '" + std::string(key.str()) + "'");
  }
  [[noreturn]] void fail(const std::string& message) const { throw InputError(where_ + ": " + message); }

 private:
  std::string where_;
};

}  // namespace

std::string SideState::label() const {
  std::map<std::string, std::string> shown;
  for (const auto& [pin, level] : levels) shown[pin] = std::to_string(level);
  if (!data.empty()) shown[data] = "data";
  if (shown.empty()) return "-";
  std::string out;
  for (const auto& [pin, value] : shown) {
    if (!out.empty()) out += ' ';
    out += pin + "=" + value;
  }
  return out;
}

std::string ArcSpec::label() const { return related_pin + "->" + pin + " " + timing_type; }

std::vector<std::string> ArcSpec::crossings() const {
  std::vector<std::string> out;
  for (const std::string& table : tables) {
    if (table == "cell_rise") out.insert(out.end(), {"rise_slew_lower", "rise_slew_upper"});
    if (table == "cell_fall") out.insert(out.end(), {"fall_slew_upper", "fall_slew_lower"});
  }
  return out;
}

std::vector<std::string> ArcSpec::measures() const {
  std::vector<std::string> out = tables;
  for (const std::string& name : crossings()) out.push_back(name);
  return out;
}

std::string edge_of(const std::string& name) {
  for (const char* edge : {"rise", "fall"})
    if (name.find(edge) != std::string::npos) return edge;
  throw std::invalid_argument("'" + name + "' names no edge");
}

const PinSpec& CellSpec::pin(const std::string& name) const {
  for (const PinSpec& spec : pins)
    if (spec.name == name) return spec;
  throw InputError(this->name + " has no pin " + name);
}

std::string CellSpec::node(const std::string& port) const {
  for (const PinSpec& spec : pins)
    if (spec.name == port) return spec.node;
  for (const PgPinSpec& spec : pg_pins)
    if (spec.name == port) return spec.node;
  throw InputError(name + " has no port " + port);
}

CellSpec read_cell(const std::filesystem::path& path) {
  Reader reader(path.string());
  toml::table root;
  try {
    root = toml::parse_file(path.string());
  } catch (const toml::parse_error& error) {
    reader.fail(std::string(error.description()));
  }
  reader.only(root, {"name", "window", "pin", "pg_pin", "ff", "latch", "clock_gating_integrated_cell", "statetable", "arc"},
              "the cell");
  CellSpec cell;
  cell.source = path;
  cell.name = reader.text(root, "name", "the cell");

  const toml::table* window = root["window"].as_table();
  if (!window) reader.fail("the cell has no [window]");
  reader.only(*window, {"base_ns", "per_pf_ns", "step_ps"}, "[window]");
  cell.window.base_ns = reader.real(*window, "base_ns", "[window]");
  cell.window.per_pf_ns = reader.real(*window, "per_pf_ns", "[window]");
  cell.window.step_ps = reader.real(*window, "step_ps", "[window]");
  if (cell.window.base_ns <= 0 || cell.window.per_pf_ns < 0 || cell.window.step_ps <= 0)
    reader.fail("[window] values must be positive");

  std::set<std::string> names;
  const toml::array* pins = root["pin"].as_array();
  if (!pins || pins->empty()) reader.fail("the cell has no [[pin]]");
  for (const toml::node& node : *pins) {
    const toml::table* table = node.as_table();
    if (!table) reader.fail("a [[pin]] is not a table");
    reader.only(*table, {"name", "direction", "clock", "function", "state_function", "clock_gate", "node"}, "a [[pin]]");
    PinSpec pin;
    pin.name = reader.text(*table, "name", "a [[pin]]");
    pin.direction = reader.text(*table, "direction", "pin " + pin.name);
    if (pin.direction != "input" && pin.direction != "output") reader.fail("pin " + pin.name + ": direction must be input or output");
    if (table->contains("clock")) {
      auto clock = (*table)["clock"].value<bool>();
      if (!(*table)["clock"].is_boolean() || !clock) reader.fail("pin " + pin.name + ": clock must be true or false");
      pin.clock = *clock;
    }
    pin.function = reader.optional_text(*table, "function");
    pin.state_function = reader.optional_text(*table, "state_function");
    if (pin.direction == "output" && pin.function.empty() == pin.state_function.empty())
      reader.fail("output " + pin.name + " needs exactly one of function and state_function");
    if (pin.direction == "input" && !(pin.function.empty() && pin.state_function.empty()))
      reader.fail("input " + pin.name + " has a function");
    pin.clock_gate = reader.optional_text(*table, "clock_gate");
    if (!pin.clock_gate.empty() && pin.clock_gate != "clock" && pin.clock_gate != "enable" && pin.clock_gate != "out")
      reader.fail("pin " + pin.name + ": clock_gate must be clock, enable or out");
    pin.node = reader.text(*table, "node", "pin " + pin.name);
    if (!names.insert(pin.name).second) reader.fail("pin " + pin.name + " is given twice");
    cell.pins.push_back(pin);
  }

  const toml::array* pg_pins = root["pg_pin"].as_array();
  if (!pg_pins || pg_pins->empty()) reader.fail("the cell has no [[pg_pin]]");
  for (const toml::node& node : *pg_pins) {
    const toml::table* table = node.as_table();
    if (!table) reader.fail("a [[pg_pin]] is not a table");
    reader.only(*table, {"name", "pg_type", "node"}, "a [[pg_pin]]");
    PgPinSpec pin{reader.text(*table, "name", "a [[pg_pin]]"), "", ""};
    pin.pg_type = reader.text(*table, "pg_type", "pg_pin " + pin.name);
    pin.node = reader.text(*table, "node", "pg_pin " + pin.name);
    if (!names.insert(pin.name).second) reader.fail("pin " + pin.name + " is given twice");
    cell.pg_pins.push_back(pin);
  }

  if (const toml::table* ff = root["ff"].as_table()) {
    reader.only(*ff, {"state", "state_inverted", "clocked_on", "next_state", "clear", "preset"}, "[ff]");
    FfSpec spec;
    spec.state = reader.text(*ff, "state", "[ff]");
    spec.state_inverted = reader.text(*ff, "state_inverted", "[ff]");
    spec.clocked_on = reader.text(*ff, "clocked_on", "[ff]");
    spec.next_state = reader.text(*ff, "next_state", "[ff]");
    spec.clear = reader.optional_text(*ff, "clear");
    spec.preset = reader.optional_text(*ff, "preset");
    cell.ff = spec;
  }

  if (const toml::table* latch = root["latch"].as_table()) {
    reader.only(*latch, {"state", "state_inverted", "enable", "data_in"}, "[latch]");
    LatchSpec spec;
    spec.state = reader.text(*latch, "state", "[latch]");
    spec.state_inverted = reader.text(*latch, "state_inverted", "[latch]");
    spec.enable = reader.text(*latch, "enable", "[latch]");
    spec.data_in = reader.text(*latch, "data_in", "[latch]");
    cell.latch = spec;
  }
  if (cell.ff && cell.latch) reader.fail("the cell has both [ff] and [latch]");

  if (root.contains("clock_gating_integrated_cell")) {
    cell.clock_gating = reader.text(root, "clock_gating_integrated_cell", "the cell");
    if (cell.clock_gating != "latch_posedge") reader.fail("clock_gating_integrated_cell must be latch_posedge");
  }
  if (const toml::table* statetable = root["statetable"].as_table()) {
    reader.only(*statetable, {"inputs", "internal", "table"}, "[statetable]");
    StatetableSpec spec;
    spec.inputs = reader.text(*statetable, "inputs", "[statetable]");
    spec.internal = reader.text(*statetable, "internal", "[statetable]");
    spec.table = reader.text(*statetable, "table", "[statetable]");
    cell.statetable = spec;
  }
  if (!cell.clock_gating.empty()) {
    for (const char* role : {"clock", "enable", "out"}) {
      int count = 0;
      for (const PinSpec& pin : cell.pins) count += pin.clock_gate == role;
      if (count != 1) reader.fail(std::string("a clock gate needs one pin with clock_gate = \"") + role + "\"");
    }
  } else {
    for (const PinSpec& pin : cell.pins)
      if (!pin.clock_gate.empty()) reader.fail("pin " + pin.name + " has clock_gate but the cell is no clock gate");
  }
  for (const PinSpec& pin : cell.pins)
    if (!pin.state_function.empty() && !cell.statetable) reader.fail("pin " + pin.name + " has a state_function but the cell has no [statetable]");

  const toml::array* arcs = root["arc"].as_array();
  if (!arcs || arcs->empty()) reader.fail("the cell has no [[arc]]");
  for (const toml::node& node : *arcs) {
    const toml::table* table = node.as_table();
    if (!table) reader.fail("an [[arc]] is not a table");
    reader.only(*table, {"pin", "related_pin", "timing_type", "timing_sense", "deck", "tables", "side_states"}, "an [[arc]]");
    ArcSpec arc;
    arc.pin = reader.text(*table, "pin", "an [[arc]]");
    arc.related_pin = reader.text(*table, "related_pin", "an [[arc]]");
    arc.timing_type = reader.text(*table, "timing_type", "arc " + arc.label());
    arc.timing_sense = reader.text(*table, "timing_sense", "arc " + arc.label());
    arc.deck = reader.text(*table, "deck", "arc " + arc.label());
    if (cell.pin(arc.pin).direction != "output") reader.fail("arc " + arc.label() + ": " + arc.pin + " is not an output");
    if (cell.pin(arc.related_pin).direction != "input") reader.fail("arc " + arc.label() + ": " + arc.related_pin + " is not an input");
    const toml::array* tables = (*table)["tables"].as_array();
    if (!tables || tables->empty()) reader.fail("arc " + arc.label() + " has no tables");
    for (const toml::node& entry : *tables) {
      auto name = entry.value<std::string>();
      if (!name || !kTables.count(*name)) reader.fail("arc " + arc.label() + ": unknown table");
      arc.tables.push_back(*name);
    }
    if (table->contains("side_states") && !(*table)["side_states"].is_array())
      reader.fail("arc " + arc.label() + ": side_states must be an array of tables");
    if (const toml::array* states = (*table)["side_states"].as_array()) {
      for (const toml::node& entry : *states) {
        const toml::table* levels = entry.as_table();
        if (!levels) reader.fail("arc " + arc.label() + ": a side state is not a table");
        SideState state;
        for (auto&& [key, value] : *levels) {
          std::string pin(key.str());
          if (cell.pin(pin).direction != "input" || pin == arc.related_pin)
            reader.fail("arc " + arc.label() + ": side pin " + pin + " is not another input");
          if (value.value<std::string>() == std::optional<std::string>("data")) {
            if (!state.data.empty()) reader.fail("arc " + arc.label() + ": a side state has two data pins");
            state.data = pin;
            continue;
          }
          auto level = value.value<int64_t>();
          if (!level || (*level != 0 && *level != 1))
            reader.fail("arc " + arc.label() + ": side level of " + pin + " must be 0, 1 or \"data\"");
          state.levels[pin] = static_cast<int>(*level);
        }
        arc.side_states.push_back(state);
      }
    }
    if (arc.side_states.empty()) arc.side_states.push_back(SideState{});
    const std::string& function = cell.pin(arc.pin).function;
    arc.inverting = (cell.ff && function == cell.ff->state_inverted) || (cell.latch && function == cell.latch->state_inverted);
    cell.arcs.push_back(arc);
  }
  return cell;
}

std::string netlist_of(const std::string& netlist, const CellSpec& cell) {
  std::string named = netlist;
  std::size_t at = named.find("{cell}");
  if (at != std::string::npos) named.replace(at, 6, cell.name);
  return named;
}

}  // namespace gipicap
