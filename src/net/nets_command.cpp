#include "net/nets_command.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include "cell/cell.h"
#include "device/seed.h"
#include "liberty/corner.h"
#include "net/pi.h"
#include "net/pi_check.h"
#include "net/sets.h"
#include "net/spef.h"
#include "net/tree.h"
#include "spice/digest.h"
#include "util/text.h"
#include "verify/direct.h"
#include "verify/slew_limit.h"
#include "views/provenance.h"

namespace gipicap::net {

namespace fs = std::filesystem;

namespace {

std::string short_cell(const std::string& cell) {
  const std::string prefix = "sky130_fd_sc_hd__";
  return cell.rfind(prefix, 0) == 0 ? cell.substr(prefix.size()) : cell;
}

// one tree at one edge
struct EdgeFigures {
  std::map<std::string, double> pins;  // farads at each sink
  double r_driver = 0;
  double total = 0;   // farads, wire and pins
  double factor = 0;  // R_pi C2 / (R_d C_total)
  double pi_error = 0;
};

// a run that reaches this share of the factor at max_capacitance has no room left to shield
constexpr double kNearlyAll = 0.9;

struct TreeRow {
  const RcNet* net = nullptr;
  double largest_resistance = 0;
  std::map<std::string, EdgeFigures> edges;
};

}  // namespace

NamedFigure greatest(const std::vector<NamedFigure>& figures, bool by_magnitude) {
  if (figures.empty()) throw std::invalid_argument("no figures to take the greatest of");
  const NamedFigure* found = nullptr;
  for (const NamedFigure& figure : figures) {
    if (!std::isfinite(figure.value))
      throw std::invalid_argument("figure of " + figure.name + " is not finite");
    double value = by_magnitude ? std::fabs(figure.value) : figure.value;
    if (!found || value > (by_magnitude ? std::fabs(found->value) : found->value)) found = &figure;
  }
  return *found;
}

std::string run_bounds(const std::vector<LongRun>& runs) {
  if (runs.empty()) throw std::invalid_argument("no long runs to name the bounds of");
  std::vector<std::string> transition, capacitance;
  for (const LongRun& run : runs) {
    if (run.bound == "max_transition")
      transition.push_back(run.net);
    else if (run.bound == "max_capacitance")
      capacitance.push_back(run.net);
    else
      throw std::invalid_argument("long run " + run.net + " stops at \"" + run.bound +
                                  "\", which is neither max_transition nor max_capacitance");
  }

  auto share = [&](const std::vector<std::string>& names) {
    if (names.size() < runs.size()) return std::to_string(names.size()) + " of the " + std::to_string(runs.size()) + " runs";
    if (runs.size() == 1) return std::string("the one run");
    return runs.size() == 2 ? std::string("both runs") : "all " + std::to_string(runs.size()) + " runs";
  };
  std::string text;
  if (!transition.empty())
    text = "The slew limit, `max_transition`, stops " + share(transition) + " before `max_capacitance`: " +
           join_list(transition) + ".";
  if (!capacitance.empty())
    text += std::string(text.empty() ? "" : " ") + "`max_capacitance` stops " + share(capacitance) +
            " with every slew within `max_transition`: " + join_list(capacitance) + ".";
  return text;
}

int nets_command(const NetsArguments& args) {
  std::vector<DriverCell> drivers;
  for (const std::string& name : args.cells) {
    CellSpec cell = read_cell(fs::path(args.cell_dir) / (name + ".toml"));
    DriverCell driver{cell.name, {}};
    for (const PinSpec& pin : cell.pins)
      if (pin.direction == "output") driver.outputs.push_back(pin.name);
    drivers.push_back(driver);
  }
  Seeds seeds = read_seeds(args.seeds);
  Technology technology = read_set_rc(spice::expand_environment(args.set_rc));
  CellFiles files(fs::path(args.liberty) / args.corner, fs::path(args.left_out) / args.corner);
  verify::SlewLimit timing(files, args.cell_dir,
                           read_corner(read_corner_spec(fs::path("corners") / (args.corner + ".toml"))), args.slew);
  RunLimits limits{[&](const std::string& cell) { return timing.max_transition(cell); },
                   [&](const RcNet& net) { return timing.worst_slew(net); }};
  std::vector<NetSet> sets = grow_sets(technology, seeds, drivers, files, &limits);

  // SPEF AND NETLIST OF EACH SET
  fs::path folder = fs::path(args.out) / args.corner;
  fs::create_directories(folder);
  for (const NetSet& set : sets) {
    for (const RcNet& rc : set.nets) check_tree(rc);
    std::string comment = "Written by Gipicap; do not edit. Run: gipicap nets --corner " + args.corner + ", seeds " +
                          args.seeds + ", wire RC " + args.set_rc + ", pin capacitance from " +
                          files.written_folder().string() + " and, for a cell left out of it, " +
                          files.left_out_folder().string() + ". Wire capacitance only; the receivers' pins are in their Liberty.";
    if (!set.runs.empty())
      comment += " Each run is as long as max_capacitance and default_max_transition allow, as Gipicap's Ceff stage "
                 "times it at an input slew of " + format_number("%g", args.slew) + " on the crossing tables and r_DS "
                 "seeds of the same folders.";
    write_file(folder / (set.name + ".spef"), write_spef({"nets_" + set.name, set.nets, {}}, comment));
    write_file(folder / (set.name + ".v"), write_set_verilog(set, "nets_" + set.name));
  }
  if (args.report.empty()) return 0;

  // PI MODEL AGAINST THE WHOLE TREE AND THE SHIELDING FACTOR, PER EDGE
  // Each net is driven by its cell's r_DS seed for the edge and a 100 ps ramp, the scale of the cell's own edges.
  CornerSpec corner = read_corner_spec(fs::path("corners") / (args.corner + ".toml"));
  fs::path runs = fs::path(args.build) / "pi-check";
  fs::create_directories(runs);
  int index = 0;
  std::map<std::string, std::vector<TreeRow>> rows;
  auto shielding = [&](const RcNet& rc, const std::string& edge) {
    EdgeFigures figures;
    double wire = 0;
    for (const auto& [node, farads] : rc.capacitance) wire += farads;
    figures.total = wire;
    for (const auto& [node, load] : verify::receiver_pins(rc, files)) {
      figures.pins[node] = edge == "rise" ? load.rise : load.fall;
      figures.total += figures.pins[node];
    }
    figures.r_driver = device::read_seed_r_ds(files.file(rc.driver.cell, ".devices"), rc.driver.pin, edge, corner);
    PiModel pi = pi_model(rc, figures.pins);
    figures.factor = shielding_factor(pi, figures.r_driver, figures.total);
    return figures;
  };
  for (const NetSet& set : sets) {
    for (const RcNet& rc : set.nets) {
      TreeRow row{&rc, largest_resistance_to_sink(rc), {}};
      for (const char* edge : {"rise", "fall"}) {
        EdgeFigures figures = shielding(rc, edge);
        PiCheck check = check_pi(rc, figures.pins, figures.r_driver, 100e-12, corner.vdd, runs / std::to_string(index++));
        figures.pi_error = (check.pi_delay - check.tree_delay) / check.tree_delay;
        row.edges[edge] = figures;
      }
      rows[set.name].push_back(row);
    }
  }

  std::ostringstream report;
  report << "<!-- Generated by gipicap nets --report (gipicap nets --corner " << args.corner
         << " --report " << args.report << " at " << describe(git_state(fs::current_path(), {args.out, args.build}))
         << "); do not edit. -->\n\n# Nets and their pi models\n\n";
  report << "The nets are grown by `gipicap nets` from the seeds in `" << args.seeds << "`, with the per-micron "
         << "resistance and capacitance and the via resistances of `" << args.set_rc << "`, and written as SPEF with "
         << "their Verilog netlists under `" << folder.string() << "`. The acceptance, short and stress trees are routed "
         << "in li1 and met1 to met4. A long tree is one straight run in met1 or met2 at minimum width from the driver's "
         << "li1 stub, each sink tapping it through the via stack and an li1 stub to its pin, in sections of at most "
         << "50 um. Its length is the longest whole number of microns that keeps the wire and the larger of the rising "
         << "and falling pins within the driving pin's `max_capacitance`, and the slew at the driving pin and every sink "
         << "within the library's `default_max_transition`, as Gipicap's Ceff stage times it at an input slew of "
         << format_number("%g", args.slew) << " ns over every written arc to the pin and both edges, because no repaired "
         << "route leaves a slower net.\n\n";
  report << "Each net is reduced to a pi model per edge, with the receivers' rise or fall capacitance from our Liberty "
         << "added at their sinks, and ngspice drives the whole tree and the pi model apart from the same source (the "
         << "driving cell's r_DS seed for that edge behind a 100 ps ramp). The pi error is the difference of the 50 % "
         << "crossings at the driving point, pi less tree, over the tree's. The shielding factor is R_pi C2 / (R_d "
         << "C_total), with R_d the r_DS seed of the edge and C_total the wire and pins of the edge. Where it is small "
         << "the wire is weak beside the driver and the net is close to a lumped load.\n\n";

  report << "| Set | Nets | Total C, wire and pins (fF) | Largest resistance to a sink (ohm) | Worst pi error rising | "
            "Worst pi error falling | Largest factor rising | Largest factor falling |\n";
  report << "|---|---|---|---|---|---|---|---|\n";
  for (const NetSet& set : sets) {
    double c_low = 1e9, c_high = 0, r_high = 0;
    std::map<std::string, std::vector<NamedFigure>> errors, factors;  // by edge
    for (const TreeRow& row : rows[set.name]) {
      r_high = std::max(r_high, row.largest_resistance);
      for (const auto& [edge, figures] : row.edges) {
        c_low = std::min(c_low, figures.total);
        c_high = std::max(c_high, figures.total);
        errors[edge].push_back({figures.pi_error, row.net->name});
        factors[edge].push_back({figures.factor, row.net->name});
      }
    }
    report << "| " << set.name << " | " << set.nets.size() << " | " << format_number("%.1f", c_low * 1e15) << " to "
           << format_number("%.1f", c_high * 1e15) << " | " << format_number("%.0f", r_high);
    for (const char* edge : {"rise", "fall"}) {
      NamedFigure worst = greatest(errors[edge], true);
      report << " | " << format_number("%+.3f %%", 100 * worst.value) << " (" << worst.name << ")";
    }
    for (const char* edge : {"rise", "fall"}) {
      NamedFigure most = greatest(factors[edge], false);
      report << " | " << format_number("%.3f", most.value) << " (" << most.name << ")";
    }
    report << " |\n";
  }

  // LONG RUNS
  const NetSet* long_set = nullptr;
  for (const NetSet& set : sets)
    if (set.name == "long") long_set = &set;
  if (long_set) {
    report << "\n## Long runs\n\n";
    std::map<std::string, double> ohms_per_farad;
    for (const char* layer : {"met1", "met2", "met3", "met4"})
      ohms_per_farad[layer] = technology.layer(layer).ohms_per_um / technology.layer(layer).farads_per_um;
    report << "Of the routing layers met2 has the most resistance per farad ("
           << format_number("%.2f", ohms_per_farad["met2"] * 1e-15) << " ohm per fF, met1 "
           << format_number("%.2f", ohms_per_farad["met1"] * 1e-15) << ", met3 "
           << format_number("%.2f", ohms_per_farad["met3"] * 1e-15) << ", met4 "
           << format_number("%.2f", ohms_per_farad["met4"] * 1e-15)
           << "), so under a cell's `max_capacitance` no routed net puts more wire resistance behind the driver than "
           << "a met2 run as long as `max_capacitance` allows. The last columns of the cell table give that run's factor, "
           << "slew aside, as the most that routing can reach on the cell. The worst slew is Gipicap's, over the pins, "
           << "arcs and edges; verify sets it against ngspice.\n\n";
    report << "| Net | Driver | Layer | Run (um) | Sinks | C, wire and larger pins (fF) | Largest resistance to a sink "
              "(ohm) | Bound | Worst slew (ps) | Factor rising | Factor falling |\n";
    report << "|---|---|---|---|---|---|---|---|---|---|---|\n";
    std::map<std::string, std::map<std::string, double>> reached, most;  // by cell and edge
    std::map<std::string, std::set<std::string>> cell_bounds;
    for (std::size_t k = 0; k < long_set->nets.size(); ++k) {
      const RcNet& rc = long_set->nets[k];
      const LongRun& run = long_set->runs.at(k);
      const TreeRow& row = rows["long"].at(k);
      report << "| " << rc.name << " | " << short_cell(rc.driver.cell) << " " << rc.driver.pin << " | " << run.layer
             << " | " << format_number("%.0f", run.length) << " | " << rc.sinks.size() << " | "
             << format_number("%.1f", run.capacitance * 1e15) << " | " << format_number("%.0f", row.largest_resistance)
             << " | " << run.bound << " | " << format_number("%.0f", run.worst_slew * 1e12) << " | "
             << format_number("%.3f", row.edges.at("rise").factor) << " | "
             << format_number("%.3f", row.edges.at("fall").factor) << " |\n";
      const std::string& cell = rc.driver.cell;
      cell_bounds[cell].insert(run.bound);
      for (const auto& [edge, figures] : row.edges) reached[cell][edge] = std::max(reached[cell][edge], figures.factor);
      if (run.layer != "met2") continue;
      for (const char* edge : {"rise", "fall"})
        most[cell][edge] = std::max(most[cell][edge], shielding(run.at_max_capacitance, edge).factor);
    }

    report << "\n| Cell | Runs stop at | Factor rising | Factor falling | met2 at max_capacitance, rising | met2 at "
              "max_capacitance, falling |\n|---|---|---|---|---|---|\n";
    std::vector<std::string> shielded, tested;
    for (const DriverCell& driver : drivers) {
      const std::string& cell = driver.cell;
      std::string bounds = join_list({cell_bounds[cell].begin(), cell_bounds[cell].end()});
      report << "| " << short_cell(cell) << " | " << bounds << " | " << format_number("%.3f", reached[cell]["rise"])
             << " | " << format_number("%.3f", reached[cell]["fall"]) << " | " << format_number("%.3f", most[cell]["rise"])
             << " | " << format_number("%.3f", most[cell]["fall"]) << " |\n";
      (reached[cell]["fall"] >= kNearlyAll * most[cell]["fall"] ? shielded : tested).push_back(short_cell(cell));
    }
    report << "\n" << run_bounds(long_set->runs) << "\n\n";
    if (!shielded.empty())
      report << "On " << join_list(shielded) << " the runs reach at least " << format_number("%.0f", 100 * kNearlyAll)
             << " % of the falling factor that a met2 run at `max_capacitance` gives, so real routing cannot shield "
             << (shielded.size() == 1 ? "that cell" : "those cells") << " further, and for "
             << (shielded.size() == 1 ? "it" : "them") << " the long set is a heavy-load test. ";
    if (!tested.empty())
      report << "On " << join_list(tested) << " the runs stay below that share, with the wire strong beside the "
             << "driver, and that is where the method is tested.";
    report << "\n";
  }

  // EVERY TREE
  for (const NetSet& set : sets) {
    report << "\n## Trees of the " << set.name << " set\n\n";
    report << "| Net | Driver | Sinks | C rising (fF) | C falling (fF) | Largest resistance to a sink (ohm) | Factor "
              "rising | Factor falling | Pi error rising | Pi error falling |\n";
    report << "|---|---|---|---|---|---|---|---|---|---|\n";
    for (const TreeRow& row : rows[set.name]) {
      const EdgeFigures& rise = row.edges.at("rise");
      const EdgeFigures& fall = row.edges.at("fall");
      report << "| " << row.net->name << " | " << short_cell(row.net->driver.cell) << " " << row.net->driver.pin
             << " | " << row.net->sinks.size() << " | " << format_number("%.1f", rise.total * 1e15) << " | "
             << format_number("%.1f", fall.total * 1e15) << " | " << format_number("%.0f", row.largest_resistance)
             << " | " << format_number("%.3f", rise.factor) << " | " << format_number("%.3f", fall.factor) << " | "
             << format_number("%+.3f %%", 100 * rise.pi_error) << " | " << format_number("%+.3f %%", 100 * fall.pi_error)
             << " |\n";
    }
  }
  write_file(args.report, report.str());
  return 0;
}

}  // namespace gipicap::net
