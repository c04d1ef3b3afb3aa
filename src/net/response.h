#pragma once

#include <map>
#include <string>
#include <vector>

#include "net/rc_net.h"

namespace gipicap::net {

// 0 V before t0, a straight rise to vdd over dt, then vdd; dt == 0 is a step.
// Seconds and volts.
struct Ramp {
  double t0 = 0, dt = 0, vdd = 0;
};

// Every node of an RC tree driven through r_driver by a rising ramp, in closed form:
// the tree's modes come from the symmetric eigen-decomposition of C^-1/2 G C^-1/2.
// Nodes without capacitance are first taken out of G by Kron reduction; each follows its
// neighbours and the source ramp without lag, so it has the same modes plus a share of the
// ramp itself. A falling net is the mirror, vdd minus the rising voltage.
//
// The constructor throws std::invalid_argument on whatever rooted_tree() refuses, a tree
// where no node has capacitance, a 0 Ohm resistor or an r_driver that is not positive, and
// std::runtime_error when the tree is too stiff for the modes to reach vdd in double
// precision.
class TreeResponse {
 public:
  TreeResponse(const RcNet& net, const std::map<std::string, double>& pin_capacitance, double r_driver);

  double voltage(const std::string& node, const Ramp& ramp, double t) const;

  // First time the node reaches fraction * vdd, to 1e-15 s. Throws std::invalid_argument
  // on a fraction outside (0, 1) and std::runtime_error when the node never gets there.
  double crossing(const std::string& node, const Ramp& ramp, double fraction) const;

  // breadth first from the driver node
  const std::vector<std::string>& nodes() const { return nodes_; }

  // rates of the modes, 1/s, lowest first; one for each node with capacitance
  const std::vector<double>& rates() const { return rates_; }

 private:
  int index(const std::string& node) const;
  double evaluate(int node, const Ramp& ramp, double t) const;

  std::vector<std::string> nodes_;
  std::map<std::string, int> index_;
  std::vector<double> rates_;
  std::vector<double> weights_;  // node by mode, row-major
  std::vector<double> direct_;   // share of the source ramp by node; with the row, sums to 1
};

}  // namespace gipicap::net
