#include "net/sets.h"

#include <algorithm>
#include <cmath>
#include <random>
#include <set>
#include <sstream>
#include <stdexcept>
#include <toml++/toml.hpp>

#include "liberty/corner.h"
#include "liberty/liberty_parser.h"
#include "net/pi.h"

namespace gipicap::net {

namespace fs = std::filesystem;

namespace {

// receivers that the trees take in turn: data, clock and enable inputs of the written cells
const std::vector<std::pair<std::string, std::string>> kReceivers = {
    {"sky130_fd_sc_hd__dfrtp_1", "D"},    {"sky130_fd_sc_hd__dfrtp_1", "CLK"}, {"sky130_fd_sc_hd__dfxbp_2", "D"},
    {"sky130_fd_sc_hd__sdfxtp_4", "SCD"}, {"sky130_fd_sc_hd__dlclkp_4", "CLK"}, {"sky130_fd_sc_hd__edfxtp_1", "DE"},
    {"sky130_fd_sc_hd__dlxtn_2", "D"}};

constexpr int kMaxSinks = 6;
constexpr int kShortReceivers = 8;
constexpr double kShortWire = 4e-15;  // farads of wire on the clock gate's short net
constexpr double kRunSection = 50;     // um, the longest section of a long run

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

double liberty_max_transition(const std::filesystem::path& liberty) {
  liberty::Group library = liberty::parse_file(liberty);
  const liberty::Attribute* unit = library.find("time_unit");
  if (!unit || unit->values.size() != 1) throw std::runtime_error(liberty.string() + " has no time_unit");
  double scale = unit_scale(liberty.string(), "time_unit", unit->values[0], "s");
  double value = number(library, "default_max_transition", liberty.string());
  if (!(value > 0) || !std::isfinite(value))
    throw std::runtime_error(liberty.string() + ": default_max_transition is not a positive number");
  return value * scale;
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
  auto fail = [&](const std::string& message) { throw std::runtime_error(path.string() + ": " + message); };

  Seeds seeds;
  seeds.source = path;
  std::set<std::uint64_t> distinct;
  for (const auto& [key, node] : root) {
    std::string name(key.str());
    if (std::find(kSetNames.begin(), kSetNames.end(), name) == kSetNames.end())
      fail("unknown set " + name + "; the sets are acceptance, short, stress and long");
    const toml::array* parts = node.as_array();
    if (!parts || parts->empty() || !parts->is_array_of_tables()) fail(name + " must be one or more [[" + name + "]] tables");

    for (const toml::node& entry : *parts) {
      const toml::table& table = *entry.as_table();
      for (const auto& [field, value] : table)
        if (field.str() != "draw" && field.str() != "seed" && field.str() != "trees")
          fail(name + " has an unknown key " + std::string(field.str()));
      SeedPart part;
      auto draw = table["draw"].value<int64_t>();
      if (!draw || *draw < 1 || *draw > 3) fail(name + " needs draw = 1, 2 or 3");
      part.draw = static_cast<int>(*draw);
      if (part.draw == 3 && name != "long")
        fail(name + " has draw = 3, which grows the long runs that outputs lack and serves the long set only");
      auto seed = table["seed"].value<int64_t>();
      if (!seed || *seed < 0) fail(name + " has no seed of 0 or more");
      part.seed = static_cast<std::uint64_t>(*seed);
      if (!distinct.insert(part.seed).second) fail("the seed " + std::to_string(*seed) + " serves twice; the sets need seeds of their own");
      auto trees = table["trees"].value<int64_t>();
      if (name == "short") {
        if (trees) fail("the short set is one net and takes no trees");
        if (parts->size() != 1) fail("the short set is one net from one seed");
      } else if (part.draw == 3) {
        if (table.contains("trees")) fail("long under draw 3 grows the runs that its outputs lack and takes no trees");
      } else {
        if (!trees || *trees < 1) fail(name + " needs trees, a cell's count, of 1 or more");
        part.trees = static_cast<int>(*trees);
      }
      if (name == "acceptance" && part.draw == 1 && part.trees < 2)
        fail("acceptance under draw 1 spreads its loads over the trees and needs trees of at least 2");
      if (name == "stress" && part.draw == 1 && part.trees != 1) fail("stress under draw 1 grows one tree a cell");
      if (name == "long" && part.draw == 1) fail("the long set grows under draw 2 or 3");
      seeds.sets[name].push_back(part);
    }
  }
  for (const char* name : {"acceptance", "short", "stress"})
    if (!seeds.sets.count(name)) fail("has no set " + std::string(name));
  return seeds;
}

double longest_run(double limit, const std::function<bool(double)>& fits) {
  double low = 1;
  if (!(limit >= low) || !fits(low)) throw std::runtime_error("no run of one um fits the limits");
  double high = std::floor(limit);
  if (fits(high)) return high;
  for (int step = 0; high - low > 1; ++step) {
    if (step == 40) throw std::runtime_error("the run length did not settle in 40 steps");
    double middle = std::floor(0.5 * (low + high));
    (fits(middle) ? low : high) = middle;
  }
  return low;
}

namespace {

// draw 1 numbered a cell's stress tree after its ten acceptance trees
constexpr int kDrawOneStressNumber = 10;

// seeds of a tree under draw 2: the part's seed, the cell's place and the tree's number
std::seed_seq tree_seeds(std::uint64_t seed, std::size_t cell, int tree) {
  return std::seed_seq{static_cast<std::uint32_t>(seed), static_cast<std::uint32_t>(seed >> 32),
                       static_cast<std::uint32_t>(cell), static_cast<std::uint32_t>(tree)};
}

class Grower {
 public:
  Grower(const Technology& technology, const std::vector<DriverCell>& drivers, const CellFiles& files,
         const RunLimits* limits)
      : technology_(technology), drivers_(drivers), files_(files), limits_(limits) {}

  // acceptance and stress trees of one cell, routed in the stack
  RcNet routed(std::size_t c, const SeedPart& part, int k, int number, bool stress) {
    const DriverCell& driver = drivers_[c];
    TreeSpec spec;
    spec.name = std::string(stress ? "s_" : "a_") + short_name(driver.cell) + "_" + std::to_string(number);
    spec.stress = stress;
    std::uint64_t seed = 0;
    std::string output;
    double share = 0;

    if (part.draw == 1) {
      // load, sinks and receivers by the cell and the tree's number
      int n = stress ? kDrawOneStressNumber : k;
      output = driver.outputs.at(static_cast<std::size_t>(n) % driver.outputs.size());
      int sinks = 1 + (stress ? static_cast<int>(c) : k) % kMaxSinks;
      for (int j = 0; j < sinks; ++j) {
        const auto& [cell, pin] = kReceivers[(c + static_cast<std::size_t>(n + j)) % kReceivers.size()];
        spec.receivers.push_back(receiver(cell, pin));
      }
      share = stress ? 0.5 : static_cast<double>(k) / (part.trees - 1);
      seed = part.seed + 1000 * c + static_cast<std::uint64_t>(n);
    } else {
      // every choice drawn
      std::seed_seq seeds = tree_seeds(part.seed, c, k);
      Draw draw(seeds);
      output = driver.outputs[draw.below(driver.outputs.size())];
      std::size_t sinks = 1 + draw.below(kMaxSinks);
      for (std::size_t j = 0; j < sinks; ++j) {
        const auto& [cell, pin] = kReceivers[draw.below(kReceivers.size())];
        spec.receivers.push_back(receiver(cell, pin));
      }
      share = draw.unit();
      seed = draw.raw();
    }

    spec.driver = {"u0:" + output, "u0", driver.cell, output};
    auto [low, high] = load_range(driver.cell, output, spec.receivers);
    spec.total_capacitance = low * std::pow(high / low, share);
    RcNet net = grow_tree(technology_, spec, seed);
    prefix_instances(net);
    return net;
  }

  // the clock gate driving flop clock pins over a few femtofarads of wire
  RcNet short_net(const SeedPart& part) {
    TreeSpec spec;
    spec.name = "c_dlclkp_4";
    spec.driver = {"u0:GCLK", "u0", "sky130_fd_sc_hd__dlclkp_4", "GCLK"};
    std::size_t receivers = kShortReceivers;
    double wire = kShortWire;
    std::uint64_t seed = part.seed;
    if (part.draw == 2) {
      std::seed_seq seeds = tree_seeds(part.seed, 0, 0);
      Draw draw(seeds);
      receivers = 4 + draw.below(kShortReceivers - 3);
      wire = draw.between(2e-15, 6e-15);
      seed = draw.raw();
    }
    double pins = 0;
    for (std::size_t j = 0; j < receivers; ++j) {
      spec.receivers.push_back(receiver("sky130_fd_sc_hd__dfrtp_1", "CLK"));
      pins += 0.5 * (spec.receivers.back().rise_capacitance + spec.receivers.back().fall_capacitance);
    }
    spec.total_capacitance = pins + wire;
    RcNet net = grow_tree(technology_, spec, seed);
    prefix_instances(net);
    return net;
  }

  // The longest run in met1 (even trees) or met2 (odd trees) that keeps the driving pin's
  // max_capacitance and every pin's slew within the limit. Draw 2 draws the driving output;
  // draw 3 takes the one it is given.
  std::pair<RcNet, LongRun> long_run(std::size_t c, const SeedPart& part, int k, int number,
                                     const std::string& given_output) {
    if (!limits_ || !limits_->worst_slew || !limits_->max_transition)
      throw std::runtime_error("the long set needs the slew limit and the driver's timing");
    const DriverCell& driver = drivers_[c];
    std::seed_seq seeds = tree_seeds(part.seed, c, k);
    Draw draw(seeds);

    RunSpec spec;
    spec.name = "l_" + short_name(driver.cell) + "_" + std::to_string(number);
    std::string output = part.draw == 3 ? given_output : driver.outputs[draw.below(driver.outputs.size())];
    spec.driver = {"u0:" + output, "u0", driver.cell, output};
    spec.layer = k % 2 == 0 ? "met1" : "met2";
    spec.section = kRunSection;
    spec.driver_stub = draw.between(0.3, 1.5);
    std::size_t sinks = 1 + draw.below(kMaxSinks);
    for (std::size_t j = 0; j < sinks; ++j) {
      const auto& [cell, pin] = kReceivers[draw.below(kReceivers.size())];
      spec.receivers.push_back(receiver(cell, pin));
      spec.taps.push_back(draw.between(0.05, 1.0));
      spec.stubs.push_back(draw.between(0.3, 1.5));
    }
    *std::max_element(spec.taps.begin(), spec.taps.end()) = 1.0;

    // room under max_capacitance
    double rise = 0, fall = 0;
    for (const Receiver& pin : spec.receivers) {
      rise += pin.rise_capacitance;
      fall += pin.fall_capacitance;
    }
    double room = liberty_max_capacitance(files_.file(driver.cell, ".lib"), driver.cell, output) - std::max(rise, fall);
    double per_um = technology_.layer(spec.layer).farads_per_um;
    double stubs = spec.driver_stub;
    for (double stub : spec.stubs) stubs += stub;
    stubs *= technology_.layer("li1").farads_per_um;
    double limit = (room - stubs) / per_um;
    if (!(limit >= 1)) throw std::runtime_error(spec.name + ": the pins and stubs alone reach max_capacitance");

    // longest within the slew limit
    auto grown = [&](double length) {
      RunSpec sized = spec;
      sized.length = length;
      RcNet net = grow_run(technology_, sized);
      prefix_instances(net);
      return net;
    };
    double max_transition = limits_->max_transition(driver.cell);
    spec.length = longest_run(limit, [&](double length) { return limits_->worst_slew(grown(length)) <= max_transition; });
    RcNet net = grown(spec.length);
    LongRun run{net.name, spec.layer, spec.length,
                std::floor(limit) == spec.length ? "max_capacitance" : "max_transition",
                run_wire(technology_, spec) + std::max(rise, fall), limits_->worst_slew(net), grown(std::floor(limit))};
    return {net, run};
  }

 private:
  Receiver receiver(const std::string& cell, const std::string& pin) {
    if (!inputs_.count(cell)) inputs_[cell] = liberty_inputs(files_.file(cell, ".lib"), cell);
    auto found = inputs_[cell].find(pin);
    if (found == inputs_[cell].end()) throw std::runtime_error(cell + " has no input " + pin);
    return found->second;
  }

  // Loads from just above the pins to the driver's max_capacitance, which the larger of the
  // rising and falling pins must not take the tree past.
  std::pair<double, double> load_range(const std::string& cell, const std::string& output,
                                       const std::vector<Receiver>& receivers) {
    double rise = 0, fall = 0;
    for (const Receiver& pin : receivers) {
      rise += pin.rise_capacitance;
      fall += pin.fall_capacitance;
    }
    double pins = 0.5 * (rise + fall);
    double low = std::max(1.5 * pins, pins + 2e-15);
    double high = liberty_max_capacitance(files_.file(cell, ".lib"), cell, output) - (std::max(rise, fall) - pins);
    if (high <= low) throw std::runtime_error(cell + " " + output + ": max_capacitance is below the smallest tree");
    return {low, high};
  }

  const Technology& technology_;
  const std::vector<DriverCell>& drivers_;
  const CellFiles& files_;
  const RunLimits* limits_;
  std::map<std::string, std::map<std::string, Receiver>> inputs_;
};

}  // namespace

std::vector<NetSet> grow_sets(const Technology& technology, const Seeds& seeds, const std::vector<DriverCell>& drivers,
                              const CellFiles& files, const RunLimits* limits) {
  Grower grower(technology, drivers, files, limits);
  std::vector<NetSet> sets;
  for (const std::string& name : kSetNames) {
    auto parts = seeds.sets.find(name);
    if (parts == seeds.sets.end()) continue;
    NetSet set{name, {}, {}};
    for (const SeedPart& part : parts->second) {
      if (part.draw < 1 || part.draw > 3)
        throw std::runtime_error("set " + name + ": draw " + std::to_string(part.draw) + " is not 1, 2 or 3");
      if (part.draw == 3 && name != "long")
        throw std::runtime_error("set " + name + ": draw 3 serves the long set only");
    }
    if (name == "short") {
      set.nets.push_back(grower.short_net(parts->second.front()));
      sets.push_back(set);
      continue;
    }
    for (std::size_t c = 0; c < drivers.size(); ++c) {
      int number = 0;
      std::map<std::string, std::set<std::string>> layers;  // by output, from the cell's runs so far
      auto add_run = [&](const SeedPart& part, int k, const std::string& output) {
        auto [net, run] = grower.long_run(c, part, k, number++, output);
        layers[net.driver.pin].insert(run.layer);
        set.nets.push_back(net);
        set.runs.push_back(run);
      };

      for (const SeedPart& part : parts->second) {
        if (part.draw == 3) {
          // a met1 and a met2 run on each output that lacks either
          int k = 0;
          for (const std::string& output : drivers[c].outputs) {
            if (layers[output].count("met1") && layers[output].count("met2")) continue;
            add_run(part, k++, output);
            add_run(part, k++, output);
          }
          continue;
        }
        for (int k = 0; k < part.trees; ++k) {
          if (name == "long")
            add_run(part, k, "");
          else
            set.nets.push_back(grower.routed(c, part, k, number++, name == "stress"));
        }
      }
    }
    sets.push_back(set);
  }
  return sets;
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
