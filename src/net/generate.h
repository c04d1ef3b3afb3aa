#pragma once

#include <cstdint>
#include <filesystem>
#include <random>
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

// One straight run in met1 or met2 from the driver, each sink tapping it through the via stack
// and an li1 stub to its pin.
struct RunSpec {
  std::string name;
  Connection driver;                // node "u0:Q"
  std::vector<Receiver> receivers;  // one to six; sink k is instance "u<k>"
  std::string layer;                // met1 or met2
  double length = 0;                // um of the run
  double driver_stub = 0;           // um of li1 from the driver pin to the via stack
  std::vector<double> taps;         // share of the run at each sink's tap, in (0, 1]
  std::vector<double> stubs;        // um of li1 from each tap to its pin
  double section = 0;               // longest section of the run, um
};

RcNet grow_run(const Technology& technology, const RunSpec& spec);

// farads of wire on the run with its stubs
double run_wire(const Technology& technology, const RunSpec& spec);

// Uniform draws from a 64-bit Mersenne twister, 53 bits a number, so that a seed gives the
// same draws on every machine.
class Draw {
 public:
  explicit Draw(std::uint64_t seed) : engine_(seed) {}
  explicit Draw(std::seed_seq& seeds) : engine_(seeds) {}

  double unit() { return static_cast<double>(engine_() >> 11) * 0x1.0p-53; }  // [0, 1)
  double between(double low, double high) { return low + (high - low) * unit(); }
  std::size_t below(std::size_t count);
  std::uint64_t raw() { return engine_(); }

 private:
  std::mt19937_64 engine_;
};

}  // namespace gipicap::net
