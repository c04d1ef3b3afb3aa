// O'Brien and Savarino, "Modeling the driving-point characteristic of resistive
// interconnect for accurate delay estimation".
#include "net/pi.h"

#include <cmath>
#include <set>
#include <stdexcept>

#include "util/text.h"

namespace gipicap::net {

namespace {

void check_value(const std::string& where, double value) {
  if (!std::isfinite(value) || value < 0)
    throw std::invalid_argument(where + " is " + format_number("%.6g", value) + ", not a finite value of 0 or more");
}

}  // namespace

RootedTree rooted_tree(const RcNet& net, const std::map<std::string, double>& pin_capacitance) {
  const std::string name = "net " + net.name;
  if (net.driver.node.empty()) throw std::invalid_argument(name + ": the driver has no node");

  // sinks and their pins
  std::set<std::string> sink_nodes;
  for (const Connection& sink : net.sinks) {
    if (sink.node.empty()) throw std::invalid_argument(name + ": a sink has no node");
    if (!sink_nodes.insert(sink.node).second) throw std::invalid_argument(name + ": two sinks on node " + sink.node);
    if (!pin_capacitance.count(sink.node))
      throw std::invalid_argument(name + ": no pin capacitance for sink " + sink.node);
  }
  for (const auto& [node, farads] : pin_capacitance) {
    if (!sink_nodes.count(node))
      throw std::invalid_argument(name + ": pin capacitance on " + node + ", which is no sink of the net");
    check_value(name + ": pin capacitance on " + node, farads);
  }

  // nodes and resistors
  std::map<std::string, int> index;
  RootedTree tree;
  auto add = [&](const std::string& node) {
    auto [entry, added] = index.emplace(node, static_cast<int>(tree.node.size()));
    if (added) {
      tree.node.push_back(node);
      tree.parent.push_back(-1);
      tree.ohms.push_back(0);
      tree.capacitance.push_back(0);
    }
    return entry->second;
  };
  add(net.driver.node);
  for (const std::string& node : sink_nodes) add(node);
  for (const auto& [node, farads] : net.capacitance) {
    check_value(name + ": wire capacitance on " + node, farads);
    add(node);
  }
  std::vector<std::vector<std::pair<int, int>>> edges;  // neighbour, resistor
  for (std::size_t k = 0; k < net.resistors.size(); ++k) {
    const Resistor& resistor = net.resistors[k];
    check_value(name + ": resistor " + resistor.a + " " + resistor.b, resistor.ohms);
    if (resistor.a == resistor.b) throw std::invalid_argument(name + ": resistor from " + resistor.a + " to itself");
    int a = add(resistor.a);
    int b = add(resistor.b);
    edges.resize(tree.node.size());
    edges[a].push_back({b, static_cast<int>(k)});
    edges[b].push_back({a, static_cast<int>(k)});
  }
  edges.resize(tree.node.size());

  // breadth first from the driver
  std::vector<int> order = {0};
  std::vector<int> through(tree.node.size(), -1);
  std::vector<bool> reached(tree.node.size(), false);
  reached[0] = true;
  for (std::size_t head = 0; head < order.size(); ++head) {
    int node = order[head];
    for (auto [next, resistor] : edges[node]) {
      if (resistor == through[node]) continue;
      if (reached[next])
        throw std::invalid_argument(name + ": the resistors close a loop at " + tree.node[next]);
      reached[next] = true;
      through[next] = resistor;
      tree.parent[next] = node;
      tree.ohms[next] = net.resistors[resistor].ohms;
      order.push_back(next);
    }
  }
  for (std::size_t k = 0; k < tree.node.size(); ++k)
    if (!reached[k]) throw std::invalid_argument(name + ": the driver does not reach " + tree.node[k]);

  // renumbered in breadth-first order
  std::vector<int> position(tree.node.size());
  for (std::size_t k = 0; k < order.size(); ++k) position[order[k]] = static_cast<int>(k);
  RootedTree sorted;
  for (int k : order) {
    const std::string& node = tree.node[k];
    double farads = 0;
    if (auto wire = net.capacitance.find(node); wire != net.capacitance.end()) farads += wire->second;
    if (auto pin = pin_capacitance.find(node); pin != pin_capacitance.end()) farads += pin->second;
    sorted.node.push_back(node);
    sorted.parent.push_back(tree.parent[k] < 0 ? -1 : position[tree.parent[k]]);
    sorted.ohms.push_back(tree.ohms[k]);
    sorted.capacitance.push_back(farads);
  }
  return sorted;
}

Moments driving_point_moments(const RootedTree& tree) {
  std::size_t size = tree.node.size();
  if (size == 0 || tree.parent.size() != size || tree.ohms.size() != size || tree.capacitance.size() != size)
    throw std::invalid_argument("a rooted tree with lists of unequal length");

  // leaves to root
  std::vector<long double> a1(size, 0), a2(size, 0), a3(size, 0);
  for (std::size_t k = size; k-- > 0;) {
    a1[k] += tree.capacitance[k];
    if (k == 0) break;
    int parent = tree.parent[k];
    if (parent < 0 || static_cast<std::size_t>(parent) >= k)
      throw std::invalid_argument("node " + tree.node[k] + " of a rooted tree does not follow its parent");
    long double r = tree.ohms[k];
    a1[parent] += a1[k];
    a2[parent] += a2[k] - r * a1[k] * a1[k];
    a3[parent] += a3[k] - 2 * r * a1[k] * a2[k] + r * r * a1[k] * a1[k] * a1[k];
  }
  return {static_cast<double>(a1[0]), static_cast<double>(a2[0]), static_cast<double>(a3[0])};
}

Moments driving_point_moments(const RcNet& net, const std::map<std::string, double>& pin_capacitance) {
  return driving_point_moments(rooted_tree(net, pin_capacitance));
}

PiModel reduce(const Moments& moments) {
  const auto& [y1, y2, y3] = moments;
  std::string shown =
      "moments " + format_number("%.6g", y1) + " " + format_number("%.6g", y2) + " " + format_number("%.6g", y3);
  if (!std::isfinite(y1) || !std::isfinite(y2) || !std::isfinite(y3))
    throw std::invalid_argument(shown + " are not finite");
  if (y1 < 0 || y2 > 0 || y3 < 0) throw std::invalid_argument(shown + " have a sign no RC tree gives");
  if (y2 == 0) {
    if (y3 != 0) throw std::invalid_argument(shown + ": a third moment without a second");
    return {y1, 0, 0};
  }
  if (y3 == 0) throw std::invalid_argument(shown + ": a second moment without a third");

  long double c2 = static_cast<long double>(y2) * y2 / y3;
  long double c1 = y1 - c2;
  long double r = -(static_cast<long double>(y3) * y3) / (static_cast<long double>(y2) * y2 * y2);

  // A tree whose whole capacitance sits behind one resistor gives C1 = 0 exactly, which
  // rounding can leave a few ulps below 0; only that much is set to 0.
  if (c1 < 0) {
    if (c1 < -1e-12L * y1) throw std::invalid_argument(shown + " give C2 above the total capacitance");
    c1 = 0;
  }
  return {static_cast<double>(c1), static_cast<double>(r), static_cast<double>(c2)};
}

PiModel pi_model(const RcNet& net, const std::map<std::string, double>& pin_capacitance) {
  return reduce(driving_point_moments(net, pin_capacitance));
}

double shielding_factor(const PiModel& pi, double r_driver, double total) {
  if (!(r_driver > 0) || !std::isfinite(r_driver))
    throw std::invalid_argument("driver resistance " + format_number("%.6g", r_driver) + " is not positive");
  if (!(total > 0) || !std::isfinite(total))
    throw std::invalid_argument("net capacitance " + format_number("%.6g", total) + " F is not positive");
  return pi.r * pi.c2 / (r_driver * total);
}

}  // namespace gipicap::net
