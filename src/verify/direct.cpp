#include "verify/direct.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <set>
#include <sstream>

#include <toml++/toml.hpp>

#include "net/pi.h"
#include "net/sets.h"
#include "spice/deck.h"
#include "spice/digest.h"
#include "spice/template.h"
#include "util/text.h"

namespace gipicap::verify {

namespace fs = std::filesystem;

namespace {


bool finite_at_least_zero(double value) { return std::isfinite(value) && value >= 0; }

// the window and the related pin's edge of each output edge the template times
struct DeckShape {
  int windows = 0;
  bool timed[2] = {false, false};  // rise, fall of a non-inverting output
  int window[2] = {0, 0};
  bool related_rise[2] = {true, true};
};

DeckShape deck_shape(const std::string& text, const std::string& name) {
  DeckShape shape;
  std::istringstream in(text);
  std::string line;
  while (std::getline(in, line)) {
    std::istringstream words(line);
    std::string star, key, word, after, related, edge;
    int count = 0;
    if (!(words >> star >> key) || star != "*") continue;
    if (key == "windows" && words >> count) shape.windows = count;
    if (key != "rise" && key != "fall") continue;
    if (!(words >> word >> count >> after >> related >> edge) || word != "window" || after != "after" ||
        related != "related" || (edge != "rise" && edge != "fall"))
      throw DirectError("deck template " + name + ": '" + line + "' is not '* " + key +
                        " window N after related rise|fall'");
    int k = key == "rise" ? 0 : 1;
    if (shape.timed[k]) throw DirectError("deck template " + name + " gives its " + key + " window twice");
    shape.window[k] = count;
    shape.related_rise[k] = edge == "rise";
    shape.timed[k] = true;
  }
  if (shape.windows <= 0) throw DirectError("deck template " + name + " has no '* windows N' line");
  if (!shape.timed[0] && !shape.timed[1]) throw DirectError("deck template " + name + " has no '* rise window' or '* fall window' line");
  for (int k : {0, 1})
    if (shape.timed[k] && (shape.window[k] < 1 || shape.window[k] >= shape.windows))
      throw DirectError("deck template " + name + " times an output edge outside its windows");
  return shape;
}

void check_stimulus(const Stimulus& s) {
  if (!s.cell || !s.arc || !s.corner) throw DirectError("the stimulus lacks its cell, arc or corner");
  if (s.side_state >= s.arc->side_states.size())
    throw DirectError("arc " + s.arc->label() + " has no side state " + std::to_string(s.side_state));
  for (double value : {s.slew, s.fast_slew, s.window})
    if (!std::isfinite(value) || value <= 0)
      throw DirectError("the stimulus needs a positive slew, fast slew and window, got " + format_number("%.6g", s.slew) + ", " +
                        format_number("%.6g", s.fast_slew) + ", " + format_number("%.6g", s.window));
  if (s.models.empty() || s.netlist.empty()) throw DirectError("the stimulus names no models or netlist");
}

struct Ramps {
  double rise = 0, fall = 0, fast = 0;  // seconds, 0 to 100 %
};

Ramps ramps(const Corner& corner, double slew, double fast_slew) {
  const Thresholds& t = corner.thresholds;
  double unit = corner.time_unit_seconds * t.slew_derate;
  return {slew * unit * 100 / (t.slew_upper_rise - t.slew_lower_rise),
          slew * unit * 100 / (t.slew_upper_fall - t.slew_lower_fall),
          fast_slew * unit * 100 / (t.slew_upper_rise - t.slew_lower_rise)};
}

std::map<std::string, double> zero_pins(const net::RcNet& net) {
  std::map<std::string, double> pins;
  for (const net::Connection& sink : net.sinks) pins[sink.node] = 0;
  return pins;
}

void check_pins(const Tree& tree) {
  const std::string where = "net " + tree.net.name;
  std::set<std::string> sinks;
  for (const net::Connection& sink : tree.net.sinks) {
    sinks.insert(sink.node);
    auto found = tree.pins.find(sink.node);
    if (found == tree.pins.end()) throw DirectError(where + ": no pin capacitance for sink " + sink.node);
    if (!finite_at_least_zero(found->second.rise) || !finite_at_least_zero(found->second.fall))
      throw DirectError(where + ": the pin capacitance of " + sink.node + " is negative or not finite");
  }
  for (const auto& [node, pin] : tree.pins)
    if (!sinks.count(node)) throw DirectError(where + ": pin capacitance on " + node + ", which is no sink");
  if (!tree.receivers.empty() && tree.receivers.size() != tree.net.sinks.size())
    throw DirectError(where + ": " + std::to_string(tree.receivers.size()) + " receivers for " +
                      std::to_string(tree.net.sinks.size()) + " sinks");
  for (std::size_t j = 0; j < tree.receivers.size(); ++j)
    if (!tree.receivers[j].cell || tree.receivers[j].cell->name != tree.net.sinks[j].cell)
      throw DirectError(where + ": the receiver at " + tree.net.sinks[j].node + " is not " + tree.net.sinks[j].cell);
}

double pin_of(const PinLoad& pin, Edge edge) { return edge == Edge::rise ? pin.rise : pin.fall; }

std::map<std::string, double> edge_pins(const Tree& tree, Edge edge) {
  std::map<std::string, double> pins;
  for (const auto& [node, pin] : tree.pins) pins[node] = pin_of(pin, edge);
  return pins;
}

bool one_line(const std::string& text) { return text.find_first_of("\r\n") == std::string::npos; }

// the tree as a subcircuit: driver d, sinks s1.. in the net's order, other nodes n1..
std::string tree_subcircuit(const Tree& tree, const std::string& name) {
  net::RootedTree rooted;
  try {
    rooted = net::rooted_tree(tree.net, zero_pins(tree.net));
  } catch (const std::invalid_argument& error) {
    throw DirectError(error.what());
  }
  std::map<std::string, std::string> shown;
  shown[tree.net.driver.node] = "d";
  std::string ports = "d";
  for (std::size_t j = 0; j < tree.net.sinks.size(); ++j) {
    shown[tree.net.sinks[j].node] = "s" + std::to_string(j + 1);
    ports += " s" + std::to_string(j + 1);
  }
  int inner = 0;
  for (const std::string& node : rooted.node)
    if (!shown.count(node)) shown[node] = "n" + std::to_string(++inner);

  if (!one_line(tree.net.name)) throw DirectError("a net name runs over more than one line");
  std::ostringstream out;
  out << "* " << tree.net.name << "\n";
  out << ".subckt " << name << " " << ports << "\n";
  for (const std::string& node : rooted.node) {
    if (!one_line(node)) throw DirectError("net " + tree.net.name + ": a node name runs over more than one line");
    out << "* " << shown.at(node) << " " << node << "\n";
  }
  // ngspice raises a 0 Ohm resistor to 1e-12 Ohm with a warning, which leaves the delay as it is
  for (std::size_t k = 1; k < rooted.node.size(); ++k)
    out << "rw" << k << " " << shown.at(rooted.node[rooted.parent[k]]) << " " << shown.at(rooted.node[k]) << " "
        << spice::format_si(rooted.ohms[k]) << "\n";
  for (std::size_t k = 0; k < rooted.node.size(); ++k)
    if (rooted.capacitance[k] > 0)
      out << "cw" << k << " " << shown.at(rooted.node[k]) << " 0 " << spice::format_si(rooted.capacitance[k]) << "\n";
  out << ".ends " << name << "\n";
  return out.str();
}

std::string supply_node(const CellSpec& cell, const std::set<std::string>& types) {
  for (const PgPinSpec& pin : cell.pg_pins)
    if (types.count(pin.pg_type)) return pin.node;
  throw DirectError(cell.name + " has no " + *types.begin() + " pin");
}

// The receiver's input on the net at node, its other inputs tied to the rails and each output
// on a node of its own, which the receiver's input stage alone loads.
std::string receiver_instance(const Receiver& receiver, const std::string& pin_on_net, const std::string& node,
                              const std::string& name, const std::string& netlist, const std::string& power,
                              const std::string& ground) {
  const CellSpec& cell = *receiver.cell;
  std::ostringstream line;
  line << "* receiver " << cell.name << " " << pin_on_net << "\n" << name;
  for (const std::string& port : spice::subckt_ports(netlist, cell.name)) {
    bool found = false;
    for (const PgPinSpec& pg : cell.pg_pins)
      if (pg.name == port) {
        bool high = pg.pg_type == "primary_power" || pg.pg_type == "nwell";
        line << " " << (high ? power : ground);
        found = true;
      }
    for (const PinSpec& pin : cell.pins)
      if (pin.name == port) {
        if (pin.name == pin_on_net) {
          line << " " << node;
        } else if (pin.direction == "output") {
          line << " " << name << "_" << pin.node;
        } else {
          auto level = receiver.levels.find(pin.name);
          if (level == receiver.levels.end()) throw DirectError(name + ": no held level of " + cell.name + " " + pin.name);
          line << " " << (level->second ? power : ground);
        }
        found = true;
      }
    if (!found) throw DirectError(cell.name + " has no pin for its port " + port);
  }
  line << " " << cell.name << "\n";
  return line.str();
}

const std::string kDriver = "driver";

std::string sink_name(std::size_t j) { return "sink" + std::to_string(j + 1); }

}  // namespace

const char* edge_name(Edge edge) { return edge == Edge::rise ? "rise" : "fall"; }

std::map<std::string, PinLoad> receiver_pins(const net::RcNet& net, const CellFiles& files) {
  std::map<std::string, std::map<std::string, net::Receiver>> cells;
  std::map<std::string, PinLoad> pins;
  for (const net::Connection& sink : net.sinks) {
    // no receiver at a port, as OpenSTA has none without set_load
    if (sink.port) {
      pins[sink.node] = {0, 0};
      continue;
    }
    if (!cells.count(sink.cell)) cells[sink.cell] = net::liberty_inputs(files.file(sink.cell, ".lib"), sink.cell);
    auto found = cells[sink.cell].find(sink.pin);
    if (found == cells[sink.cell].end())
      throw DirectError("net " + net.name + ": " + sink.cell + " has no input " + sink.pin);
    pins[sink.node] = {found->second.rise_capacitance, found->second.fall_capacitance};
  }
  return pins;
}

std::map<std::string, std::map<std::string, int>> read_receiver_levels(const fs::path& path) {
  toml::table root;
  try {
    root = toml::parse_file(path.string());
  } catch (const toml::parse_error& error) {
    throw DirectError(path.string() + ": " + std::string(error.description()));
  }
  std::map<std::string, std::map<std::string, int>> levels;
  for (auto&& [cell, node] : root) {
    const toml::table* table = node.as_table();
    if (!table) throw DirectError(path.string() + ": " + std::string(cell.str()) + " is not a table of levels");
    auto& pins = levels[std::string(cell.str())];
    for (auto&& [pin, value] : *table) {
      auto level = value.value<int64_t>();
      if (!value.is_integer() || !level || (*level != 0 && *level != 1))
        throw DirectError(path.string() + ": the level of " + std::string(cell.str()) + " " + std::string(pin.str()) +
                          " must be 0 or 1");
      pins[std::string(pin.str())] = static_cast<int>(*level);
    }
  }
  return levels;
}

std::vector<Receiver> net_receivers(const net::RcNet& net, const std::map<std::string, CellSpec>& cells,
                                    const std::map<std::string, std::map<std::string, int>>& levels) {
  std::vector<Receiver> receivers;
  for (const net::Connection& sink : net.sinks) {
    const std::string where = "net " + net.name + " sink " + sink.node;
    if (sink.port) throw DirectError(where + ": a port has no receiver's transistors to run");
    auto cell = cells.find(sink.cell);
    if (cell == cells.end()) throw DirectError(where + ": no description of " + sink.cell);
    auto held = levels.find(sink.cell);
    if (held == levels.end()) throw DirectError(where + ": no held levels of " + sink.cell);
    Receiver receiver{&cell->second, {}};
    bool on_net = false;
    for (const PinSpec& pin : cell->second.pins) {
      if (pin.direction != "input") continue;
      if (pin.name == sink.pin) {
        on_net = true;
        continue;
      }
      auto level = held->second.find(pin.name);
      if (level == held->second.end()) throw DirectError(where + ": no held level of " + sink.cell + " " + pin.name);
      receiver.levels[pin.name] = level->second;
    }
    if (!on_net) throw DirectError(where + ": " + sink.cell + " has no input " + sink.pin);
    for (const auto& [pin, level] : held->second)
      if (pin != sink.pin && !receiver.levels.count(pin))
        throw DirectError(where + ": " + sink.cell + " has no input " + pin + " to hold");
    receivers.push_back(receiver);
  }
  return receivers;
}

double stimulus_window(const CellSpec& cell, const Corner& corner, double slew, const std::vector<Tree>& trees,
                       double largest_lumped) {
  if (!finite_at_least_zero(largest_lumped)) throw DirectError("the largest lumped load is negative or not finite");
  double largest = largest_lumped;
  double slowest = 0;
  for (const Tree& tree : trees) {
    check_pins(tree);
    std::map<std::string, double> pins;
    for (const auto& [node, pin] : tree.pins) pins[node] = std::max(pin.rise, pin.fall);
    net::RootedTree rooted;
    try {
      rooted = net::rooted_tree(tree.net, pins);
    } catch (const std::invalid_argument& error) {
      throw DirectError(error.what());
    }

    // downstream capacitance, then Elmore delay from the driver
    std::vector<double> below = rooted.capacitance;
    for (std::size_t k = rooted.node.size(); k-- > 1;) below[rooted.parent[k]] += below[k];
    std::vector<double> elmore(rooted.node.size(), 0.0);
    for (std::size_t k = 1; k < rooted.node.size(); ++k) {
      elmore[k] = elmore[rooted.parent[k]] + rooted.ohms[k] * below[k];
      slowest = std::max(slowest, elmore[k]);
    }
    largest = std::max(largest, below[0]);
  }
  Ramps r = ramps(corner, slew, slew);
  return (cell.window.base_ns * 1e-9 + cell.window.per_pf_ns * 1e-9 * largest / 1e-12 + 2 * std::max(r.rise, r.fall) +
          5 * slowest);
}

double window_load(const CellSpec& cell, const Corner& corner, double slew, double window) {
  Ramps r = ramps(corner, slew, slew);
  double spare = window - cell.window.base_ns * 1e-9 - 2 * std::max(r.rise, r.fall);
  return std::max(0.0, spare / (cell.window.per_pf_ns * 1e-9) * 1e-12);
}

std::vector<std::string> copy_measures(const Copy& copy) {
  std::vector<std::string> names = {kDriver + "_delay", kDriver + "_slew"};
  if (copy.tree)
    for (std::size_t j = 0; j < copy.tree->net.sinks.size(); ++j) {
      names.push_back(sink_name(j) + "_delay");
      names.push_back(sink_name(j) + "_slew");
    }
  return names;
}

std::string copies_deck(const Stimulus& stimulus, const std::vector<Copy>& copies) {
  check_stimulus(stimulus);
  if (copies.empty()) throw DirectError("a deck needs at least one copy");
  const CellSpec& cell = *stimulus.cell;
  const ArcSpec& arc = *stimulus.arc;
  const Corner& corner = *stimulus.corner;
  const SideState& state = arc.side_states[stimulus.side_state];
  const Thresholds& t = corner.thresholds;
  const double vdd = corner.spec.vdd;
  const std::string name = "verify_" + arc.deck;
  fs::path path = stimulus.decks / (name + ".sp");
  if (!fs::exists(path)) throw DirectError("no deck " + path.string() + " for arc " + arc.label() + " of " + cell.name);
  spice::Template body = spice::Template::load(path);
  DeckShape shape = deck_shape(spice::read_text(path), name);

  // output edges of this arc
  auto slot = [&](Edge edge) { return (edge == Edge::rise) != arc.inverting ? 0 : 1; };
  for (const Copy& copy : copies)
    if (!shape.timed[slot(copy.edge)])
      throw DirectError(name + " times no " + edge_name(copy.edge) + " output of " + arc.label());
  auto window_of = [&](Edge edge) { return shape.window[slot(edge)]; };
  auto related_rises = [&](Edge edge) { return shape.related_rise[slot(edge)]; };

  // copies and their loads
  std::vector<std::string> ports = spice::subckt_ports(stimulus.netlist, cell.name);
  std::string out_node = cell.node(arc.pin);
  std::string power = supply_node(cell, {"primary_power"});
  std::string ground = supply_node(cell, {"primary_ground"});
  std::map<const Tree*, std::string> subcircuits;
  std::ostringstream definitions, instances;
  std::vector<std::string> saved = {cell.node(arc.related_pin)};
  int last_window = 0;
  for (std::size_t c = 0; c < copies.size(); ++c) {
    const Copy& copy = copies[c];
    const std::string k = std::to_string(c + 1);
    const std::string prefix = "c" + k + "_";
    last_window = std::max(last_window, window_of(copy.edge));

    instances << "* copy " << k << ", " << edge_name(copy.edge) << ", ";
    if (copy.tree) {
      check_pins(*copy.tree);
      instances << copy.tree->net.name << "\n";
    } else {
      if (!finite_at_least_zero(copy.lumped))
        throw DirectError("copy " + k + ": the lumped load " + format_number("%.6g", copy.lumped) + " is negative or not finite");
      instances << "lumped\n";
    }
    instances << "x" << k;
    for (const std::string& port : ports) {
      std::string node = cell.node(port);
      bool output = false;
      for (const PinSpec& pin : cell.pins)
        if (pin.name == port && pin.direction == "output") output = true;
      instances << " " << (output ? prefix + node : node);
    }
    instances << " " << cell.name << "\n";
    saved.push_back(prefix + out_node);

    if (copy.tree) {
      auto [entry, fresh] = subcircuits.emplace(copy.tree, "net" + std::to_string(subcircuits.size() + 1));
      if (fresh) definitions << tree_subcircuit(*copy.tree, entry->second) << "\n";
      instances << "xw" << k << " " << prefix << out_node;
      for (std::size_t j = 0; j < copy.tree->net.sinks.size(); ++j) instances << " " << prefix << "s" << j + 1;
      instances << " " << entry->second << "\n";
      for (std::size_t j = 0; j < copy.tree->net.sinks.size(); ++j) {
        const net::Connection& sink = copy.tree->net.sinks[j];
        const std::string node = prefix + "s" + std::to_string(j + 1);
        if (copy.tree->receivers.empty()) {
          instances << "cpin" << k << "_" << j + 1 << " " << node << " 0 "
                    << spice::format_si(pin_of(copy.tree->pins.at(sink.node), copy.edge)) << "\n";
        } else {
          instances << receiver_instance(copy.tree->receivers[j], sink.pin, node,
                                         "xr" + k + "_" + std::to_string(j + 1), stimulus.netlist, power, ground);
        }
        saved.push_back(node);
      }
    } else {
      instances << "cload" << k << " " << prefix << out_node << " 0 " << spice::format_si(copy.lumped) << "\n";
    }
    instances << "\n";
  }

  // measures
  const std::string related = cell.node(arc.related_pin);
  std::ostringstream measures;
  for (std::size_t c = 0; c < copies.size(); ++c) {
    const Copy& copy = copies[c];
    const std::string k = std::to_string(c + 1);
    const std::string prefix = "c" + k + "_";
    bool rise = copy.edge == Edge::rise;
    std::string at = spice::format_si(window_of(copy.edge) * stimulus.window);
    std::string in = spice::format_si(vdd * (related_rises(copy.edge) ? t.input_rise : t.input_fall) / 100);
    std::string trigger = "trig v(" + related + ") val=" + in + (related_rises(copy.edge) ? " rise=1" : " fall=1") +
                          " td=" + at;
    std::string out = spice::format_si(vdd * (rise ? t.output_rise : t.output_fall) / 100);
    std::string low = spice::format_si(vdd * (rise ? t.slew_lower_rise : t.slew_lower_fall) / 100);
    std::string high = spice::format_si(vdd * (rise ? t.slew_upper_rise : t.slew_upper_fall) / 100);
    std::string cross = rise ? " rise=1 td=" + at : " fall=1 td=" + at;

    std::vector<std::pair<std::string, std::string>> points = {{kDriver, prefix + out_node}};
    if (copy.tree)
      for (std::size_t j = 0; j < copy.tree->net.sinks.size(); ++j)
        points.push_back({sink_name(j), prefix + "s" + std::to_string(j + 1)});
    for (const auto& [label, node] : points) {
      std::string vector = prefix + label;
      measures << "meas tran " << vector << "_delay " << trigger << " targ v(" << node << ") val=" << out << cross << "\n";
      measures << "meas tran " << vector << "_slew trig v(" << node << ") val=" << (rise ? low : high) << cross
               << " targ v(" << node << ") val=" << (rise ? high : low) << cross << "\n";
    }
    for (const auto& [label, node] : points)
      for (const char* what : {"_delay", "_slew"})
        measures << "echo \"gipicap copy=" << k << " " << label << what << "=$&" << prefix << label << what << "\"\n";
  }

  // fields
  Ramps r = ramps(corner, stimulus.slew, stimulus.fast_slew);
  spice::Values v;
  v.text("cell", cell.name);
  v.text("arc", arc.label());
  v.text("corner", corner.spec.name);
  v.text("state", state.label());
  v.text("models", "\"" + stimulus.models + "\"");
  v.text("section", corner.spec.section);
  v.text("netlist", "\"" + stimulus.netlist + "\"");
  v.celsius("temperature", corner.spec.temperature);
  v.volts("vdd", vdd);
  v.text("params", "ramp_rise=" + spice::format_si(r.rise) + " ramp_fall=" + spice::format_si(r.fall) +
                       " ramp_fast=" + spice::format_si(r.fast) + " tw=" + spice::format_si(stimulus.window));
  std::string copies_text = definitions.str() + instances.str();
  copies_text.pop_back();
  v.text("copies", copies_text);
  std::string saved_text;
  for (const std::string& node : saved) saved_text += (saved_text.empty() ? "" : " ") + node;
  v.text("saved", saved_text);
  // Just short of the next window, whose edges at its very start made ngspice stop with too small
  // a time step when the transient ended on them.
  v.seconds("stop", (last_window + 0.999) * stimulus.window);
  std::string measures_text = measures.str();
  if (!measures_text.empty()) measures_text.pop_back();
  v.text("measures", measures_text);

  // nodes of the arc, for templates that name them
  std::vector<std::string> fields = body.fields();
  auto uses = [&](const std::string& field) { return std::find(fields.begin(), fields.end(), field) != fields.end(); };
  for (const auto& [pin, level] : state.levels) {
    if (uses("side_" + pin)) {
      v.volts("side_" + pin, level ? vdd : 0.0);
    } else if (!uses("sources")) {
      throw DirectError(name + " sets no level for side pin " + pin);
    }
  }
  if (uses("related")) v.text("related", related);
  if (uses("data")) {
    if (state.data.empty()) throw DirectError(name + " needs a data pin in side state " + state.label());
    v.text("data", cell.node(state.data));
  }
  if (uses("sources")) {
    std::string sources;
    for (const auto& [pin, level] : state.levels) {
      std::string node = cell.node(pin);
      sources += "vside_" + node + " " + node + " 0 " + spice::format_si(level ? vdd : 0.0) + "\n";
    }
    if (!sources.empty()) sources.pop_back();
    v.text("sources", sources.empty() ? "* no side pins" : sources);
  }
  return body.render(v);
}

std::vector<CopyRun> parse_copies(const std::string& output, int exit_status, const std::vector<Copy>& copies,
                                  double slew_derate) {
  if (!std::isfinite(slew_derate) || slew_derate <= 0) throw DirectError("the slew derate must be positive");
  std::vector<std::set<std::string>> expected;
  for (const Copy& copy : copies) {
    std::vector<std::string> names = copy_measures(copy);
    expected.emplace_back(names.begin(), names.end());
  }
  std::vector<std::map<std::string, double>> values(copies.size());
  std::string first_error;

  std::istringstream in(output);
  std::string raw;
  while (std::getline(in, raw)) {
    std::string line = spice::trim(raw);
    if (spice::starts_with(line, "Error") || spice::starts_with(line, "error:") ||
        line.find("simulation(s) aborted") != std::string::npos) {
      if (first_error.empty()) first_error = line;
      continue;
    }
    if (!spice::starts_with(line, "gipicap")) continue;
    std::istringstream words(line);
    std::string head, copy_field, pair, rest;
    words >> head >> copy_field >> pair;
    if (head != "gipicap") continue;
    if (words >> rest || !spice::starts_with(copy_field, "copy=") || pair.empty())
      throw DirectError("line does not parse: " + line);
    std::string digits = copy_field.substr(5);
    if (digits.empty() || digits.size() > 6 || digits.find_first_not_of("0123456789") != std::string::npos)
      throw DirectError("line does not parse: " + line);
    std::size_t copy = std::stoul(digits);
    if (copy < 1 || copy > copies.size()) throw DirectError("copy " + digits + " is not in the deck: " + line);
    std::size_t equals = pair.find('=');
    if (equals == std::string::npos || equals == 0) throw DirectError("line does not parse: " + line);
    std::string name = pair.substr(0, equals);
    std::string text = pair.substr(equals + 1);
    std::string where = "copy " + digits + " " + name;
    if (!expected[copy - 1].count(name)) throw DirectError(where + ": no such measure: " + line);
    if (values[copy - 1].count(name)) throw DirectError(where + ": printed twice");
    std::string after = first_error.empty() ? "" : " (" + first_error + ")";
    if (text.empty()) throw DirectError(where + ": no value" + after);
    errno = 0;
    char* stop = nullptr;
    double value = std::strtod(text.c_str(), &stop);
    if (stop != text.c_str() + text.size() || errno == ERANGE)
      throw DirectError(where + ": garbled value '" + text + "'" + after);
    if (!std::isfinite(value)) throw DirectError(where + ": value '" + text + "' is not finite");
    values[copy - 1][name] = value;
  }

  std::string after = first_error.empty() ? "" : " (" + first_error + ")";
  if (exit_status != 0) throw DirectError("ngspice stopped with status " + std::to_string(exit_status) + after);
  for (std::size_t c = 0; c < copies.size(); ++c)
    for (const std::string& name : copy_measures(copies[c]))
      if (!values[c].count(name)) throw DirectError("copy " + std::to_string(c + 1) + " " + name + ": not printed" + after);
  if (!first_error.empty()) throw DirectError("ngspice reported an error: " + first_error);

  std::vector<CopyRun> runs(copies.size());
  for (std::size_t c = 0; c < copies.size(); ++c) {
    const auto& got = values[c];
    runs[c].driver = {got.at(kDriver + "_delay"), got.at(kDriver + "_slew") / slew_derate};
    if (copies[c].tree)
      for (std::size_t j = 0; j < copies[c].tree->net.sinks.size(); ++j)
        runs[c].sinks.push_back({got.at(sink_name(j) + "_delay"), got.at(sink_name(j) + "_slew") / slew_derate});
  }
  return runs;
}

std::vector<CopyRun> run_copies(const Stimulus& stimulus, const std::vector<Copy>& copies,
                                const spice::PoolOptions& pool, int copies_per_deck, DirectStats* stats) {
  if (copies_per_deck < 1) throw DirectError("a deck holds at least one copy");
  std::vector<std::vector<Copy>> groups;
  std::size_t decks = (copies.size() + copies_per_deck - 1) / copies_per_deck;
  for (std::size_t d = 0; d < decks; ++d)
    groups.emplace_back(copies.begin() + d * copies.size() / decks, copies.begin() + (d + 1) * copies.size() / decks);
  std::vector<std::string> texts;
  for (const std::vector<Copy>& group : groups) texts.push_back(copies_deck(stimulus, group));
  std::vector<spice::RunOutput> outputs = spice::run_decks(texts, pool);

  std::vector<CopyRun> runs;
  for (std::size_t d = 0; d < groups.size(); ++d) {
    std::vector<CopyRun> part;
    try {
      part = parse_copies(outputs[d].output, outputs[d].exit_status, groups[d], stimulus.corner->thresholds.slew_derate);
    } catch (const DirectError& error) {
      throw DirectError("deck " + std::to_string(d + 1) + " of " + std::to_string(groups.size()) + ": " + error.what());
    }
    runs.insert(runs.end(), part.begin(), part.end());
    if (stats) {
      stats->decks += 1;
      stats->copies += static_cast<int>(groups[d].size());
      stats->seconds += outputs[d].seconds;
    }
  }
  return runs;
}

std::vector<TreeRun> run_trees(const Stimulus& stimulus, const std::vector<Tree>& trees, const std::vector<Edge>& edges,
                               const spice::PoolOptions& pool, int copies_per_deck, DirectStats* stats) {
  if (edges.empty()) throw DirectError("the trees are run on no output edge");
  for (std::size_t k = 0; k < edges.size(); ++k)
    if (std::count(edges.begin(), edges.end(), edges[k]) > 1)
      throw DirectError(std::string("the trees are run twice on the ") + edge_name(edges[k]) + " edge");
  std::vector<Copy> copies;
  for (const Tree& tree : trees)
    for (Edge edge : edges) copies.push_back({edge, &tree, 0});
  std::vector<CopyRun> runs = run_copies(stimulus, copies, pool, copies_per_deck, stats);
  std::vector<TreeRun> out;
  for (std::size_t i = 0; i < trees.size(); ++i) {
    TreeRun run{trees[i].net.name, {}};
    for (std::size_t k = 0; k < edges.size(); ++k) run.edges.emplace(edges[k], runs[i * edges.size() + k]);
    out.push_back(run);
  }
  return out;
}

std::size_t slowest_state(const std::vector<const CopyRun*>& states) {
  if (states.empty()) throw DirectError("no side state was run");
  std::size_t slowest = 0;
  for (std::size_t s = 0; s < states.size(); ++s) {
    if (!states[s]) throw DirectError("side state " + std::to_string(s) + " has no run");
    if (states[s]->driver.delay > states[slowest]->driver.delay) slowest = s;
  }
  return slowest;
}

std::vector<SearchResult> equal_delay_loads(const Stimulus& stimulus, const std::vector<EqualTarget>& targets,
                                            LoadRange range, const spice::PoolOptions& pool, int copies_per_deck,
                                            DirectStats* stats, const SearchLimits& limits) {
  check_stimulus(stimulus);
  // Loads beyond what the window carries would not settle before the next event.
  range.highest = std::min(range.highest, window_load(*stimulus.cell, *stimulus.corner, stimulus.slew, stimulus.window));

  std::vector<SearchStart> starts;
  for (std::size_t i = 0; i < targets.size(); ++i) {
    const EqualTarget& target = targets[i];
    if (!target.tree) throw DirectError("equal-delay target " + std::to_string(i) + " has no tree");
    if (!std::isfinite(target.delay) || target.delay <= 0)
      throw DirectError("equal-delay target " + std::to_string(i) + " on net " + target.tree->net.name +
                        " has no positive delay");
    check_pins(*target.tree);
    net::PiModel pi;
    try {
      pi = net::pi_model(target.tree->net, edge_pins(*target.tree, target.edge));
    } catch (const std::invalid_argument& error) {
      throw DirectError(error.what());
    }
    double total = pi.c1 + pi.c2;
    double spread = 4 * std::max(limits.fraction * total, limits.absolute);
    starts.push_back({target.delay, std::min(pi.c1, total - spread), total});
  }

  auto delays_of = [&](const std::vector<Probe>& probes) {
    std::vector<Copy> copies;
    for (const Probe& probe : probes) copies.push_back({targets[probe.search].edge, nullptr, probe.load});
    std::vector<CopyRun> lumped = run_copies(stimulus, copies, pool, copies_per_deck, stats);
    std::vector<double> delays;
    for (const CopyRun& run : lumped) delays.push_back(run.driver.delay);
    return delays;
  };
  return secant_search(starts, range, delays_of, limits);
}

}  // namespace gipicap::verify
