#include "timing/characterise_command.h"

#include <toml++/toml.hpp>

#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <set>
#include <sstream>

#include "cell/cell.h"
#include "liberty/corner.h"
#include "spice/deck.h"
#include "spice/digest.h"
#include "spice/engine.h"
#include "timing/characterise.h"
#include "timing/max_capacitance.h"
#include "timing/pending.h"
#include "timing/pin_capacitance.h"
#include "util/text.h"
#include "views/lef.h"
#include "views/liberty_writer.h"
#include "views/provenance.h"

namespace gipicap {

namespace fs = std::filesystem;

namespace {

// arc_error_pct and arc_error_ps of the specification's limits file
std::pair<double, double> arc_bound(const fs::path& limits) {
  toml::table table;
  try {
    table = toml::parse_file(limits.string());
  } catch (const toml::parse_error& error) {
    throw InputError(limits.string() + ": " + std::string(error.description()));
  }
  auto pct = table["limits"]["arc_error_pct"].value<double>();
  auto ps = table["limits"]["arc_error_ps"].value<double>();
  if (!pct || !ps) throw InputError(limits.string() + " has no [limits] arc_error_pct and arc_error_ps");
  return {*pct, *ps};
}

}  // namespace

int characterise_command(const CharacteriseArguments& args) {
  auto start = std::chrono::steady_clock::now();

  // before the run, so that its own outputs do not count as changes
  GitState git = git_state(fs::current_path(), {args.out, args.build});
  auto [pct, ps] = arc_bound(args.limits);
  PendingList pending;
  if (!args.pending.empty()) pending = PendingList::read(args.pending);

  // decks name project files through $GIPICAP_ROOT, which the digests expand here too
  setenv("GIPICAP_ROOT", fs::current_path().c_str(), 1);

  std::vector<CellSpec> cells;
  for (const std::string& name : args.cells) cells.push_back(read_cell(fs::path(args.cell_dir) / (name + ".toml")));
  std::vector<Corner> corners;
  for (const std::string& name : args.corners) corners.push_back(read_corner(read_corner_spec(fs::path(args.corner_dir) / (name + ".toml"))));

  CharacteriseOptions options;
  options.decks = args.decks;
  options.models = args.models;
  options.model_loading = args.whole_models ? spice::ModelLoading::whole : spice::ModelLoading::trimmed;
  options.netlist = args.netlist;
  options.ngspice_version = spice::ngspice_version("ngspice");
  options.spiceinit = spice::read_text(fs::path(args.decks) / "spiceinit");
  options.refine = !args.kit_grid;
  options.bound_fraction = pct / 100.0 / 4.0;
  options.bound_seconds = ps * 1e-12 / 4.0;
  options.points_per_deck = args.points_per_deck;

  spice::PoolOptions pool;
  pool.workers = args.jobs;
  pool.runs = fs::path(args.build) / "runs";
  pool.project_root = fs::current_path();
  pool.spiceinit = options.spiceinit;
  pool.models = options.model_loading;
  fs::path cache = args.cache.empty() ? fs::path(args.build) / "cache" : fs::path(args.cache);
  spice::Engine engine(pool, spice::Cache(cache, !args.no_cache));
  if (!args.keep_decks.empty()) engine.keep_decks(args.keep_decks);

  // progress on standard error, so that standard output stays the same for any worker count
  engine.set_progress([start](const spice::DeckProgress& progress) {
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    std::cerr << spice::progress_line("characterise", progress, seconds) + "\n";
  });

  std::vector<CellCornerResult> results = characterise(cells, corners, options, engine);

  // INPUT PIN CAPACITANCE, ONE DECK PER CELL AND CORNER
  // The input edge is the fastest slew of the cell's first arc, and the charge is taken over
  // the ramp and the cell's base window, so that internal nodes have settled.
  spice::DeckTemplates pin_templates = spice::load_deck_templates(args.decks, "pin_capacitance");
  std::vector<spice::DeckSources> pin_sources;
  pin_sources.reserve(results.size());
  std::vector<PinCapacitanceDeck> pin_decks;
  for (const CellCornerResult& result : results) {
    const CellSpec& cell = *result.cell;
    const Corner& corner = *result.corner;
    pin_sources.push_back(spice::deck_sources(options.models, corner.spec.section, netlist_of(options.netlist, cell),
                                              cell.name, options.ngspice_version, options.spiceinit,
                                              options.model_loading));
    const ArcSpec& first = cell.arcs.front();
    PinCapacitanceDeck deck;
    deck.cell = &cell;
    deck.corner = &corner;
    deck.templates = &pin_templates;
    deck.sources = &pin_sources.back();
    deck.ports = spice::subckt_ports(netlist_of(options.netlist, cell), cell.name);
    deck.slew = delay_axes(corner, cell.name, first.pin, first.related_pin, first.timing_type).index_1.front();
    deck.settle = cell.window.base_ns * 1e-9;
    pin_decks.push_back(deck);
  }
  std::vector<std::map<int, spice::PointResult>> pin_points = engine.run(pin_capacitance_requests(pin_decks), "pin capacitance");

  std::vector<std::string> problems;
  if (!args.pending.empty()) problems = pending_problems(results, pending);
  for (const CellCornerResult& result : results) {
    const Corner& corner = *result.corner;
    fs::path lef = fs::path(std::getenv("PDK_ROOT")) / corner.spec.pdk / "libs.ref" / corner.spec.kit / "lef" /
                   (corner.spec.kit + ".lef");
    LibertyCell input;
    input.cell = result.cell;
    input.corner = result.corner;
    input.area = lef_area(lef, result.cell->name);
    std::size_t index = &result - results.data();
    for (const auto& [pin, figure] : pin_capacitance_results(pin_decks[index], pin_points[index])) {
      input.capacitance[pin] = {figure.rise, figure.fall, figure.capacitance};
      std::cout << "capacitance " << result.cell->name << " " << pin << " " << corner.spec.name << ": rise " << figure.rise
                << " [" << figure.rise_state << "], fall " << figure.fall << " [" << figure.fall_state << "]\n";
    }

    // INPUTS OF THE RUN
    std::vector<std::pair<std::string, std::string>> inputs = {
        {result.cell->source.string(), spice::read_text(result.cell->source)},
        {corner.spec.source.string(), spice::read_text(corner.spec.source)},
        {(fs::path(args.decks) / "spiceinit").string(), options.spiceinit},
        {args.limits, spice::read_text(args.limits)},
        {corner.spec.liberty, spice::read_text(corner.kit_path)},
        {lef.filename().string(), spice::read_text(lef)},
        {"deck sources", result.sources}};
    std::set<std::string> decks = {"pin_capacitance"};
    for (const ArcSpec& arc : result.cell->arcs) decks.insert(arc.deck);
    for (const std::string& deck : decks)
      for (const char* suffix : {".sp", ".point"}) {
        fs::path path = fs::path(args.decks) / (deck + suffix);
        inputs.emplace_back(path.string(), spice::read_text(path));
      }

    std::ostringstream provenance;
    provenance << "Written by Gipicap from its own ngspice runs; do not edit. Run: gipicap characterise --cell "
               << result.cell->name << " --corner " << corner.spec.name << (args.kit_grid ? " --kit-grid" : "")
               << " on " << args.jobs << " workers at " << describe(git) << "; inputs sha256 " << inputs_digest(inputs)
               << " (cell and corner descriptions, deck templates, .spiceinit, limits, kit Liberty and LEF, model and"
               << " netlist digests). Netlist " << netlist_of(options.netlist, *result.cell) << " (" << args.netlist_label
               << "), models " << options.models << " section " << corner.spec.section << " (the files that define "
               << join_words(pin_sources[index].devices) << "), "
               << options.ngspice_version << ". Header values from the kit's " << corner.spec.liberty
               << ", area from the kit's LEF.";
    input.provenance = provenance.str();

    for (const ArcResult& arc : result.arcs) {
      if (arc.ok) {
        input.arcs.push_back(&arc);
        std::cout << "arc " << result.cell->name << " " << arc.arc.label() << " " << corner.spec.name << ": "
                  << arc.index_1.size() << " x " << arc.index_2.size() << " after " << arc.rounds << " splits\n";
        continue;
      }
      std::cout << "LEFT OUT " << arc_key(*result.cell, corner, arc.arc) << "\n";
      for (const std::string& failure : arc.failures) std::cout << "  " << failure << "\n";
    }

    // MAX_CAPACITANCE OF EACH OUTPUT, FROM OUR OWN TRANSITION TABLES
    for (const PinSpec& pin : result.cell->pins) {
      if (pin.direction != "output") continue;
      std::vector<std::pair<std::string, const Table*>> transitions;
      for (const ArcResult* arc : input.arcs) {
        if (arc->arc.pin != pin.name) continue;
        for (const auto& [name, table] : arc->tables)
          if (name.find("transition") != std::string::npos) transitions.emplace_back(arc->arc.label() + " " + name, &table);
      }
      if (transitions.empty()) {
        std::cout << "max_capacitance " << result.cell->name << " " << pin.name << " " << corner.spec.name
                  << ": not written, no arc to the pin is written\n";
        continue;
      }
      MaxCapacitance max = max_capacitance(transitions, corner.default_max_transition);
      input.max_capacitance[pin.name] = max.load;
      std::cout << "max_capacitance " << result.cell->name << " " << pin.name << " " << corner.spec.name << ": " << max.load
                << " (" << (max.reached ? "where " + max.table + " at slew " + std::to_string(max.slew) + " reaches "
                                        : "the largest load of " + max.table + ", where no transition reaches ")
                << corner.default_max_transition << ")\n";
    }

    fs::path folder = fs::path(args.out) / corner.spec.name;
    fs::create_directories(folder);
    write_file(folder / (result.cell->name + ".lib"), write_liberty(input));
    write_file(folder / (result.cell->name + ".crossings"), write_crossings(input));
  }

  const spice::EngineStats& stats = engine.stats();
  double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  std::printf("ngspice: %ld decks, %ld points run, %ld from cache, %ld run again alone, %ld failed, %.1f s in ngspice, %.1f s wall on %d workers\n",
              stats.decks_run, stats.points_run, stats.points_cached, stats.reruns, stats.failed, stats.ngspice_seconds,
              wall, args.jobs);
  for (const std::string& problem : problems) std::cout << "error: " << problem << " (" << args.pending << ")\n";
  return problems.empty() ? 0 : 1;
}

}  // namespace gipicap
