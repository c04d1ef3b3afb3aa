#include <unistd.h>

#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>

#include "cell/cell.h"
#include "liberty/corner.h"
#include "liberty/liberty_parser.h"
#include "spice/digest.h"
#include "spice/template.h"
#include "timing/max_capacitance.h"

#include "apart.h"

namespace fs = std::filesystem;
using namespace gipicap;

namespace {

const fs::path kSource = GIPICAP_SOURCE_DIR;

Table table_of(const liberty::Group& group) {
  Table table(liberty::parse_numbers(group.find("index_1")->values.at(0)),
              liberty::parse_numbers(group.find("index_2")->values.at(0)));
  table.values.clear();
  for (const std::string& row : group.find("values")->values)
    for (double value : liberty::parse_numbers(row)) table.values.push_back(value);
  return table;
}

}  // namespace

TEST_CASE("max_capacitance: the committed dfrtp_1 figure gives the transition limit in a run apart",
          "[max_capacitance][ngspice]") {
  Corner corner = read_corner(read_corner_spec(kSource / "corners/tt_025C_1v80.toml"));
  CellSpec cell = read_cell(kSource / "cells/sky130_fd_sc_hd__dfrtp_1.toml");
  liberty::Group library = liberty::parse_file(kSource / "liberty/tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1.lib");
  const liberty::Group* q = library.child("cell", "sky130_fd_sc_hd__dfrtp_1")->child("pin", "Q");
  REQUIRE(q);
  REQUIRE(q->find("max_capacitance"));
  double written = std::stod(q->find("max_capacitance")->values.at(0));

  // the table and row that set it, found again from the written tables
  std::map<std::string, Table> tables;
  for (const liberty::Group* timing : q->children("timing"))
    for (const char* name : {"rise_transition", "fall_transition"})
      for (const liberty::Group* group : timing->children(name))
        tables[timing->find("related_pin")->values.at(0) + " " + name] = table_of(*group);
  std::vector<std::pair<std::string, const Table*>> transitions;
  for (const auto& [name, table] : tables) transitions.emplace_back(name, &table);
  MaxCapacitance found = max_capacitance(transitions, corner.default_max_transition);
  REQUIRE(found.reached);
  CHECK(std::fabs(found.load - written) < 1e-9);
  REQUIRE(found.table.find("CLK") == 0);

  // one run at that slew and load
  const Thresholds& t = corner.thresholds;
  double vdd = corner.spec.vdd;
  double slew = found.slew * corner.time_unit_seconds;
  double load = written * corner.capacitance_unit_farads;
  double ramp_rise = slew * t.slew_derate / ((t.slew_upper_rise - t.slew_lower_rise) / 100);
  double ramp_fall = slew * t.slew_derate / ((t.slew_upper_fall - t.slew_lower_fall) / 100);
  double ramp_fast = 0.01e-9 * t.slew_derate / ((t.slew_upper_rise - t.slew_lower_rise) / 100);
  double window = (cell.window.base_ns + cell.window.per_pf_ns * load / 1e-12) * 1e-9 + 2 * std::max(ramp_rise, ramp_fall);
  spice::Values values = apart::kit_values(corner);
  values.seconds("ramp_rise", ramp_rise);
  values.seconds("ramp_fall", ramp_fall);
  values.seconds("ramp_fast", ramp_fast);
  values.seconds("tw", window);
  values.farads("cload", load);
  values.seconds("stop", 6 * window);
  values.volts("slew_low_rise", vdd * t.slew_lower_rise / 100);
  values.volts("slew_high_rise", vdd * t.slew_upper_rise / 100);
  values.volts("slew_low_fall", vdd * t.slew_lower_fall / 100);
  values.volts("slew_high_fall", vdd * t.slew_upper_fall / 100);
  fs::path folder = apart::run("max_capacitance/clk_to_q_slew.sp", values, "max-capacitance");
  std::map<std::string, double> simulated;
  for (const auto& [name, seconds] : apart::printed(folder / "deck.log"))
    simulated[name] = seconds / corner.time_unit_seconds / t.slew_derate;
  std::string edge = found.table.substr(found.table.find(' ') + 1);
  REQUIRE(simulated.count(edge));

  // the slew that sets the figure sits at the limit, the other edge's no further
  CAPTURE(found.table, found.slew, written, simulated[edge]);
  CHECK(std::fabs(simulated[edge] - corner.default_max_transition) < 0.05 * corner.default_max_transition);
  for (const auto& [name, value] : simulated) CHECK(value < 1.05 * corner.default_max_transition);
  fs::remove_all(folder);
}
