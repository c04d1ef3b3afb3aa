#include "net/tree.h"

#include <cctype>
#include <cmath>
#include <map>
#include <set>
#include <string>

#include "util/text.h"

namespace gipicap::net {

namespace {

bool ground(const std::string& node) {
  std::string lower;
  for (char c : node) lower += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return lower == "0" || lower == "gnd";
}

class Components {
 public:
  std::string root(const std::string& node) {
    auto parent = parents_.find(node);
    if (parent == parents_.end() || parent->second == node) return node;
    std::string top = root(parent->second);
    parents_[node] = top;
    return top;
  }

  // false when the two nodes were already joined
  bool join(const std::string& a, const std::string& b) {
    std::string top_a = root(a), top_b = root(b);
    if (top_a == top_b) return false;
    parents_[top_a] = top_b;
    return true;
  }

 private:
  std::map<std::string, std::string> parents_;
};

}  // namespace

void check_tree(const RcNet& net) {
  auto fail = [&](const std::string& node, const std::string& message) {
    throw TreeError("net " + net.name + ": node " + node + ": " + message);
  };

  // Pins
  if (net.driver.node.empty()) fail("(none)", "the net has no driver node");
  std::set<std::string> pins = {net.driver.node};
  for (const Connection& sink : net.sinks) {
    if (sink.node.empty()) fail("(none)", "a sink has no node");
    if (!pins.insert(sink.node).second) fail(sink.node, "appears twice among the driver and sinks");
  }
  for (const std::string& pin : pins)
    if (ground(pin)) fail(pin, "a pin is named as ground");

  // Elements
  for (const auto& [node, farads] : net.capacitance) {
    if (ground(node)) fail(node, "capacitor on the ground node");
    if (!std::isfinite(farads) || farads < 0)
      fail(node, "capacitance " + format_number("%.6g", farads) + " F is negative or not finite");
  }
  for (const Resistor& resistor : net.resistors) {
    std::string ends = resistor.a + " - " + resistor.b;
    if (ground(resistor.a)) fail(resistor.a, "resistor to ground from " + resistor.b);
    if (ground(resistor.b)) fail(resistor.b, "resistor to ground from " + resistor.a);
    if (!std::isfinite(resistor.ohms) || resistor.ohms <= 0)
      fail(resistor.a,
           "resistor " + ends + " of " + format_number("%.6g", resistor.ohms) + " ohm is not positive and finite");
  }

  // Loops
  Components components;
  for (const Resistor& resistor : net.resistors)
    if (!components.join(resistor.a, resistor.b)) fail(resistor.a, "resistor " + resistor.a + " - " + resistor.b + " closes a loop");

  // Reach from the driver
  std::string driver = components.root(net.driver.node);
  for (const Connection& sink : net.sinks)
    if (components.root(sink.node) != driver) fail(sink.node, "sink has no resistor path to the driver " + net.driver.node);
  for (const auto& entry : net.capacitance)
    if (components.root(entry.first) != driver) fail(entry.first, "floating: no resistor path to the driver " + net.driver.node);
  for (const Resistor& resistor : net.resistors)
    if (components.root(resistor.a) != driver) fail(resistor.a, "floating: no resistor path to the driver " + net.driver.node);
}

}  // namespace gipicap::net
