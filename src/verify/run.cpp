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
  bool left_out = false;  // a cell left out of the written library, run and reported only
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
  std::string tree_rows;                             // every tree, arc and edge, with each sink
  std::vector<std::string> alone;                    // trees and arcs judged on runs of their own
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
  std::ostringstream summary, ours, theirs, arcs, trees, alone, left_out, score_misses, score_rows;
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
    if (!score) sets.scope.gating.insert(set);
    net::SpefFile spef = net::read_spef_file(file);
    std::map<std::string, std::size_t> index;
    for (const net::RcNet& rc : spef.nets) {
      if (rc.driver.port) {
        std::cout << "left out: net " << rc.name << " is driven by port " << rc.driver.node << "\n";
        continue;
      }
      const std::string& cell = rc.driver.cell;
      if (!args.cells.empty() && std::find(args.cells.begin(), args.cells.end(), cell) == args.cells.end()) continue;
      bool written = fs::exists(cell_files.written_folder() / (cell + ".lib"));
      bool left_out = fs::exists(cell_files.left_out_folder() / (cell + ".lib"));
      if (!written && !left_out) {
        std::cout << "left out: " << cell << " is not characterised at " << args.corner << "\n";
        continue;
      }
      left_out = !cell_files.written(cell);
      sets.scope.cells.insert(cell);
      if (left_out) sets.scope.left_out.insert(cell);
      if (!index.count(cell)) {
        index[cell] = sets.groups.size();
        sets.groups.push_back({set, file, spef.design, transistors, score, left_out, cell, {}});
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
  for (const std::string& cell : sets.scope.left_out)
    std::cout << "left out: " << cell << " is left out of the written library at " << args.corner
              << ", so it is run and reported and gates nothing\n";
  if (sets.scope.left_out.size() == sets.scope.cells.size())
    throw std::runtime_error("no cell of the run is written at " + args.corner);
  return sets;
}

// ngspice's figures of one tree and edge, in the side state kept for it
struct Direct {
  std::size_t state = 0;
  CopyRun run;
  double lumped = 0;  // farads of equal driver-pin delay
};

using TreeEdge = std::pair<std::size_t, Edge>;  // index into the trees, output edge

// Every side state of the arc on the trees, and the equal-delay load of each tree and edge in
// the state whose driver-pin delay is largest, because the table keeps the slowest state.
std::map<TreeEdge, Direct> direct_figures(Context& run, const Stimulus& stimulus, const std::vector<Tree>& trees,
                                          const std::vector<Edge>& edges, LoadRange range, int copies) {
  std::vector<std::vector<TreeRun>> state_runs;
  for (std::size_t s = 0; s < stimulus.arc->side_states.size(); ++s) {
    Stimulus state = stimulus;
    state.side_state = s;
    state_runs.push_back(run_trees(state, trees, edges, run.pool, copies, &run.trees));
  }

  std::map<TreeEdge, Direct> found;
  std::map<std::size_t, std::vector<TreeEdge>> by_state;
  for (std::size_t k = 0; k < trees.size(); ++k)
    for (Edge edge : edges) {
      std::vector<const CopyRun*> states;
      for (const std::vector<TreeRun>& runs : state_runs) states.push_back(&runs[k].edges.at(edge));
      std::size_t state = slowest_state(states);
      found[{k, edge}] = {state, state_runs[state][k].edges.at(edge), 0};
      by_state[state].push_back({k, edge});
    }
  for (const auto& [state, members] : by_state) {
    Stimulus search = stimulus;
    search.side_state = state;
    std::vector<EqualTarget> targets;
    for (const auto& [k, edge] : members) targets.push_back({&trees[k], edge, found.at({k, edge}).run.driver.delay});
    std::vector<SearchResult> loads = equal_delay_loads(search, targets, range, run.pool, copies, &run.searches);
    for (std::size_t t = 0; t < targets.size(); ++t) found.at(members[t]).lumped = loads[t].load;
  }
  return found;
}

// a sink's node with its tree's prefix taken off, u3:D for a_dfrtp_1_0_u3:D
std::string short_sink(const net::RcNet& rc, const std::string& node) {
  std::string prefix = rc.name + "_";
  return node.rfind(prefix, 0) == 0 ? node.substr(prefix.size()) : node;
}

std::string percent(double ours, double ngspice) { return format_number("%+.2f", 100 * (ours - ngspice) / ngspice); }

// The trees of one pin on one written arc: direct runs in every side state, the equal-delay loads
// in the state kept for each tree and edge, OpenSTA's figures, and ours against both.
void run_arc(Context& run, const Group& group, const CellSpec& cell, const Crossings& crossings,
             const std::string& pin, const std::vector<Tree>& these, const WrittenArc& written, GroupResult& result) {
  const VerifyOptions& args = run.args;
  const Corner& corner = run.corner;
  const ArcSpec& arc = *written.arc;
  const Table& half = written.crossings->tables.at(std::string(edge_name(written.edges.front())) + "_output");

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

  // OURS
  std::map<TreeEdge, CeffResult> ours;
  for (std::size_t k = 0; k < these.size(); ++k)
    for (Edge edge_kind : written.edges) {
      const std::string edge = edge_name(edge_kind);
      std::map<std::string, double> pins;
      for (const auto& [node, load] : these[k].pins) pins[node] = edge_kind == Edge::rise ? load.rise : load.fall;
      double r_driver = device::read_seed_r_ds(run.files.file(cell.name, ".devices"), pin, edge, corner.spec);
      EdgeTables tables = edge_tables(*written.crossings, crossings, corner, edge);
      try {
        ours[{k, edge_kind}] = effective_capacitance(these[k].net, pins, tables, args.slew, r_driver);
      } catch (const CeffError& error) {
        // a stress tree the Ceff stage cannot take is a miss of the score, listed with its reason
        if (!group.score) throw;
        std::string& failure = result.tree_failures[these[k].net.name];
        failure += std::string(failure.empty() ? "" : "; ") + arc.label() + " " + edge + ": " + error.what();
      }
    }

  // DIRECT RUNS, EVERY SIDE STATE
  std::map<TreeEdge, Direct> direct = direct_figures(run, stimulus, these, written.edges, range, kCopiesPerDeck);

  // A figure this close to its bound could pass or miss with the copy beside it in the deck.
  std::map<std::size_t, std::vector<Edge>> alone;
  if (!group.score)
    for (std::size_t k = 0; k < these.size(); ++k)
      for (Edge edge : written.edges) {
        auto found = ours.find({k, edge});
        if (found == ours.end()) continue;
        const CeffResult& figures = found->second;
        const Direct& measured = direct.at({k, edge});
        bool near = near_bound(figures.delay, measured.run.driver.delay, kDelayBound) ||
                    near_bound(figures.slew, measured.run.driver.slew, kDelayBound) ||
                    near_bound(figures.ceff, measured.lumped, kCeffBound);
        for (std::size_t j = 0; j < these[k].net.sinks.size(); ++j) {
          const std::string& sink = these[k].net.sinks[j].node;
          near = near || near_bound(figures.sink_delay.at(sink), measured.run.sinks.at(j).delay, kDelayBound) ||
                 near_bound(figures.sink_slew.at(sink), measured.run.sinks.at(j).slew, kDelayBound);
        }
        if (near) alone[k].push_back(edge);
      }
  for (const auto& [k, edges] : alone) {
    std::map<TreeEdge, Direct> own = direct_figures(run, stimulus, {these[k]}, edges, range, 1);
    for (Edge edge : edges) direct[{k, edge}] = own.at({0, edge});
    std::string what = these[k].net.name + " " + arc.label() + " " + edge_list(edges);
    std::printf("verify %s: a figure lies within 0.5 %% of its bound, so the tree is judged on runs of its own\n",
                what.c_str());
    result.alone.push_back(what);
  }

  std::map<Edge, std::map<std::size_t, int>> kept_count;
  for (const auto& [key, measured] : direct) ++kept_count[key.second][measured.state];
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
    for (Edge edge_kind : written.edges) {
      const std::string edge = edge_name(edge_kind);
      std::string where = rc.name + " " + arc.label() + " " + edge;
      auto found = ours.find({k, edge_kind});
      if (found == ours.end()) {
        std::string reason = where + ": no Ceff, " + result.tree_failures.at(rc.name);
        for (Worst* worst : {&result.delay, &result.slew, &result.ceff, &worst_of_tree}) no_figure(*worst, reason);
        result.tree_rows += "| " + group.set + " | " + rc.name + " | " + arc.label() + " | " + edge +
                            " | | no Ceff | | | | MISS |\n";
        continue;
      }
      const CeffResult& figures = found->second;
      const Direct& measured = direct.at({k, edge_kind});
      const CopyRun& copy = measured.run;
      Worst edge_worst;
      auto check = [&](Worst& worst, double value, double ngspice, const Bound& bound, const std::string& point,
                       const std::string& note = "") {
        judge(worst, value, ngspice, bound, point, note);
        judge(worst_of_tree, value, ngspice, bound, point, note);
        judge(edge_worst, value, ngspice, bound, point, note);
      };
      check(result.delay, figures.delay, copy.driver.delay, kDelayBound, where + " driver pin");
      check(result.slew, figures.slew, copy.driver.slew, kDelayBound, where + " driver pin");
      std::string sinks_text;
      for (std::size_t j = 0; j < rc.sinks.size(); ++j) {
        const std::string& sink = rc.sinks[j].node;
        double delay = figures.sink_delay.at(sink), slew = figures.sink_slew.at(sink);
        check(result.delay, delay, copy.sinks.at(j).delay, kDelayBound, where + " " + sink);
        check(result.slew, slew, copy.sinks.at(j).slew, kDelayBound, where + " " + sink);
        sinks_text += std::string(sinks_text.empty() ? "" : ", ") + short_sink(rc, sink) + " " +
                      percent(delay, copy.sinks.at(j).delay) + " / " + percent(slew, copy.sinks.at(j).slew);
      }
      // a Ceff error read back as delay: the table at our Ceff less the table at the equal-delay load
      EdgeTables tables = edge_tables(*written.crossings, crossings, corner, edge);
      double amounts = (interpolate(*tables.half, args.slew, figures.ceff / corner.capacitance_unit_farads) -
                        interpolate(*tables.half, args.slew, measured.lumped / corner.capacitance_unit_farads)) *
                       crossings.time_unit_seconds;
      check(result.ceff, figures.ceff, measured.lumped, kCeffBound, where,
            format_number("%+.2f", amounts * 1e12) + " ps of table delay");

      std::string state = arc.side_states[measured.state].label();
      bool own_run = alone.count(k) && std::find(alone.at(k).begin(), alone.at(k).end(), edge_kind) != alone.at(k).end();
      result.tree_rows += "| " + group.set + " | " + rc.name + " | " + arc.label() + " | " + edge + " | " + state +
                          (own_run ? ", run alone" : "") + " | " + percent(figures.delay, copy.driver.delay) + " | " +
                          percent(figures.slew, copy.driver.slew) + " | " + percent(figures.ceff, measured.lumped) +
                          " | " + sinks_text + " | " + (edge_worst.passes() ? "pass" : "MISS") + " |\n";

      std::string sink_line;
      for (std::size_t j = 0; j < rc.sinks.size(); ++j)
        sink_line += "; " + rc.sinks[j].node + " delay " +
                     format_number("%.2f", figures.sink_delay.at(rc.sinks[j].node) * 1e12) +
                     format_number(" ps (ngspice %.2f), slew ", copy.sinks.at(j).delay * 1e12) +
                     format_number("%.2f", figures.sink_slew.at(rc.sinks[j].node) * 1e12) +
                     format_number(" ps (ngspice %.2f)", copy.sinks.at(j).slew * 1e12);
      if (!timed_by_sta) {
        std::printf("verify %s: delay %.2f ps (ngspice %.2f), slew %.2f ps (ngspice %.2f), Ceff %.3f fF "
                    "(equal-delay %.3f, charge %.3f), side state %s%s%s\n",
                    where.c_str(), figures.delay * 1e12, copy.driver.delay * 1e12, figures.slew * 1e12,
                    copy.driver.slew * 1e12, figures.ceff * 1e15, measured.lumped * 1e15, figures.charge_ceff * 1e15,
                    state.c_str(), own_run ? ", run alone" : "", sink_line.c_str());
        continue;
      }
      const StaEdge& theirs = edge_kind == Edge::rise ? sta[k].rise : sta[k].fall;
      judge(result.sta_delay, theirs.driver.delay, copy.driver.delay, kDelayBound, where + " driver pin");
      judge(result.sta_slew, theirs.driver.slew, copy.driver.slew, kDelayBound, where + " driver pin");
      for (std::size_t j = 0; j < rc.sinks.size(); ++j) {
        const std::string& sink = rc.sinks[j].node;
        judge(result.sta_delay, theirs.sinks.at(j).delay, copy.sinks.at(j).delay, kDelayBound, where + " " + sink);
        judge(result.sta_slew, theirs.sinks.at(j).slew, copy.sinks.at(j).slew, kDelayBound, where + " " + sink);
      }
      judge(result.sta_ceff, theirs.ceff, measured.lumped, kCeffBound, where);
      std::printf("verify %s: delay %.2f ps (ngspice %.2f, OpenSTA %.2f), slew %.2f ps (ngspice %.2f, OpenSTA "
                  "%.2f), Ceff %.3f fF (equal-delay %.3f, charge %.3f, OpenSTA %.3f), side state %s%s%s\n",
                  where.c_str(), figures.delay * 1e12, copy.driver.delay * 1e12, theirs.driver.delay * 1e12,
                  figures.slew * 1e12, copy.driver.slew * 1e12, theirs.driver.slew * 1e12, figures.ceff * 1e15,
                  measured.lumped * 1e15, figures.charge_ceff * 1e15, theirs.ceff * 1e15, state.c_str(),
                  own_run ? ", run alone" : "", sink_line.c_str());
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
    judged.push_back({name, group.set, figure, group.score, group.left_out, *worst});
    passed = passed && worst->passes();
    if (is_listed(listed, name, group.set, figure)) listed_text += std::string(listed_text.empty() ? "" : ", ") + figure;
  }
  if (group.score && !missed.empty()) {
    std::vector<Worst> figures;
    for (const auto& entry : named) figures.push_back(*entry.second);
    const auto* worst = &named.at(worst_figure(figures));
    rows.score_rows << "| spec:verify:" << name << "/" << group.set << " | " << missed.size() << " of "
                    << group.trees.size() << " trees miss (" << join_list(missed) << "); worst " << worst->first << " "
                    << describe(*worst->second) << " |\n";
  }
  std::string verdict = passed ? "pass" : "MISS";
  if (group.score)
    verdict += " (score: " + std::to_string(trees_within) + " of " + std::to_string(group.trees.size()) +
               " trees within every bound" + (listed_text.empty() ? "" : "; listed: " + listed_text) + ")";
  if (group.left_out) verdict += "; left out of the written library";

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
  rows.trees << result.tree_rows;
  for (const std::string& what : result.alone) rows.alone << "| " << group.set << " | " << what << " |\n";
}

// The rows the run measured for each left-out cell, and for each written cell that misses on a
// set that gates, the row that would leave it out.
void left_out_report(const VerifyOptions& args, const std::vector<Judged>& judged, const Scope& scope,
                     const std::vector<LeftOut>& rows, ReportRows& report) {
  std::string run = "from make verify at " + gipicap::describe(git_state(fs::current_path(), {args.build}));
  for (const std::string& cell : scope.cells) {
    std::vector<std::string> segments = measured_segments(judged, cell);
    bool left_out = scope.left_out.count(cell) != 0;
    if (!left_out && segments.empty()) continue;
    std::string key = "gipicap:liberty:" + cell + "/" + args.corner + "/present";
    std::string text;
    for (const std::string& segment : segments) text += (text.empty() ? "" : "; ") + segment;
    if (segments.empty()) text = "passes every figure of every set that gates";
    if (left_out) {
      bool has_row = std::any_of(rows.begin(), rows.end(), [&](const LeftOut& row) { return row.cell == cell; });
      report.left_out << "| " << cell << " | " << text << " | " << (has_row ? "listed" : "no row") << " |\n";
    }
    if (!segments.empty())
      std::cout << (left_out ? "measured for its row: " : "to leave it out: ") << key << "   " << text << "; " << run
                << "\n";
  }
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
         << slew << " ns, for every arc of the cell's tables to the tree's driving pin and each output edge of the arc, and "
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
  report << "Two trees or loads share each ngspice transient. A figure whose error lies within 0.5 % of ngspice's "
         << "value from its bound, on a set that gates, is judged on runs of its tree alone, because sharing a "
         << "transient moves ngspice's figures by up to 0.30 %.\n\n";
  report << "OpenSTA's own delay calculation (`dmp_ceff_elmore`, read through `sta/dcalc.tcl` from `report_dcalc` and "
         << "the timing graph) runs on the same SPEF, netlist and written Liberty with the same input slew, one arc at "
         << "a time with the instance's other arcs to the pin disabled, and is set against the same ngspice runs and "
         << "equal-delay loads. Its figures are a comparison and gate nothing. Its graph leaves out a latch's D->Q "
         << "arc, which it times only behind a clocked arrival, so that arc has no OpenSTA figures.\n\n";
  report << "Every figure of a written cell on a set that gates must be within its bound, and a miss fails verify. "
         << "A cell that misses there is left out of the written library at the corner and stands on the pending "
         << "list as `gipicap:liberty:CELL/CORNER/present`, with the worst figure of each set that it misses. Such a "
         << "cell is still run on the sets that gate and reported here, and gates nothing. A score set goes beyond "
         << "real routing; its rows count the trees within every bound, its misses are listed below, and it gates "
         << "nothing. The verdict is MISS wherever a figure misses.\n\n";
  report << "## Worst errors, ours and OpenSTA's\n\n";
  report << "Each figure is ours or OpenSTA's less ngspice over ngspice, with its share of the bound in parentheses.\n\n";
  report << "| Set | Cell | Delay | OpenSTA delay | Slew | OpenSTA slew | Ceff | OpenSTA Ceff | Verdict |\n"
         << "|---|---|---|---|---|---|---|---|---|\n" << rows.summary.str();
  std::string left_out = rows.left_out.str();
  if (!left_out.empty()) {
    report << "\n## Cells left out of the written library\n\n";
    report << "The worst figure of each set that gates and that the cell misses, as its pending row must give it.\n\n"
           << "| Cell | Measured | Row |\n|---|---|---|\n" << left_out;
  }
  report << "\n## Arcs and side states\n\n";
  report << "Each arc of the tables run on the set, with the side state kept for each edge and the number of trees on "
         << "which it was the slowest.\n\n";
  report << "| Set | Cell | Arc | Edges | Side states run | Kept state, trees |\n|---|---|---|---|---|---|\n"
         << rows.arcs.str();
  report << "\n## Where the worst errors lie, ours\n\n";
  report << "| Set | Sinks | Cell | Trees | Worst delay | Worst slew | Worst Ceff | Verdict |\n"
         << "|---|---|---|---|---|---|---|---|\n" << rows.ours.str();
  report << "\n## Where the worst errors lie, OpenSTA's\n\n";
  report << "| Set | Sinks | Cell | Trees | Worst delay | Worst slew | Worst Ceff |\n"
         << "|---|---|---|---|---|---|---|\n" << rows.theirs.str();
  std::string alone = rows.alone.str();
  report << "\n## Trees judged on runs of their own\n\n";
  if (alone.empty())
    report << "No figure of a set that gates lay within 0.5 % of its bound.\n";
  else
    report << "| Set | Tree and arc |\n|---|---|\n" << alone;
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
  report << "\n## Every tree\n\n";
  report << "Ours less ngspice over ngspice, in percent, for each tree, arc and output edge in the side state kept: "
         << "the driver pin's delay and slew, Ceff against the load of equal delay, and each sink's delay and slew.\n\n"
         << "| Set | Tree | Arc | Edge | Kept state | Delay | Slew | Ceff | Sinks, delay / slew | Verdict |\n"
         << "|---|---|---|---|---|---|---|---|---|---|\n" << rows.trees.str();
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
  Context run{args, corner, CellFiles(fs::path(args.liberty) / args.corner, fs::path(args.left_out) / args.corner),
              {}, {}, {}, {}};
  run.pool.workers = args.jobs;
  run.pool.runs = fs::path(args.build) / "verify-runs";
  run.pool.project_root = fs::current_path();
  run.pool.spiceinit = spice::read_text("decks/spiceinit");

  std::vector<Listed> listed;
  std::vector<LeftOut> left_out;
  if (!args.pending.empty()) {
    PendingList pending = PendingList::read(args.pending);
    listed = listed_figures({pending.keys().begin(), pending.keys().end()});
    left_out = left_out_rows(pending.rows(), args.corner);
  }
  for (const LeftOut& row : left_out)
    if (run.files.written(row.cell))
      throw InputError(row.key + " stands on the pending list, but " + row.cell + " is in " +
                       run.files.written_folder().string());
  std::map<std::string, CellSpec> receiver_cells;
  Sets sets = read_sets(args, run.files, receiver_cells);
  run.libraries = run.files.libraries();

  ReportRows rows;
  std::vector<Judged> judged;
  for (const Group& group : sets.groups) run_group(run, group, listed, rows, judged);
  left_out_report(args, judged, sets.scope, left_out, rows);

  double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  std::printf("ngspice: trees %d decks of %d copies, %.1f s; equal-delay searches %d decks of %d copies, %.1f s; "
              "%.1f s wall on %d workers\n",
              run.trees.decks, run.trees.copies, run.trees.seconds, run.searches.decks, run.searches.copies,
              run.searches.seconds, wall, args.jobs);

  std::vector<std::string> failures = claim_failures(judged, listed, left_out, sets.scope, args.check_listed);
  for (const std::string& failure : failures) std::cout << "error: " << failure << "\n";
  for (const Listed& row : listed)
    if (!sets.scope.sets.count(row.set) || !sets.scope.cells.count(row.cell))
      std::cout << "not judged here: " << row.key() << "\n";
  for (const LeftOut& row : left_out)
    if (!sets.scope.cells.count(row.cell)) std::cout << "not judged here: " << row.key << "\n";
  if (!args.report.empty()) write_file(args.report, report_text(args, rows));
  return failures.empty() ? 0 : 1;
}

}  // namespace gipicap::verify
