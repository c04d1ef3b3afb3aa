// O'Brien and Savarino, "Modeling the driving-point characteristic of resistive
// interconnect for accurate delay estimation".
#pragma once

#include <map>
#include <string>
#include <vector>

#include "net/rc_net.h"

namespace gipicap::net {

// Y(s) = y1 s + y2 s^2 + y3 s^3 + ... at the driver
struct Moments {
  double y1 = 0, y2 = 0, y3 = 0;
};

// C1 at the driver, R, C2 at its far side
struct PiModel {
  double c1 = 0, r = 0, c2 = 0;
};

// The tree from the driver outwards. node[0] is the driver node; every other node has
// its parent earlier in the list and the resistance to it. capacitance holds the wire
// capacitance plus any pin capacitance, in farads.
struct RootedTree {
  std::vector<std::string> node;
  std::vector<int> parent;
  std::vector<double> ohms;
  std::vector<double> capacitance;
};

// Throws std::invalid_argument on a loop, a node the driver does not reach, a negative
// or non-finite value, two sinks on one node, or a pin capacitance that is negative, on
// a node that is no sink, or missing for a sink (every sink needs one, even 0).
RootedTree rooted_tree(const RcNet& net, const std::map<std::string, double>& pin_capacitance);

// pin_capacitance: farads added at each sink node, the receivers' rise_capacitance for a
// rising net and fall_capacitance for a falling one
Moments driving_point_moments(const RcNet& net, const std::map<std::string, double>& pin_capacitance);
Moments driving_point_moments(const RootedTree& tree);

// C2 = y2^2/y3, C1 = y1 - C2, R = -y3^2/y2^3; y2 == 0 (purely capacitive) gives C1 = y1
// and R = C2 = 0. Throws std::invalid_argument on moments no RC tree has.
PiModel reduce(const Moments& moments);

PiModel pi_model(const RcNet& net, const std::map<std::string, double>& pin_capacitance);

// R C2 / (r_driver total): how far the wire shields its far capacitance from the driver, with
// total the net's wire and pin capacitance in farads. Throws std::invalid_argument on an
// r_driver or total that is not positive.
double shielding_factor(const PiModel& pi, double r_driver, double total);

}  // namespace gipicap::net
