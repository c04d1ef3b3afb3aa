#include <unistd.h>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <map>
#include <fstream>
#include <sstream>

#include "cell/cell.h"
#include "liberty/corner.h"
#include "spice/digest.h"
#include "spice/template.h"
#include "timing/crossings.h"
#include "views/liberty_writer.h"

#include "apart.h"

namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;
using namespace gipicap;

namespace {

const fs::path kSource = GIPICAP_SOURCE_DIR;
const fs::path kGood = kSource / "tests/cases/crossings/good.crossings";

std::string read_text(const fs::path& path) {
  std::ifstream in(path, std::ios::binary);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

// the good file with one piece of text replaced, in a temporary file
fs::path variant(const std::string& name, const std::string& from, const std::string& to) {
  std::string text = read_text(kGood);
  std::size_t at = text.find(from);
  if (at == std::string::npos) throw std::logic_error("the good file has no '" + from + "'");
  text.replace(at, from.size(), to);
  fs::path path = fs::temp_directory_path() / ("gipicap-" + name + "-" + std::to_string(getpid()) + ".crossings");
  std::ofstream(path) << text;
  return path;
}

void fails_with(const fs::path& path, const std::string& words) {
  CAPTURE(path.string());
  CHECK_THROWS_MATCHES(read_crossings(path), InputError, Catch::Matchers::MessageMatches(ContainsSubstring(words)));
}

}  // namespace

TEST_CASE("crossings: the good file reads whole", "[crossings]") {
  Crossings file = read_crossings(kGood);
  CHECK(file.cell == "sky130_fd_sc_hd__dfrtp_1");
  CHECK(file.time_unit_seconds == 1e-9);
  const CrossingArc& arc = file.arc("CLK", "Q", "rising_edge");
  CHECK(arc.tables.size() == 6);
  const Table& lower = arc.tables.at("rise_slew_lower");
  CHECK(lower.index_1 == std::vector<double>{0.01, 0.1});
  CHECK(lower.index_2 == std::vector<double>{0.0005, 0.1});
  CHECK(lower.at(0, 0) == 0.19);
  CHECK(lower.at(0, 1) == 0.41);
  CHECK(lower.at(1, 0) == 0.22);
  CHECK(lower.at(1, 1) == 0.45);
  CHECK(arc.tables.at("fall_slew_lower").at(1, 1) == 0.75);
  CHECK_THROWS_AS(file.arc("RESET_B", "Q", "clear"), InputError);
}

TEST_CASE("crossings: written tables read back in Liberty's time unit", "[crossings][kit]") {
  CellSpec cell = read_cell(kSource / "cells/sky130_fd_sc_hd__dfrtp_1.toml");
  Corner corner = read_corner(read_corner_spec(kSource / "corners/tt_025C_1v80.toml"));
  ArcResult arc;
  arc.arc = cell.arcs.at(1);  // RESET_B->Q clear, falling only
  Crossings good = read_crossings(kGood);
  for (const char* name : {"fall_slew_upper", "fall_output", "fall_slew_lower"})
    arc.crossings[name] = good.arc("CLK", "Q", "rising_edge").tables.at(name);
  LibertyCell input{&cell, &corner, 25.0, {&arc}, "crossings test"};
  fs::path path = fs::temp_directory_path() / ("gipicap-written-" + std::to_string(getpid()) + ".crossings");
  std::ofstream(path) << write_crossings(input);

  Crossings back = read_crossings(path);
  const CrossingArc& clear = back.arc("RESET_B", "Q", "clear");
  CHECK(clear.tables.size() == 3);
  for (const char* name : {"fall_slew_upper", "fall_output", "fall_slew_lower"}) {
    CAPTURE(name);
    CHECK(clear.tables.at(name).values == arc.crossings.at(name).values);
  }
  CHECK(back.library == "gipicap_tt_025C_1v80_sky130_fd_sc_hd__dfrtp_1");
}

TEST_CASE("crossings: a missing or garbled file fails with its place", "[crossings]") {
  fails_with(fs::temp_directory_path() / "gipicap-no-such.crossings", "cannot read");
  fails_with(variant("top", "crossings (\"sky130_fd_sc_hd__dfrtp_1\")", "library (\"x\")"), "not a crossings file");
  fails_with(variant("unit", "\"1ns\"", "\"1us\""), "time_unit 1us");
  fails_with(variant("unknown", "rise_output (", "rise_middle ("), "unknown table rise_middle");
  fails_with(variant("row", "\"0.19, 0.41\"", "\"0.19\""), "row 1 has 1 values for 2 loads");
  fails_with(variant("rows", "\"0.19, 0.41\", \\\n        \"0.22, 0.45\"", "\"0.19, 0.41\""), "1 rows for 2 slews");
  fails_with(variant("number", "0.41", "0.4l"), "values");
  fails_with(variant("axes", "index_2 (\"0.0005, 0.1\");\n      values (\"0.2, 0.6\"", "index_2 (\"0.0005, 0.2\");\n      values (\"0.2, 0.6\""),
             "different axes");
  fails_with(variant("order", "\"0.21, 0.87\"", "\"0.21, 0.5\""), "out of time order at entry 2");
  fails_with(variant("order_fall", "\"0.2, 0.7\"", "\"0.2, 0.5\""), "fall crossings are out of time order");
  fails_with(variant("twice", "rise_slew_upper (", "fall_output ("), "given twice");
  std::string good = read_text(kGood);
  std::size_t from = good.find("    rise_slew_upper (");
  std::size_t to = good.find("    fall_slew_upper (");
  fails_with(variant("lacks", good.substr(from, to - from), ""), "lacks a rise crossing table");
  fails_with(variant("related", "related_pin : \"CLK\";", ""), "no related_pin");
}

// SECOND SIMULATION

namespace {

// first time after `after` at which the sampled waveform crosses level in the given sense
double crossing(const std::vector<double>& time, const std::vector<double>& volts, double level, bool rising,
                double after) {
  for (std::size_t k = 1; k < time.size(); ++k) {
    if (time[k] <= after) continue;
    bool through = rising ? (volts[k - 1] < level && volts[k] >= level) : (volts[k - 1] > level && volts[k] <= level);
    if (through) return time[k - 1] + (level - volts[k - 1]) * (time[k] - time[k - 1]) / (volts[k] - volts[k - 1]);
  }
  throw std::runtime_error("the waveform never crosses " + std::to_string(level) + " V");
}

}  // namespace

TEST_CASE("crossings: the committed dfrtp_1 table agrees with a waveform simulated apart", "[crossings][ngspice]") {
  Crossings file = read_crossings(kSource / "liberty/tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1.crossings");
  const CrossingArc& arc = file.arc("CLK", "Q", "rising_edge");
  Corner corner = read_corner(read_corner_spec(kSource / "corners/tt_025C_1v80.toml"));
  CellSpec cell = read_cell(kSource / "cells/sky130_fd_sc_hd__dfrtp_1.toml");
  const Thresholds& t = corner.thresholds;
  double vdd = corner.spec.vdd;

  // one grid point inside both axes
  const Table& grid = arc.tables.at("rise_output");
  std::size_t i = grid.index_1.size() / 2, j = grid.index_2.size() / 2;
  double slew = grid.index_1[i] * corner.time_unit_seconds;
  double load = grid.index_2[j] * corner.capacitance_unit_farads;
  double ramp_rise = slew * t.slew_derate / ((t.slew_upper_rise - t.slew_lower_rise) / 100);
  double ramp_fall = slew * t.slew_derate / ((t.slew_upper_fall - t.slew_lower_fall) / 100);
  double ramp_fast = grid.index_1.front() * corner.time_unit_seconds * t.slew_derate /
                     ((t.slew_upper_rise - t.slew_lower_rise) / 100);
  double window = (cell.window.base_ns + cell.window.per_pf_ns * load / 1e-12) * 1e-9 + 2 * std::max(ramp_rise, ramp_fall);

  spice::Values values = apart::kit_values(corner);
  values.seconds("ramp_rise", ramp_rise);
  values.seconds("ramp_fall", ramp_fall);
  values.seconds("ramp_fast", ramp_fast);
  values.seconds("tw", window);
  values.farads("cload", load);
  values.seconds("stop", 6 * window);
  fs::path folder = apart::run("crossings/clk_to_q_waveform.sp", values, "crossings");

  std::vector<double> time, clk, q;
  std::ifstream data(folder / "waveform.txt");
  double a, b, c;
  while (data >> a >> b >> c) {
    time.push_back(a);
    clk.push_back(b);
    q.push_back(c);
  }
  REQUIRE(time.size() > 100);

  // times from each CLK rise to the Q thresholds, in the file's unit
  double first = crossing(time, clk, vdd * t.input_rise / 100, true, 0);
  double second = crossing(time, clk, vdd * t.input_rise / 100, true, first + window);
  std::map<std::string, double> simulated = {
      {"rise_slew_lower", crossing(time, q, vdd * t.slew_lower_rise / 100, true, first) - first},
      {"rise_output", crossing(time, q, vdd * t.output_rise / 100, true, first) - first},
      {"rise_slew_upper", crossing(time, q, vdd * t.slew_upper_rise / 100, true, first) - first},
      {"fall_slew_upper", crossing(time, q, vdd * t.slew_upper_fall / 100, false, second) - second},
      {"fall_output", crossing(time, q, vdd * t.output_fall / 100, false, second) - second},
      {"fall_slew_lower", crossing(time, q, vdd * t.slew_lower_fall / 100, false, second) - second}};
  for (const auto& [name, seconds] : simulated) {
    double table = arc.tables.at(name).at(i, j) * file.time_unit_seconds;
    CAPTURE(name, table, seconds);
    CHECK(std::fabs(table - seconds) < 1e-12);
  }
  fs::remove_all(folder);
}
