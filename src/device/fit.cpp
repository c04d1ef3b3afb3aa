#include "device/fit.h"

#include <cmath>
#include <string>

#include "util/text.h"

namespace gipicap::device {

namespace {

constexpr double kWindowOffset = 0.2;  // V above the first-pass intercept

struct Line {
  double slope = 0;
  double intercept = 0;  // on the x axis
  int points = 0;
};

// least-squares line of y = sqrt(i / (1 + lambda v)) against v over low <= v <= high
Line fit_line(const std::vector<double>& v, const std::vector<double>& i, double lambda, double low, double high,
              const char* pass) {
  std::vector<double> xs, ys;
  for (std::size_t n = 0; n < v.size(); ++n) {
    if (v[n] < low || v[n] > high) continue;
    if (!(i[n] > 0))
      throw FitError(std::string(pass) + ": the current at " + format_number("%.6g", v[n]) + " V is " +
                     format_number("%.6g", i[n]) + " A, not positive");
    xs.push_back(v[n]);
    ys.push_back(std::sqrt(i[n] / (1 + lambda * v[n])));
  }
  if (xs.size() < 2)
    throw FitError(std::string(pass) + ": " + std::to_string(xs.size()) + " point(s) between " +
                   format_number("%.6g", low) + " V and " + format_number("%.6g", high) + " V, two are needed");

  double mean_x = 0, mean_y = 0;
  for (std::size_t n = 0; n < xs.size(); ++n) {
    mean_x += xs[n];
    mean_y += ys[n];
  }
  mean_x /= xs.size();
  mean_y /= xs.size();
  double sxx = 0, sxy = 0;
  for (std::size_t n = 0; n < xs.size(); ++n) {
    sxx += (xs[n] - mean_x) * (xs[n] - mean_x);
    sxy += (xs[n] - mean_x) * (ys[n] - mean_y);
  }
  Line line;
  line.slope = sxy / sxx;
  if (!(line.slope > 0) || !std::isfinite(line.slope))
    throw FitError(std::string(pass) + ": the slope of sqrt(i) against v is " + format_number("%.6g", line.slope) +
                   ", not positive");
  line.intercept = mean_x - mean_y / line.slope;
  line.points = static_cast<int>(xs.size());
  return line;
}

}  // namespace

double lambda_from_points(double v_ds, double i_d, double v_ds2, double i_d2) {
  for (double value : {v_ds, i_d, v_ds2, i_d2})
    if (!std::isfinite(value)) throw FitError("lambda: a drain point is not finite");
  double r_o = (v_ds2 - v_ds) / (i_d2 - i_d);
  double lambda = 1 / (r_o * i_d - v_ds);
  if (!(lambda > 0) || !std::isfinite(lambda))
    throw FitError("lambda from the drain points (" + format_number("%.6g", v_ds) + " V, " +
                   format_number("%.6g", i_d) + " A) and (" + format_number("%.6g", v_ds2) + " V, " +
                   format_number("%.6g", i_d2) + " A) is " + format_number("%.6g", lambda) +
                   ", not finite and positive: the current must rise with the drain voltage");
  return lambda;
}

SquareLaw fit_square_law(const std::vector<double>& v, const std::vector<double>& i, double lambda, double vdd) {
  if (v.size() != i.size())
    throw FitError("square law: " + std::to_string(v.size()) + " voltages but " + std::to_string(i.size()) +
                   " currents");
  for (std::size_t n = 0; n < v.size(); ++n)
    if (!std::isfinite(v[n]) || !std::isfinite(i[n]))
      throw FitError("square law: point " + std::to_string(n + 1) + " is not finite");
  if (!std::isfinite(lambda) || lambda < 0)
    throw FitError("square law: lambda " + format_number("%.6g", lambda) + " is not usable");
  if (!std::isfinite(vdd) || vdd <= 0)
    throw FitError("square law: vdd " + format_number("%.6g", vdd) + " is not usable");

  // first pass, then the strong-inversion window
  Line first = fit_line(v, i, lambda, vdd / 2, vdd, "square law first pass");
  SquareLaw law;
  law.lambda = lambda;
  law.window_low = first.intercept + kWindowOffset;
  law.window_high = vdd;
  Line line = fit_line(v, i, lambda, law.window_low, law.window_high, "square law window");
  law.k = 2 * line.slope * line.slope;
  law.vt = line.intercept;
  law.points = line.points;

  // error of the current
  double sum = 0;
  for (std::size_t n = 0; n < v.size(); ++n) {
    if (v[n] < law.window_low || v[n] > law.window_high) continue;
    double error = (square_law_current(law, v[n], v[n]) - i[n]) / i[n];
    sum += error * error;
  }
  law.rms_error = std::sqrt(sum / law.points);
  return law;
}

double square_law_current(const SquareLaw& fit, double v_gs, double v_ds) {
  if (!std::isfinite(v_gs) || !std::isfinite(v_ds)) throw FitError("square law current: a bias is not finite");
  if (v_gs <= fit.vt) return 0;
  double overdrive = v_gs - fit.vt;
  if (v_ds < overdrive)
    throw FitError("square law current: V_DS " + format_number("%.6g", v_ds) + " V is below the overdrive " +
                   format_number("%.6g", overdrive) + " V, in the triode region");
  return fit.k / 2 * overdrive * overdrive * (1 + fit.lambda * v_ds);
}

double r_ds(const SquareLaw& fit, double vdd) {
  if (!(fit.k > 0) || !std::isfinite(fit.k))
    throw FitError("r_DS: k " + format_number("%.6g", fit.k) + " is not positive");
  if (!(vdd > fit.vt) || !std::isfinite(vdd))
    throw FitError("r_DS: vdd " + format_number("%.6g", vdd) + " V is not above Vt " + format_number("%.6g", fit.vt) +
                   " V");
  return 1 / (fit.k * (vdd - fit.vt));
}

bool playback_within(double simulated, double predicted, double fraction) {
  if (!std::isfinite(simulated) || !std::isfinite(predicted) || !std::isfinite(fraction))
    throw FitError("playback: a current or the fraction is not finite");
  if (fraction < 0) throw FitError("playback: the fraction " + format_number("%.6g", fraction) + " is negative");
  return std::fabs(simulated - predicted) <= fraction * std::fabs(predicted);
}

}  // namespace gipicap::device
