#pragma once

#include <cstddef>
#include <filesystem>
#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "cell/cell.h"
#include "liberty/cell_files.h"
#include "liberty/corner.h"
#include "net/rc_net.h"
#include "spice/pool.h"
#include "verify/search.h"

namespace gipicap::verify {

// a deck that cannot be rendered, or its output, which fails as a whole
class DirectError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

enum class Edge { rise, fall };  // of the arc's output
const char* edge_name(Edge edge);

// farads at one receiver pin
struct PinLoad {
  double rise = 0, fall = 0;
};

// a receiver's own transistors at a sink, with its other inputs held
struct Receiver {
  const CellSpec* cell = nullptr;
  std::map<std::string, int> levels;  // every input but the one on the net, 0 or 1
};

// A routed net with its receivers' pins by sink node. Receivers, one per sink, replace the pin
// capacitors in the direct runs only.
struct Tree {
  net::RcNet net;
  std::map<std::string, PinLoad> pins;
  std::vector<Receiver> receivers;
};

// rise and fall capacitance of every sink, from liberty_folder/<cell>.lib, and 0 at a port
std::map<std::string, PinLoad> receiver_pins(const net::RcNet& net, const CellFiles& files);

// held levels by cell and pin, one TOML table a cell, each level 0 or 1
std::map<std::string, std::map<std::string, int>> read_receiver_levels(const std::filesystem::path& toml);

// receivers of the net's sinks; each must hold exactly its other inputs, and a port sink fails
std::vector<Receiver> net_receivers(const net::RcNet& net, const std::map<std::string, CellSpec>& cells,
                                    const std::map<std::string, std::map<std::string, int>>& levels);

// one arc as its characterisation deck drives it
struct Stimulus {
  const CellSpec* cell = nullptr;
  const ArcSpec* arc = nullptr;
  std::size_t side_state = 0;  // into arc->side_states
  const Corner* corner = nullptr;
  double slew = 0;       // related pin, library time unit
  double fast_slew = 0;  // other moving pins, library time unit
  // Seconds per stimulus window. The delay moves by some 20 fs per nanosecond of window, so
  // decks whose delays are compared must share it.
  double window = 0;
  std::string models;   // as the deck names it, $PDK_ROOT/...
  std::string netlist;  // as the deck names it
  std::filesystem::path decks = "decks";
};

// the cell's window at the largest load, plus five times the slowest sink's Elmore delay
double stimulus_window(const CellSpec& cell, const Corner& corner, double slew, const std::vector<Tree>& trees,
                       double largest_lumped);

// the largest lumped load, farads, that a window carries by the cell's rule
double window_load(const CellSpec& cell, const Corner& corner, double slew, double window);

// one copy of the cell on a tree, or with no tree on a lumped capacitor
struct Copy {
  Edge edge = Edge::rise;
  const Tree* tree = nullptr;
  double lumped = 0;  // farads
};

struct Timing {
  double delay = 0;  // seconds from the related pin's input threshold to the output threshold
  double slew = 0;   // seconds between the slew thresholds, divided by the slew derate
};

struct CopyRun {
  Timing driver;
  std::vector<Timing> sinks;  // in the order of net.sinks
};

// the names a copy prints: driver_delay, driver_slew, then sinkN_delay and sinkN_slew
std::vector<std::string> copy_measures(const Copy& copy);

// one transient of all the copies, numbered from 1
std::string copies_deck(const Stimulus& stimulus, const std::vector<Copy>& copies);

// "gipicap copy=N name=value"; anything missing, doubled, garbled or an error line throws
std::vector<CopyRun> parse_copies(const std::string& output, int exit_status, const std::vector<Copy>& copies,
                                  double slew_derate);

struct DirectStats {
  int decks = 0;
  int copies = 0;
  double seconds = 0;  // ngspice wall time, summed over the decks
};

// decks of at most copies_per_deck, in parallel over the pool's workers
std::vector<CopyRun> run_copies(const Stimulus& stimulus, const std::vector<Copy>& copies,
                                const spice::PoolOptions& pool, int copies_per_deck = 8, DirectStats* stats = nullptr);

// a tree's runs by output edge
struct TreeRun {
  std::string net;
  std::map<Edge, CopyRun> edges;
};

// each tree on each of the edges, in the order of the trees
std::vector<TreeRun> run_trees(const Stimulus& stimulus, const std::vector<Tree>& trees, const std::vector<Edge>& edges,
                               const spice::PoolOptions& pool, int copies_per_deck = 8, DirectStats* stats = nullptr);

// index of the state of largest driver-pin delay, the first on a tie, as a table keeps the slowest
std::size_t slowest_state(const std::vector<const CopyRun*>& states);

// one tree and edge whose driver-pin delay a lumped load must meet
struct EqualTarget {
  const Tree* tree = nullptr;
  Edge edge = Edge::rise;
  double delay = 0;  // seconds
};

// Lumped load of equal driver-pin delay for each target, searched from C1 of the tree's pi
// model and its total capacitance, within what the stimulus window carries.
std::vector<SearchResult> equal_delay_loads(const Stimulus& stimulus, const std::vector<EqualTarget>& targets,
                                            LoadRange range, const spice::PoolOptions& pool, int copies_per_deck = 8,
                                            DirectStats* stats = nullptr, const SearchLimits& limits = {});

}  // namespace gipicap::verify
