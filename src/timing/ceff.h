#pragma once

#include <map>
#include <stdexcept>
#include <string>

#include "liberty/corner.h"
#include "net/pi.h"
#include "net/rc_net.h"
#include "timing/crossings.h"

namespace gipicap {

class CeffError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// A saturated ramp from t0 over dt behind r, in seconds and ohms, normalised to a swing of 1.
struct Thevenin {
  double r = 0, t0 = 0, dt = 0;
};

// A ramp from 0 over dt into r c, normalised: the voltage at t, and the first time it reaches fraction.
double rc_ramp_voltage(double tau, double dt, double t);
double rc_ramp_crossing(double tau, double dt, double fraction);

// The ramp behind r that, into the lumped load c, crosses first at t_first and then at t_half
// (fractions of the swing). Throws CeffError when no ramp fits: a ramp behind r c never gets from
// first to half faster than a step does.
Thevenin fit_thevenin(double r, double c, double first, double t_first, double half, double t_half);

// The edge of one arc as the crossing tables describe it, in seconds and farads.
struct EdgeTables {
  const Table* first = nullptr;  // rise_slew_lower or fall_slew_upper
  const Table* half = nullptr;   // rise_output or fall_output (the delay)
  const Table* last = nullptr;   // rise_slew_upper or fall_slew_lower
  double time_unit = 0;          // seconds of one table unit
  double capacitance_unit = 0;   // farads of one load unit
  double first_fraction = 0, half_fraction = 0, last_fraction = 0;  // of the swing, in the edge's own sense
  double slew_derate = 1;
};

// the tables of one edge ("rise" or "fall") of a written crossings arc, with the corner's thresholds
EdgeTables edge_tables(const CrossingArc& arc, const Crossings& file, const Corner& corner, const std::string& edge);

struct CeffResult {
  double ceff = 0;            // farads: the load of equal table delay
  double charge_ceff = 0;     // farads: the charge-matched value the iteration settled on
  int iterations = 0;
  Thevenin driver;
  double delay = 0;           // seconds from the related pin's threshold to the driving point's half crossing
  // Seconds over the derate. A ramp behind a fixed R_d does not keep the real edge's shape, so
  // the driver-pin slew is read from the tables one part at a time: first to half crossing at
  // early_ceff and half to last crossing at late_ceff, each the charge that the pi model takes
  // over that part under the fitted ramp, over the part's share of the swing. Each sink's slew is
  // the driver-pin slew scaled by the sink's to the driving point's slew in the tree's response.
  double slew = 0;
  double early_ceff = 0, late_ceff = 0;  // farads
  double ramp_slew = 0;       // the driving point's first to last crossing under the fitted ramp
  std::map<std::string, double> sink_delay, sink_slew;  // seconds, by sink node
};

struct CeffOptions {
  double tolerance = 1e-3;  // relative move of Ceff that ends the iteration
  int max_iterations = 30;
  double damping = 0.5;     // share of the step taken
};

// The Ceff iteration on one edge: start at C1 + C2, fit the ramp to the tables at the input
// slew and Ceff, drive the pi model, and take the charge delivered up to the driving point's
// half crossing as the next Ceff. The sinks are then driven through the whole tree.
CeffResult effective_capacitance(const net::RcNet& net, const std::map<std::string, double>& pin_capacitance,
                                 const EdgeTables& tables, double input_slew, double r_driver,
                                 const CeffOptions& options = {});

// the load at which the half table gives delay at the input slew, by inverting its own
// interpolation along the load axis; throws CeffError outside the grid
double load_of_delay(const EdgeTables& tables, double input_slew, double delay);

}  // namespace gipicap
