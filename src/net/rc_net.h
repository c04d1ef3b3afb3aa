#pragma once

#include <map>
#include <string>
#include <vector>

namespace gipicap::net {

struct Resistor {
  std::string a, b;  // node names as SPEF writes them
  double ohms = 0;
};

// a cell pin on the net, the driver or a receiver, or a top-level port of the design
struct Connection {
  std::string node;      // "u1:Q", or the port's name
  std::string instance;  // "u1", empty for a port
  std::string cell;      // sky130_fd_sc_hd__dfrtp_1, empty for a port
  std::string pin;       // Q, empty for a port
  bool port = false;
};

// One routed net: wire capacitance to ground at each node and the resistors between
// nodes. The receivers' pin capacitance is not in it, as SPEF does not hold it.
struct RcNet {
  std::string name;
  Connection driver;
  std::vector<Connection> sinks;
  std::map<std::string, double> capacitance;  // farads, by node
  std::vector<Resistor> resistors;
};

}  // namespace gipicap::net
