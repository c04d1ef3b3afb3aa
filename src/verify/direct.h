#pragma once

#include <cstddef>
#include <filesystem>
#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "cell/cell.h"
#include "liberty/corner.h"
#include "net/rc_net.h"
#include "spice/pool.h"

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

// One routed net with its receivers' pins, by sink node. With receivers, one per sink in the
// order of net.sinks, the direct runs load each sink with the receiver's transistors instead
// of its pin capacitance; the pins still serve the Ceff stage and the window.
struct Tree {
  net::RcNet net;
  std::map<std::string, PinLoad> pins;
  std::vector<Receiver> receivers;
};

// rise and fall capacitance of every sink, from liberty_folder/<cell>.lib
std::map<std::string, PinLoad> receiver_pins(const net::RcNet& net, const std::filesystem::path& liberty_folder);

// Held levels of each receiver cell, by cell and pin, from a TOML file of one table per cell.
// Throws on a level that is not 0 or 1 and on a value that is not a table of levels.
std::map<std::string, std::map<std::string, int>> read_receiver_levels(const std::filesystem::path& toml);

// The receivers of a net's sinks, from their cells' descriptions and held levels; throws
// naming the sink when a cell is missing or its levels do not cover exactly its other inputs.
std::vector<Receiver> net_receivers(const net::RcNet& net, const std::map<std::string, CellSpec>& cells,
                                    const std::map<std::string, std::map<std::string, int>>& levels);

// One arc of the cell, driven as its characterisation deck drives it: the related pin ramps
// over `slew`, the other pins move over `fast_slew` and the side pins hold their levels.
struct Stimulus {
  const CellSpec* cell = nullptr;
  const ArcSpec* arc = nullptr;
  std::size_t side_state = 0;  // into arc->side_states
  const Corner* corner = nullptr;
  double slew = 0;       // library time unit
  double fast_slew = 0;  // library time unit
  // Seconds per stimulus window. The delay moves by some 20 fs per nanosecond of window, so
  // decks whose delays are compared must share it.
  double window = 0;
  std::string models;   // as the deck names it, $PDK_ROOT/...
  std::string netlist;  // as the deck names it
  std::filesystem::path decks = "decks";
};

// The cell's window (base + per_pf * load + twice the slower ramp) for the largest load among
// the trees, wire and pins, and `largest_lumped`, plus five times the slowest sink's Elmore delay.
double stimulus_window(const CellSpec& cell, const Corner& corner, double slew, const std::vector<Tree>& trees,
                       double largest_lumped);

// the largest lumped load, farads, that a window carries by the cell's rule
double window_load(const CellSpec& cell, const Corner& corner, double slew, double window);

// One copy of the cell in a deck. It drives a whole tree with the receivers' pins of its edge,
// or, with no tree, a lumped capacitor; it is timed on its one output edge.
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

// Reads "gipicap copy=N name=value". Throws DirectError, naming the copy and the name, on a
// value that is missing, printed twice, unknown, empty, garbled or not finite, on a copy that
// is not in the deck, on a line that does not parse, on an error line or a non-zero exit status.
std::vector<CopyRun> parse_copies(const std::string& output, int exit_status, const std::vector<Copy>& copies,
                                  double slew_derate);

struct DirectStats {
  int decks = 0;
  int copies = 0;
  double seconds = 0;  // ngspice wall time, summed over the decks
};

// Runs the copies in decks of at most copies_per_deck, in parallel over the pool's workers.
std::vector<CopyRun> run_copies(const Stimulus& stimulus, const std::vector<Copy>& copies,
                                const spice::PoolOptions& pool, int copies_per_deck = 8, DirectStats* stats = nullptr);

struct TreeRun {
  std::string net;
  CopyRun rise, fall;
};

// each tree for both output edges, in the order of the trees
std::vector<TreeRun> run_trees(const Stimulus& stimulus, const std::vector<Tree>& trees,
                               const spice::PoolOptions& pool, int copies_per_deck = 8, DirectStats* stats = nullptr);

// EQUAL-DELAY SEARCH

struct LoadRange {
  double lowest = 0, highest = 0;  // farads
};

struct SearchLimits {
  int steps = 8;
  double fraction = 1e-3;      // of the load
  double absolute = 0.05e-15;  // farads
};

struct SearchStart {
  double target = 0;             // seconds
  double first = 0, second = 0;  // farads, two distinct loads to begin from
};

struct SearchResult {
  double load = 0;           // farads
  double low = 0, high = 0;  // the last bracket
  int steps = 0;
};

// a search that ends without its load: the last bracket, or the last two loads if none was found
class SearchError : public std::runtime_error {
 public:
  SearchError(const std::string& message, double low, double high)
      : std::runtime_error(message), low(low), high(high) {}
  double low, high;
};

struct Probe {
  std::size_t search = 0;
  double load = 0;
};

// The load whose delay meets each search's target. Each step is one call of delays_of with the
// probes of every open search, the first with both starts, and it returns their delays in order.
// Inside a bracket a probe keeps half the tolerance from either end, so that the last steps close
// the bracket from both sides; an end kept twice has its weight halved (Illinois). Probes stay in
// the range, whose lower end is clamped at zero. A search is done when its bracket is no wider
// than the larger of fraction * load and absolute.
std::vector<SearchResult> secant_search(const std::vector<SearchStart>& searches, LoadRange range,
                                        const std::function<std::vector<double>(const std::vector<Probe>&)>& delays_of,
                                        const SearchLimits& limits = {});

struct EqualLoad {
  double rise = 0, fall = 0;  // farads
  int rise_steps = 0, fall_steps = 0;
};

// The lumped load of equal driver-pin delay for each tree and edge, against the trees' runs
// with the same stimulus. The searches start from C1 of the tree's pi model and its total
// capacitance; the range is the table's loads, cut to what the stimulus window carries.
std::vector<EqualLoad> equal_delay_loads(const Stimulus& stimulus, const std::vector<Tree>& trees,
                                         const std::vector<TreeRun>& runs, LoadRange range,
                                         const spice::PoolOptions& pool, int copies_per_deck = 8,
                                         DirectStats* stats = nullptr, const SearchLimits& limits = {});

}  // namespace gipicap::verify
