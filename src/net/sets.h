#pragma once

#include <cstdint>
#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "net/generate.h"
#include "net/rc_net.h"

namespace gipicap::net {

// rise and fall capacitance of each input pin, farads, read from a written Liberty file
std::map<std::string, Receiver> liberty_inputs(const std::filesystem::path& liberty, const std::string& cell);

// max_capacitance of an output pin, farads
double liberty_max_capacitance(const std::filesystem::path& liberty, const std::string& cell, const std::string& pin);

struct Seeds {
  std::uint64_t acceptance = 0;  // used for nothing else
  std::uint64_t short_net = 0;
  std::uint64_t stress = 0;
  int trees_per_cell = 0;
  std::filesystem::path source;
};

Seeds read_seeds(const std::filesystem::path& toml);

struct DriverCell {
  std::string cell;
  std::vector<std::string> outputs;  // taken in turn, tree by tree
};

struct NetSet {
  std::string name;         // acceptance, short, stress
  std::vector<RcNet> nets;  // instance names are unique over the set
};

// The three sets at one corner. Tree k of a cell draws its seed from the set's seed, the
// cell's place in the list and k; its sink count and target load follow from k.
std::vector<NetSet> grow_sets(const Technology& technology, const Seeds& seeds, const std::vector<DriverCell>& drivers,
                              const std::filesystem::path& liberty_folder);

// the largest resistance from the driver to any sink, ohms
double largest_resistance_to_sink(const RcNet& net);

// a Verilog netlist that instantiates every driver and receiver of a set on its net, for
// OpenSTA; a net with a port connection throws std::invalid_argument
std::string write_set_verilog(const NetSet& set, const std::string& module);

}  // namespace gipicap::net
