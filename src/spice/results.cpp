#include "spice/results.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <set>
#include <sstream>

#include "spice/digest.h"

namespace gipicap::spice {

namespace {

int point_number(const std::string& field, const std::string& line) {
  if (!starts_with(field, "point=")) throw DeckError("line does not parse: " + line);
  std::string digits = field.substr(6);
  if (digits.empty() || digits.find_first_not_of("0123456789") != std::string::npos)
    throw DeckError("line does not parse: " + line);
  return std::stoi(digits);
}

}  // namespace

std::map<int, PointResult> parse_output(const std::string& output, int exit_status, const std::vector<int>& points,
                                        const std::vector<std::string>& names) {
  std::set<int> expected(points.begin(), points.end());
  std::set<std::string> known(names.begin(), names.end());
  std::map<int, PointResult> results;
  std::map<int, std::set<std::string>> seen;
  for (int point : points) results[point];

  int current = -1;
  std::istringstream in(output);
  std::string raw;
  while (std::getline(in, raw)) {
    std::string line = trim(raw);
    if (starts_with(line, "Error") || starts_with(line, "error:") || line.find("simulation(s) aborted") != std::string::npos) {
      if (current < 0) throw DeckError("error before the first point: " + line);
      PointResult& result = results[current];
      if (result.reason.empty()) result.reason = line;
      continue;
    }
    if (!starts_with(line, "gipicap")) continue;
    std::istringstream fields(line);
    std::string head, first;
    fields >> head >> first;
    if (head != "gipicap") continue;
    if (first == "begin") {
      std::string field;
      fields >> field;
      std::string rest;
      if (fields >> rest) throw DeckError("line does not parse: " + line);
      int point = point_number(field, line);
      if (!expected.count(point)) throw DeckError("extra point " + std::to_string(point) + ": " + line);
      current = point;
      continue;
    }
    int point = point_number(first, line);
    if (!expected.count(point)) throw DeckError("extra point " + std::to_string(point) + ": " + line);
    if (point != current) throw DeckError("value of point " + std::to_string(point) + " outside its block: " + line);
    std::string pair;
    int count = 0;
    while (fields >> pair) {
      ++count;
      std::size_t equals = pair.find('=');
      if (equals == std::string::npos || equals == 0) throw DeckError("line does not parse: " + line);
      std::string name = pair.substr(0, equals);
      std::string text = pair.substr(equals + 1);
      if (!known.count(name)) throw DeckError("unknown measure " + name + ": " + line);
      if (!seen[point].insert(name).second) throw DeckError("measure " + name + " printed twice: " + line);
      PointResult& result = results[point];
      if (text.empty()) {
        if (result.reason.empty()) result.reason = "no value for " + name;
        continue;
      }
      errno = 0;
      char* stop = nullptr;
      double value = std::strtod(text.c_str(), &stop);
      if (stop != text.c_str() + text.size() || errno == ERANGE) {
        if (result.reason.empty()) result.reason = "garbled value for " + name + ": '" + text + "'";
        continue;
      }
      if (!std::isfinite(value)) {
        if (result.reason.empty()) result.reason = "non-finite value for " + name + ": '" + text + "'";
        continue;
      }
      result.values[name] = value;
    }
    if (count == 0) throw DeckError("line does not parse: " + line);
  }
  if (current < 0 && exit_status != 0)
    throw DeckError("ngspice stopped with status " + std::to_string(exit_status) + " before the first point");

  for (auto& [point, result] : results) {
    if (result.reason.empty()) {
      for (const std::string& name : names)
        if (!result.values.count(name)) {
          result.reason = "missing measure " + name;
          break;
        }
    }
    result.ok = result.reason.empty();
    if (!result.ok) result.values.clear();
  }
  return results;
}

}  // namespace gipicap::spice
