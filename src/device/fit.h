#pragma once

#include <stdexcept>
#include <vector>

namespace gipicap::device {

class FitError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// Voltages and currents are magnitudes: V_SG, V_SD and the current's size for a p-channel device.

// lambda = 1/(r_o I_D - V_DS) with r_o = delta V_DS / delta I_D; throws unless finite and positive
double lambda_from_points(double v_ds, double i_d, double v_ds2, double i_d2);

struct SquareLaw {
  double k = 0;       // A/V^2, I_D = (k/2)(V_GS - Vt)^2 (1 + lambda V_DS)
  double vt = 0;      // V
  double lambda = 0;  // 1/V
  double window_low = 0, window_high = 0;  // V, diode voltages of the fitted points
  double rms_error = 0;  // of the square-law current over the window, relative
  int points = 0;
};

// v and i of the diode sweep (gate tied to drain); throws on unequal lengths, a value that is not
// finite, fewer than two points in either pass, a current that is not positive there, or a slope
// that is not positive
SquareLaw fit_square_law(const std::vector<double>& v, const std::vector<double>& i, double lambda, double vdd);

// saturation current; 0 at or below vt, throws in the triode region or on a value that is not finite
double square_law_current(const SquareLaw& fit, double v_gs, double v_ds);

// 1/(k (vdd - vt)); throws unless k > 0 and vdd > vt
double r_ds(const SquareLaw& fit, double vdd);

// |simulated - predicted| <= fraction |predicted|; throws on a value that is not finite or a negative fraction
bool playback_within(double simulated, double predicted, double fraction);

}  // namespace gipicap::device
