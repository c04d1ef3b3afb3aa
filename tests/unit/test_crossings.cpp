#include <unistd.h>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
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
#include "timing/ceff.h"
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

void mismatches(const fs::path& path, const Corner& corner, const std::string& words) {
  CAPTURE(path.string());
  Crossings file = read_crossings(path);
  CHECK_THROWS_MATCHES(check_corner(file, corner), InputError,
                       Catch::Matchers::MessageMatches(ContainsSubstring(path.string() + ": " + words)));
}

// the line of the good file that holds text, counted from 1
int line_of(const std::string& text) {
  std::string good = read_text(kGood);
  std::size_t at = good.find(text);
  if (at == std::string::npos) throw std::logic_error("the good file has no '" + text + "'");
  return 1 + static_cast<int>(std::count(good.begin(), good.begin() + static_cast<std::ptrdiff_t>(at), '\n'));
}

const std::vector<std::string> kThresholds = {
    "input_threshold_pct_rise",      "input_threshold_pct_fall",      "output_threshold_pct_rise",
    "output_threshold_pct_fall",     "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall"};

// the threshold's line in the good file, whole with its value
std::string threshold_line(const std::string& name) {
  std::string good = read_text(kGood);
  std::size_t at = good.find("  " + name + " : ");
  if (at == std::string::npos) throw std::logic_error("the good file has no " + name);
  return good.substr(at, good.find('\n', at) + 1 - at);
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

TEST_CASE("crossings: the good file carries its load unit and thresholds", "[crossings]") {
  Crossings file = read_crossings(kGood);
  CHECK(file.source == kGood);
  CHECK(file.time_unit == "1ns");
  CHECK(file.capacitive_load_value == 1);
  CHECK(file.capacitive_load_unit == "pf");
  CHECK(file.capacitance_unit_farads == 1e-12);
  const Thresholds& t = file.thresholds;
  CHECK(t.input_rise == 50);
  CHECK(t.input_fall == 50);
  CHECK(t.output_rise == 50);
  CHECK(t.output_fall == 50);
  CHECK(t.slew_lower_rise == 20);
  CHECK(t.slew_upper_rise == 80);
  CHECK(t.slew_lower_fall == 20);
  CHECK(t.slew_upper_fall == 80);
  CHECK(read_crossings(variant("femto", "(1, \"pf\")", "(1, \"ff\")")).capacitance_unit_farads == 1e-15);
}

TEST_CASE("crossings: a missing or garbled load unit or threshold fails at read with its place", "[crossings]") {
  std::string load = "  capacitive_load_unit (1, \"pf\");\n";
  fails_with(variant("no_load", load, ""), ":2: no capacitive_load_unit");
  std::string at = ":" + std::to_string(line_of(load)) + ": capacitive_load_unit";
  fails_with(variant("load_unit", "(1, \"pf\")", "(1, \"nf\")"), at + " is neither pf nor ff: nf");
  fails_with(variant("load_value", "(1, \"pf\")", "(l, \"pf\")"), at + ": not a number: 'l'");
  fails_with(variant("load_zero", "(1, \"pf\")", "(0, \"pf\")"), at + " value 0 is not positive");
  fails_with(variant("load_alone", "(1, \"pf\")", "(\"pf\")"), at + " needs a value and a unit");

  for (const std::string& name : kThresholds) {
    CAPTURE(name);
    fails_with(variant("no_" + name, threshold_line(name), ""), ":2: no " + name);
  }
  std::string lower = "slew_lower_threshold_pct_rise : 20;";
  std::string place = ":" + std::to_string(line_of(lower)) + ": slew_lower_threshold_pct_rise";
  fails_with(variant("garbled", lower, "slew_lower_threshold_pct_rise : 2O;"), place + ": not a number: '2O'");
  fails_with(variant("two", lower, "slew_lower_threshold_pct_rise : \"20 30\";"),
             place + " must hold one number, not '20 30'");
}

TEST_CASE("crossings: the good file passes the tt corner and each edited field fails it", "[crossings][kit]") {
  Corner tt = read_corner(read_corner_spec(kSource / "corners/tt_025C_1v80.toml"));
  CHECK_NOTHROW(check_corner(read_crossings(kGood), tt));
  // the same number spelt otherwise
  CHECK_NOTHROW(check_corner(read_crossings(variant("spelt", "_rise : 20;", "_rise : 20.000;")), tt));

  mismatches(variant("ff", "(1, \"pf\")", "(1, \"ff\")"), tt,
             "capacitive_load_unit (1, \"ff\") against corner tt_025C_1v80's (1, \"pf\")");
  // the same farads spelt another way is still not what the writer puts down at tt
  mismatches(variant("thousand", "(1, \"pf\")", "(1000, \"ff\")"), tt,
             "capacitive_load_unit (1000, \"ff\") against corner tt_025C_1v80's (1, \"pf\")");
  mismatches(variant("ps", "\"1ns\"", "\"1ps\""), tt, "time_unit 1ps against corner tt_025C_1v80's 1ns");
  mismatches(variant("ten", "_rise : 20;", "_rise : 10;"), tt,
             "slew_lower_threshold_pct_rise 10 against corner tt_025C_1v80's 20");
  // the next number above 20 that a double holds, shown in full
  mismatches(variant("just_above", "_rise : 20;", "_rise : 20.000000000000004;"), tt,
             "slew_lower_threshold_pct_rise 20.000000000000004 against corner tt_025C_1v80's 20");
  for (const std::string& name : kThresholds) {
    CAPTURE(name);
    std::string line = threshold_line(name);
    mismatches(variant("edited_" + name, line, "  " + name + " : 30;\n"), tt,
               name + " 30 against corner tt_025C_1v80's ");
  }
}

TEST_CASE("crossings: a file without its corner, voltage or temperature fails at read", "[crossings]") {
  for (const std::string& line : {"  corner : \"tt_025C_1v80\";\n", "  voltage : 1.8;\n", "  temperature : 25;\n"}) {
    std::string name = line.substr(2, line.find(' ', 2) - 2);
    CAPTURE(name);
    fs::path path = variant("no_" + name, line, "");
    fails_with(path, path.string() + ":2: no " + name);
  }
  fails_with(variant("garbled_voltage", "voltage : 1.8;", "voltage : 1.8V;"), "voltage: not a number: '1.8V'");
}

TEST_CASE("crossings: a file of another corner name, voltage or temperature fails the check", "[crossings][kit]") {
  Corner tt = read_corner(read_corner_spec(kSource / "corners/tt_025C_1v80.toml"));
  CHECK(read_crossings(kGood).corner == "tt_025C_1v80");
  CHECK_NOTHROW(check_corner(read_crossings(variant("spelt_corner", "voltage : 1.8;", "voltage : 1.80;")), tt));

  mismatches(variant("name", "\"tt_025C_1v80\";", "\"ss_100C_1v60\";"), tt,
             "corner ss_100C_1v60 against corner tt_025C_1v80");
  mismatches(variant("voltage", "voltage : 1.8;", "voltage : 1.6;"), tt, "voltage 1.6 against corner tt_025C_1v80's 1.8");
  mismatches(variant("temperature", "temperature : 25;", "temperature : 100;"), tt,
             "temperature 100 against corner tt_025C_1v80's 25");
  // just past what ten digits of the corner's numbers allow
  mismatches(variant("voltage_past", "voltage : 1.8;", "voltage : 1.8000000001;"), tt,
             "voltage 1.8000000001000001 against corner tt_025C_1v80's 1.8");
  mismatches(variant("temperature_past", "temperature : 25;", "temperature : 25.00000001;"), tt,
             "temperature 25.00000001 against corner tt_025C_1v80's 25");
}

TEST_CASE("crossings: the committed ss file of dfrtp_1 is refused at tt", "[crossings][ceff][kit]") {
  Corner tt = read_corner(read_corner_spec(kSource / "corners/tt_025C_1v80.toml"));
  fs::path path = kSource / "left-out/ss_100C_1v60/sky130_fd_sc_hd__dfrtp_1.crossings";
  Crossings ss = read_crossings(path);
  CHECK(ss.corner == "ss_100C_1v60");
  CHECK(ss.voltage == 1.6);
  CHECK(ss.temperature == 100);
  std::string words = path.string() + ": corner ss_100C_1v60 against corner tt_025C_1v80";
  CHECK_THROWS_MATCHES(check_corner(ss, tt), InputError, Catch::Matchers::MessageMatches(ContainsSubstring(words)));
  for (const char* edge : {"rise", "fall"}) {
    CAPTURE(edge);
    CHECK_THROWS_MATCHES(edge_tables(ss.arc("CLK", "Q", "rising_edge"), ss, tt, edge), InputError,
                         Catch::Matchers::MessageMatches(ContainsSubstring(words)));
  }
}

TEST_CASE("crossings: a file written at a corner passes its check where ten digits round the corner's numbers",
          "[crossings][kit]") {
  CellSpec cell = read_cell(kSource / "cells/sky130_fd_sc_hd__dfrtp_1.toml");
  Corner corner = read_corner(read_corner_spec(kSource / "corners/tt_025C_1v80.toml"));
  corner.thresholds.input_rise = 100.0 / 3;
  corner.capacitive_load_value = 1.0 / 3;
  ArcResult arc;
  arc.arc = cell.arcs.at(1);  // RESET_B->Q clear, falling only
  Crossings good = read_crossings(kGood);
  for (const char* name : {"fall_slew_upper", "fall_output", "fall_slew_lower"})
    arc.crossings[name] = good.arc("CLK", "Q", "rising_edge").tables.at(name);
  LibertyCell input{&cell, &corner, 25.0, {&arc}, "crossings test"};
  fs::path path = fs::temp_directory_path() / ("gipicap-thirds-" + std::to_string(getpid()) + ".crossings");
  std::ofstream(path) << write_crossings(input);

  Crossings back = read_crossings(path);
  CHECK(back.thresholds.input_rise == 33.33333333);
  CHECK(back.capacitive_load_value == 0.3333333333);
  CHECK_NOTHROW(check_corner(back, corner));
  corner.thresholds.input_rise = 33.3333334;
  mismatches(path, corner, "input_threshold_pct_rise 33.33333333 against corner tt_025C_1v80's 33.3333334");
}

TEST_CASE("crossings: the committed files pass the check against their own corners", "[crossings][kit]") {
  const std::vector<std::pair<fs::path, fs::path>> sets = {
      {"liberty/tt_025C_1v80", "corners/tt_025C_1v80.toml"},
      {"left-out/tt_025C_1v80", "corners/tt_025C_1v80.toml"},
      {"left-out/ss_100C_1v60", "corners/ss_100C_1v60.toml"}};
  for (const auto& [folder, spec] : sets) {
    Corner corner = read_corner(read_corner_spec(kSource / spec));
    int files = 0;
    for (const fs::directory_entry& entry : fs::directory_iterator(kSource / folder)) {
      if (entry.path().extension() != ".crossings") continue;
      CAPTURE(entry.path().string());
      Crossings file = read_crossings(entry.path());
      CHECK_NOTHROW(check_corner(file, corner));
      ++files;
    }
    CAPTURE(folder.string());
    CHECK(files > 0);
  }
}

TEST_CASE("crossings: the Ceff stage takes a file only at its corner", "[crossings][ceff][kit]") {
  Corner tt = read_corner(read_corner_spec(kSource / "corners/tt_025C_1v80.toml"));
  Crossings good = read_crossings(kGood);
  CHECK(edge_tables(good.arc("CLK", "Q", "rising_edge"), good, tt, "rise").half ==
        &good.arc("CLK", "Q", "rising_edge").tables.at("rise_output"));

  fs::path path = variant("ceff_ff", "(1, \"pf\")", "(1, \"ff\")");
  Crossings femto = read_crossings(path);
  CHECK_THROWS_MATCHES(edge_tables(femto.arc("CLK", "Q", "rising_edge"), femto, tt, "fall"), InputError,
                       Catch::Matchers::MessageMatches(ContainsSubstring(path.string() + ": capacitive_load_unit")));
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
  CHECK(back.corner == "tt_025C_1v80");
  CHECK(back.voltage == 1.8);
  CHECK(back.temperature == 25);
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
