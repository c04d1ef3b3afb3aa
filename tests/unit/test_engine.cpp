#include <catch2/catch_test_macros.hpp>

#include <sys/wait.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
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

const fs::path kFake = kSource / "tests/cases/fake_ngspice/ngspice";

struct Setup {
  std::vector<double> slews, loads;
  int jobs = 1;
  bool cache = true;
  std::string netlist = kKitNetlist;
  int points_per_deck = 1;
  std::string ngspice = "ngspice";
  std::string version;  // default: what ngspice -v says
  bool refine = false;
  int max_rounds = 4;
  std::size_t max_axis_points = 25;
  std::vector<spice::DeckProgress>* progress = nullptr;  // every report, in order, when set
  fs::path keep;                                         // folder of kept decks, when set
};

// one characterisation on a small grid; the results point into cells
Run characterise_small(const std::vector<CellSpec>& cells, const fs::path& work, const fs::path& root, const Setup& setup) {
  CharacteriseOptions options;
  options.decks = kSource / "decks";
  options.netlist = setup.netlist;
  options.ngspice_version = setup.version.empty() ? spice::ngspice_version("ngspice") : setup.version;
  options.spiceinit = read_text(kSource / "decks/spiceinit");
  options.refine = setup.refine;
  options.bound_fraction = 0.05 / 4;
  options.bound_seconds = 2e-12 / 4;
  options.max_rounds = setup.max_rounds;
  options.max_axis_points = setup.max_axis_points;
  options.points_per_deck = setup.points_per_deck;
  options.axes = [&](const CellSpec&, const ArcSpec&, const Corner&) { return Axes{setup.slews, setup.loads}; };

  spice::PoolOptions pool;
  pool.workers = setup.jobs;
  pool.runs = work / "runs";
  pool.project_root = root;
  pool.spiceinit = options.spiceinit;
  pool.ngspice = setup.ngspice;
  spice::Engine engine(pool, spice::Cache(work / "cache", setup.cache));
  if (!setup.keep.empty()) engine.keep_decks(setup.keep);
  if (setup.progress)
    engine.set_progress([&setup](const spice::DeckProgress& progress) { setup.progress->push_back(progress); });
  Run run;
  static const std::vector<Corner> corners = {tt()};
  run.results = characterise(cells, corners, options, engine);
  run.stats = engine.stats();
  return run;
}

long cache_entries(const fs::path& folder) {
  long entries = 0;
  if (fs::exists(folder))
    for (const auto& entry : fs::recursive_directory_iterator(folder))
      if (entry.is_regular_file()) ++entries;
  return entries;
}

std::string liberty_of(const Run& run) {
  const CellCornerResult& result = run.results.at(0);
  LibertyCell input;
  input.cell = result.cell;
  input.corner = result.corner;
  input.area = 25.024;
  input.provenance = "engine test";
  for (const PinSpec& pin : result.cell->pins)
    if (pin.direction == "input") input.capacitance[pin.name] = {0.0018, 0.0017, 0.00175};
  for (const ArcResult& arc : result.arcs)
    if (arc.ok) input.arcs.push_back(&arc);
  return write_liberty(input);
}

}  // namespace

TEST_CASE("one and four workers write byte-identical Liberty", "[engine][ngspice]") {
  std::vector<CellSpec> cell = {read_cell(kSource / "tests/cases/cells/dfrtp_1_clk_to_q.toml")};
  Setup setup;
  setup.slews = {0.01, 0.122474};
  setup.loads = {0.0005, 0.0248204};
  setup.cache = false;
  Run serial = characterise_small(cell, fresh_folder("jobs1"), kSource, setup);
  setup.jobs = 4;
  Run parallel = characterise_small(cell, fresh_folder("jobs4"), kSource, setup);
  REQUIRE(serial.stats.decks_run == 4);
  REQUIRE(parallel.stats.decks_run == 4);
  REQUIRE(serial.results.at(0).arcs.at(0).ok);
  CHECK(liberty_of(serial) == liberty_of(parallel));
}

TEST_CASE("a point that fails once and passes alone at twice the stop time is kept", "[engine][ngspice]") {
  std::vector<CellSpec> cell = {read_cell(kSource / "tests/cases/cells/dfrtp_1_short_window.toml")};
  fs::path work = fresh_folder("rerun");
  Setup setup;
  setup.slews = {0.01, 0.0230506};
  setup.loads = {0.0658824};
  setup.jobs = 2;
  Run run = characterise_small(cell, work, kSource, setup);
  const ArcResult& arc = run.results.at(0).arcs.at(0);
  INFO((arc.failures.empty() ? std::string() : arc.failures.front()));
  REQUIRE(arc.ok);
  CHECK(run.stats.reruns == 2);
  CHECK(run.stats.failed == 0);
  double delay = arc.tables.at("cell_fall").at(0, 0);
  CHECK(delay > 0.3);
  CHECK(delay < 0.8);

  // the failed first runs left no cache entry, the reruns did
  CHECK(cache_entries(work / "cache") == 2);

  Run again = characterise_small(cell, work, kSource, setup);
  CHECK(again.stats.decks_run == 0);
  CHECK(again.stats.points_cached == 2);
}

TEST_CASE("a point that fails twice leaves its arc out and lists it by slew and load", "[engine][ngspice]") {
  std::vector<CellSpec> cell = {read_cell(kSource / "tests/cases/cells/dfrtp_1_no_window.toml")};
  fs::path work = fresh_folder("fail");
  Setup setup;
  setup.slews = {0.01};
  setup.loads = {0.0005, 0.00132718};
  setup.points_per_deck = 2;
  Run run = characterise_small(cell, work, kSource, setup);
  const ArcResult& arc = run.results.at(0).arcs.at(0);
  CHECK_FALSE(arc.ok);
  REQUIRE(arc.failures.size() == 2);
  CHECK(arc.failures.at(0).find("CLK->Q rising_edge tt_025C_1v80 slew 0.01 load 0.0005") != std::string::npos);
  CHECK(run.stats.reruns == 2);
  CHECK(run.stats.failed == 2);
  CHECK(liberty_of(run).find("timing ()") == std::string::npos);
  CHECK(cache_entries(work / "cache") == 0);
}

TEST_CASE("a copy of the project in another folder finds the cache", "[engine][ngspice]") {
  std::vector<CellSpec> cell = {read_cell(kSource / "tests/cases/cells/dfrtp_1_clk_to_q.toml")};

  // a project-local netlist, named through $GIPICAP_ROOT
  fs::path first = fresh_folder("copy_a");
  std::string kit = read_text(spice::expand_environment(kKitNetlist));
  fs::create_directories(first / "build");
  std::ofstream(first / "build/cells.spice") << kit;
  Setup setup;
  setup.slews = {0.01};
  setup.loads = {0.0005};
  setup.netlist = "$GIPICAP_ROOT/build/cells.spice";
  setenv("GIPICAP_ROOT", first.c_str(), 1);
  Run original = characterise_small(cell, first / "build", first, setup);
  REQUIRE(original.stats.decks_run == 1);

  fs::path second = fresh_folder("copy_b");
  fs::remove_all(second);
  fs::copy(first, second, fs::copy_options::recursive);
  fs::remove_all(first);
  setenv("GIPICAP_ROOT", second.c_str(), 1);
  Run copy = characterise_small(cell, second / "build", second, setup);
  unsetenv("GIPICAP_ROOT");
  CHECK(copy.stats.decks_run == 0);
  CHECK(copy.stats.points_cached == 1);
  CHECK(liberty_of(copy) == liberty_of(original));
}

// FAKE SIMULATOR

TEST_CASE("a changed included file or ngspice version gives another key and a cache miss", "[engine]") {
  std::vector<CellSpec> cell = {read_cell(kSource / "tests/cases/cells/dfrtp_1_clk_to_q.toml")};
  fs::path work = fresh_folder("keys");
  std::ofstream(work / "cells.spice") << read_text(spice::expand_environment(kKitNetlist));
  setenv("GIPICAP_KEY_ROOT", work.c_str(), 1);
  Setup setup;
  setup.slews = {0.01};
  setup.loads = {0.0005};
  setup.netlist = "$GIPICAP_KEY_ROOT/cells.spice";
  setup.ngspice = kFake.string();
  setup.version = "ngspice-45";

  // two decks rendered from the same point, before and after each change
  std::string models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice";
  std::string init = read_text(kSource / "decks/spiceinit");
  spice::DeckTemplates templates = spice::load_deck_templates(kSource / "decks", "flop_clk_to_q");
  auto key = [&](const std::string& version, const std::string& section = "tt", const std::string& spiceinit = "") {
    spice::DeckSources sources =
        spice::deck_sources(models, section, setup.netlist, cell[0].name, version, spiceinit.empty() ? init : spiceinit);
    spice::DeckContext context{&cell[0], &cell[0].arcs[0], &cell[0].arcs[0].side_states[0], &tt(), &templates, &sources,
                               spice::subckt_ports(setup.netlist, cell[0].name), 0.01};
    std::string deck = spice::render_deck(context, {{1, 0.01, 0.0005}}, 1.0);
    return spice::sha256_hex(spice::load_models(deck, work / "models", spice::ModelLoading::trimmed));
  };
  std::string before = key("ngspice-45");
  CHECK(key("ngspice-45") == before);
  CHECK(key("ngspice-45", "ss") != before);
  CHECK(key("ngspice-45", "tt", init + "set noinit\n") != before);

  Run first = characterise_small(cell, work, kSource, setup);
  REQUIRE(first.stats.decks_run == 1);
  Run cached = characterise_small(cell, work, kSource, setup);
  CHECK(cached.stats.decks_run == 0);
  CHECK(cached.stats.points_cached == 1);

  SECTION("a changed netlist") {
    std::ofstream(work / "cells.spice", std::ios::app) << "* one more line\n";
    CHECK(key("ngspice-45") != before);
    Run changed = characterise_small(cell, work, kSource, setup);
    CHECK(changed.stats.decks_run == 1);
    CHECK(changed.stats.points_cached == 0);
  }
  SECTION("another ngspice version") {
    CHECK(key("ngspice-46") != before);
    setup.version = "ngspice-46";
    Run changed = characterise_small(cell, work, kSource, setup);
    CHECK(changed.stats.decks_run == 1);
    CHECK(changed.stats.points_cached == 0);
  }
  unsetenv("GIPICAP_KEY_ROOT");
}

TEST_CASE("kept decks are the decks as they ran, one for each run, named by their key", "[engine]") {
  std::vector<CellSpec> cell = {read_cell(kSource / "tests/cases/cells/dfrtp_1_clk_to_q.toml")};
  fs::path work = fresh_folder("kept");
  Setup setup;
  setup.slews = {0.01};
  setup.loads = {0.0005, 0.00132718};
  setup.ngspice = kFake.string();
  setup.version = "fake";
  setup.keep = work / "kept";
  Run run = characterise_small(cell, work, kSource, setup);
  REQUIRE(run.stats.decks_run == 2);
  long kept = 0;
  for (const auto& entry : fs::directory_iterator(setup.keep)) {
    std::string text = read_text(entry.path());
    CHECK(entry.path().stem().string() == spice::sha256_hex(text));
    CHECK(text.find(".include \"$GIPICAP_MODELS/tt-") != std::string::npos);
    CHECK(text.find(".lib ") == std::string::npos);
    ++kept;
  }
  CHECK(kept == 2);
}

TEST_CASE("a failed point is never cached, while the good points of its deck are", "[engine]") {
  std::vector<CellSpec> cell = {read_cell(kSource / "tests/cases/cells/dfrtp_1_clk_to_q.toml")};
  fs::path work = fresh_folder("never_cached");
  Setup setup;
  setup.slews = {0.01};
  setup.loads = {0.0005, 0.00132718};
  setup.points_per_deck = 2;
  setup.ngspice = kFake.string();
  setup.version = "fake";
  setenv("FAKE_NGSPICE_FAIL", "2", 1);
  Run run = characterise_small(cell, work, kSource, setup);
  CHECK_FALSE(run.results.at(0).arcs.at(0).ok);
  CHECK(run.stats.decks_run == 2);  // the deck, then point 2 alone
  CHECK(run.stats.failed == 1);
  CHECK(cache_entries(work / "cache") == 1);

  // point 1 comes from the cache, point 2 is simulated once more
  Run again = characterise_small(cell, work, kSource, setup);
  unsetenv("FAKE_NGSPICE_FAIL");
  CHECK(again.stats.points_cached == 1);
  CHECK(again.stats.failed == 1);
  CHECK(cache_entries(work / "cache") == 1);
}

TEST_CASE("refinement at its count leaves a curved arc out with its worst miss", "[engine][refine]") {
  std::vector<CellSpec> cell = {read_cell(kSource / "tests/cases/cells/dfrtp_1_clk_to_q.toml")};
  Setup setup;
  setup.slews = {0.01, 0.1};
  setup.loads = {0.0005, 0.1};
  setup.points_per_deck = 64;
  setup.ngspice = kFake.string();
  setup.version = "fake";
  setup.refine = true;

  SECTION("one split is not enough") {
    setup.max_rounds = 1;
    Run run = characterise_small(cell, fresh_folder("count_one"), kSource, setup);
    const ArcResult& arc = run.results.at(0).arcs.at(0);
    CHECK_FALSE(arc.ok);
    CHECK(arc.rounds == 1);
    REQUIRE(arc.failures.size() == 1);
    INFO(arc.failures[0]);
    CHECK(arc.failures[0].find("refinement stopped at its count (splits 1 of 1, grid 3 x 3,") != std::string::npos);
    CHECK(arc.failures[0].find("middles still miss; worst cell_") != std::string::npos);
    CHECK(liberty_of(run).find("timing ()") == std::string::npos);
  }
  SECTION("the cap of an axis") {
    setup.max_axis_points = 4;
    Run run = characterise_small(cell, fresh_folder("count_cap"), kSource, setup);
    const ArcResult& arc = run.results.at(0).arcs.at(0);
    CHECK_FALSE(arc.ok);
    REQUIRE(arc.failures.size() == 1);
    CHECK(arc.failures[0].find("at most 4 points an axis") != std::string::npos);
  }
  SECTION("enough splits, then the count and the cap just inside and just past") {
    setup.max_rounds = 8;
    Run run = characterise_small(cell, fresh_folder("count_eight"), kSource, setup);
    const ArcResult& arc = run.results.at(0).arcs.at(0);
    INFO((arc.failures.empty() ? std::string() : arc.failures.front()));
    REQUIRE(arc.ok);
    REQUIRE(arc.rounds >= 2);
    CHECK(arc.index_2.size() > 3);
    CHECK(arc.index_2.size() <= 25);

    // every table of the arc and its crossings on the one refined grid
    for (const auto& [name, table] : arc.crossings) {
      CHECK(table.index_2 == arc.index_2);
    }
    CHECK(arc.crossings.at("rise_output").values == arc.tables.at("cell_rise").values);

    int splits = arc.rounds;
    std::size_t widest = std::max(arc.index_1.size(), arc.index_2.size());
    fs::path work = fresh_folder("count_edges");
    setup.max_rounds = splits;
    CHECK(characterise_small(cell, work, kSource, setup).results.at(0).arcs.at(0).ok);
    setup.max_rounds = splits - 1;
    CHECK_FALSE(characterise_small(cell, work, kSource, setup).results.at(0).arcs.at(0).ok);
    setup.max_rounds = 8;
    setup.max_axis_points = widest;
    CHECK(characterise_small(cell, work, kSource, setup).results.at(0).arcs.at(0).ok);
    setup.max_axis_points = widest - 1;
    CHECK_FALSE(characterise_small(cell, work, kSource, setup).results.at(0).arcs.at(0).ok);
  }
}

// PROGRESS

TEST_CASE("progress: one report for each deck run, counted within its batch", "[engine][progress]") {
  std::vector<CellSpec> cell = {read_cell(kSource / "tests/cases/cells/dfrtp_1_clk_to_q.toml")};
  fs::path work = fresh_folder("progress");
  std::vector<spice::DeckProgress> reports;
  Setup setup;
  setup.slews = {0.01, 0.1};
  setup.loads = {0.0005, 0.1};
  setup.points_per_deck = 2;
  setup.jobs = 2;
  setup.ngspice = kFake.string();
  setup.version = "fake";
  setup.refine = true;
  setup.progress = &reports;
  Run run = characterise_small(cell, work, kSource, setup);
  REQUIRE(run.results.at(0).arcs.at(0).ok);
  REQUIRE(run.results.at(0).arcs.at(0).rounds >= 1);
  CHECK(static_cast<long>(reports.size()) == run.stats.decks_run);

  // the grid and its middles, 9 points in 5 blocks of at most 2, then each later round
  REQUIRE(reports.size() > 5);
  std::map<std::string, std::vector<std::size_t>> done;
  std::vector<std::string> order;
  for (const spice::DeckProgress& report : reports) {
    if (order.empty() || order.back() != report.batch) order.push_back(report.batch);
    done[report.batch].push_back(report.done);
    CHECK(report.label.rfind("sky130_fd_sc_hd__dfrtp_1 CLK->Q rising_edge tt_025C_1v80 [-]", 0) == 0);
  }
  REQUIRE(order.size() == done.size());
  for (std::size_t k = 0; k < order.size(); ++k) {
    CHECK(order[k] == "round " + std::to_string(k + 1));
    const std::vector<std::size_t>& counts = done[order[k]];
    for (std::size_t n = 0; n < counts.size(); ++n) CHECK(counts[n] == n + 1);
  }
  for (const spice::DeckProgress& report : reports) CHECK(report.total == done[report.batch].size());
  CHECK(done["round 1"].size() == 5);
  std::set<std::string> first;
  for (const spice::DeckProgress& report : reports)
    if (report.batch == "round 1") first.insert(report.label);
  CHECK(first.count("sky130_fd_sc_hd__dfrtp_1 CLK->Q rising_edge tt_025C_1v80 [-] block 1 of 5") == 1);
  CHECK(first.count("sky130_fd_sc_hd__dfrtp_1 CLK->Q rising_edge tt_025C_1v80 [-] block 5 of 5") == 1);
  CHECK(first.size() == 5);

  // a run wholly from the cache runs no deck and reports none
  reports.clear();
  Run cached = characterise_small(cell, work, kSource, setup);
  CHECK(cached.stats.decks_run == 0);
  CHECK(reports.empty());
}

TEST_CASE("progress: a point run again alone is its own batch and names the point", "[engine][progress]") {
  std::vector<CellSpec> cell = {read_cell(kSource / "tests/cases/cells/dfrtp_1_clk_to_q.toml")};
  std::vector<spice::DeckProgress> reports;
  Setup setup;
  setup.slews = {0.01};
  setup.loads = {0.0005, 0.00132718};
  setup.points_per_deck = 2;
  setup.ngspice = kFake.string();
  setup.version = "fake";
  setup.progress = &reports;
  setenv("FAKE_NGSPICE_FAIL", "2", 1);
  Run run = characterise_small(cell, fresh_folder("progress_alone"), kSource, setup);
  unsetenv("FAKE_NGSPICE_FAIL");
  REQUIRE(reports.size() == 2);
  CHECK(reports[0].batch == "round 1");
  CHECK(reports[0].done == 1);
  CHECK(reports[0].total == 1);
  CHECK(reports[0].label == "sky130_fd_sc_hd__dfrtp_1 CLK->Q rising_edge tt_025C_1v80 [-]");
  CHECK(reports[1].batch == "round 1, points alone");
  CHECK(reports[1].done == 1);
  CHECK(reports[1].total == 1);
  CHECK(reports[1].label == "sky130_fd_sc_hd__dfrtp_1 CLK->Q rising_edge tt_025C_1v80 [-] point 2");
}

TEST_CASE("progress: the printed line", "[engine][progress]") {
  spice::DeckProgress progress;
  progress.batch = "round 2";
  progress.done = 12;
  progress.total = 40;
  progress.label = "sky130_fd_sc_hd__dfrtp_1 CLK->Q rising_edge tt_025C_1v80 [-]";
  CHECK(spice::progress_line("characterise", progress, 83.24) ==
        "characterise: deck 12 of 40 (round 2), sky130_fd_sc_hd__dfrtp_1 CLK->Q rising_edge tt_025C_1v80 [-], 83.2 s");
  CHECK(spice::progress_line("characterise", progress, 7.96).find(", 8.0 s") != std::string::npos);
  progress.batch.clear();
  CHECK(spice::progress_line("characterise", progress, 0) ==
        "characterise: deck 12 of 40, sky130_fd_sc_hd__dfrtp_1 CLK->Q rising_edge tt_025C_1v80 [-], 0.0 s");
}

// COMMAND LINE

TEST_CASE("gipicap compare: equal, differing, missing and unpaired files", "[engine]") {
  fs::path folder = fresh_folder("compare");
  std::ofstream(folder / "a.lib") << "/* built at 8 workers */\nlibrary (a) {\n}\n";
  std::ofstream(folder / "b.lib") << "/* built at 2 workers */\nlibrary (a) {\n}\n";
  std::ofstream(folder / "c.lib") << "/* built at 2 workers */\nlibrary (c) {\n}\n";
  auto status = [&](const std::string& files) {
    std::string command = "cd '" + folder.string() + "' && '" + std::string(GIPICAP_BINARY) + "' compare " + files + " > out.txt 2>&1";
    int raw = std::system(command.c_str());
    return WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
  };
  CHECK(status("a.lib b.lib") == 0);
  CHECK(status("a.lib c.lib") == 1);
  CHECK(status("c.lib a.lib") == 1);
  CHECK(read_text(folder / "out.txt").find("DIFFERS c.lib and a.lib: committed line 2 'library (c) {' differs from built line 2 'library (a) {'") != std::string::npos);
  CHECK(status("a.lib b.lib a.lib c.lib") == 1);
  CHECK(status("a.lib missing.lib") == 2);
  CHECK(status("a.lib b.lib c.lib") == 2);
}
