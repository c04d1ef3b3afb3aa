#include "net/generate.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <random>
#include <sstream>
#include <stdexcept>

#include "liberty/corner.h"

namespace gipicap::net {

namespace {

// routing stack from the bottom; kCuts[k] joins kStack[k] and kStack[k + 1]
const std::vector<std::string> kStack = {"li1", "met1", "met2", "met3", "met4", "met5"};
const std::vector<std::string> kCuts = {"mcon", "via", "via2", "via3", "via4"};

enum Level { kLi1 = 0, kMet1 = 1, kMet2 = 2, kMet3 = 3, kMet4 = 4 };

constexpr double kKiloOhms = 1e3;
constexpr double kPicofarads = 1e-12;
constexpr double kSectionMicrons = 10;
constexpr double kLongMicrons = 100;
constexpr double kLeastMetalShare = 0.2;
constexpr std::size_t kMostSinks = 8;  // six on a routed tree, eight clock pins on the short net

double positive_number(const std::string& text, const std::string& where, const std::string& option) {
  char* end = nullptr;
  double value = std::strtod(text.c_str(), &end);
  if (end == text.c_str() || *end != '\0' || !std::isfinite(value) || value <= 0)
    throw InputError(where + ": " + option + " value '" + text + "' is not a positive number");
  return value;
}

// one straight run of wire between two points of the plan
struct Segment {
  std::size_t from = 0, to = 0;
  int level = kLi1;
  bool vertical = false;
  bool fixed = true;  // length drawn in um; otherwise a weight in the metal's share of the budget
  double length = 0;
};

struct Point {
  std::string node;  // empty for an internal node, named once it is laid down
  int level = kLi1;
};

struct Plan {
  std::vector<Point> points;
  std::vector<Segment> segments;

  std::size_t add(int level, std::string node = "") {
    points.push_back({std::move(node), level});
    return points.size() - 1;
  }

  std::size_t run(std::size_t from, int level, bool vertical, bool fixed, double length, std::string node = "") {
    std::size_t to = add(level, std::move(node));
    segments.push_back({from, to, level, vertical, fixed, length});
    return to;
  }
};

struct Stack {
  std::vector<const LayerRc*> layers;
  std::vector<const ViaRc*> cuts;

  double ohms_between(int low, int high) const {
    if (low > high) std::swap(low, high);
    double ohms = 0;
    for (int level = low; level < high; ++level) ohms += cuts[level]->ohms;
    return ohms;
  }
};

Stack stack_of(const Technology& technology) {
  Stack stack;
  for (int level = kLi1; level <= kMet4; ++level) {
    const LayerRc& layer = technology.layer(kStack[level]);
    if (!(layer.ohms_per_um > 0) || !(layer.farads_per_um > 0) || !std::isfinite(layer.ohms_per_um) ||
        !std::isfinite(layer.farads_per_um))
      throw std::invalid_argument("layer " + layer.layer + " needs positive resistance and capacitance");
    stack.layers.push_back(&layer);
  }
  for (int level = kLi1; level < kMet4; ++level) {
    const ViaRc& via = technology.via(kCuts[level]);
    if (!(via.ohms > 0) || !std::isfinite(via.ohms))
      throw std::invalid_argument("via " + via.via + " needs a positive resistance");
    stack.cuts.push_back(&via);
  }
  return stack;
}

double pin_capacitance(const TreeSpec& spec) {
  if (spec.name.empty()) throw std::invalid_argument("tree needs a net name");
  if (spec.driver.node.empty()) throw std::invalid_argument("net " + spec.name + " has no driver node");
  if (spec.receivers.empty() || spec.receivers.size() > kMostSinks)
    throw std::invalid_argument("net " + spec.name + " has " + std::to_string(spec.receivers.size()) +
                                " receivers; one to eight are grown");
  if (!(spec.total_capacitance > 0) || !std::isfinite(spec.total_capacitance))
    throw std::invalid_argument("net " + spec.name + " needs a positive total capacitance");

  double pins = 0;
  for (const Receiver& receiver : spec.receivers) {
    if (receiver.cell.empty() || receiver.pin.empty())
      throw std::invalid_argument("net " + spec.name + " has a receiver without cell or pin");
    for (double value : {receiver.rise_capacitance, receiver.fall_capacitance})
      if (!(value > 0) || !std::isfinite(value))
        throw std::invalid_argument("net " + spec.name + " receiver " + receiver.cell + "/" + receiver.pin +
                                    " needs positive pin capacitance");
    pins += 0.5 * (receiver.rise_capacitance + receiver.fall_capacitance);
  }
  for (std::size_t k = 0; k < spec.receivers.size(); ++k)
    if (spec.driver.node == "u" + std::to_string(k + 1) + ":" + spec.receivers[k].pin)
      throw std::invalid_argument("net " + spec.name + " driver node " + spec.driver.node + " is a sink's name");
  if (pins >= spec.total_capacitance)
    throw std::invalid_argument("net " + spec.name + ": receiver pins alone (" + std::to_string(pins * 1e15) +
                                " fF) reach the target of " + std::to_string(spec.total_capacitance * 1e15) + " fF");
  return pins;
}

// the driver and a sink u<k> for each receiver, before any wire
RcNet pins_only(const std::string& name, const Connection& driver, const std::vector<Receiver>& receivers) {
  RcNet net;
  net.name = name;
  net.driver = driver;
  for (std::size_t k = 0; k < receivers.size(); ++k) {
    std::string instance = "u" + std::to_string(k + 1);
    net.sinks.push_back({instance + ":" + receivers[k].pin, instance, receivers[k].cell, receivers[k].pin});
  }
  return net;
}

// Layout without lengths for the metal: the driver run, the trunk, and a branch and li1 run to each pin.
Plan draw_plan(const TreeSpec& spec, Draw& draw) {
  Plan plan;
  std::size_t sinks = spec.receivers.size();

  // driver on li1
  std::size_t driver = plan.add(kLi1, spec.driver.node);
  double driver_run = spec.stress ? draw.between(15, 40) : draw.between(0.3, 1.5);
  std::size_t landing = plan.run(driver, kLi1, false, true, driver_run);

  // trunk
  std::size_t trunk_points = 1 + draw.below(sinks);
  std::vector<std::size_t> trunk;
  std::vector<bool> trunk_vertical;
  std::size_t previous = landing;
  for (std::size_t j = 0; j < trunk_points; ++j) {
    bool vertical = j % 2 == 1;
    previous = plan.run(previous, kMet1, vertical, false, draw.between(0.5, 1.5));
    trunk.push_back(previous);
    trunk_vertical.push_back(vertical);
  }

  // taps, each trunk point feeding at least one sink
  std::vector<std::size_t> order(sinks);
  for (std::size_t k = 0; k < sinks; ++k) order[k] = k;
  for (std::size_t k = sinks; k > 1; --k) std::swap(order[k - 1], order[draw.below(k)]);
  std::vector<std::size_t> tap(sinks);
  for (std::size_t k = 0; k < sinks; ++k) tap[order[k]] = k < trunk_points ? k : draw.below(trunk_points);

  // branches and pin runs
  for (std::size_t k = 0; k < sinks; ++k) {
    bool far = spec.stress && (tap[k] == trunk_points - 1 || draw.unit() < 0.5);
    bool vertical = !trunk_vertical[tap[k]];
    double weight = draw.between(0.3, 1.0) * (far ? 3 : 1);
    std::size_t drop = plan.run(trunk[tap[k]], kMet1, vertical, false, weight);
    double pin_run = far ? draw.between(25, 70) : draw.between(0.3, 1.5);
    const Receiver& receiver = spec.receivers[k];
    plan.run(drop, kLi1, false, true, pin_run, "u" + std::to_string(k + 1) + ":" + receiver.pin);
  }
  return plan;
}

// Puts the metal on its layers and scales every length together so that the wire holds the budget.
void size_plan(Plan& plan, const Stack& stack, double budget) {
  double fixed = 0, estimate = 0;
  for (const Segment& segment : plan.segments) {
    if (segment.fixed)
      fixed += segment.length * stack.layers[segment.level]->farads_per_um;
    else
      estimate += segment.length * stack.layers[segment.vertical ? kMet2 : kMet1]->farads_per_um;
  }
  double metal = std::max(budget - fixed, kLeastMetalShare * budget);

  // layers by drawn length
  double weighted = 0;
  for (Segment& segment : plan.segments) {
    if (segment.fixed) continue;
    bool long_run = segment.length * metal / estimate > kLongMicrons;
    segment.level = segment.vertical ? (long_run ? kMet4 : kMet2) : (long_run ? kMet3 : kMet1);
    weighted += segment.length * stack.layers[segment.level]->farads_per_um;
    plan.points[segment.to].level = segment.level;
  }

  // common scale
  double scale = budget / (fixed + metal);
  for (Segment& segment : plan.segments) {
    if (!segment.fixed) segment.length *= metal / weighted;
    segment.length *= scale;
  }
}

}  // namespace

std::size_t Draw::below(std::size_t count) {
  return std::min(static_cast<std::size_t>(unit() * static_cast<double>(count)), count - 1);
}

const LayerRc& Technology::layer(const std::string& name) const {
  for (const LayerRc& layer : layers)
    if (layer.layer == name) return layer;
  throw InputError("technology has no layer " + name);
}

const ViaRc& Technology::via(const std::string& name) const {
  for (const ViaRc& via : vias)
    if (via.via == name) return via;
  throw InputError("technology has no via " + name);
}

Technology read_set_rc(const std::filesystem::path& tcl) {
  std::ifstream in(tcl);
  if (!in) throw InputError("cannot read " + tcl.string());

  Technology technology;
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    std::string where = tcl.string() + ":" + std::to_string(number);
    std::istringstream words(line);
    std::string command;
    if (!(words >> command) || command[0] == '#' || command == "set_wire_rc") continue;
    if (command != "set_layer_rc") throw InputError(where + ": unexpected command " + command);

    // options
    std::map<std::string, std::string> options;
    std::string option;
    while (words >> option) {
      if (option != "-layer" && option != "-via" && option != "-capacitance" && option != "-resistance")
        throw InputError(where + ": unexpected option " + option);
      std::string value;
      if (!(words >> value)) throw InputError(where + ": " + option + " has no value");
      if (!options.emplace(option, value).second) throw InputError(where + ": " + option + " given twice");
    }
    bool is_layer = options.count("-layer") > 0;
    if (is_layer == (options.count("-via") > 0)) throw InputError(where + ": needs one of -layer and -via");
    if (options.count("-resistance") == 0) throw InputError(where + ": has no -resistance");
    double resistance = positive_number(options["-resistance"], where, "-resistance") * kKiloOhms;

    // layer or via
    if (is_layer) {
      const std::string& name = options["-layer"];
      if (options.count("-capacitance") == 0) throw InputError(where + ": layer " + name + " has no -capacitance");
      double capacitance = positive_number(options["-capacitance"], where, "-capacitance") * kPicofarads;
      for (const LayerRc& layer : technology.layers)
        if (layer.layer == name) throw InputError(where + ": layer " + name + " given twice");
      technology.layers.push_back({name, resistance, capacitance});
    } else {
      const std::string& name = options["-via"];
      if (options.count("-capacitance") > 0) throw InputError(where + ": via " + name + " capacitance is not modelled");
      for (const ViaRc& via : technology.vias)
        if (via.via == name) throw InputError(where + ": via " + name + " given twice");
      technology.vias.push_back({name, resistance});
    }
  }

  // whole stack present
  for (const std::string& name : kStack) {
    bool found = false;
    for (const LayerRc& layer : technology.layers) found = found || layer.layer == name;
    if (!found) throw InputError(tcl.string() + " has no set_layer_rc for layer " + name);
  }
  for (const std::string& name : kCuts) {
    bool found = false;
    for (const ViaRc& via : technology.vias) found = found || via.via == name;
    if (!found) throw InputError(tcl.string() + " has no set_layer_rc for via " + name);
  }
  return technology;
}

// Routing model. The driver pin sits on li1 and runs a short li1 stub to an mcon up to met1. A trunk
// of one to n segments leaves it, each a turn from the last, and every sink branches off one trunk
// point at a right angle, then drops through the vias to an li1 stub at its pin. A metal segment
// runs in met1 (horizontal) or met2 (vertical), or in met3 or met4 if it is drawn longer than
// 100 um, and every layer change is one resistor holding the whole via stack, one cut per via. The
// li1 runs are drawn in um and the metal shares what they leave of the wire budget by drawn
// weights; when that is under a fifth, the metal takes a fifth and every length shrinks by one
// factor to fit.
// The stress variant draws the driver's li1 run at 15-40 um, and the sinks on the last trunk point,
// with about half of the others, get three times the branch weight and an li1 run of 25-70 um at
// the pin.
RcNet grow_tree(const Technology& technology, const TreeSpec& spec, std::uint64_t seed) {
  Stack stack = stack_of(technology);
  double budget = spec.total_capacitance - pin_capacitance(spec);

  Draw draw(seed);
  Plan plan = draw_plan(spec, draw);
  size_plan(plan, stack, budget);

  RcNet net = pins_only(spec.name, spec.driver, spec.receivers);

  // lay down the sections
  int internal = 0;
  auto fresh = [&] { return spec.name + ":" + std::to_string(++internal); };
  for (const Segment& segment : plan.segments) {
    const Point& start = plan.points[segment.from];
    std::string node = start.node;
    if (start.level != segment.level) {
      std::string landing = fresh();
      net.resistors.push_back({node, landing, stack.ohms_between(start.level, segment.level)});
      node = landing;
    }

    const LayerRc& layer = *stack.layers[segment.level];
    int sections = std::max(1, static_cast<int>(std::ceil(segment.length / kSectionMicrons)));
    while (segment.length / sections > kSectionMicrons) ++sections;
    double length = segment.length / sections;
    for (int k = 0; k < sections; ++k) {
      bool last = k == sections - 1;
      std::string next = last && !plan.points[segment.to].node.empty() ? plan.points[segment.to].node : fresh();
      net.resistors.push_back({node, next, layer.ohms_per_um * length});
      net.capacitance[node] += 0.5 * layer.farads_per_um * length;
      net.capacitance[next] += 0.5 * layer.farads_per_um * length;
      node = next;
    }
    plan.points[segment.to].node = node;
  }

  // node names apart
  if (net.capacitance.size() != net.resistors.size() + 1)
    throw std::invalid_argument("net " + spec.name + ": driver or pin names collide with the internal nodes " +
                                spec.name + ":<k>");

  // wire plus pins on target
  double wire = 0;
  for (const auto& entry : net.capacitance) wire += entry.second;
  if (std::abs(wire - budget) > 1e-6 * budget)
    throw std::logic_error("net " + spec.name + " grew " + std::to_string(wire * 1e15) + " fF of wire for a budget of " +
                           std::to_string(budget * 1e15) + " fF");
  return net;
}

namespace {

int run_level(const RunSpec& spec) {
  if (spec.layer == "met1") return kMet1;
  if (spec.layer == "met2") return kMet2;
  throw std::invalid_argument("run " + spec.name + " is in " + spec.layer + "; a run is in met1 or met2");
}

void check_run(const RunSpec& spec) {
  auto fail = [&](const std::string& message) { throw std::invalid_argument("run " + spec.name + ": " + message); };
  if (spec.name.empty()) throw std::invalid_argument("run needs a net name");
  if (spec.driver.node.empty()) fail("no driver node");
  if (spec.receivers.empty() || spec.receivers.size() > kMostSinks)
    fail(std::to_string(spec.receivers.size()) + " receivers; one to eight are grown");
  if (spec.taps.size() != spec.receivers.size() || spec.stubs.size() != spec.receivers.size())
    fail("needs one tap and one stub a receiver");
  for (const Receiver& receiver : spec.receivers)
    if (receiver.cell.empty() || receiver.pin.empty()) fail("a receiver without cell or pin");
  for (double tap : spec.taps)
    if (!(tap > 0 && tap <= 1)) fail("a tap at " + std::to_string(tap) + " of the run, outside (0, 1]");
  for (double stub : spec.stubs)
    if (!(stub > 0) || !std::isfinite(stub)) fail("a pin stub that is not a positive length");
  if (!(spec.driver_stub > 0) || !std::isfinite(spec.driver_stub)) fail("the driver stub is not a positive length");
  if (!(spec.length > 0) || !std::isfinite(spec.length)) fail("the run is not a positive length");
  if (!(spec.section > 0) || !std::isfinite(spec.section)) fail("the section is not a positive length");
  for (std::size_t k = 0; k < spec.receivers.size(); ++k)
    if (spec.driver.node == "u" + std::to_string(k + 1) + ":" + spec.receivers[k].pin)
      fail("driver node " + spec.driver.node + " is a sink's name");
}

}  // namespace

double run_wire(const Technology& technology, const RunSpec& spec) {
  check_run(spec);
  Stack stack = stack_of(technology);
  double li1 = spec.driver_stub;
  for (double stub : spec.stubs) li1 += stub;
  return li1 * stack.layers[kLi1]->farads_per_um + spec.length * stack.layers[run_level(spec)]->farads_per_um;
}

// The driver's li1 stub climbs one via stack to the run; each tap point of the run drops one
// via stack to its sink's li1 stub. The run is cut at the taps and then into sections of at
// most spec.section, each with half its capacitance at either end.
RcNet grow_run(const Technology& technology, const RunSpec& spec) {
  check_run(spec);
  Stack stack = stack_of(technology);
  int level = run_level(spec);

  RcNet net = pins_only(spec.name, spec.driver, spec.receivers);

  int internal = 0;
  auto fresh = [&] { return spec.name + ":" + std::to_string(++internal); };
  auto lay = [&](std::string node, int on, double length, double section, const std::string& end) {
    // a share of the run may land a rounding error past a whole number of sections
    const LayerRc& layer = *stack.layers[on];
    int sections = std::max(1, static_cast<int>(std::ceil(length / section * (1 - 1e-12))));
    while (length / sections > section * (1 + 1e-12)) ++sections;
    for (int k = 0; k < sections; ++k) {
      std::string next = k == sections - 1 && !end.empty() ? end : fresh();
      net.resistors.push_back({node, next, layer.ohms_per_um * length / sections});
      net.capacitance[node] += 0.5 * layer.farads_per_um * length / sections;
      net.capacitance[next] += 0.5 * layer.farads_per_um * length / sections;
      node = next;
    }
    return node;
  };
  auto via = [&](const std::string& node, int from, int to) {
    std::string landing = fresh();
    net.resistors.push_back({node, landing, stack.ohms_between(from, to)});
    return landing;
  };

  // driver up to the run
  std::string node = lay(spec.driver.node, kLi1, spec.driver_stub, kSectionMicrons, "");
  node = via(node, kLi1, level);

  // run from tap to tap
  std::vector<double> shares = spec.taps;
  std::sort(shares.begin(), shares.end());
  shares.erase(std::unique(shares.begin(), shares.end()), shares.end());
  std::map<double, std::string> tap_node;
  double at = 0;
  for (double share : shares) {
    node = lay(node, level, (share - at) * spec.length, spec.section, "");
    tap_node[share] = node;
    at = share;
  }

  // down to each pin
  for (std::size_t k = 0; k < spec.receivers.size(); ++k) {
    std::string landing = via(tap_node.at(spec.taps[k]), level, kLi1);
    lay(landing, kLi1, spec.stubs[k], kSectionMicrons, net.sinks[k].node);
  }

  if (net.capacitance.size() != net.resistors.size() + 1)
    throw std::invalid_argument("run " + spec.name + ": driver or pin names collide with the internal nodes " +
                                spec.name + ":<k>");
  return net;
}

}  // namespace gipicap::net
