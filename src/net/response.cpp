#include "net/response.h"

#include <Eigen/Dense>
#include <cmath>
#include <stdexcept>
#include <utility>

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

// the source ramp itself, as a share of vdd
double source_share(double dt, double tau) {
  if (tau <= 0) return 0;
  if (tau < dt) return tau / dt;
  return 1;
}

// A node without capacitance taken out of the tree: its voltage is the mean of the source and
// of the nodes it was joined to when it went, weighted by their conductance to it.
struct Removal {
  int node = 0;
  double fed = 0;    // siemens to the source
  double total = 0;  // siemens in all
  std::vector<std::pair<int, double>> links;  // node and siemens
};

}  // namespace

TreeResponse::TreeResponse(const RcNet& net, const std::map<std::string, double>& pin_capacitance,
                           double r_driver) {
  const std::string name = "net " + net.name;
  if (!std::isfinite(r_driver) || r_driver <= 0)
    throw std::invalid_argument(name + ": driver resistance " + format_number("%.6g", r_driver) + " is not positive");
  RootedTree tree = rooted_tree(net, pin_capacitance);
  const int size = static_cast<int>(tree.node.size());

  // nodes with and without capacitance
  std::vector<int> charged, uncharged;
  for (int k = 0; k < size; ++k) {
    if (k > 0 && tree.ohms[k] <= 0)
      throw std::invalid_argument(name + ": a 0 Ohm resistor joins " + tree.node[k] + " to " +
                                  tree.node[tree.parent[k]]);
    (tree.capacitance[k] > 0 ? charged : uncharged).push_back(k);
  }
  if (charged.empty()) throw std::invalid_argument(name + ": no node has capacitance to ground");
  const int order = static_cast<int>(charged.size());
  const bool reduced = !uncharged.empty();
  const double driver_siemens = 1 / r_driver;

  Eigen::MatrixXd conductance = Eigen::MatrixXd::Zero(order, order);
  Eigen::VectorXd source = Eigen::VectorXd::Zero(order);
  std::vector<Removal> removals;
  if (!reduced) {
    conductance(0, 0) = driver_siemens;
    for (int k = 1; k < size; ++k) {
      int parent = tree.parent[k];
      double siemens = 1 / tree.ohms[k];
      conductance(k, k) += siemens;
      conductance(parent, parent) += siemens;
      conductance(k, parent) -= siemens;
      conductance(parent, k) -= siemens;
    }
  } else {
    // Kron reduction, one node without capacitance at a time
    std::vector<std::map<int, double>> links(size);
    std::vector<double> fed(size, 0);
    fed[0] = driver_siemens;
    for (int k = 1; k < size; ++k) {
      double siemens = 1 / tree.ohms[k];
      links[k][tree.parent[k]] = siemens;
      links[tree.parent[k]][k] = siemens;
    }
    for (int node : uncharged) {
      Removal removal{node, fed[node], fed[node], {}};
      for (const auto& [neighbour, siemens] : links[node]) {
        removal.links.push_back({neighbour, siemens});
        removal.total += siemens;
      }
      for (const auto& [i, to_i] : removal.links) {
        links[i].erase(node);
        fed[i] += to_i * removal.fed / removal.total;
        for (const auto& [j, to_j] : removal.links)
          if (j != i) links[i][j] += to_i * to_j / removal.total;
      }
      links[node].clear();
      removals.push_back(std::move(removal));
    }

    // Each diagonal is built as a sum of positive terms, so that a small resistor next to a
    // removed node leaves no cancellation in it.
    std::vector<int> position(size, -1);
    for (int p = 0; p < order; ++p) position[charged[p]] = p;
    for (int p = 0; p < order; ++p) {
      int node = charged[p];
      source(p) = fed[node];
      conductance(p, p) = fed[node];
      for (const auto& [neighbour, siemens] : links[node]) {
        conductance(p, p) += siemens;
        conductance(p, position[neighbour]) = -siemens;
      }
    }
  }

  // symmetric form and its modes
  Eigen::VectorXd scale(order);
  for (int p = 0; p < order; ++p) scale(p) = 1 / std::sqrt(tree.capacitance[charged[p]]);
  Eigen::MatrixXd symmetric = scale.asDiagonal() * conductance * scale.asDiagonal();
  Eigen::SelfAdjointEigenSolver<Eigen::MatrixXd> solver(symmetric);
  if (solver.info() != Eigen::Success) throw std::runtime_error(name + ": the eigen solver did not converge");
  const Eigen::VectorXd& rates = solver.eigenvalues();
  const Eigen::MatrixXd& vectors = solver.eigenvectors();

  // weights of each mode at each node with capacitance
  nodes_ = tree.node;
  for (int k = 0; k < size; ++k) index_[tree.node[k]] = k;
  rates_.assign(rates.data(), rates.data() + order);
  weights_.assign(static_cast<std::size_t>(size) * order, 0);
  direct_.assign(size, 0);
  if (rates(0) <= 0)
    throw std::runtime_error(name + ": a mode of rate " + format_number("%.6g", rates(0)) +
                             "/s; the tree is too stiff to solve");
  auto check_settle = [&](int node, double sum) {
    if (!(std::fabs(sum - 1) <= kSettleTolerance))
      throw std::runtime_error(name + ": node " + tree.node[node] + " settles at " + format_number("%.6g", sum) +
                               " of vdd; the tree is too stiff to solve");
  };
  Eigen::VectorXd projection;
  if (reduced) projection = vectors.transpose() * scale.cwiseProduct(source);
  for (int i = 0; i < order; ++i) {
    double* row = &weights_[static_cast<std::size_t>(charged[i]) * order];
    double sum = 0;
    for (int j = 0; j < order; ++j) {
      // Without removed nodes the source feeds node 0 alone, and this product keeps the
      // rounding that the committed figures were made with.
      row[j] = reduced ? vectors(i, j) * scale(i) * projection(j) / rates(j)
                       : vectors(i, j) * vectors(0, j) * driver_siemens * scale(i) * scale(0) / rates(j);
      sum += row[j];
    }
    check_settle(charged[i], sum);
  }

  // removed nodes, last removed first
  for (auto removal = removals.rbegin(); removal != removals.rend(); ++removal) {
    double* row = &weights_[static_cast<std::size_t>(removal->node) * order];
    double direct = removal->fed;
    for (const auto& [neighbour, siemens] : removal->links) {
      const double* from = &weights_[static_cast<std::size_t>(neighbour) * order];
      for (int j = 0; j < order; ++j) row[j] += siemens * from[j];
      direct += siemens * direct_[neighbour];
    }
    double sum = 0;
    for (int j = 0; j < order; ++j) {
      row[j] /= removal->total;
      sum += row[j];
    }
    direct_[removal->node] = direct / removal->total;
    check_settle(removal->node, sum + direct_[removal->node]);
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
  sum += direct_[node] * source_share(ramp.dt, tau);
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
