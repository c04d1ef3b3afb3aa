#include "verify/slew_limit.h"

#include <algorithm>
#include <utility>

#include "device/seed.h"
#include "net/sets.h"
#include "timing/ceff.h"
#include "verify/direct.h"
#include "verify/run.h"

namespace gipicap::verify {

namespace fs = std::filesystem;

SlewLimit::SlewLimit(CellFiles files, fs::path cell_dir, Corner corner, double input_slew)
    : files_(std::move(files)), cells_(std::move(cell_dir)), corner_(std::move(corner)),
      input_slew_(input_slew) {}

const SlewLimit::Driver& SlewLimit::driver(const std::string& cell) {
  auto found = drivers_.find(cell);
  if (found == drivers_.end()) {
    auto loaded = std::make_unique<Driver>(Driver{read_cell(cells_ / (cell + ".toml")), read_crossings(files_.file(cell, ".crossings"))});
    found = drivers_.emplace(cell, std::move(loaded)).first;
  }
  return *found->second;
}

double SlewLimit::worst_slew(const net::RcNet& net) {
  const Driver& cell = driver(net.driver.cell);
  std::map<std::string, PinLoad> pins = receiver_pins(net, files_);
  double worst = 0;
  for (const WrittenArc& written : written_arcs(cell.cell, cell.crossings, net.driver.pin))
    for (Edge edge_kind : written.edges) {
      std::string edge = edge_name(edge_kind);
      std::map<std::string, double> added;
      for (const auto& [node, load] : pins) added[node] = edge_kind == Edge::rise ? load.rise : load.fall;
      double r_driver = device::read_seed_r_ds(files_.file(net.driver.cell, ".devices"), net.driver.pin, edge, corner_.spec);
      EdgeTables tables = edge_tables(*written.crossings, cell.crossings, corner_, edge);
      CeffResult result = effective_capacitance(net, added, tables, input_slew_, r_driver);
      worst = std::max(worst, result.slew);
      for (const auto& [node, slew] : result.sink_slew) worst = std::max(worst, slew);
    }
  return worst;
}

double SlewLimit::max_transition(const std::string& cell) const {
  return net::liberty_max_transition(files_.file(cell, ".lib"));
}

}  // namespace gipicap::verify
