#include "timing/refine.h"

#include <algorithm>
#include <cmath>
#include <set>
#include <stdexcept>

#include "timing/table.h"

namespace gipicap::refine {

namespace {

const std::vector<double>& sample(const Samples& samples, double x, double y) {
  auto found = samples.find({x, y});
  if (found == samples.end()) throw std::logic_error("refinement needs a point that was not simulated");
  return found->second;
}

}  // namespace

double middle(double a, double b) {
  if (!(a > 0 && b > a)) throw std::invalid_argument("a geometric middle needs 0 < a < b");
  return std::sqrt(a * b);
}

bool misses(double interpolated, double simulated, const Bound& bound) {
  double allowed = std::max(bound.fraction * std::fabs(simulated), bound.absolute);
  return std::fabs(interpolated - simulated) > allowed;
}

std::vector<Point> needed_points(const std::vector<double>& x, const std::vector<double>& y) {
  std::set<Point> points;
  for (double a : x)
    for (double b : y) points.insert({a, b});
  for (std::size_t i = 0; i + 1 < x.size(); ++i)
    for (double b : y) points.insert({middle(x[i], x[i + 1]), b});
  for (std::size_t j = 0; j + 1 < y.size(); ++j)
    for (double a : x) points.insert({a, middle(y[j], y[j + 1])});
  for (std::size_t i = 0; i + 1 < x.size(); ++i)
    for (std::size_t j = 0; j + 1 < y.size(); ++j) points.insert({middle(x[i], x[i + 1]), middle(y[j], y[j + 1])});
  return {points.begin(), points.end()};
}

Step refine_step(const std::vector<double>& x, const std::vector<double>& y, const Samples& samples, const Bound& bound) {
  Step step;
  std::set<double> split_x, split_y;

  // ALONG INDEX_1
  for (std::size_t i = 0; i + 1 < x.size(); ++i) {
    double m = middle(x[i], x[i + 1]);
    for (double b : y) {
      const auto& low = sample(samples, x[i], b);
      const auto& high = sample(samples, x[i + 1], b);
      const auto& mid = sample(samples, m, b);
      for (std::size_t t = 0; t < mid.size(); ++t) {
        double guess = linear(x[i], low[t], x[i + 1], high[t], m);
        if (misses(guess, mid[t], bound)) {
          step.misses.push_back({{m, b}, t, guess, mid[t]});
          split_x.insert(m);
        }
      }
    }
  }

  // ALONG INDEX_2
  for (std::size_t j = 0; j + 1 < y.size(); ++j) {
    double m = middle(y[j], y[j + 1]);
    for (double a : x) {
      const auto& low = sample(samples, a, y[j]);
      const auto& high = sample(samples, a, y[j + 1]);
      const auto& mid = sample(samples, a, m);
      for (std::size_t t = 0; t < mid.size(); ++t) {
        double guess = linear(y[j], low[t], y[j + 1], high[t], m);
        if (misses(guess, mid[t], bound)) {
          step.misses.push_back({{a, m}, t, guess, mid[t]});
          split_y.insert(m);
        }
      }
    }
  }

  // SQUARE CENTRES
  for (std::size_t i = 0; i + 1 < x.size(); ++i) {
    double mx = middle(x[i], x[i + 1]);
    for (std::size_t j = 0; j + 1 < y.size(); ++j) {
      double my = middle(y[j], y[j + 1]);
      const auto& centre = sample(samples, mx, my);
      for (std::size_t t = 0; t < centre.size(); ++t) {
        Table square({x[i], x[i + 1]}, {y[j], y[j + 1]});
        square.at(0, 0) = sample(samples, x[i], y[j])[t];
        square.at(0, 1) = sample(samples, x[i], y[j + 1])[t];
        square.at(1, 0) = sample(samples, x[i + 1], y[j])[t];
        square.at(1, 1) = sample(samples, x[i + 1], y[j + 1])[t];
        double guess = interpolate(square, mx, my);
        if (misses(guess, centre[t], bound)) {
          step.misses.push_back({{mx, my}, t, guess, centre[t]});
          split_x.insert(mx);
          split_y.insert(my);
        }
      }
    }
  }

  step.x = x;
  step.y = y;
  step.x.insert(step.x.end(), split_x.begin(), split_x.end());
  step.y.insert(step.y.end(), split_y.begin(), split_y.end());
  std::sort(step.x.begin(), step.x.end());
  std::sort(step.y.begin(), step.y.end());
  return step;
}

}  // namespace gipicap::refine
