#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace gipicap::refine {

using Point = std::pair<double, double>;                 // (index_1, index_2)
using Samples = std::map<Point, std::vector<double>>;   // one value per table of the arc

// a quarter of the arc bound: a fraction of the value or an absolute time, whichever is larger
struct Bound {
  double fraction = 0;
  double absolute = 0;
};

double middle(double a, double b);  // geometric middle
bool misses(double interpolated, double simulated, const Bound& bound);

// every grid point, the middle of every interval along each axis at every grid value
// of the other axis, and the centre of every grid square
std::vector<Point> needed_points(const std::vector<double>& x, const std::vector<double>& y);

struct Miss {
  Point at;
  std::size_t table = 0;
  double interpolated = 0, simulated = 0;
};

struct Step {
  std::vector<double> x, y;  // the axes with the middles of failed intervals added
  std::vector<Miss> misses;
  bool changed() const { return !misses.empty(); }
};

// Compares linear interpolation at each interval middle and bilinear interpolation at
// each square centre with the simulated value. An interval whose middle misses is split
// at that middle; a square whose centre misses has both of its intervals split.
Step refine_step(const std::vector<double>& x, const std::vector<double>& y, const Samples& samples, const Bound& bound);

}  // namespace gipicap::refine
