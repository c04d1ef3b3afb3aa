#include "verify/run.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <fstream>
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

// the worst figures of one group, ours and OpenSTA's
struct Figures {
  Worst delay, slew, ceff;
  Worst sta_delay, sta_slew, sta_ceff;
  bool sta_left_out = false;  // an arc that OpenSTA does not time
  int trees_within = 0;
};

std::string edge_list(const std::vector<Edge>& edges) {
  std::string text;
  for (Edge edge : edges) text += std::string(text.empty() ? "" : " and ") + edge_name(edge);
  return text;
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
  fs::path liberty = fs::path(args.liberty) / args.corner;
  spice::PoolOptions pool;
  pool.workers = args.jobs;
  pool.runs = fs::path(args.build) / "verify-runs";
  pool.project_root = fs::current_path();
  pool.spiceinit = spice::read_text("decks/spiceinit");

  std::vector<Listed> listed;
  if (!args.pending.empty()) {
    PendingList pending = PendingList::read(args.pending);
    listed = listed_figures({pending.keys().begin(), pending.keys().end()});
  }

  // TREES BY SET AND DRIVING CELL
  std::vector<SetFile> files;
  for (const std::string& file : args.nets) files.push_back({file, false, false});
  for (const std::string& file : args.transistor_nets) files.push_back({file, true, false});
  for (const std::string& file : args.score_nets) files.push_back({file, false, true});
  if (files.empty()) throw std::runtime_error("verify needs at least one set of nets");
  std::map<std::string, std::map<std::string, int>> levels;
  if (!args.transistor_nets.empty()) levels = read_receiver_levels(args.receiver_levels);
  std::map<std::string, CellSpec> receiver_cells;
  std::vector<Group> groups;
  std::set<std::string> driving;
  Scope scope;
  for (const auto& [file, transistors, score] : files) {
    std::string set = fs::path(file).stem().string();
    if (!scope.sets.insert(set).second) throw std::runtime_error("two sets are named " + set);
    net::SpefFile spef = net::read_spef_file(file);
    std::map<std::string, std::size_t> index;
    for (const net::RcNet& rc : spef.nets) {
      const std::string& cell = rc.driver.cell;
      if (!args.cells.empty() && std::find(args.cells.begin(), args.cells.end(), cell) == args.cells.end()) continue;
      if (!fs::exists(liberty / (cell + ".lib"))) {
        std::cout << "left out: " << cell << " is not written at " << args.corner << "\n";
        continue;
      }
      scope.cells.insert(cell);
      if (!index.count(cell)) {
        index[cell] = groups.size();
        groups.push_back({set, file, spef.design, transistors, score, cell, {}});
      }
      Tree tree{rc, receiver_pins(rc, liberty), {}};
      if (transistors) {
        for (const net::Connection& sink : rc.sinks)
          if (!receiver_cells.count(sink.cell))
            receiver_cells[sink.cell] = read_cell(fs::path(args.cell_dir) / (sink.cell + ".toml"));
        tree.receivers = net_receivers(rc, receiver_cells, levels);
      }
      groups[index[cell]].trees.push_back(tree);
      if (!score) driving.insert(cell);
    }
    if (index.empty() && !score) throw std::runtime_error("set " + set + " gates, but no net of it is driven by a cell run here");
    if (index.empty()) std::cout << "set " << set << ": no net is driven by a cell run here, so it scores nothing\n";
  }
  for (const std::string& name : args.cells)
    if (!driving.count(name)) throw std::runtime_error("no net of the sets that gate is driven by " + name);

  std::vector<fs::path> libraries;
  for (const auto& entry : fs::directory_iterator(liberty))
    if (entry.path().extension() == ".lib") libraries.push_back(entry.path());
  std::sort(libraries.begin(), libraries.end());

  std::ostringstream summary, table, sta_table, arcs_table, score_misses;
  std::vector<Judged> judged;
  DirectStats tree_stats, search_stats;
  for (const Group& group : groups) {
    const std::string& name = group.cell;
    CellSpec cell = read_cell(fs::path(args.cell_dir) / (name + ".toml"));
    Crossings crossings = read_crossings(liberty / (name + ".crossings"));
    std::map<std::string, std::vector<const Tree*>> by_pin;
    for (const Tree& tree : group.trees) by_pin[tree.net.driver.pin].push_back(&tree);

    Figures figures;
    std::map<std::string, std::string> tree_failures;  // a score tree the Ceff stage cannot take
    std::map<std::string, Worst> tree_worst;
    for (const auto& [pin, members] : by_pin) {
      std::vector<Tree> these;
      for (const Tree* tree : members) these.push_back(*tree);

      for (const WrittenArc& written : written_arcs(cell, crossings, pin)) {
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
          state_runs.push_back(run_trees(state, these, written.edges, pool, 8, &tree_stats));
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
        for (const auto& [state, members_of_state] : by_state) {
          Stimulus search = stimulus;
          search.side_state = state;
          std::vector<EqualTarget> targets;
          for (const auto& [k, edge] : members_of_state)
            targets.push_back({&these[k], edge, state_runs[state][k].edges.at(edge).driver.delay});
          std::vector<SearchResult> found = equal_delay_loads(search, targets, range, pool, 8, &search_stats);
          for (std::size_t t = 0; t < targets.size(); ++t) lumped[members_of_state[t]] = found[t].load;
        }

        std::string states_text;
        for (Edge edge : written.edges) {
          states_text += std::string(states_text.empty() ? "" : "; ") + edge_name(edge) + ":";
          for (const auto& [state, count] : kept_count[edge])
            states_text += std::string(states_text.back() == ':' ? " " : ", ") + arc.side_states[state].label() +
                           " on " + std::to_string(count);
        }
        arcs_table << "| " << group.set << " | " << name << " | " << arc.label() << " | " << edge_list(written.edges)
                   << " | " << arc.side_states.size() << " | " << states_text << " |\n";

        // OPENSTA ON THE SAME SPEF AND LIBERTY
        bool timed_by_sta = opensta_times(cell, arc);
        std::vector<StaResult> sta;
        if (timed_by_sta) {
          StaRun sta_run;
          sta_run.liberty = libraries;
          sta_run.verilog = fs::path(group.spef).replace_extension(".v");
          sta_run.spef = group.spef;
          sta_run.design = group.design;
          sta_run.slew_ns = args.slew * corner.time_unit_seconds / 1e-9;
          sta_run.folder = fs::path(args.build) / "verify-opensta" /
                           (group.set + "." + name + "." + arc.related_pin + "." + pin + "." + arc.timing_type);
          std::vector<std::string> edges;
          for (Edge edge : written.edges) edges.push_back(edge_name(edge));
          std::vector<StaNet> sta_nets;
          for (const Tree& tree : these) sta_nets.push_back(sta_net(tree.net, arc.related_pin, edges));
          sta = opensta_dcalc(sta_run, sta_nets);
        } else {
          figures.sta_left_out = true;
        }

        // OURS AGAINST THEM
        for (std::size_t k = 0; k < these.size(); ++k) {
          const net::RcNet& rc = these[k].net;
          Worst& worst_of_tree = tree_worst[rc.name];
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
            double r_driver = device::read_seed_r_ds(liberty / (name + ".devices"), pin, edge);
            EdgeTables tables = edge_tables(*written.crossings, crossings, corner, edge);
            CeffResult ours;
            try {
              ours = effective_capacitance(rc, pins, tables, args.slew, r_driver);
            } catch (const CeffError& error) {
              // a stress tree the Ceff stage cannot take is a miss of the score, listed with its reason
              if (!group.score) throw;
              std::string& failure = tree_failures[rc.name];
              failure += std::string(failure.empty() ? "" : "; ") + arc.label() + " " + edge + ": " + error.what();
              for (Worst* worst : {&figures.delay, &figures.slew, &figures.ceff})
                no_figure(*worst, where + ": no Ceff, " + error.what());
              continue;
            }
            const CopyRun& direct = state_runs[kept.at({k, edge_kind})][k].edges.at(edge_kind);
            double equal = lumped.at({k, edge_kind});
            check(figures.delay, ours.delay, direct.driver.delay, kDelayBound, where + " driver pin");
            check(figures.slew, ours.slew, direct.driver.slew, kDelayBound, where + " driver pin");
            for (std::size_t j = 0; j < rc.sinks.size(); ++j) {
              const std::string& sink = rc.sinks[j].node;
              check(figures.delay, ours.sink_delay.at(sink), direct.sinks.at(j).delay, kDelayBound, where + " " + sink);
              check(figures.slew, ours.sink_slew.at(sink), direct.sinks.at(j).slew, kDelayBound, where + " " + sink);
            }
            // a Ceff error read back as delay: the table at our Ceff less the table at the equal-delay load
            double amounts = (interpolate(*tables.half, args.slew, ours.ceff / corner.capacitance_unit_farads) -
                              interpolate(*tables.half, args.slew, equal / corner.capacitance_unit_farads)) *
                             crossings.time_unit_seconds;
            std::string delay_text = ", " + format_number("%+.2f", amounts * 1e12) + " ps of table delay";
            check(figures.ceff, ours.ceff, equal, kCeffBound, where + delay_text);

            std::string state = arc.side_states[kept.at({k, edge_kind})].label();
            if (!timed_by_sta) {
              std::printf("verify %s: delay %.2f ps (ngspice %.2f), slew %.2f ps (ngspice %.2f), Ceff %.3f fF "
                          "(equal-delay %.3f, charge %.3f), side state %s, OpenSTA does not time this arc\n",
                          where.c_str(), ours.delay * 1e12, direct.driver.delay * 1e12, ours.slew * 1e12,
                          direct.driver.slew * 1e12, ours.ceff * 1e15, equal * 1e15, ours.charge_ceff * 1e15,
                          state.c_str());
              continue;
            }
            const StaEdge& theirs = rising ? sta[k].rise : sta[k].fall;
            judge(figures.sta_delay, theirs.driver.delay, direct.driver.delay, kDelayBound, where + " driver pin");
            judge(figures.sta_slew, theirs.driver.slew, direct.driver.slew, kDelayBound, where + " driver pin");
            for (std::size_t j = 0; j < rc.sinks.size(); ++j) {
              const std::string& sink = rc.sinks[j].node;
              judge(figures.sta_delay, theirs.sinks.at(j).delay, direct.sinks.at(j).delay, kDelayBound, where + " " + sink);
              judge(figures.sta_slew, theirs.sinks.at(j).slew, direct.sinks.at(j).slew, kDelayBound, where + " " + sink);
            }
            judge(figures.sta_ceff, theirs.ceff, equal, kCeffBound, where);
            std::printf("verify %s: delay %.2f ps (ngspice %.2f, OpenSTA %.2f), slew %.2f ps (ngspice %.2f, OpenSTA "
                        "%.2f), Ceff %.3f fF (equal-delay %.3f, charge %.3f, OpenSTA %.3f), side state %s\n",
                        where.c_str(), ours.delay * 1e12, direct.driver.delay * 1e12, theirs.driver.delay * 1e12,
                        ours.slew * 1e12, direct.driver.slew * 1e12, theirs.driver.slew * 1e12, ours.ceff * 1e15,
                        equal * 1e15, ours.charge_ceff * 1e15, theirs.ceff * 1e15, state.c_str());
          }
        }
      }
    }

    for (const Tree& tree : group.trees) {
      auto failure = tree_failures.find(tree.net.name);
      const Worst& worst = tree_worst[tree.net.name];
      if (failure == tree_failures.end() && worst.passes()) {
        ++figures.trees_within;
      } else if (group.score) {
        score_misses << "| " << group.set << " | " << name << " | " << tree.net.name << " | "
                     << (failure == tree_failures.end() ? describe(worst) : "no Ceff: " + failure->second) << " |\n";
      }
    }

    // VERDICT OF THE GROUP
    std::vector<std::pair<std::string, const Worst*>> named = {
        {"delay", &figures.delay}, {"slew", &figures.slew}, {"ceff", &figures.ceff}};
    std::string verdict;
    if (group.score)
      verdict = "score: " + std::to_string(figures.trees_within) + " of " + std::to_string(group.trees.size()) +
                " trees within every bound";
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
    if (!group.score) verdict = passed ? "pass" : "MISS";
    if (!listed_text.empty()) verdict += "; listed, not claimed: " + listed_text;

    std::string sinks = group.transistors ? "transistors" : "pin capacitance";
    std::string count = std::to_string(group.trees.size());
    std::string row = "| " + group.set + " | " + sinks + " | " + name + " | " + count + " | " + describe(figures.delay) +
                      " | " + describe(figures.slew) + " | " + describe(figures.ceff) + " | " + verdict + " |\n";
    std::cout << row << std::flush;
    table << row;
    std::string sta_note = figures.sta_left_out ? " (the latch's D->Q arc left out)" : "";
    sta_table << "| " << group.set << " | " << sinks << " | " << name << sta_note << " | " << count << " | "
              << describe(figures.sta_delay) << " | " << describe(figures.sta_slew) << " | "
              << describe(figures.sta_ceff) << " |\n";
    summary << "| " << group.set << " | " << name << " | " << show_short(figures.delay) << " | "
            << show_short(figures.sta_delay) << " | " << show_short(figures.slew) << " | "
            << show_short(figures.sta_slew) << " | " << show_short(figures.ceff) << " | "
            << show_short(figures.sta_ceff) << " | " << verdict << " |\n";
  }

  double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  std::printf("ngspice: trees %d decks of %d copies, %.1f s; equal-delay searches %d decks of %d copies, %.1f s; "
              "%.1f s wall on %d workers\n",
              tree_stats.decks, tree_stats.copies, tree_stats.seconds, search_stats.decks, search_stats.copies,
              search_stats.seconds, wall, args.jobs);

  std::vector<std::string> failures = claim_failures(judged, listed, scope, args.check_listed);
  for (const std::string& failure : failures) std::cout << "error: " << failure << "\n";
  for (const Listed& row : listed)
    if (!scope.sets.count(row.set) || !scope.cells.count(row.cell))
      std::cout << "not judged here: " << row.key() << "\n";

  if (!args.report.empty()) {
    std::string command = "gipicap verify --corner " + args.corner;
    std::string sets;
    for (const std::string& file : args.nets) {
      command += " --nets " + file;
      sets += std::string(sets.empty() ? "" : ", ") + "`" + file + "`";
    }
    for (const std::string& file : args.transistor_nets) {
      command += " --transistor-nets " + file;
      sets += std::string(sets.empty() ? "" : ", ") + "`" + file + "`";
    }
    for (const std::string& file : args.score_nets) {
      command += " --score-nets " + file;
      sets += std::string(sets.empty() ? "" : ", ") + "`" + file + "`";
    }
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
           << "|---|---|---|---|---|---|---|---|---|\n" << summary.str();
    report << "\n## Arcs and side states\n\n";
    report << "Each written arc run on the set, with the side state kept for each edge and the number of trees on "
           << "which it was the slowest.\n\n";
    report << "| Set | Cell | Arc | Edges | Side states run | Kept state, trees |\n|---|---|---|---|---|---|\n"
           << arcs_table.str();
    report << "\n## Where the worst errors lie, ours\n\n";
    report << "| Set | Sinks | Cell | Trees | Worst delay | Worst slew | Worst Ceff | Verdict |\n"
           << "|---|---|---|---|---|---|---|---|\n" << table.str();
    report << "\n## Where the worst errors lie, OpenSTA's\n\n";
    report << "| Set | Sinks | Cell | Trees | Worst delay | Worst slew | Worst Ceff |\n"
           << "|---|---|---|---|---|---|---|\n" << sta_table.str();
    if (!args.score_nets.empty()) {
      report << "\n## Misses of the score sets\n\n";
      std::string misses = score_misses.str();
      if (misses.empty()) {
        report << "Every tree of the score sets is within every bound.\n";
      } else {
        report << "Each tree of a score set that misses a bound, with its worst figure. These trees gate nothing.\n\n"
               << "| Set | Cell | Tree | Worst figure |\n|---|---|---|---|\n" << misses;
      }
    }
    write_file(args.report, report.str());
  }
  return failures.empty() ? 0 : 1;
}

}  // namespace gipicap::verify
