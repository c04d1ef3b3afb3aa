#include "net/sets.h"

#include <cmath>
#include <set>
#include <sstream>
#include <stdexcept>
#include <toml++/toml.hpp>

#include "liberty/liberty_parser.h"
#include "net/pi.h"

namespace gipicap::net {

namespace {

// receivers that the trees take in turn: data, clock and enable inputs of the written cells
const std::vector<std::pair<std::string, std::string>> kReceivers = {
    {"sky130_fd_sc_hd__dfrtp_1", "D"},    {"sky130_fd_sc_hd__dfrtp_1", "CLK"}, {"sky130_fd_sc_hd__dfxbp_2", "D"},
    {"sky130_fd_sc_hd__sdfxtp_4", "SCD"}, {"sky130_fd_sc_hd__dlclkp_4", "CLK"}, {"sky130_fd_sc_hd__edfxtp_1", "DE"},
    {"sky130_fd_sc_hd__dlxtn_2", "D"}};

constexpr int kMaxSinks = 6;
constexpr int kShortReceivers = 8;
constexpr double kShortWire = 4e-15;  // farads of wire on the clock gate's short net

double farads_per_unit(const liberty::Group& library, const std::string& source) {
  const liberty::Attribute* unit = library.find("capacitive_load_unit");
  if (!unit || unit->values.size() != 2) throw std::runtime_error(source + " has no capacitive_load_unit");
  double scale = std::stod(unit->values[0]);
  std::string name = unit->values[1];
  for (char& c : name) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  if (name == "pf") return scale * 1e-12;
  if (name == "ff") return scale * 1e-15;
  throw std::runtime_error(source + ": capacitive_load_unit " + unit->values[1] + " is not pf or ff");
}

const liberty::Group& cell_group(const liberty::Group& library, const std::string& cell, const std::string& source) {
  const liberty::Group* group = library.child("cell", cell);
  if (!group) throw std::runtime_error(source + " has no cell " + cell);
  return *group;
}

double number(const liberty::Group& pin, const std::string& name, const std::string& where) {
  const liberty::Attribute* attribute = pin.find(name);
  if (!attribute || attribute->values.empty()) throw std::runtime_error(where + " has no " + name);
  return std::stod(attribute->values[0]);
}

std::filesystem::path liberty_of(const std::filesystem::path& folder, const std::string& cell) {
  return folder / (cell + ".lib");
}

// instance names u0, u1, ... of one tree become NET_u0, NET_u1, ... so that a set links as one design
void prefix_instances(RcNet& net) {
  auto rename = [&](std::string& node) {
    if (node.rfind(net.name + ":", 0) == 0) return;
    node = net.name + "_" + node;
  };
  auto rename_connection = [&](Connection& connection) {
    rename(connection.node);
    connection.instance = net.name + "_" + connection.instance;
  };
  rename_connection(net.driver);
  for (Connection& sink : net.sinks) rename_connection(sink);
  std::map<std::string, double> capacitance;
  for (const auto& [node, farads] : net.capacitance) {
    std::string renamed = node;
    rename(renamed);
    capacitance[renamed] = farads;
  }
  net.capacitance = capacitance;
  for (Resistor& resistor : net.resistors) {
    rename(resistor.a);
    rename(resistor.b);
  }
}

std::string short_name(const std::string& cell) {
  std::string prefix = "sky130_fd_sc_hd__";
  return cell.rfind(prefix, 0) == 0 ? cell.substr(prefix.size()) : cell;
}

}  // namespace

std::map<std::string, Receiver> liberty_inputs(const std::filesystem::path& liberty, const std::string& cell) {
  liberty::Group library = liberty::parse_file(liberty);
  double unit = farads_per_unit(library, liberty.string());
  std::map<std::string, Receiver> inputs;
  for (const liberty::Group* pin : cell_group(library, cell, liberty.string()).children("pin")) {
    const liberty::Attribute* direction = pin->find("direction");
    if (!direction || direction->values.empty() || direction->values[0] != "input") continue;
    std::string where = liberty.string() + " pin " + pin->name();
    inputs[pin->name()] = {cell, pin->name(), number(*pin, "rise_capacitance", where) * unit,
                           number(*pin, "fall_capacitance", where) * unit};
  }
  return inputs;
}

double liberty_max_capacitance(const std::filesystem::path& liberty, const std::string& cell, const std::string& pin) {
  liberty::Group library = liberty::parse_file(liberty);
  const liberty::Group* group = cell_group(library, cell, liberty.string()).child("pin", pin);
  if (!group) throw std::runtime_error(liberty.string() + " has no pin " + cell + "/" + pin);
  return number(*group, "max_capacitance", liberty.string() + " pin " + pin) * farads_per_unit(library, liberty.string());
}

Seeds read_seeds(const std::filesystem::path& path) {
  toml::table root;
  try {
    root = toml::parse_file(path.string());
  } catch (const toml::parse_error& error) {
    throw std::runtime_error(path.string() + ": " + std::string(error.description()));
  }
  auto seed = [&](const char* key) {
    auto value = root[key].value<int64_t>();
    if (!value || *value < 0) throw std::runtime_error(path.string() + " has no seed " + key);
    return static_cast<std::uint64_t>(*value);
  };
  Seeds seeds;
  seeds.acceptance = seed("acceptance");
  seeds.short_net = seed("short");
  seeds.stress = seed("stress");
  std::set<std::uint64_t> distinct = {seeds.acceptance, seeds.short_net, seeds.stress};
  if (distinct.size() != 3) throw std::runtime_error(path.string() + ": the sets need seeds of their own");
  auto trees = root["trees_per_cell"].value<int64_t>();
  if (!trees || *trees < 2) throw std::runtime_error(path.string() + " needs trees_per_cell of at least 2");
  seeds.trees_per_cell = static_cast<int>(*trees);
  seeds.source = path;
  return seeds;
}

std::vector<NetSet> grow_sets(const Technology& technology, const Seeds& seeds, const std::vector<DriverCell>& drivers,
                              const std::filesystem::path& liberty_folder) {
  std::map<std::string, std::map<std::string, Receiver>> inputs;
  auto receiver = [&](const std::string& cell, const std::string& pin) {
    if (!inputs.count(cell)) inputs[cell] = liberty_inputs(liberty_of(liberty_folder, cell), cell);
    auto found = inputs[cell].find(pin);
    if (found == inputs[cell].end()) throw std::runtime_error(cell + " has no input " + pin);
    return found->second;
  };

  NetSet acceptance{"acceptance", {}};
  NetSet stress{"stress", {}};
  for (std::size_t c = 0; c < drivers.size(); ++c) {
    const DriverCell& driver = drivers[c];
    std::string name = short_name(driver.cell);
    for (int k = 0; k < seeds.trees_per_cell + 1; ++k) {
      bool is_stress = k == seeds.trees_per_cell;
      const std::string& output = driver.outputs.at(static_cast<std::size_t>(k) % driver.outputs.size());
      TreeSpec spec;
      spec.name = (is_stress ? "s_" : "a_") + name + "_" + std::to_string(is_stress ? 0 : k);
      spec.driver = {"u0:" + output, "u0", driver.cell, output};
      int sinks = 1 + (is_stress ? static_cast<int>(c) : k) % kMaxSinks;
      double pins = 0, rise = 0, fall = 0;
      for (int j = 0; j < sinks; ++j) {
        const auto& [cell, pin] = kReceivers[(c + static_cast<std::size_t>(k + j)) % kReceivers.size()];
        spec.receivers.push_back(receiver(cell, pin));
        rise += spec.receivers.back().rise_capacitance;
        fall += spec.receivers.back().fall_capacitance;
      }
      pins = 0.5 * (rise + fall);

      // Loads spread evenly in log from just above the pins to the driver's max_capacitance, which
      // the larger of the rising and falling pins must not take the tree past.
      double low = std::max(1.5 * pins, pins + 2e-15);
      double high = liberty_max_capacitance(liberty_of(liberty_folder, driver.cell), driver.cell, output) -
                    (std::max(rise, fall) - pins);
      if (high <= low) throw std::runtime_error(driver.cell + " " + output + ": max_capacitance is below the smallest tree");
      double share = is_stress ? 0.5 : static_cast<double>(k) / (seeds.trees_per_cell - 1);
      spec.total_capacitance = low * std::pow(high / low, share);
      spec.stress = is_stress;

      std::uint64_t seed = (is_stress ? seeds.stress : seeds.acceptance) + 1000 * c + static_cast<std::uint64_t>(k);
      RcNet net = grow_tree(technology, spec, seed);
      prefix_instances(net);
      (is_stress ? stress : acceptance).nets.push_back(net);
    }
  }

  // the clock gate driving flop clock pins over a few femtofarads of wire
  NetSet short_set{"short", {}};
  TreeSpec spec;
  spec.name = "c_dlclkp_4";
  spec.driver = {"u0:GCLK", "u0", "sky130_fd_sc_hd__dlclkp_4", "GCLK"};
  double pins = 0;
  for (int j = 0; j < kShortReceivers; ++j) {
    spec.receivers.push_back(receiver("sky130_fd_sc_hd__dfrtp_1", "CLK"));
    pins += 0.5 * (spec.receivers.back().rise_capacitance + spec.receivers.back().fall_capacitance);
  }
  spec.total_capacitance = pins + kShortWire;
  RcNet net = grow_tree(technology, spec, seeds.short_net);
  prefix_instances(net);
  short_set.nets.push_back(net);

  return {acceptance, short_set, stress};
}

double largest_resistance_to_sink(const RcNet& net) {
  std::map<std::string, double> zero;
  for (const Connection& sink : net.sinks) zero[sink.node] = 0;
  RootedTree tree = rooted_tree(net, zero);
  std::vector<double> to_driver(tree.node.size(), 0);
  std::map<std::string, std::size_t> index;
  for (std::size_t k = 0; k < tree.node.size(); ++k) {
    index[tree.node[k]] = k;
    if (tree.parent[k] >= 0) to_driver[k] = to_driver[static_cast<std::size_t>(tree.parent[k])] + tree.ohms[k];
  }
  double largest = 0;
  for (const Connection& sink : net.sinks) largest = std::max(largest, to_driver.at(index.at(sink.node)));
  return largest;
}

std::string write_set_verilog(const NetSet& set, const std::string& module) {
  for (const RcNet& net : set.nets) {
    std::vector<Connection> connections = net.sinks;
    connections.push_back(net.driver);
    for (const Connection& connection : connections)
      if (connection.port)
        throw std::invalid_argument("set " + set.name + ": net " + net.name + " connects port " + connection.node +
                                    ", and a set's Verilog holds cells only");
  }

  std::ostringstream out;
  out << "// Written by gipicap nets: every driver and receiver of the " << set.name << " set on its net.\n";
  out << "module " << module << " (tie);\n";
  out << "  input tie;\n";
  for (const RcNet& net : set.nets) out << "  wire " << net.name << ";\n";
  for (const RcNet& net : set.nets) {
    out << "  " << net.driver.cell << " " << net.driver.instance << " (." << net.driver.pin << "(" << net.name << "));\n";
    for (const Connection& sink : net.sinks)
      out << "  " << sink.cell << " " << sink.instance << " (." << sink.pin << "(" << net.name << "));\n";
  }
  out << "endmodule\n";
  return out.str();
}

}  // namespace gipicap::net
