#include "net/response.h"

#include <Eigen/Dense>
#include <cmath>
#include <stdexcept>

#include "net/pi.h"
#include "util/text.h"

namespace gipicap::net {

namespace {

// Each node's weights must sum to 1 so that it settles at vdd; a larger miss means the
// eigen solver has lost the slow modes under the fast ones.
constexpr double kSettleTolerance = 1e-6;

constexpr double kResolution = 1e-15;

void check_ramp(const Ramp& ramp) {
  if (!std::isfinite(ramp.t0))
    throw std::invalid_argument("ramp start " + format_number("%.6g", ramp.t0) + " is not finite");
  if (!std::isfinite(ramp.dt) || ramp.dt < 0)
    throw std::invalid_argument("ramp time " + format_number("%.6g", ramp.dt) + " is not a finite value of 0 or more");
  if (!std::isfinite(ramp.vdd) || ramp.vdd <= 0)
    throw std::invalid_argument("ramp supply " + format_number("%.6g", ramp.vdd) + " V is not positive");
}

// one mode of unit weight and the given rate, tau seconds after the ramp starts
double mode(double rate, double dt, double tau) {
  if (tau <= 0) return 0;
  if (dt == 0) return -std::expm1(-rate * tau);
  if (tau < dt) return (rate * tau + std::expm1(-rate * tau)) / (rate * dt);
  return 1 + std::exp(-rate * (tau - dt)) * std::expm1(-rate * dt) / (rate * dt);
}

}  // namespace

TreeResponse::TreeResponse(const RcNet& net, const std::map<std::string, double>& pin_capacitance,
                           double r_driver) {
  const std::string name = "net " + net.name;
  if (!std::isfinite(r_driver) || r_driver <= 0)
    throw std::invalid_argument(name + ": driver resistance " + format_number("%.6g", r_driver) + " is not positive");
  RootedTree tree = rooted_tree(net, pin_capacitance);
  const int size = static_cast<int>(tree.node.size());

  // node capacitance and conductance
  for (int k = 0; k < size; ++k) {
    if (tree.capacitance[k] <= 0)
      throw std::invalid_argument(name + ": node " + tree.node[k] + " has no capacitance to ground");
    if (k > 0 && tree.ohms[k] <= 0)
      throw std::invalid_argument(name + ": a 0 Ohm resistor joins " + tree.node[k] + " to " +
                                  tree.node[tree.parent[k]]);
  }
  Eigen::MatrixXd conductance = Eigen::MatrixXd::Zero(size, size);
  const double driver_siemens = 1 / r_driver;
  conductance(0, 0) = driver_siemens;
  for (int k = 1; k < size; ++k) {
    int parent = tree.parent[k];
    double siemens = 1 / tree.ohms[k];
    conductance(k, k) += siemens;
    conductance(parent, parent) += siemens;
    conductance(k, parent) -= siemens;
    conductance(parent, k) -= siemens;
  }

  // symmetric form and its modes
  Eigen::VectorXd scale(size);
  for (int k = 0; k < size; ++k) scale(k) = 1 / std::sqrt(tree.capacitance[k]);
  Eigen::MatrixXd symmetric = scale.asDiagonal() * conductance * scale.asDiagonal();
  Eigen::SelfAdjointEigenSolver<Eigen::MatrixXd> solver(symmetric);
  if (solver.info() != Eigen::Success) throw std::runtime_error(name + ": the eigen solver did not converge");
  const Eigen::VectorXd& rates = solver.eigenvalues();
  const Eigen::MatrixXd& vectors = solver.eigenvectors();

  // weights of each mode at each node
  nodes_ = tree.node;
  for (int k = 0; k < size; ++k) index_[tree.node[k]] = k;
  rates_.assign(rates.data(), rates.data() + size);
  weights_.assign(static_cast<std::size_t>(size) * size, 0);
  if (rates(0) <= 0)
    throw std::runtime_error(name + ": a mode of rate " + format_number("%.6g", rates(0)) +
                             "/s; the tree is too stiff to solve");
  for (int i = 0; i < size; ++i) {
    double sum = 0;
    for (int j = 0; j < size; ++j) {
      double weight = vectors(i, j) * vectors(0, j) * driver_siemens * scale(i) * scale(0) / rates(j);
      weights_[static_cast<std::size_t>(i) * size + j] = weight;
      sum += weight;
    }
    if (!(std::fabs(sum - 1) <= kSettleTolerance))
      throw std::runtime_error(name + ": node " + tree.node[i] + " settles at " + format_number("%.6g", sum) +
                               " of vdd; the tree is too stiff to solve");
  }
}

int TreeResponse::index(const std::string& node) const {
  auto found = index_.find(node);
  if (found == index_.end()) throw std::invalid_argument("no node " + node + " in the tree");
  return found->second;
}

double TreeResponse::evaluate(int node, const Ramp& ramp, double t) const {
  const std::size_t size = rates_.size();
  const double* weights = &weights_[node * size];
  double tau = t - ramp.t0;
  double sum = 0;
  for (std::size_t j = 0; j < size; ++j) sum += weights[j] * mode(rates_[j], ramp.dt, tau);
  return ramp.vdd * sum;
}

double TreeResponse::voltage(const std::string& node, const Ramp& ramp, double t) const {
  check_ramp(ramp);
  if (!std::isfinite(t)) throw std::invalid_argument("time " + format_number("%.6g", t) + " is not finite");
  return evaluate(index(node), ramp, t);
}

double TreeResponse::crossing(const std::string& node, const Ramp& ramp, double fraction) const {
  check_ramp(ramp);
  if (!(fraction > 0 && fraction < 1))
    throw std::invalid_argument("fraction " + format_number("%.6g", fraction) + " of vdd is not between 0 and 1");
  const int at = index(node);
  const double target = fraction * ramp.vdd;

  // Widen from the fastest mode until the node is past the target. A node of an RC tree
  // never falls under a rising ramp, so that bracket holds the first crossing. Beyond the
  // ramp and 2000 of the slowest time constants every exponential has underflowed and the
  // node holds its final value, so it gets no further.
  const double last = ramp.dt + 2000 / rates_.front();
  double lo = ramp.t0;
  double width = 1 / rates_.back();
  double hi = ramp.t0 + width;
  while (evaluate(at, ramp, hi) < target) {
    if (width > last)
      throw std::runtime_error("node " + node + " never reaches " + format_number("%.6g", fraction) +
                               " of vdd; it settles at " + format_number("%.6g", evaluate(at, ramp, hi) / ramp.vdd));
    lo = hi;
    width *= 2;
    hi = ramp.t0 + width;
  }

  // bisection
  while (hi - lo > kResolution) {
    double middle = lo + (hi - lo) / 2;
    if (middle <= lo || middle >= hi) break;
    if (evaluate(at, ramp, middle) < target)
      lo = middle;
    else
      hi = middle;
  }
  return lo + (hi - lo) / 2;
}

}  // namespace gipicap::net
