#include "timing/table.h"

#include <stdexcept>

namespace gipicap {

namespace {

std::size_t interval(const std::vector<double>& axis, double x) {
  if (axis.size() < 2) throw std::invalid_argument("a table axis needs two points");
  std::size_t i = 0;
  while (i + 2 < axis.size() && x > axis[i + 1]) ++i;
  return i;
}

}  // namespace

Table::Table(std::vector<double> first, std::vector<double> second)
    : index_1(std::move(first)), index_2(std::move(second)), values(index_1.size() * index_2.size(), 0.0) {}

double linear(double a, double fa, double b, double fb, double x) {
  if (b == a) throw std::invalid_argument("an interval of zero width");
  return fa + (fb - fa) * (x - a) / (b - a);
}

double interpolate(const Table& table, double x1, double x2) {
  if (table.values.size() != table.index_1.size() * table.index_2.size())
    throw std::invalid_argument("table values do not fill the axes");
  std::size_t i = interval(table.index_1, x1);
  std::size_t j = interval(table.index_2, x2);
  double a = table.index_1[i], b = table.index_1[i + 1];
  double c = table.index_2[j], d = table.index_2[j + 1];
  double low = linear(c, table.at(i, j), d, table.at(i, j + 1), x2);
  double high = linear(c, table.at(i + 1, j), d, table.at(i + 1, j + 1), x2);
  return linear(a, low, b, high, x1);
}

}  // namespace gipicap
