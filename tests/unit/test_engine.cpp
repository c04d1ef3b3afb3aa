#include <catch2/catch_test_macros.hpp>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "cell/cell.h"
#include "liberty/corner.h"
#include "spice/deck.h"
#include "spice/digest.h"
#include "spice/engine.h"
#include "timing/characterise.h"
#include "views/liberty_writer.h"

namespace fs = std::filesystem;
using namespace gipicap;

namespace {

const fs::path kSource = GIPICAP_SOURCE_DIR;
const char* kKitNetlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";

std::string read_text(const fs::path& path) {
  std::ifstream in(path, std::ios::binary);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

fs::path fresh_folder(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("gipicap_test_" + name);
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

const Corner& tt() {
  static Corner corner = read_corner(read_corner_spec(kSource / "corners/tt_025C_1v80.toml"));
  return corner;
}

struct Run {
  std::vector<CellCornerResult> results;
  spice::EngineStats stats;
};

// one characterisation on a small grid of the kit's own axis values; the results point into cells
Run characterise_small(const std::vector<CellSpec>& cells, const fs::path& work, const fs::path& root, int jobs, bool cache,
                       std::vector<double> slews, std::vector<double> loads, const std::string& netlist = kKitNetlist,
                       int points_per_deck = 1) {
  CharacteriseOptions options;
  options.decks = kSource / "decks";
  options.netlist = netlist;
  options.ngspice_version = spice::ngspice_version("ngspice");
  options.spiceinit = read_text(kSource / "decks/spiceinit");
  options.refine = false;
  options.points_per_deck = points_per_deck;
  options.axes = [&](const CellSpec&, const ArcSpec&, const Corner&) { return Axes{slews, loads}; };

  spice::PoolOptions pool;
  pool.workers = jobs;
  pool.runs = work / "runs";
  pool.project_root = root;
  pool.spiceinit = options.spiceinit;
  spice::Engine engine(pool, spice::Cache(work / "cache", cache));
  Run run;
  static const std::vector<Corner> corners = {tt()};
  run.results = characterise(cells, corners, options, engine);
  run.stats = engine.stats();
  return run;
}

std::string liberty_of(const Run& run) {
  const CellCornerResult& result = run.results.at(0);
  LibertyCell input;
  input.cell = result.cell;
  input.corner = result.corner;
  input.area = 25.024;
  input.provenance = "engine test";
  for (const ArcResult& arc : result.arcs)
    if (arc.ok) input.arcs.push_back(&arc);
  return write_liberty(input);
}

}  // namespace

TEST_CASE("one and four workers write byte-identical Liberty", "[engine][ngspice]") {
  std::vector<CellSpec> cell = {read_cell(kSource / "tests/cases/cells/dfrtp_1_clk_to_q.toml")};
  fs::path one = fresh_folder("jobs1");
  fs::path four = fresh_folder("jobs4");
  Run serial = characterise_small(cell, one, kSource, 1, false, {0.01, 0.122474}, {0.0005, 0.0248204});
  Run parallel = characterise_small(cell, four, kSource, 4, false, {0.01, 0.122474}, {0.0005, 0.0248204});
  REQUIRE(serial.stats.decks_run == 4);
  REQUIRE(parallel.stats.decks_run == 4);
  REQUIRE(serial.results.at(0).arcs.at(0).ok);
  CHECK(liberty_of(serial) == liberty_of(parallel));
}

TEST_CASE("a point that fails once and passes alone at twice the stop time is kept", "[engine][ngspice]") {
  std::vector<CellSpec> cell = {read_cell(kSource / "tests/cases/cells/dfrtp_1_short_window.toml")};
  fs::path work = fresh_folder("rerun");
  Run run = characterise_small(cell, work, kSource, 2, true, {0.01, 0.0230506}, {0.0658824});
  const ArcResult& arc = run.results.at(0).arcs.at(0);
  INFO((arc.failures.empty() ? std::string() : arc.failures.front()));
  REQUIRE(arc.ok);
  CHECK(run.stats.reruns == 2);
  CHECK(run.stats.failed == 0);
  double delay = arc.tables.at("cell_fall").at(0, 0);
  CHECK(delay > 0.3);
  CHECK(delay < 0.8);

  // the failed first runs left no cache entry, the reruns did
  long entries = 0;
  for (const auto& entry : fs::recursive_directory_iterator(work / "cache"))
    if (entry.is_regular_file()) ++entries;
  CHECK(entries == 2);

  Run again = characterise_small(cell, work, kSource, 2, true, {0.01, 0.0230506}, {0.0658824});
  CHECK(again.stats.decks_run == 0);
  CHECK(again.stats.points_cached == 2);
}

TEST_CASE("a point that fails twice leaves its arc out and lists it by slew and load", "[engine][ngspice]") {
  std::vector<CellSpec> cell = {read_cell(kSource / "tests/cases/cells/dfrtp_1_no_window.toml")};
  fs::path work = fresh_folder("fail");
  Run run = characterise_small(cell, work, kSource, 1, true, {0.01}, {0.0005, 0.00132718}, kKitNetlist, 2);
  const ArcResult& arc = run.results.at(0).arcs.at(0);
  CHECK_FALSE(arc.ok);
  REQUIRE(arc.failures.size() == 2);
  CHECK(arc.failures.at(0).find("CLK->Q rising_edge tt_025C_1v80 slew 0.01 load 0.0005") != std::string::npos);
  CHECK(run.stats.reruns == 2);
  CHECK(run.stats.failed == 2);
  CHECK(liberty_of(run).find("timing ()") == std::string::npos);

  long entries = 0;
  if (fs::exists(work / "cache"))
    for (const auto& entry : fs::recursive_directory_iterator(work / "cache"))
      if (entry.is_regular_file()) ++entries;
  CHECK(entries == 0);
}

TEST_CASE("a copy of the project in another folder finds the cache", "[engine][ngspice]") {
  std::vector<CellSpec> cell = {read_cell(kSource / "tests/cases/cells/dfrtp_1_clk_to_q.toml")};

  // a project-local netlist, named through $GIPICAP_ROOT
  fs::path first = fresh_folder("copy_a");
  std::string kit = read_text(spice::expand_environment(kKitNetlist));
  fs::create_directories(first / "build");
  std::ofstream(first / "build/cells.spice") << kit;
  std::string netlist = "$GIPICAP_ROOT/build/cells.spice";
  setenv("GIPICAP_ROOT", first.c_str(), 1);
  Run original = characterise_small(cell, first / "build", first, 1, true, {0.01}, {0.0005}, netlist);
  REQUIRE(original.stats.decks_run == 1);

  fs::path second = fresh_folder("copy_b");
  fs::remove_all(second);
  fs::copy(first, second, fs::copy_options::recursive);
  fs::remove_all(first);
  setenv("GIPICAP_ROOT", second.c_str(), 1);
  Run copy = characterise_small(cell, second / "build", second, 1, true, {0.01}, {0.0005}, netlist);
  unsetenv("GIPICAP_ROOT");
  CHECK(copy.stats.decks_run == 0);
  CHECK(copy.stats.points_cached == 1);
  CHECK(liberty_of(copy) == liberty_of(original));
}

TEST_CASE("a changed included file or ngspice version gives another key", "[engine]") {
  fs::path folder = fresh_folder("keys");
  std::string kit = read_text(spice::expand_environment(kKitNetlist));
  std::ofstream(folder / "cells.spice") << kit;
  setenv("GIPICAP_KEY_ROOT", folder.c_str(), 1);
  std::string models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice";
  std::string netlist = "$GIPICAP_KEY_ROOT/cells.spice";
  std::string init = read_text(kSource / "decks/spiceinit");

  std::string base = spice::deck_sources(models, "tt", netlist, "ngspice-45", init).provenance;
  CHECK(spice::deck_sources(models, "tt", netlist, "ngspice-45", init).provenance == base);
  CHECK(spice::deck_sources(models, "tt", netlist, "ngspice-46", init).provenance != base);
  CHECK(spice::deck_sources(models, "tt", netlist, "ngspice-45", init + "set noinit\n").provenance != base);
  CHECK(spice::deck_sources(models, "ss", netlist, "ngspice-45", init).provenance != base);

  std::ofstream(folder / "cells.spice", std::ios::app) << "* one more line\n";
  CHECK(spice::deck_sources(models, "tt", netlist, "ngspice-45", init).provenance != base);
  unsetenv("GIPICAP_KEY_ROOT");
}
