#pragma once

#include <cstdint>
#include <filesystem>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "liberty/cell_files.h"

#include "net/generate.h"
#include "net/rc_net.h"

namespace gipicap::net {

// rise and fall capacitance of each input pin, farads, read from a written Liberty file
std::map<std::string, Receiver> liberty_inputs(const std::filesystem::path& liberty, const std::string& cell);

// default_max_transition of a written Liberty file, seconds
double liberty_max_transition(const std::filesystem::path& liberty);

// max_capacitance of an output pin, farads
double liberty_max_capacitance(const std::filesystem::path& liberty, const std::string& cell, const std::string& pin);

// one part of a set: the trees that one seed grows under one draw version
struct SeedPart {
  int draw = 0;
  std::uint64_t seed = 0;
  int trees = 0;  // a cell's trees; none on the short set and under draw 3
};

// Draw 1 fixes a tree's load, sink count and receivers by its cell and number, so that its
// seed moves only the geometry; the committed sets keep it. Draw 2 draws every free choice
// of a tree from its seed. Draw 3, for the long set only, gives each output that the set's
// earlier parts left without a met1 or a met2 run one of each, and draws the rest as draw 2.
struct Seeds {
  std::map<std::string, std::vector<SeedPart>> sets;  // acceptance, short, stress, long
  std::filesystem::path source;
};

Seeds read_seeds(const std::filesystem::path& toml);

// the sets in the order they are grown and reported
inline const std::vector<std::string> kSetNames = {"acceptance", "short", "stress", "long"};

struct DriverCell {
  std::string cell;
  std::vector<std::string> outputs;  // taken in turn, tree by tree, under draw 1
};

// What bounds a long run: the driving pin's max_capacitance, and the slew of every pin of the
// net, which a repaired route keeps within the library's default_max_transition.
struct RunLimits {
  std::function<double(const std::string& cell)> max_transition;  // seconds
  std::function<double(const RcNet&)> worst_slew;                 // seconds, over the driving pin's arcs and edges
};

// how a long run was sized
struct LongRun {
  std::string net, layer;
  double length = 0;       // um
  std::string bound;       // max_capacitance or max_transition
  double capacitance = 0;  // farads, wire and the larger of the rising and falling pins
  double worst_slew = 0;   // seconds
  RcNet at_max_capacitance;  // the same run as long as max_capacitance allows, slew aside
};

struct NetSet {
  std::string name;             // acceptance, short, stress, long
  std::vector<RcNet> nets;      // instance names are unique over the set
  std::vector<LongRun> runs;    // the long set's, one a net
};

// The sets at one corner, those the seeds name. The long set needs limits.
std::vector<NetSet> grow_sets(const Technology& technology, const Seeds& seeds, const std::vector<DriverCell>& drivers,
                              const CellFiles& files, const RunLimits* limits = nullptr);

// Longest run of whole microns, from one um to a limit, that fits: bisection with at most
// 40 steps. Throws std::runtime_error when one um does not fit.
double longest_run(double limit, const std::function<bool(double)>& fits);

// the largest resistance from the driver to any sink, ohms
double largest_resistance_to_sink(const RcNet& net);

// a Verilog netlist that instantiates every driver and receiver of a set on its net, for
// OpenSTA; a net with a port connection throws std::invalid_argument
std::string write_set_verilog(const NetSet& set, const std::string& module);

}  // namespace gipicap::net
