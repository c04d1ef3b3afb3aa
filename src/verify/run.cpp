#include "verify/run.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <map>
#include <set>
#include <sstream>

#include "device/seed.h"
#include "liberty/corner.h"
#include "net/spef.h"
#include "spice/digest.h"
#include "timing/ceff.h"
#include "timing/pending.h"
#include "verify/claims.h"
#include "verify/opensta.h"
#include "views/provenance.h"
#include "util/text.h"

namespace gipicap::verify {

namespace fs = std::filesystem;

namespace {

// Two copies a deck keep CI's two workers busy on the few trees of a long run, and split a cell's
// ten acceptance trees evenly. The trimmed models load in half a second, so a deck costs little
// more than its transient, and a transient of fewer copies takes fewer steps.
constexpr int kCopiesPerDeck = 2;

const std::string kModels = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice";
const std::string kNetlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";

std::string show_short(const Worst& worst) {
  if (!worst.judged()) return "not judged";
  if (!std::isfinite(worst.error)) return "no figure";
  return format_number("%+.2f", 100 * worst.error) + " % (" + format_number("%.2f", worst.ratio) + ")";
}

// the trees of one set that one cell drives
struct Group {
  std::string set;
  fs::path spef;
  std::string design;
  bool transistors = false;
  bool score = false;
  std::string cell;
  std::vector<Tree> trees;
};

struct SetFile {
  std::string file;
  bool transistors = false, score = false;
};

// what one group's arcs gave, ours and OpenSTA's worst figures among them
struct GroupResult {
  Worst delay, slew, ceff;
  Worst sta_delay, sta_slew, sta_ceff;
  bool sta_left_out = false;                         // an arc that OpenSTA does not time
  std::map<std::string, Worst> tree_worst;           // by net
  std::map<std::string, std::string> tree_failures;  // a score tree the Ceff stage cannot take
  std::string arcs;                                  // rows of the arcs and side states
};

// the trees of every set by driving cell, and what the run covers
struct Sets {
  std::vector<Group> groups;
  Scope scope;
};

// what every arc of a run shares
struct Context {
  const VerifyOptions& args;
  const Corner& corner;
  CellFiles files;
  spice::PoolOptions pool;
  std::vector<fs::path> libraries;
  DirectStats trees, searches;
};

// rows of the report's tables
struct ReportRows {
  std::ostringstream summary, ours, theirs, arcs, score_misses, score_rows;
};

std::string edge_list(const std::vector<Edge>& edges) {
  std::string text;
  for (Edge edge : edges) text += std::string(text.empty() ? "" : " and ") + edge_name(edge);
  return text;
}

// The trees' receivers point into receiver_cells, which must outlive them.
Sets read_sets(const VerifyOptions& args, const CellFiles& cell_files, std::map<std::string, CellSpec>& receiver_cells) {
  std::vector<SetFile> files;
  for (const std::string& file : args.nets) files.push_back({file, false, false});
  for (const std::string& file : args.transistor_nets) files.push_back({file, true, false});
  for (const std::string& file : args.score_nets) files.push_back({file, false, true});
  if (files.empty()) throw std::runtime_error("verify needs at least one set of nets");
  std::map<std::string, std::map<std::string, int>> levels;
  if (!args.transistor_nets.empty()) levels = read_receiver_levels(args.receiver_levels);

  Sets sets;
  std::set<std::string> driving;
  for (const auto& [file, transistors, score] : files) {
    std::string set = fs::path(file).stem().string();
    if (!sets.scope.sets.insert(set).second) throw std::runtime_error("two sets are named " + set);
    net::SpefFile spef = net::read_spef_file(file);
    std::map<std::string, std::size_t> index;
    for (const net::RcNet& rc : spef.nets) {
      if (rc.driver.port) {
        std::cout << "left out: net " << rc.name << " is driven by port " << rc.driver.node << "\n";
        continue;
      }
      const std::string& cell = rc.driver.cell;
      if (!args.cells.empty() && std::find(args.cells.begin(), args.cells.end(), cell) == args.cells.end()) continue;
      if (!fs::exists(cell_files.written_folder() / (cell + ".lib"))) {
        std::cout << "left out: " << cell << " is not written at " << args.corner << "\n";
        continue;
      }
      sets.scope.cells.insert(cell);
      if (!index.count(cell)) {
        index[cell] = sets.groups.size();
        sets.groups.push_back({set, file, spef.design, transistors, score, cell, {}});
      }
      Tree tree{rc, receiver_pins(rc, cell_files), {}};
      if (transistors) {
        for (const net::Connection& sink : rc.sinks)
          if (!sink.port && !receiver_cells.count(sink.cell))
            receiver_cells[sink.cell] = read_cell(fs::path(args.cell_dir) / (sink.cell + ".toml"));
        tree.receivers = net_receivers(rc, receiver_cells, levels);
      }
      sets.groups[index[cell]].trees.push_back(tree);
      if (!score) driving.insert(cell);
    }
    if (index.empty() && !score) throw std::runtime_error("set " + set + " gates, but no net of it is driven by a cell run here");
    if (index.empty()) std::cout << "set " << set << ": no net is driven by a cell run here, so it scores nothing\n";
  }
  for (const std::string& name : args.cells)
    if (!driving.count(name)) throw std::runtime_error("no net of the sets that gate is driven by " + name);
  return sets;
}

// The trees of one pin on one written arc: direct runs in every side state, the equal-delay loads
// in the state kept for each tree and edge, OpenSTA's figures, and ours against both.
void run_arc(Context& run, const Group& group, const CellSpec& cell, const Crossings& crossings,
             const std::string& pin, const std::vector<Tree>& these, const WrittenArc& written, GroupResult& result) {
  const VerifyOptions& args = run.args;
  const Corner& corner = run.corner;
  const ArcSpec& arc = *written.arc;
  const Table& half = written.crossings->tables.at(std::string(edge_name(written.edges.front())) + "_output");

  // DIRECT RUNS, EVERY SIDE STATE
  Stimulus stimulus;
  stimulus.cell = &cell;
  stimulus.arc = &arc;
  stimulus.corner = &corner;
  stimulus.slew = args.slew;
  stimulus.fast_slew = half.index_1.front();
  stimulus.models = kModels;
  stimulus.netlist = kNetlist;
  LoadRange range{half.index_2.front() * corner.capacitance_unit_farads,
                  half.index_2.back() * corner.capacitance_unit_farads};
  // The window carries half as much again as the largest tree, so that the equal-delay
  // search has room above it without every deck running as long as the largest table load.
  double largest = 0;
  for (const Tree& tree : these) {
    double total = 0;
    for (const auto& [node, farads] : tree.net.capacitance) total += farads;
    for (const auto& [node, load] : tree.pins) total += std::max(load.rise, load.fall);
    largest = std::max(largest, total);
  }
  stimulus.window = stimulus_window(cell, corner, args.slew, these, std::min(1.5 * largest, range.highest));
  std::vector<std::vector<TreeRun>> state_runs;
  for (std::size_t s = 0; s < arc.side_states.size(); ++s) {
    Stimulus state = stimulus;
    state.side_state = s;
    state_runs.push_back(run_trees(state, these, written.edges, run.pool, kCopiesPerDeck, &run.trees));
  }

  // The table keeps the slowest state, so each tree and edge is judged in the state whose
  // driver-pin delay is largest, and its equal-delay load is searched in that state.
  std::map<std::pair<std::size_t, Edge>, std::size_t> kept;
  std::map<std::size_t, std::vector<std::pair<std::size_t, Edge>>> by_state;
  std::map<Edge, std::map<std::size_t, int>> kept_count;
  for (std::size_t k = 0; k < these.size(); ++k)
    for (Edge edge : written.edges) {
      std::vector<const CopyRun*> states;
      for (const std::vector<TreeRun>& runs : state_runs) states.push_back(&runs[k].edges.at(edge));
      std::size_t state = slowest_state(states);
      kept[{k, edge}] = state;
      by_state[state].push_back({k, edge});
      ++kept_count[edge][state];
    }
  std::map<std::pair<std::size_t, Edge>, double> lumped;
  for (const auto& [state, members] : by_state) {
    Stimulus search = stimulus;
    search.side_state = state;
    std::vector<EqualTarget> targets;
    for (const auto& [k, edge] : members) targets.push_back({&these[k], edge, state_runs[state][k].edges.at(edge).driver.delay});
    std::vector<SearchResult> found = equal_delay_loads(search, targets, range, run.pool, kCopiesPerDeck, &run.searches);
    for (std::size_t t = 0; t < targets.size(); ++t) lumped[members[t]] = found[t].load;
  }

  std::string states_text;
  for (Edge edge : written.edges) {
    states_text += std::string(states_text.empty() ? "" : "; ") + edge_name(edge) + ":";
    for (const auto& [state, count] : kept_count[edge])
      states_text += std::string(states_text.back() == ':' ? " " : ", ") + arc.side_states[state].label() + " on " +
                     std::to_string(count);
  }
  result.arcs += "| " + group.set + " | " + cell.name + " | " + arc.label() + " | " + edge_list(written.edges) + " | " +
                 std::to_string(arc.side_states.size()) + " | " + states_text + " |\n";

  // OPENSTA ON THE SAME SPEF AND LIBERTY
  bool timed_by_sta = opensta_times(cell, arc);
  std::vector<StaResult> sta;
  if (timed_by_sta) {
    StaRun sta_run;
    sta_run.liberty = run.libraries;
    sta_run.verilog = fs::path(group.spef).replace_extension(".v");
    sta_run.spef = group.spef;
    sta_run.design = group.design;
    sta_run.slew_ns = args.slew * corner.time_unit_seconds / 1e-9;
    sta_run.folder = fs::path(args.build) / "verify-opensta" /
                     (group.set + "." + cell.name + "." + arc.related_pin + "." + pin + "." + arc.timing_type);
    std::vector<std::string> edges;
    for (Edge edge : written.edges) edges.push_back(edge_name(edge));
    std::vector<StaNet> sta_nets;
    for (const Tree& tree : these) sta_nets.push_back(sta_net(tree.net, arc.related_pin, edges));
    sta = opensta_dcalc(sta_run, sta_nets);
  } else {
    result.sta_left_out = true;
  }

  // OURS AGAINST THEM
  for (std::size_t k = 0; k < these.size(); ++k) {
    const net::RcNet& rc = these[k].net;
    Worst& worst_of_tree = result.tree_worst[rc.name];
    auto check = [&](Worst& worst, double ours, double ngspice, const Bound& bound, const std::string& where) {
      judge(worst, ours, ngspice, bound, where);
      judge(worst_of_tree, ours, ngspice, bound, where);
    };
    for (Edge edge_kind : written.edges) {
      const std::string edge = edge_name(edge_kind);
      bool rising = edge_kind == Edge::rise;
      std::string where = rc.name + " " + arc.label() + " " + edge;
      std::map<std::string, double> pins;
      for (const auto& [node, load] : these[k].pins) pins[node] = rising ? load.rise : load.fall;
      double r_driver = device::read_seed_r_ds(run.files.file(cell.name, ".devices"), pin, edge, corner.spec);
      EdgeTables tables = edge_tables(*written.crossings, crossings, corner, edge);
      CeffResult ours;
      try {
        ours = effective_capacitance(rc, pins, tables, args.slew, r_driver);
      } catch (const CeffError& error) {
        // a stress tree the Ceff stage cannot take is a miss of the score, listed with its reason
        if (!group.score) throw;
        std::string& failure = result.tree_failures[rc.name];
        failure += std::string(failure.empty() ? "" : "; ") + arc.label() + " " + edge + ": " + error.what();
        for (Worst* worst : {&result.delay, &result.slew, &result.ceff}) no_figure(*worst, where + ": no Ceff, " + error.what());
        continue;
      }
      const CopyRun& direct = state_runs[kept.at({k, edge_kind})][k].edges.at(edge_kind);
      double equal = lumped.at({k, edge_kind});
      check(result.delay, ours.delay, direct.driver.delay, kDelayBound, where + " driver pin");
      check(result.slew, ours.slew, direct.driver.slew, kDelayBound, where + " driver pin");
      for (std::size_t j = 0; j < rc.sinks.size(); ++j) {
        const std::string& sink = rc.sinks[j].node;
        check(result.delay, ours.sink_delay.at(sink), direct.sinks.at(j).delay, kDelayBound, where + " " + sink);
        check(result.slew, ours.sink_slew.at(sink), direct.sinks.at(j).slew, kDelayBound, where + " " + sink);
      }
      // a Ceff error read back as delay: the table at our Ceff less the table at the equal-delay load
      double amounts = (interpolate(*tables.half, args.slew, ours.ceff / corner.capacitance_unit_farads) -
                        interpolate(*tables.half, args.slew, equal / corner.capacitance_unit_farads)) *
                       crossings.time_unit_seconds;
      check(result.ceff, ours.ceff, equal, kCeffBound,
            where + ", " + format_number("%+.2f", amounts * 1e12) + " ps of table delay");

      std::string state = arc.side_states[kept.at({k, edge_kind})].label();
      if (!timed_by_sta) {
        std::printf("verify %s: delay %.2f ps (ngspice %.2f), slew %.2f ps (ngspice %.2f), Ceff %.3f fF "
                    "(equal-delay %.3f, charge %.3f), side state %s, OpenSTA does not time this arc\n",
                    where.c_str(), ours.delay * 1e12, direct.driver.delay * 1e12, ours.slew * 1e12,
                    direct.driver.slew * 1e12, ours.ceff * 1e15, equal * 1e15, ours.charge_ceff * 1e15, state.c_str());
        continue;
      }
      const StaEdge& theirs = rising ? sta[k].rise : sta[k].fall;
      judge(result.sta_delay, theirs.driver.delay, direct.driver.delay, kDelayBound, where + " driver pin");
      judge(result.sta_slew, theirs.driver.slew, direct.driver.slew, kDelayBound, where + " driver pin");
      for (std::size_t j = 0; j < rc.sinks.size(); ++j) {
        const std::string& sink = rc.sinks[j].node;
        judge(result.sta_delay, theirs.sinks.at(j).delay, direct.sinks.at(j).delay, kDelayBound, where + " " + sink);
        judge(result.sta_slew, theirs.sinks.at(j).slew, direct.sinks.at(j).slew, kDelayBound, where + " " + sink);
      }
      judge(result.sta_ceff, theirs.ceff, equal, kCeffBound, where);
      std::printf("verify %s: delay %.2f ps (ngspice %.2f, OpenSTA %.2f), slew %.2f ps (ngspice %.2f, OpenSTA "
                  "%.2f), Ceff %.3f fF (equal-delay %.3f, charge %.3f, OpenSTA %.3f), side state %s\n",
                  where.c_str(), ours.delay * 1e12, direct.driver.delay * 1e12, theirs.driver.delay * 1e12,
                  ours.slew * 1e12, direct.driver.slew * 1e12, theirs.driver.slew * 1e12, ours.ceff * 1e15,
                  equal * 1e15, ours.charge_ceff * 1e15, theirs.ceff * 1e15, state.c_str());
    }
  }
}

// every written arc of the group's trees, its rows in the report and its judged figures
void run_group(Context& run, const Group& group, const std::vector<Listed>& listed, ReportRows& rows,
               std::vector<Judged>& judged) {
  const std::string& name = group.cell;
  CellSpec cell = read_cell(fs::path(run.args.cell_dir) / (name + ".toml"));
  Crossings crossings = read_crossings(run.files.file(name, ".crossings"));
  std::map<std::string, std::vector<const Tree*>> by_pin;
  for (const Tree& tree : group.trees) by_pin[tree.net.driver.pin].push_back(&tree);

  GroupResult result;
  for (const auto& [pin, members] : by_pin) {
    std::vector<Tree> these;
    for (const Tree* tree : members) these.push_back(*tree);
    for (const WrittenArc& written : written_arcs(cell, crossings, pin))
      run_arc(run, group, cell, crossings, pin, these, written, result);
  }

  int trees_within = 0;
  std::vector<std::string> missed;
  for (const Tree& tree : group.trees) {
    auto failure = result.tree_failures.find(tree.net.name);
    const Worst& worst = result.tree_worst[tree.net.name];
    if (failure == result.tree_failures.end() && worst.passes()) {
      ++trees_within;
    } else if (group.score) {
      missed.push_back(tree.net.name);
      rows.score_misses << "| " << group.set << " | " << name << " | " << tree.net.name << " | "
                        << (failure == result.tree_failures.end() ? describe(worst) : "no Ceff: " + failure->second)
                        << " |\n";
    }
  }

  // VERDICT
  std::vector<std::pair<std::string, const Worst*>> named = {
      {"delay", &result.delay}, {"slew", &result.slew}, {"ceff", &result.ceff}};
  bool passed = true;
  std::string listed_text;
  for (const auto& [figure, worst] : named) {
    judged.push_back({name, group.set, figure, group.score, *worst});
    if (is_listed(listed, name, group.set, figure)) {
      listed_text += std::string(listed_text.empty() ? "" : ", ") + figure + (worst->passes() ? " passes" : " misses");
      continue;
    }
    passed = passed && worst->passes();
  }
  if (group.score && !missed.empty()) {
    std::vector<Worst> figures;
    for (const auto& entry : named) figures.push_back(*entry.second);
    const auto* worst = &named.at(worst_figure(figures));
    rows.score_rows << "| spec:verify:" << name << "/" << group.set << " | " << missed.size() << " of "
                    << group.trees.size() << " trees miss (" << join_list(missed) << "); worst " << worst->first << " "
                    << describe(*worst->second) << " |\n";
  }
  std::string verdict = group.score ? "score: " + std::to_string(trees_within) + " of " +
                                          std::to_string(group.trees.size()) + " trees within every bound"
                                    : (passed ? "pass" : "MISS");
  if (!listed_text.empty()) verdict += "; listed, not claimed: " + listed_text;

  std::string sinks = group.transistors ? "transistors" : "pin capacitance";
  std::string count = std::to_string(group.trees.size());
  std::string row = "| " + group.set + " | " + sinks + " | " + name + " | " + count + " | " + describe(result.delay) +
                    " | " + describe(result.slew) + " | " + describe(result.ceff) + " | " + verdict + " |\n";
  std::cout << row << std::flush;
  rows.ours << row;
  std::string sta_note = result.sta_left_out ? " (the latch's D->Q arc left out)" : "";
  rows.theirs << "| " << group.set << " | " << sinks << " | " << name << sta_note << " | " << count << " | "
              << describe(result.sta_delay) << " | " << describe(result.sta_slew) << " | "
              << describe(result.sta_ceff) << " |\n";
  rows.summary << "| " << group.set << " | " << name << " | " << show_short(result.delay) << " | "
               << show_short(result.sta_delay) << " | " << show_short(result.slew) << " | "
               << show_short(result.sta_slew) << " | " << show_short(result.ceff) << " | "
               << show_short(result.sta_ceff) << " | " << verdict << " |\n";
  rows.arcs << result.arcs;
}

std::string report_text(const VerifyOptions& args, const ReportRows& rows) {
  std::string command = "gipicap verify --corner " + args.corner;
  std::string sets;
  auto add = [&](const std::vector<std::string>& files, const std::string& option) {
    for (const std::string& file : files) {
      command += " " + option + " " + file;
      sets += std::string(sets.empty() ? "" : ", ") + "`" + file + "`";
    }
  };
  add(args.nets, "--nets");
  add(args.transistor_nets, "--transistor-nets");
  add(args.score_nets, "--score-nets");
  if (!args.pending.empty()) command += " --pending " + args.pending;
  if (args.check_listed) command += " --check-listed";
  std::string slew = format_number("%g", args.slew);

  std::ostringstream report;
  report << "<!-- Generated by gipicap verify (" << command << " --slew " << slew << " at "
         << gipicap::describe(git_state(fs::current_path(), {args.build})) << "); do not edit. -->\n\n";
  report << "# Verify against direct runs\n\n";
  report << "ngspice runs each cell's transistor netlist on every whole tree of " << sets << " at an input slew of "
         << slew << " ns, for every written arc to the tree's driving pin and each output edge of the arc, and "
         << "finds the lumped load of equal driver-pin delay by a bracketed secant search. Every side state of an arc "
         << "is run on the trees, and each tree and edge is judged in the state whose driver-pin delay is largest, "
         << "because the tables keep the slowest state; its equal-delay load is searched in that state. "
         << "The sinks carry the receivers' pin capacitance of the edge, or, on a set marked transistors, the receivers' "
         << "own transistor netlists with their other inputs held at the levels of `" << args.receiver_levels << "`. "
         << "A coupling capacitor of a SPEF is grounded at its full value at the node of the net it is listed under, as "
         << "OpenSTA's `read_spef` does by default, a node without capacitance stays in the tree, a net driven by a port "
         << "is left out, and a port sink carries no pin load. "
         << "Gipicap's figures come from the Ceff stage on the committed crossing tables and r_DS seeds, with the "
         << "receivers' pin capacitance at the sinks on every set. Each column gives the worst tree and arc of the "
         << "cell as ours less ngspice, with the share of its bound (delay and slew 5 % or 2 ps, Ceff 5 % or 0.5 fF, "
         << "whichever is larger). Beside the worst Ceff stands the delay it amounts to, the table's delay at our Ceff "
         << "less that at the equal-delay load.\n\n";
  report << "OpenSTA's own delay calculation (`dmp_ceff_elmore`, read through `sta/dcalc.tcl` from `report_dcalc` and "
         << "the timing graph) runs on the same SPEF, netlist and written Liberty with the same input slew, one arc at "
         << "a time with the instance's other arcs to the pin disabled, and is set against the same ngspice runs and "
         << "equal-delay loads. Its figures are a comparison and gate nothing. Its graph leaves out a latch's D->Q "
         << "arc, which it times only behind a clocked arrival, so that arc has no OpenSTA figures.\n\n";
  report << "A figure that misses a bound on a set stands on the pending list as `spec:verify:CELL/SET/FIGURE` with "
         << "its measured error. Verify reports it and leaves it out of what it claims for that cell and set, and "
         << "the cell's other figures are claimed. A score set goes beyond real routing; its rows count the trees "
         << "within every bound, its misses are listed below, and it gates nothing.\n\n";
  report << "## Worst errors, ours and OpenSTA's\n\n";
  report << "Each figure is ours or OpenSTA's less ngspice over ngspice, with its share of the bound in parentheses.\n\n";
  report << "| Set | Cell | Delay | OpenSTA delay | Slew | OpenSTA slew | Ceff | OpenSTA Ceff | Verdict |\n"
         << "|---|---|---|---|---|---|---|---|---|\n" << rows.summary.str();
  report << "\n## Arcs and side states\n\n";
  report << "Each written arc run on the set, with the side state kept for each edge and the number of trees on "
         << "which it was the slowest.\n\n";
  report << "| Set | Cell | Arc | Edges | Side states run | Kept state, trees |\n|---|---|---|---|---|---|\n"
         << rows.arcs.str();
  report << "\n## Where the worst errors lie, ours\n\n";
  report << "| Set | Sinks | Cell | Trees | Worst delay | Worst slew | Worst Ceff | Verdict |\n"
         << "|---|---|---|---|---|---|---|---|\n" << rows.ours.str();
  report << "\n## Where the worst errors lie, OpenSTA's\n\n";
  report << "| Set | Sinks | Cell | Trees | Worst delay | Worst slew | Worst Ceff |\n"
         << "|---|---|---|---|---|---|---|\n" << rows.theirs.str();
  if (!args.score_nets.empty()) {
    report << "\n## Misses of the score sets\n\n";
    std::string misses = rows.score_misses.str();
    if (misses.empty()) {
      report << "Every tree of the score sets is within every bound.\n";
    } else {
      report << "Each tree of a score set that misses a bound, with its worst figure. These trees gate nothing.\n\n"
             << "| Set | Cell | Tree | Worst figure |\n|---|---|---|---|\n" << misses;
      report << "\nThe pending list holds one row a cell for them, whose reason gives the trees and the worst figure.\n\n"
             << "| Row | Trees and worst figure |\n|---|---|\n" << rows.score_rows.str();
    }
  }
  return report.str();
}

}  // namespace

std::vector<WrittenArc> written_arcs(const CellSpec& cell, const Crossings& crossings, const std::string& pin) {
  for (const CrossingArc& written : crossings.arcs) {
    if (written.pin != pin) continue;
    bool known = std::any_of(cell.arcs.begin(), cell.arcs.end(), [&](const ArcSpec& arc) {
      return arc.pin == written.pin && arc.related_pin == written.related_pin && arc.timing_type == written.timing_type;
    });
    if (!known)
      throw InputError("the crossings of " + crossings.cell + " hold " + written.related_pin + "->" + pin + " " +
                       written.timing_type + ", which " + cell.name + " has no arc for");
  }

  std::vector<WrittenArc> arcs;
  for (const ArcSpec& arc : cell.arcs) {
    if (arc.pin != pin) continue;
    const CrossingArc* found = nullptr;
    for (const CrossingArc& written : crossings.arcs)
      if (written.related_pin == arc.related_pin && written.pin == arc.pin && written.timing_type == arc.timing_type)
        found = &written;
    if (!found) continue;

    WrittenArc entry{&arc, found, {}};
    for (Edge edge : {Edge::rise, Edge::fall}) {
      std::string name = edge_name(edge);
      bool crossed = found->tables.count(name + "_output") != 0;
      bool tabled = std::find(arc.tables.begin(), arc.tables.end(), "cell_" + name) != arc.tables.end();
      if (crossed != tabled)
        throw InputError("the crossings of " + cell.name + " " + arc.label() + " " + (crossed ? "hold" : "lack") +
                         " the " + name + " edge, which its tables " + (tabled ? "hold" : "lack"));
      if (crossed) entry.edges.push_back(edge);
    }
    arcs.push_back(entry);
  }
  if (arcs.empty()) throw InputError(cell.name + " has no written arc to " + pin);
  return arcs;
}

bool opensta_times(const CellSpec& cell, const ArcSpec& arc) {
  return !(cell.latch && arc.timing_type == "combinational" && arc.related_pin == cell.latch->data_in);
}

int run_verify(const VerifyOptions& args) {
  auto start = std::chrono::steady_clock::now();
  setenv("GIPICAP_ROOT", fs::current_path().c_str(), 1);
  Corner corner = read_corner(read_corner_spec(fs::path("corners") / (args.corner + ".toml")));
  Context run{args, corner, CellFiles(fs::path(args.liberty) / args.corner, fs::path(args.left_out) / args.corner), {}, {}, {}, {}};
  run.pool.workers = args.jobs;
  run.pool.runs = fs::path(args.build) / "verify-runs";
  run.pool.project_root = fs::current_path();
  run.pool.spiceinit = spice::read_text("decks/spiceinit");

  std::vector<Listed> listed;
  if (!args.pending.empty()) {
    PendingList pending = PendingList::read(args.pending);
    listed = listed_figures({pending.keys().begin(), pending.keys().end()});
  }
  std::map<std::string, CellSpec> receiver_cells;
  Sets sets = read_sets(args, run.files, receiver_cells);
  run.libraries = run.files.libraries();

  ReportRows rows;
  std::vector<Judged> judged;
  for (const Group& group : sets.groups) run_group(run, group, listed, rows, judged);

  double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  std::printf("ngspice: trees %d decks of %d copies, %.1f s; equal-delay searches %d decks of %d copies, %.1f s; "
              "%.1f s wall on %d workers\n",
              run.trees.decks, run.trees.copies, run.trees.seconds, run.searches.decks, run.searches.copies,
              run.searches.seconds, wall, args.jobs);

  std::vector<std::string> failures = claim_failures(judged, listed, sets.scope, args.check_listed);
  for (const std::string& failure : failures) std::cout << "error: " << failure << "\n";
  for (const Listed& row : listed)
    if (!sets.scope.sets.count(row.set) || !sets.scope.cells.count(row.cell))
      std::cout << "not judged here: " << row.key() << "\n";
  if (!args.report.empty()) write_file(args.report, report_text(args, rows));
  return failures.empty() ? 0 : 1;
}

}  // namespace gipicap::verify
