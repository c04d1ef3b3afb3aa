#pragma once

#include <cstdint>
#include <filesystem>
#include <string>
#include <vector>

#include "net/rc_net.h"

namespace gipicap::net {

struct LayerRc {
  std::string layer;
  double ohms_per_um = 0, farads_per_um = 0;
};

struct ViaRc {
  std::string via;
  double ohms = 0;  // one cut
};

struct Technology {
  std::vector<LayerRc> layers;
  std::vector<ViaRc> vias;

  const LayerRc& layer(const std::string& name) const;
  const ViaRc& via(const std::string& name) const;
};

// The set_layer_rc lines of the flow's setRC.tcl, which OpenROAD reads in the Liberty's units:
// kOhm and pF per um for a layer, kOhm for a via. Every layer li1 to met5 and every via mcon to
// via4 must be there.
Technology read_set_rc(const std::filesystem::path& tcl);

// farads, from our own Liberty
struct Receiver {
  std::string cell, pin;
  double rise_capacitance = 0, fall_capacitance = 0;
};

struct TreeSpec {
  std::string name;
  Connection driver;                // node "u0:Q"
  std::vector<Receiver> receivers;  // one to six; sink k is instance "u<k>"
  double total_capacitance = 0;     // farads: wire plus the receivers' mean pin capacitance
  bool stress = false;              // long li1 runs and far loads behind several kOhm
};

RcNet grow_tree(const Technology& technology, const TreeSpec& spec, std::uint64_t seed);

}  // namespace gipicap::net
