#include "device/netlist.h"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <climits>
#include <cmath>
#include <map>
#include <optional>
#include <sstream>
#include <stdexcept>

namespace gipicap::device {

namespace {

// The kit netlist is written for the model library's `.option scale=1.0u`: ngspice reads
// w=650000u as 0.65 and scales it to 0.65 um, so every W and L here is multiplied by 1e-6.
constexpr double kScale = 1e-6;

struct Line {
  std::string text;
  std::size_t number = 0;
};

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

// ngspice folds case on names and nodes
bool same(const std::string& a, const std::string& b) { return lower(a) == lower(b); }

bool near(double a, double b) { return std::fabs(a - b) <= 1e-9 * std::max(std::fabs(a), std::fabs(b)); }

std::optional<bool> p_channel(const std::string& model) {
  std::string name = lower(model);
  bool n = name.find("nfet") != std::string::npos;
  bool p = name.find("pfet") != std::string::npos;
  if (n == p) return std::nullopt;
  return p;
}

// Comment lines do not break a continuation, as in ngspice.
std::vector<Line> logical_lines(const std::string& text) {
  std::vector<Line> lines;
  std::istringstream stream(text);
  std::size_t number = 0;
  for (std::string raw; std::getline(stream, raw);) {
    ++number;
    if (!raw.empty() && raw.back() == '\r') raw.pop_back();
    std::size_t first = raw.find_first_not_of(" \t");
    if (first == std::string::npos || raw[first] == '*') continue;
    if (raw[first] == '+') {
      if (lines.empty())
        throw std::runtime_error("netlist line " + std::to_string(number) + ": continuation with no line before it");
      lines.back().text += " " + raw.substr(first + 1);
      continue;
    }
    lines.push_back({raw.substr(first), number});
  }
  return lines;
}

// whitespace-separated words, with "w = 1" joined into "w=1"
std::vector<std::string> words(const std::string& line) {
  std::vector<std::string> out;
  std::istringstream stream(line);
  bool join_next = false;
  for (std::string word; stream >> word;) {
    if (!out.empty() && (join_next || word.front() == '=')) out.back() += word;
    else out.push_back(word);
    join_next = out.back().back() == '=';
  }
  return out;
}

// a number with an optional SPICE scale factor; anything after the factor is refused
std::optional<double> spice_number(const std::string& text) {
  static const std::map<std::string, double> kFactors = {
      {"", 1},      {"t", 1e12},  {"g", 1e9},  {"meg", 1e6}, {"k", 1e3},    {"mil", 25.4e-6},
      {"m", 1e-3},  {"u", 1e-6},  {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15},
  };
  double mantissa = 0;
  const char* end = text.data() + text.size();
  auto [rest, error] = std::from_chars(text.data(), end, mantissa);
  if (error != std::errc() || !std::isfinite(mantissa)) return std::nullopt;
  auto factor = kFactors.find(lower(std::string(rest, end)));
  if (factor == kFactors.end()) return std::nullopt;
  return mantissa * factor->second;
}

double number(const std::map<std::string, std::string>& parameters, const std::string& key, const std::string& at) {
  auto found = parameters.find(key);
  if (found == parameters.end()) throw std::runtime_error(at + " has no " + key);
  std::optional<double> value = spice_number(found->second);
  if (!value) throw std::runtime_error(at + ": " + key + "=" + found->second + " is not a number");
  if (!(*value > 0)) throw std::runtime_error(at + ": " + key + "=" + found->second + " is not positive");
  return *value;
}

Transistor read_device(const std::vector<std::string>& line, const std::string& at) {
  std::size_t first_parameter = line.size();
  for (std::size_t i = 1; i < line.size(); ++i)
    if (line[i].find('=') != std::string::npos) {
      first_parameter = i;
      break;
    }
  if (first_parameter != 6)
    throw std::runtime_error(at + " needs drain, gate, source, body and model, has " +
                             std::to_string(first_parameter - 1) + " words before its parameters");

  Transistor device;
  device.name = line[0];
  device.drain = line[1];
  device.gate = line[2];
  device.source = line[3];
  device.body = line[4];
  device.model = line[5];
  if (!p_channel(device.model))
    throw std::runtime_error(at + ": model " + device.model + " is neither nfet nor pfet");

  std::map<std::string, std::string> parameters;
  for (std::size_t i = first_parameter; i < line.size(); ++i) {
    std::size_t equals = line[i].find('=');
    if (equals == std::string::npos || equals == 0 || equals + 1 == line[i].size())
      throw std::runtime_error(at + ": cannot read " + line[i]);
    std::string key = lower(line[i].substr(0, equals));
    if (!parameters.emplace(key, line[i].substr(equals + 1)).second)
      throw std::runtime_error(at + " gives " + key + " twice");
  }

  device.w = number(parameters, "w", at) * kScale;
  device.l = number(parameters, "l", at) * kScale;
  if (parameters.count("m")) {
    double m = number(parameters, "m", at);
    if (m != std::floor(m) || m > INT_MAX) throw std::runtime_error(at + ": m=" + parameters.at("m") + " is not a whole count");
    device.m = static_cast<int>(m);
  }

  // W with nf above 1 is spread over several fingers, which would make the group's finger width wrong.
  if (parameters.count("nf") && number(parameters, "nf", at) != 1)
    throw std::runtime_error(at + ": nf=" + parameters.at("nf") + " is not read, only single-finger devices");
  return device;
}

void check(const Transistor& device) {
  std::string at = "transistor " + device.name;
  if (!p_channel(device.model)) throw std::runtime_error(at + ": model " + device.model + " is neither nfet nor pfet");
  if (!(device.w > 0) || !std::isfinite(device.w)) throw std::runtime_error(at + ": W is not positive");
  if (!(device.l > 0) || !std::isfinite(device.l)) throw std::runtime_error(at + ": L is not positive");
  if (device.m < 1) throw std::runtime_error(at + ": m is not positive");
}

}  // namespace

std::vector<Transistor> read_transistors(const std::string& netlist_text, const std::string& cell) {
  std::vector<Transistor> transistors;
  bool found = false;
  bool inside = false;
  std::size_t start = 0;

  for (const Line& line : logical_lines(netlist_text)) {
    std::vector<std::string> text = words(line.text);
    std::string keyword = lower(text.front());
    std::string at = cell + ": line " + std::to_string(line.number);

    if (keyword == ".subckt") {
      if (inside) throw std::runtime_error(at + ": .subckt inside the cell");
      if (text.size() < 2 || !same(text[1], cell)) continue;
      if (found) throw std::runtime_error(at + ": second definition of the cell");
      found = inside = true;
      start = line.number;
      continue;
    }
    if (!inside) continue;
    if (keyword == ".ends") {
      inside = false;
      continue;
    }

    if (keyword[0] == 'x') transistors.push_back(read_device(text, at + ": " + text.front()));
    else if (keyword[0] == 'm') throw std::runtime_error(at + ": " + text.front() + " is an M line, only X devices are read");
  }

  if (!found) throw std::runtime_error("the netlist has no .subckt " + cell);
  if (inside) throw std::runtime_error(cell + ": .subckt at line " + std::to_string(start) + " has no .ends");
  if (transistors.empty()) throw std::runtime_error(cell + " has no transistors");
  return transistors;
}

std::vector<Group> output_groups(const std::vector<Transistor>& transistors, const std::vector<std::string>& outputs) {
  if (outputs.empty()) throw std::runtime_error("no outputs to group transistors on");
  for (const Transistor& device : transistors) check(device);

  std::vector<Group> groups;
  for (std::size_t p = 0; p < outputs.size(); ++p) {
    const std::string& pin = outputs[p];
    if (pin.empty()) throw std::runtime_error("an output has no name");
    for (std::size_t q = 0; q < p; ++q)
      if (same(outputs[q], pin)) throw std::runtime_error("output " + pin + " is given twice");

    // gather
    std::size_t first = groups.size();
    for (const Transistor& device : transistors) {
      if (!same(device.drain, pin) && !same(device.source, pin)) continue;
      bool p_side = *p_channel(device.model);
      std::size_t g = first;
      while (g < groups.size() && !(groups[g].p_channel == p_side && same(groups[g].model, device.model) &&
                                    near(groups[g].w, device.w) && near(groups[g].l, device.l)))
        ++g;
      if (g == groups.size()) {
        Group group;
        group.pin = pin;
        group.p_channel = p_side;
        group.side = p_side ? "pull_up" : "pull_down";
        group.model = device.model;
        group.w = device.w;
        group.l = device.l;
        groups.push_back(group);
      }
      groups[g].fingers += device.m;
      groups[g].names.push_back(device.name);
    }
    if (groups.size() == first) throw std::runtime_error("no transistor has its drain or source on output " + pin);

    // order
    std::sort(groups.begin() + static_cast<std::ptrdiff_t>(first), groups.end(), [](const Group& a, const Group& b) {
      if (a.p_channel != b.p_channel) return a.p_channel;
      std::string model_a = lower(a.model), model_b = lower(b.model);
      if (model_a != model_b) return model_a < model_b;
      if (a.w != b.w) return a.w < b.w;
      return a.l < b.l;
    });
  }
  return groups;
}

}  // namespace gipicap::device
