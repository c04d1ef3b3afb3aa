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

// saturated ramp behind r; seconds and ohms, swing of 1
struct Thevenin {
  double r = 0, t0 = 0, dt = 0;
};

// unit ramp from 0 over dt into time constant tau
double rc_ramp_voltage(double tau, double dt, double t);
double rc_ramp_crossing(double tau, double dt, double fraction);

// Ramp behind r that into c crosses the fractions first and half at t_first and t_half. Throws
// CeffError when the two crossings are closer than a step behind r c puts them.
Thevenin fit_thevenin(double r, double c, double first, double t_first, double half, double t_half);

// crossing tables of one edge
struct EdgeTables {
  const Table* first = nullptr;  // rise_slew_lower or fall_slew_upper
  const Table* half = nullptr;   // rise_output or fall_output (the delay)
  const Table* last = nullptr;   // rise_slew_upper or fall_slew_lower
  double time_unit = 0;          // seconds of one table unit
  double capacitance_unit = 0;   // farads of one load unit
  double first_fraction = 0, half_fraction = 0, last_fraction = 0;  // of the swing, in the edge's own sense
  double slew_derate = 1;
};

// edge is "rise" or "fall"
EdgeTables edge_tables(const CrossingArc& arc, const Crossings& file, const Corner& corner, const std::string& edge);

struct CeffResult {
  double ceff = 0;            // farads: the load of equal table delay
  double charge_ceff = 0;     // farads: the charge-matched value the iteration settled on
  int iterations = 0;
  Thevenin driver;
  double delay = 0;           // seconds from the related pin's threshold to the driving point's half crossing

  // Seconds over the derate, from the tables: first to half crossing at early_ceff, half to last
  // at late_ceff, because a ramp behind a fixed R_d does not keep the real edge's shape.
  double slew = 0;
  // farads: the charge the pi model takes over each part, over the part's share of the swing
  double early_ceff = 0, late_ceff = 0;
  double ramp_slew = 0;       // the driving point's first to last crossing under the fitted ramp

  // seconds, by sink node; a sink's slew is the driver-pin slew scaled as in the tree's response
  std::map<std::string, double> sink_delay, sink_slew;
};

struct CeffOptions {
  double tolerance = 1e-3;  // relative move of Ceff that ends the iteration
  int max_iterations = 30;
  double damping = 0.5;     // share of the step taken
};

// input_slew in the tables' time unit, r_driver in ohms
CeffResult effective_capacitance(const net::RcNet& net, const std::map<std::string, double>& pin_capacitance,
                                 const EdgeTables& tables, double input_slew, double r_driver,
                                 const CeffOptions& options = {});

// load of equal table delay, by inverting the half table's own interpolation; throws CeffError off the grid
double load_of_delay(const EdgeTables& tables, double input_slew, double delay);

}  // namespace gipicap
