#include "timing/pin_capacitance.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <set>
#include <stdexcept>

#include "util/text.h"

namespace gipicap {

namespace {

const std::vector<std::string> kMeasures = {"rise_capacitance", "fall_capacitance"};

// The moving pin rises in windows 1 and 3 and falls in 2 and 4; windows 3 and 4 are measured.
constexpr int kWindows = 5;
constexpr int kMeasuredRise = 3;
constexpr int kMeasuredFall = 4;

// six inputs give 32 side states a pin, 192 points in one deck
constexpr std::size_t kMostInputs = 6;

bool plain_node(const std::string& node) {
  if (node.empty() || node == "charge") return false;
  for (char c : node)
    if (!(std::islower(static_cast<unsigned char>(c)) || std::isdigit(static_cast<unsigned char>(c)) || c == '_'))
      return false;
  return true;
}

std::vector<const PinSpec*> inputs_of(const CellSpec& cell) {
  std::vector<const PinSpec*> inputs;
  for (const PinSpec& pin : cell.pins)
    if (pin.direction == "input") inputs.push_back(&pin);
  return inputs;
}

void check_deck(const PinCapacitanceDeck& deck) {
  if (!deck.cell || !deck.corner || !deck.templates || !deck.sources)
    throw std::invalid_argument("a pin capacitance deck lacks its cell, corner, templates or sources");
  std::string where = deck.cell->name + " pin capacitance at " + deck.corner->spec.name;
  if (deck.templates->windows != kWindows)
    throw std::runtime_error(where + ": the deck template has " + std::to_string(deck.templates->windows) +
                             " windows, not " + std::to_string(kWindows));
  if (!std::isfinite(deck.slew) || deck.slew <= 0)
    throw std::invalid_argument(where + ": slew " + format_number("%.6g", deck.slew) + " is not positive");
  if (!std::isfinite(deck.settle) || deck.settle <= 0)
    throw std::invalid_argument(where + ": settle time " + format_number("%.6g", deck.settle) + " s is not positive");
  const Thresholds& t = deck.corner->thresholds;
  if (t.slew_upper_rise <= t.slew_lower_rise || t.slew_upper_fall <= t.slew_lower_fall)
    throw std::invalid_argument(where + ": the slew thresholds span nothing");
  if (!(deck.corner->capacitance_unit_farads > 0) || !(deck.corner->time_unit_seconds > 0))
    throw std::invalid_argument(where + ": the corner has no time or capacitance unit");
  std::set<std::string> nodes;
  for (const PgPinSpec& pg : deck.cell->pg_pins) nodes.insert(pg.node);
  for (const PinSpec* pin : inputs_of(*deck.cell))
    if (!plain_node(pin->node) || !nodes.insert(pin->node).second)
      throw std::invalid_argument(where + ": input " + pin->name + " has node '" + pin->node + "', which the deck cannot use");
}

// PWL of one input: level_NODE throughout, plus move_NODE * vdd between each rise and fall
std::string source_line(const std::string& node) {
  std::string low = "{level_" + node + "}";
  std::string high = "{level_" + node + "+move_" + node + "*vdd}";
  std::string line = "v" + node + " " + node + " 0 pwl(0 " + low;
  for (int window = 1; window < kWindows; ++window) {
    bool rise = window % 2 == 1;
    std::string at = std::to_string(window) + "*tw";
    line += " {" + at + "} " + (rise ? low : high) + " {" + at + "+" + (rise ? "ramp_rise" : "ramp_fall") + "} " +
            (rise ? high : low);
  }
  return line + ")";
}

std::string supply_lines(const CellSpec& cell) {
  std::vector<std::pair<std::string, std::string>> supplies;
  for (const PgPinSpec& pg : cell.pg_pins) {
    std::string level;
    if (pg.pg_type == "primary_power" || pg.pg_type == "nwell") {
      level = "{vdd}";
    } else if (pg.pg_type == "primary_ground" || pg.pg_type == "pwell") {
      level = "0";
    } else {
      throw std::invalid_argument(cell.name + ": pg_pin " + pg.name + " has pg_type '" + pg.pg_type +
                                  "', which the pin capacitance deck cannot supply");
    }
    if (!plain_node(pg.node))
      throw std::invalid_argument(cell.name + ": pg_pin " + pg.name + " has node '" + pg.node + "'");
    auto found = std::find_if(supplies.begin(), supplies.end(), [&](const auto& entry) { return entry.first == pg.node; });
    if (found == supplies.end()) {
      supplies.emplace_back(pg.node, level);
    } else if (found->second != level) {
      throw std::invalid_argument(cell.name + ": node " + pg.node + " is both power and ground");
    }
  }
  if (supplies.empty()) throw std::invalid_argument(cell.name + " has no pg_pin to supply");
  std::string lines;
  for (const auto& [node, level] : supplies) lines += "v" + node + " " + node + " 0 " + level + "\n";
  lines.pop_back();
  return lines;
}

struct Level {
  double volts = 0;
  int move = 0;
};

// level and move of each input node in one point, in pin order
std::vector<std::pair<std::string, Level>> point_levels(const CellSpec& cell, const PinCapacitancePoint& point,
                                                        double vdd) {
  std::vector<std::pair<std::string, Level>> out;
  for (const PinSpec* pin : inputs_of(cell)) {
    Level level;
    if (pin->name == point.pin) {
      level.move = 1;
    } else {
      auto found = std::find_if(point.levels.begin(), point.levels.end(),
                                [&](const auto& entry) { return entry.first == pin->name; });
      if (found == point.levels.end())
        throw std::logic_error(cell.name + ": point of " + point.pin + " has no level for " + pin->name);
      level.volts = found->second ? vdd : 0.0;
    }
    out.emplace_back(pin->node, level);
  }
  return out;
}

}  // namespace

std::string PinCapacitancePoint::state() const {
  if (levels.empty()) return "-";
  std::string out;
  for (const auto& [pin, level] : levels) {
    if (!out.empty()) out += ' ';
    out += pin + "=" + std::to_string(level);
  }
  return out;
}

std::vector<PinCapacitancePoint> pin_capacitance_points(const CellSpec& cell) {
  std::vector<const PinSpec*> inputs = inputs_of(cell);
  if (inputs.empty()) throw std::invalid_argument(cell.name + " has no input pin to measure");
  if (inputs.size() > kMostInputs)
    throw std::invalid_argument(cell.name + " has " + std::to_string(inputs.size()) +
                                " inputs; side states are enumerated for at most " + std::to_string(kMostInputs));
  std::vector<PinCapacitancePoint> points;
  for (const PinSpec* moving : inputs) {
    std::vector<std::string> others;
    for (const PinSpec* pin : inputs)
      if (pin != moving) others.push_back(pin->name);
    for (unsigned state = 0; state < (1u << others.size()); ++state) {
      PinCapacitancePoint point;
      point.pin = moving->name;
      for (std::size_t k = 0; k < others.size(); ++k)
        point.levels.emplace_back(others[k], static_cast<int>((state >> (others.size() - 1 - k)) & 1u));
      points.push_back(point);
    }
  }
  return points;
}

std::string render_pin_capacitance(const PinCapacitanceDeck& deck, const std::vector<int>& ids, double stop_scale) {
  check_deck(deck);
  if (ids.empty()) throw std::invalid_argument("a deck needs at least one point");
  if (!std::isfinite(stop_scale) || stop_scale <= 0)
    throw std::invalid_argument("stop scale " + format_number("%.6g", stop_scale) + " is not positive");
  const CellSpec& cell = *deck.cell;
  const Corner& corner = *deck.corner;
  const Thresholds& t = corner.thresholds;
  double vdd = corner.spec.vdd;
  std::vector<PinCapacitancePoint> all = pin_capacitance_points(cell);

  // TIMES
  double slew = deck.slew * corner.time_unit_seconds * t.slew_derate;
  double ramp_rise = slew / ((t.slew_upper_rise - t.slew_lower_rise) / 100.0);
  double ramp_fall = slew / ((t.slew_upper_fall - t.slew_lower_fall) / 100.0);
  double settle = deck.settle * stop_scale;
  double window = settle + 2.0 * std::max(ramp_rise, ramp_fall);

  // POINT BLOCKS
  std::string blocks;
  std::vector<std::pair<std::string, Level>> first;
  for (int id : ids) {
    if (id < 1 || id > static_cast<int>(all.size()))
      throw std::invalid_argument(cell.name + " pin capacitance has no point " + std::to_string(id));
    std::vector<std::pair<std::string, Level>> levels = point_levels(cell, all[id - 1], vdd);
    if (first.empty()) first = levels;
    std::string alters;
    for (const auto& [node, level] : levels)
      alters += "alterparam level_" + node + "=" + spice::format_si(level.volts) + "\nalterparam move_" + node + "=" +
                std::to_string(level.move) + "\n";
    alters.pop_back();
    spice::Values v;
    v.count("point", id);
    v.text("levels", alters);
    v.seconds("step", cell.window.step_ps * 1e-12);
    v.seconds("stop", window * deck.templates->windows);
    v.seconds("rise_start", kMeasuredRise * window);
    v.seconds("rise_end", kMeasuredRise * window + ramp_rise + settle);
    v.seconds("fall_start", kMeasuredFall * window);
    v.seconds("fall_end", kMeasuredFall * window + ramp_fall + settle);
    v.volts("vdd", vdd);
    blocks += deck.templates->point.render(v);
  }

  // CIRCUIT
  std::string params = "ramp_rise=" + spice::format_si(ramp_rise) + " ramp_fall=" + spice::format_si(ramp_fall) +
                       " tw=" + spice::format_si(window);
  std::string sources, currents;
  for (const auto& [node, level] : first) {
    params += " level_" + node + "=" + spice::format_si(level.volts) + " move_" + node + "=" + std::to_string(level.move);
    sources += source_line(node) + "\n";
    currents += std::string(currents.empty() ? "" : "+") + "{move_" + node + "}*i(v" + node + ")";
  }
  sources.pop_back();
  std::string instance = "x1";
  for (const std::string& port : deck.ports) instance += " " + cell.node(port);
  instance += " " + cell.name;

  spice::Values v;
  v.text("cell", cell.name);
  v.text("corner", corner.spec.name);
  v.text("provenance", deck.sources->provenance);
  v.text("models", "\"" + deck.sources->models + "\"");
  v.text("section", deck.sources->section);
  v.text("netlist", "\"" + deck.sources->netlist + "\"");
  v.celsius("temperature", corner.spec.temperature);
  v.volts("vdd", vdd);
  v.text("params", params);
  v.text("supplies", supply_lines(cell));
  v.text("sources", sources);
  v.text("instance", instance);
  v.text("currents", currents);
  v.text("points", blocks);
  return deck.templates->body.render(v);
}

std::vector<spice::DeckRequest> pin_capacitance_requests(const std::vector<PinCapacitanceDeck>& decks) {
  std::vector<spice::DeckRequest> requests;
  for (const PinCapacitanceDeck& deck : decks) {
    check_deck(deck);
    spice::DeckRequest request;
    request.label = deck.cell->name + " input pin capacitance " + deck.corner->spec.name;
    std::size_t count = pin_capacitance_points(*deck.cell).size();
    for (std::size_t k = 0; k < count; ++k) request.points.push_back(static_cast<int>(k + 1));
    request.names = kMeasures;
    request.render = [deck](const std::vector<int>& ids, double scale) { return render_pin_capacitance(deck, ids, scale); };
    requests.push_back(std::move(request));
  }
  return requests;
}

std::map<std::string, PinCapacitance> pin_capacitance_results(const PinCapacitanceDeck& deck,
                                                              const std::map<int, spice::PointResult>& results) {
  check_deck(deck);
  const CellSpec& cell = *deck.cell;
  std::vector<PinCapacitancePoint> points = pin_capacitance_points(cell);
  for (const auto& entry : results)
    if (entry.first < 1 || entry.first > static_cast<int>(points.size()))
      throw std::runtime_error(cell.name + " pin capacitance at " + deck.corner->spec.name + ": a result for point " +
                               std::to_string(entry.first) + ", which the deck does not have");

  // STATES OF EACH PIN, IN PIN ORDER
  std::vector<std::string> order;
  std::map<std::string, std::vector<std::pair<std::string, std::pair<double, double>>>> states;
  for (std::size_t k = 0; k < points.size(); ++k) {
    const PinCapacitancePoint& point = points[k];
    std::string where = cell.name + " pin " + point.pin + " [" + point.state() + "] at " + deck.corner->spec.name;
    auto found = results.find(static_cast<int>(k + 1));
    if (found == results.end()) throw std::runtime_error(where + ": no result for point " + std::to_string(k + 1));
    const spice::PointResult& result = found->second;
    if (!result.ok) throw std::runtime_error(where + ": point failed: " + result.reason);
    double edges[2] = {0, 0};
    for (std::size_t m = 0; m < kMeasures.size(); ++m) {
      auto value = result.values.find(kMeasures[m]);
      if (value == result.values.end()) throw std::runtime_error(where + ": no " + kMeasures[m]);
      if (!std::isfinite(value->second) || value->second <= 0)
        throw std::runtime_error(where + ": " + kMeasures[m] + " is " + format_number("%.6g", value->second) +
                                 " F, not a positive capacitance");
      edges[m] = value->second / deck.corner->capacitance_unit_farads;
    }
    if (!states.count(point.pin)) order.push_back(point.pin);
    states[point.pin].push_back({point.state(), {edges[0], edges[1]}});
  }

  std::map<std::string, PinCapacitance> out;
  for (const std::string& pin : order) out[pin] = largest_over_states(states.at(pin));
  return out;
}

PinCapacitance largest_over_states(const std::vector<std::pair<std::string, std::pair<double, double>>>& states) {
  if (states.empty()) throw std::invalid_argument("no side state to take the largest capacitance from");
  PinCapacitance out;
  bool first = true;
  for (const auto& [label, edges] : states) {
    for (double value : {edges.first, edges.second})
      if (!std::isfinite(value) || value <= 0)
        throw std::invalid_argument("side state " + label + ": capacitance " + format_number("%.6g", value) +
                                    " is not positive");
    if (first || edges.first > out.rise) {
      out.rise = edges.first;
      out.rise_state = label;
    }
    if (first || edges.second > out.fall) {
      out.fall = edges.second;
      out.fall_state = label;
    }
    first = false;
  }
  out.capacitance = (out.rise + out.fall) / 2.0;
  return out;
}

}  // namespace gipicap
