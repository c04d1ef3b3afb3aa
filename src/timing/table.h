#pragma once

#include <cstddef>
#include <vector>

namespace gipicap {

// A two-axis Liberty table: index_1 (input slew) by index_2 (load).
struct Table {
  std::vector<double> index_1;
  std::vector<double> index_2;
  std::vector<double> values;  // row major, index_1 outer

  Table() = default;
  Table(std::vector<double> index_1, std::vector<double> index_2);
  double at(std::size_t i, std::size_t j) const { return values[i * index_2.size() + j]; }
  double& at(std::size_t i, std::size_t j) { return values[i * index_2.size() + j]; }
};

// Bilinear in both indices, as OpenSTA looks tables up; outside the grid the
// end intervals are extended linearly.
double interpolate(const Table& table, double x1, double x2);

// Linear between (a, fa) and (b, fb), at x.
double linear(double a, double fa, double b, double fb, double x);

}  // namespace gipicap
