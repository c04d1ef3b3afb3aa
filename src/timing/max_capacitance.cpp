#include "timing/max_capacitance.h"

#include <cmath>
#include <optional>
#include <stdexcept>

namespace gipicap {

namespace {

void check(const std::string& name, const Table* table) {
  auto fail = [&](const std::string& what) {
    throw std::invalid_argument("max_capacitance: table '" + name + "' " + what);
  };

  if (table == nullptr) fail("is missing");
  if (table->index_1.empty()) fail("has an empty index_1");
  if (table->index_2.empty()) fail("has an empty index_2");
  if (table->values.size() != table->index_1.size() * table->index_2.size())
    fail("has " + std::to_string(table->values.size()) + " values for a " + std::to_string(table->index_1.size()) +
         " by " + std::to_string(table->index_2.size()) + " grid");

  for (double slew : table->index_1)
    if (!std::isfinite(slew)) fail("has a non-finite index_1");

  for (std::size_t j = 0; j < table->index_2.size(); ++j) {
    double load = table->index_2[j];
    if (!std::isfinite(load) || !(load > 0)) fail("has an index_2 that is not finite and positive");
    if (j > 0 && !(load > table->index_2[j - 1])) fail("has an index_2 that is not strictly increasing");
  }

  for (double value : table->values)
    if (!std::isfinite(value)) fail("has a non-finite value");
}

std::optional<double> crossing(const Table& table, std::size_t row, double limit) {
  const std::vector<double>& loads = table.index_2;
  if (table.at(row, 0) >= limit) return loads.front();

  for (std::size_t j = 0; j + 1 < loads.size(); ++j) {
    double low = table.at(row, j), high = table.at(row, j + 1);
    if (high >= limit) return linear(low, loads[j], high, loads[j + 1], limit);
  }
  return std::nullopt;
}

}  // namespace

MaxCapacitance max_capacitance(const std::vector<std::pair<std::string, const Table*>>& tables, double limit) {
  if (!std::isfinite(limit) || !(limit > 0))
    throw std::invalid_argument("max_capacitance: the transition limit must be finite and positive");
  if (tables.empty()) throw std::invalid_argument("max_capacitance: no transition tables were given");
  for (const auto& [name, table] : tables) check(name, table);

  // smallest crossing
  MaxCapacitance best;
  for (const auto& [name, table] : tables) {
    for (std::size_t i = 0; i < table->index_1.size(); ++i) {
      std::optional<double> load = crossing(*table, i, limit);
      if (load && (!best.reached || *load < best.load)) best = {*load, true, name, table->index_1[i]};
    }
  }
  if (best.reached) return best;

  // end of the shortest grid
  for (std::size_t t = 0; t < tables.size(); ++t) {
    double last = tables[t].second->index_2.back();
    if (t == 0 || last < best.load) best = {last, false, tables[t].first, 0};
  }
  return best;
}

}  // namespace gipicap
