#include <CLI/CLI.hpp>

#include <algorithm>
#include <cstdio>
#include <iostream>
#include <map>
#include <optional>
#include <set>
#include <sstream>
#include <thread>

#include "cell/cell.h"
#include "device/common_source_command.h"
#include "device/devices_command.h"
#include "device/seed.h"
#include "net/nets_command.h"
#include "net/spef.h"
#include "timing/ceff.h"
#include "verify/bounds.h"
#include "verify/direct.h"
#include "verify/opensta.h"
#include "liberty/corner.h"
#include "spice/digest.h"
#include "spice/pool.h"
#include "timing/characterise_command.h"
#include "timing/crossings.h"
#include "timing/table.h"
#include "util/text.h"
#include "views/provenance.h"

namespace fs = std::filesystem;
using namespace gipicap;

namespace {

struct Verify {
  std::string corner;
  std::vector<std::string> nets;              // sinks loaded by the receivers' pin capacitance
  std::vector<std::string> transistor_nets;   // sinks loaded by the receivers' own transistors
  std::vector<std::string> score_nets;        // pin capacitance at the sinks; a score that gates nothing
  std::string receiver_levels = "tests/cases/verify/receivers.toml";
  std::vector<std::string> cells;
  std::vector<std::string> left_out;  // run and reported, but not claimed
  std::string liberty = "liberty";
  std::string report;
  std::string build = "build";
  std::string cell_dir = "cells";
  double slew = 0.1;  // library time unit
  int jobs = static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
};

std::string show(const verify::Worst& worst) {
  char buffer[200];
  std::snprintf(buffer, sizeof buffer, "%+.2f %% (%.2f of its bound) %s", 100 * worst.error, worst.ratio, worst.where.c_str());
  return buffer;
}

std::string show_short(const verify::Worst& worst) {
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "%+.2f %% (%.2f)", 100 * worst.error, worst.ratio);
  return buffer;
}

// the trees of one set that one cell drives
struct VerifyGroup {
  std::string set;
  fs::path spef;
  std::string design;
  bool transistors = false;
  bool score = false;
  std::string cell;
  std::vector<verify::Tree> trees;
};

int verify_command(const Verify& args) {
  setenv("GIPICAP_ROOT", fs::current_path().c_str(), 1);
  Corner corner = read_corner(read_corner_spec(fs::path("corners") / (args.corner + ".toml")));
  fs::path liberty = fs::path(args.liberty) / args.corner;
  std::string spiceinit = spice::read_text("decks/spiceinit");
  spice::PoolOptions pool;
  pool.workers = args.jobs;
  pool.runs = fs::path(args.build) / "verify-runs";
  pool.project_root = fs::current_path();
  pool.spiceinit = spiceinit;
  const std::string netlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";

  // TREES BY SET AND DRIVING CELL
  struct SetFile {
    std::string file;
    bool transistors, score;
  };
  std::vector<SetFile> files;
  for (const std::string& file : args.nets) files.push_back({file, false, false});
  for (const std::string& file : args.transistor_nets) files.push_back({file, true, false});
  for (const std::string& file : args.score_nets) files.push_back({file, false, true});
  if (files.empty()) throw std::runtime_error("verify needs at least one set of nets");
  std::map<std::string, std::map<std::string, int>> levels;
  if (!args.transistor_nets.empty()) levels = verify::read_receiver_levels(args.receiver_levels);
  std::map<std::string, CellSpec> receiver_cells;
  std::vector<VerifyGroup> groups;
  std::set<std::string> driving;
  for (const auto& [file, transistors, score] : files) {
    std::string set = fs::path(file).stem().string();
    net::SpefFile spef = net::read_spef_file(file);
    std::map<std::string, std::size_t> index;
    for (const net::RcNet& rc : spef.nets) {
      const std::string& cell = rc.driver.cell;
      if (!args.cells.empty() && std::find(args.cells.begin(), args.cells.end(), cell) == args.cells.end()) continue;
      if (!fs::exists(liberty / (cell + ".lib"))) {
        std::cout << "left out: " << cell << " is not written at " << args.corner << "\n";
        continue;
      }
      if (!index.count(cell)) {
        index[cell] = groups.size();
        groups.push_back({set, file, spef.design, transistors, score, cell, {}});
      }
      verify::Tree tree{rc, verify::receiver_pins(rc, liberty), {}};
      if (transistors) {
        for (const net::Connection& sink : rc.sinks)
          if (!receiver_cells.count(sink.cell))
            receiver_cells[sink.cell] = read_cell(fs::path(args.cell_dir) / (sink.cell + ".toml"));
        tree.receivers = verify::net_receivers(rc, receiver_cells, levels);
      }
      groups[index[cell]].trees.push_back(tree);
      if (!score) driving.insert(cell);
    }
    if (index.empty()) std::cout << "set " << set << ": no net is driven by a cell run here\n";
  }
  if (groups.empty()) throw std::runtime_error("no net of the sets is driven by a written cell");
  for (const std::string& name : args.cells)
    if (!driving.count(name)) throw std::runtime_error("no net of the sets is driven by " + name);
  for (const std::string& name : args.left_out)
    if (!driving.count(name)) throw std::runtime_error(name + " is listed as left out but drives no net of the sets");

  std::vector<fs::path> libraries;
  for (const auto& entry : fs::directory_iterator(liberty))
    if (entry.path().extension() == ".lib") libraries.push_back(entry.path());
  std::sort(libraries.begin(), libraries.end());

  std::ostringstream summary, table, sta_table, score_misses;
  std::map<std::string, std::vector<bool>> cell_passes;  // a set that gates each
  for (const VerifyGroup& group : groups) {
    const std::string& name = group.cell;
    CellSpec cell = read_cell(fs::path(args.cell_dir) / (name + ".toml"));
    Crossings crossings = read_crossings(liberty / (name + ".crossings"));
    std::map<std::string, std::vector<const verify::Tree*>> by_pin;
    for (const verify::Tree& tree : group.trees) by_pin[tree.net.driver.pin].push_back(&tree);

    verify::Worst delay, slew, ceff;
    verify::Worst sta_delay, sta_slew, sta_ceff;  // OpenSTA's, compared and not judged
    int trees_within = 0;
    for (const auto& [pin, members] : by_pin) {
      const ArcSpec* arc = nullptr;
      for (const ArcSpec& candidate : cell.arcs)
        if (candidate.pin == pin && candidate.tables.size() == 4) {
          arc = &candidate;
          break;
        }
      if (!arc) throw std::runtime_error(name + " has no arc to " + pin + " with both edges");
      const CrossingArc& tables = crossings.arc(arc->related_pin, arc->pin, arc->timing_type);
      const Table& half = tables.tables.at("rise_output");
      std::vector<verify::Tree> these;
      for (const verify::Tree* tree : members) these.push_back(*tree);

      // DIRECT RUNS
      verify::Stimulus stimulus;
      stimulus.cell = &cell;
      stimulus.arc = arc;
      stimulus.corner = &corner;
      stimulus.slew = args.slew;
      stimulus.fast_slew = half.index_1.front();
      stimulus.models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice";
      stimulus.netlist = netlist;
      verify::LoadRange range{half.index_2.front() * corner.capacitance_unit_farads,
                              half.index_2.back() * corner.capacitance_unit_farads};
      // The window carries half as much again as the largest tree, so that the equal-delay
      // search has room above it without every deck running as long as the largest table load.
      double largest = 0;
      for (const verify::Tree& tree : these) {
        double total = 0;
        for (const auto& [node, farads] : tree.net.capacitance) total += farads;
        for (const auto& [node, load] : tree.pins) total += std::max(load.rise, load.fall);
        largest = std::max(largest, total);
      }
      stimulus.window = verify::stimulus_window(cell, corner, args.slew, these, std::min(1.5 * largest, range.highest));
      std::vector<verify::TreeRun> runs = verify::run_trees(stimulus, these, pool);
      std::vector<verify::EqualLoad> equal = verify::equal_delay_loads(stimulus, these, runs, range, pool);

      // OPENSTA ON THE SAME SPEF AND LIBERTY
      verify::StaRun sta_run;
      sta_run.liberty = libraries;
      sta_run.verilog = fs::path(group.spef).replace_extension(".v");
      sta_run.spef = group.spef;
      sta_run.design = group.design;
      sta_run.slew_ns = args.slew * corner.time_unit_seconds / 1e-9;
      sta_run.folder = fs::path(args.build) / "verify-opensta" / (group.set + "." + name + "." + pin);
      fs::create_directories(sta_run.folder);
      std::vector<verify::StaNet> sta_nets;
      for (const verify::Tree& tree : these) sta_nets.push_back(verify::sta_net(tree.net, arc->related_pin));
      std::vector<verify::StaResult> sta = verify::opensta_dcalc(sta_run, sta_nets);

      // OURS AGAINST THEM
      for (std::size_t k = 0; k < these.size(); ++k) {
        const net::RcNet& rc = these[k].net;
        verify::Worst tree_worst;
        std::string tree_failure;
        auto check = [&](verify::Worst& worst, double ours, double ngspice, const verify::Bound& bound,
                         const std::string& where) {
          verify::judge(worst, ours, ngspice, bound, where);
          verify::judge(tree_worst, ours, ngspice, bound, where);
        };
        for (const char* edge : {"rise", "fall"}) {
          bool rising = std::string(edge) == "rise";
          std::map<std::string, double> pins;
          for (const auto& [node, load] : these[k].pins) pins[node] = rising ? load.rise : load.fall;
          double r_driver = device::read_seed_r_ds(liberty / (name + ".devices"), pin, edge);
          CeffResult ours;
          try {
            ours = effective_capacitance(rc, pins, edge_tables(tables, crossings, corner, edge), args.slew, r_driver);
          } catch (const CeffError& error) {
            // a stress tree the Ceff stage cannot take is a miss of the score, listed with its reason
            if (!group.score) throw;
            tree_failure += std::string(tree_failure.empty() ? "" : "; ") + edge + ": " + error.what();
            continue;
          }
          const verify::CopyRun& direct = rising ? runs[k].rise : runs[k].fall;
          double lumped = rising ? equal[k].rise : equal[k].fall;
          std::string where = rc.name + " " + edge;
          check(delay, ours.delay, direct.driver.delay, verify::kDelayBound, where + " driver pin");
          check(slew, ours.slew, direct.driver.slew, verify::kDelayBound, where + " driver pin");
          for (std::size_t j = 0; j < rc.sinks.size(); ++j) {
            const std::string& sink = rc.sinks[j].node;
            check(delay, ours.sink_delay.at(sink), direct.sinks.at(j).delay, verify::kDelayBound, where + " " + sink);
            check(slew, ours.sink_slew.at(sink), direct.sinks.at(j).slew, verify::kDelayBound, where + " " + sink);
          }
          // a Ceff error read back as delay: the table at our Ceff less the table at the equal-delay load
          double amounts = (interpolate(*edge_tables(tables, crossings, corner, edge).half, args.slew,
                                        ours.ceff / corner.capacitance_unit_farads) -
                            interpolate(*edge_tables(tables, crossings, corner, edge).half, args.slew,
                                        lumped / corner.capacitance_unit_farads)) *
                           crossings.time_unit_seconds;
          char delay_text[64];
          std::snprintf(delay_text, sizeof delay_text, ", %+.2f ps of table delay", amounts * 1e12);
          check(ceff, ours.ceff, lumped, verify::kCeffBound, where + delay_text);

          const verify::StaEdge& theirs = rising ? sta[k].rise : sta[k].fall;
          verify::judge(sta_delay, theirs.driver.delay, direct.driver.delay, verify::kDelayBound, where + " driver pin");
          verify::judge(sta_slew, theirs.driver.slew, direct.driver.slew, verify::kDelayBound, where + " driver pin");
          for (std::size_t j = 0; j < rc.sinks.size(); ++j) {
            const std::string& sink = rc.sinks[j].node;
            verify::judge(sta_delay, theirs.sinks.at(j).delay, direct.sinks.at(j).delay, verify::kDelayBound, where + " " + sink);
            verify::judge(sta_slew, theirs.sinks.at(j).slew, direct.sinks.at(j).slew, verify::kDelayBound, where + " " + sink);
          }
          verify::judge(sta_ceff, theirs.ceff, lumped, verify::kCeffBound, where);
          std::printf("verify %s %s: delay %.2f ps (ngspice %.2f, OpenSTA %.2f), slew %.2f ps (ngspice %.2f, OpenSTA %.2f), "
                      "Ceff %.3f fF (equal-delay %.3f, charge %.3f, OpenSTA %.3f)\n",
                      rc.name.c_str(), edge, ours.delay * 1e12, direct.driver.delay * 1e12, theirs.driver.delay * 1e12,
                      ours.slew * 1e12, direct.driver.slew * 1e12, theirs.driver.slew * 1e12, ours.ceff * 1e15,
                      lumped * 1e15, ours.charge_ceff * 1e15, theirs.ceff * 1e15);
        }
        if (tree_failure.empty() && tree_worst.passes()) {
          ++trees_within;
        } else if (group.score) {
          score_misses << "| " << group.set << " | " << name << " | " << rc.name << " | "
                       << (tree_failure.empty() ? show(tree_worst) : "no Ceff: " + tree_failure) << " |\n";
        }
      }
    }
    bool passed = delay.passes() && slew.passes() && ceff.passes();
    bool claimed = std::find(args.left_out.begin(), args.left_out.end(), name) == args.left_out.end();
    if (!group.score) cell_passes[name].push_back(passed);
    std::string sinks = group.transistors ? "transistors" : "pin capacitance";
    std::string verdict = group.score ? "score: " + std::to_string(trees_within) + " of " + std::to_string(group.trees.size()) +
                                            " trees within every bound"
                                      : std::string(passed ? "pass" : "MISS") + (claimed ? "" : ", left out");
    std::string row = "| " + group.set + " | " + sinks + " | " + name + " | " + std::to_string(group.trees.size()) + " | " +
                      show(delay) + " | " + show(slew) + " | " + show(ceff) + " | " + verdict + " |\n";
    std::cout << row << std::flush;
    table << row;
    sta_table << "| " << group.set << " | " << sinks << " | " << name << " | " << group.trees.size() << " | "
              << show(sta_delay) << " | " << show(sta_slew) << " | " << show(sta_ceff) << " |\n";
    summary << "| " << group.set << " | " << name << " | " << show_short(delay) << " | " << show_short(sta_delay) << " | "
            << show_short(slew) << " | " << show_short(sta_slew) << " | " << show_short(ceff) << " | "
            << show_short(sta_ceff) << " | " << verdict << " |\n";
  }

  std::vector<std::string> failures = verify::claim_failures(cell_passes, args.left_out);
  for (const std::string& failure : failures) std::cout << "error: " << failure << "\n";
  int failed = static_cast<int>(failures.size());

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
    std::ostringstream report;
    report << "<!-- Generated by gipicap verify (" << command << " --slew " << args.slew << " at "
           << describe(git_state(fs::current_path(), {args.build})) << "); do not edit. -->\n\n";
    report << "# Verify against direct runs\n\n";
    report << "ngspice runs each cell's transistor netlist on every whole tree of " << sets << " at an input slew of "
           << args.slew << " ns, and finds the lumped load of equal driver-pin delay by a bracketed secant search. "
           << "The sinks carry the receivers' pin capacitance of the edge, or, on a set marked transistors, the receivers' "
           << "own transistor netlists with their other inputs held at the levels of `" << args.receiver_levels << "`. "
           << "Gipicap's figures come from the Ceff stage on the committed crossing tables and r_DS seeds, with the "
           << "receivers' pin capacitance at the sinks on every set. Each column gives the worst tree of the cell as ours "
           << "less ngspice, with the share of its bound (delay and slew 5 % or 2 ps, Ceff 5 % or 0.5 fF, whichever is "
           << "larger). Beside the worst Ceff stands the delay it amounts to, the table's delay at our Ceff less that at "
           << "the equal-delay load.\n\n";
    report << "OpenSTA's own delay calculation (`dmp_ceff_elmore`, read through `sta/dcalc.tcl` from `report_dcalc` and "
           << "the timing graph) runs on the same SPEF, netlist and written Liberty with the same input slew, and is set "
           << "against the same ngspice runs and equal-delay loads. Its figures are a comparison and gate nothing.\n\n";
    report << "A cell marked left out misses a bound on a set that gates, so the project does not claim its Ceff figures; "
           << "its rows give the measured error, and `make verify` does not run it. A score set goes beyond real routing; "
           << "its rows count the trees within every bound, its misses are listed below, and it gates nothing.\n\n";
    report << "## Worst errors, ours and OpenSTA's\n\n";
    report << "Each figure is ours or OpenSTA's less ngspice over ngspice, with its share of the bound in parentheses.\n\n";
    report << "| Set | Cell | Delay | OpenSTA delay | Slew | OpenSTA slew | Ceff | OpenSTA Ceff | Verdict |\n"
           << "|---|---|---|---|---|---|---|---|---|\n" << summary.str();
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
  return failed ? 1 : 0;
}

// byte for byte below the first comment, which names the run
int compare_command(const std::vector<std::string>& files) {
  if (files.size() % 2 != 0) throw InputError("compare takes pairs of files: COMMITTED BUILT ...");
  int failed = 0;
  for (std::size_t k = 0; k < files.size(); k += 2) {
    std::optional<std::string> difference =
        difference_below_first_comment(spice::read_text(files[k]), spice::read_text(files[k + 1]));
    if (difference) {
      std::cout << "DIFFERS " << files[k] << " and " << files[k + 1] << ": " << *difference << "\n";
      ++failed;
    } else {
      std::cout << "same below the first comment: " << files[k] << " and " << files[k + 1] << "\n";
    }
  }
  return failed ? 1 : 0;
}

}  // namespace

int main(int argc, char** argv) {
  CLI::App app{"Gipicap: sequential cell characterisation with ngspice"};
  app.require_subcommand(1);

  CharacteriseArguments args;
  CLI::App* characterise = app.add_subcommand("characterise", "Characterise cells at corners and write Liberty");
  characterise->add_option("--cell", args.cells, "cell name, read from cells/NAME.toml")->required();
  characterise->add_option("--corner", args.corners, "corner name, read from corners/NAME.toml")->required();
  characterise->add_option("--out", args.out, "folder of the written library, as OUT/CORNER/CELL.lib");
  characterise->add_option("--build", args.build, "folder of run folders and the cache");
  characterise->add_option("--cache", args.cache, "cache folder (default BUILD/cache)");
  characterise->add_option("--cell-dir", args.cell_dir, "folder of the cell descriptions");
  characterise->add_option("--corner-dir", args.corner_dir, "folder of the corner descriptions");
  characterise->add_option("--decks", args.decks, "folder of the deck templates and the .spiceinit");
  characterise->add_option("--models", args.models, "device model library the decks load, named with $PDK_ROOT");
  characterise->add_option("--netlist", args.netlist, "netlist the decks include, named with $PDK_ROOT or $GIPICAP_ROOT");
  characterise->add_option("--netlist-label", args.netlist_label, "words for the netlist in the Liberty comment");
  characterise->add_option("--limits", args.limits, "the specification's limits file");
  characterise->add_option("--pending", args.pending, "pending list on which every left-out arc must stand");
  characterise->add_option("-j,--jobs", args.jobs, "ngspice runs at once")->check(CLI::PositiveNumber);
  characterise->add_option("--points-per-deck", args.points_per_deck, "points of one deck")->check(CLI::PositiveNumber);
  characterise->add_flag("--kit-grid", args.kit_grid, "the kit's own grid, without refinement");
  characterise->add_flag("--no-cache", args.no_cache, "neither read nor write the cache");

  device::DevicesArguments device_args;
  CLI::App* devices = app.add_subcommand("devices", "Fit the output devices of cells and write their r_DS seeds");
  devices->add_option("--cell", device_args.cells, "cell name, read from cells/NAME.toml")->required();
  devices->add_option("--corner", device_args.corners, "corner name, read from corners/NAME.toml")->required();
  devices->add_option("--out", device_args.out, "folder of the written files, as OUT/CORNER/CELL.devices");
  devices->add_option("--build", device_args.build, "folder of the run folders");
  devices->add_option("--cell-dir", device_args.cell_dir, "folder of the cell descriptions");
  devices->add_option("--corner-dir", device_args.corner_dir, "folder of the corner descriptions");
  devices->add_option("--decks", device_args.decks, "folder of the deck templates and the .spiceinit");
  devices->add_option("--models", device_args.models, "device model library the decks load, named with $PDK_ROOT");
  devices->add_option("--netlist", device_args.netlist, "netlist holding the cells, named with $PDK_ROOT or $GIPICAP_ROOT");
  devices->add_option("-j,--jobs", device_args.jobs, "ngspice runs at once")->check(CLI::PositiveNumber);

  device::CommonSourceArguments stage_args;
  CLI::App* common_source =
      app.add_subcommand("common-source", "Bias one fitted pull-down group as a common-source stage at mid-supply");
  common_source->add_option("--cell", stage_args.cell, "cell name of the written .devices file")->required();
  common_source->add_option("--corner", stage_args.corner, "corner name, read from corners/NAME.toml")->required();
  common_source->add_option("--pin", stage_args.pin, "output pin whose pull-down group is run")->required();
  common_source->add_option("--liberty", stage_args.liberty, "folder of the .devices files, as LIBERTY/CORNER/CELL.devices");
  common_source->add_option("--out", stage_args.out, "folder of the written file, as OUT/CORNER/CELL.common_source");
  common_source->add_option("--build", stage_args.build, "folder of the run folder");
  common_source->add_option("--corner-dir", stage_args.corner_dir, "folder of the corner descriptions");
  common_source->add_option("--decks", stage_args.decks, "folder of the deck templates and the .spiceinit");
  common_source->add_option("--models", stage_args.models, "device model library the deck loads, named with $PDK_ROOT");

  net::NetsArguments net_args;
  CLI::App* nets = app.add_subcommand("nets", "Grow the RC nets from fixed seeds, write SPEF and check their pi models");
  nets->add_option("--corner", net_args.corner, "corner of the written library whose pins load the nets")->required();
  nets->add_option("--cell", net_args.cells, "driving cells, each with its trees")->required();
  nets->add_option("--liberty", net_args.liberty, "folder of the written library");
  nets->add_option("--seeds", net_args.seeds, "the committed seeds");
  nets->add_option("--set-rc", net_args.set_rc, "the flow's per-micron RC, named with $FLOW_HOME");
  nets->add_option("--out", net_args.out, "folder of the SPEF and Verilog, as OUT/CORNER/SET.spef");
  nets->add_option("--report", net_args.report, "write the pi-against-tree report here");
  nets->add_option("--build", net_args.build, "folder of the check runs");
  nets->add_option("--cell-dir", net_args.cell_dir, "folder of the cell descriptions");

  Verify verify_args;
  CLI::App* verify = app.add_subcommand("verify", "Check the Ceff stage against ngspice running the cells on whole trees");
  verify->add_option("--corner", verify_args.corner, "corner of the written library")->required();
  verify->add_option("--nets", verify_args.nets, "SPEF of trees whose sinks carry the receivers' pin capacitance");
  verify->add_option("--transistor-nets", verify_args.transistor_nets,
                     "SPEF of trees whose sinks carry the receivers' own transistor netlists");
  verify->add_option("--score-nets", verify_args.score_nets, "SPEF of trees whose errors are a score and gate nothing");
  verify->add_option("--receiver-levels", verify_args.receiver_levels, "held input levels of each receiver cell");
  verify->add_option("--cell", verify_args.cells, "only the trees of these driving cells");
  verify->add_option("--left-out", verify_args.left_out, "a cell whose misses are reported but fail nothing");
  verify->add_option("--liberty", verify_args.liberty, "folder of the written library");
  verify->add_option("--report", verify_args.report, "write the report here");
  verify->add_option("--build", verify_args.build, "folder of the run folders");
  verify->add_option("--slew", verify_args.slew, "input slew of the related pin, library time unit");
  verify->add_option("-j,--jobs", verify_args.jobs, "ngspice runs at once")->check(CLI::PositiveNumber);

  std::vector<std::string> compared;
  CLI::App* compare = app.add_subcommand("compare", "Compare committed and built files below their first comment");
  compare->add_option("files", compared, "COMMITTED BUILT, in pairs")->required();

  CLI11_PARSE(app, argc, argv);
  try {
    if (characterise->parsed()) return characterise_command(args);
    if (compare->parsed()) return compare_command(compared);
    if (devices->parsed()) return device::devices_command(device_args);
    if (common_source->parsed()) return device::common_source_command(stage_args);
    if (nets->parsed()) return net::nets_command(net_args);
    if (verify->parsed()) return verify_command(verify_args);
  } catch (const std::exception& error) {
    std::cerr << "gipicap: " << error.what() << "\n";
    return 2;
  }
  return 0;
}
