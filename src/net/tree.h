#pragma once

#include <stdexcept>

#include "net/rc_net.h"

namespace gipicap::net {

class TreeError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// Throws a TreeError naming the net and the node unless the resistors form one tree rooted
// at the driver that reaches every sink and every node with capacitance, with positive
// resistors and non-negative capacitors. A lone driver node without resistors passes.
void check_tree(const RcNet& net);

}  // namespace gipicap::net
