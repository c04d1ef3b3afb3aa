#include <unistd.h>

#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>

#include "liberty/corner.h"
#include "liberty/liberty_parser.h"
#include "spice/digest.h"
#include "spice/template.h"

#include "apart.h"

namespace fs = std::filesystem;
using namespace gipicap;

namespace {

const fs::path kSource = GIPICAP_SOURCE_DIR;

double attribute(const liberty::Group& pin, const std::string& name) {
  const liberty::Attribute* found = pin.find(name);
  REQUIRE(found);
  return std::stod(found->values.at(0));
}

struct Charges {
  double rise = 0, fall = 0;  // farads, charge over swing
};

// RESET_B of dfrtp_1 at tt with CLK high and D low; edges every 3 ns from 1 ns, each a 50 ps slew,
// the rise and fall after `before` earlier edges measured
Charges simulate_reset_b(bool start_high, int before) {
  Corner corner = read_corner(read_corner_spec(kSource / "corners/tt_025C_1v80.toml"));
  const Thresholds& t = corner.thresholds;
  double vdd = corner.spec.vdd;
  double ramp = 50e-12 * t.slew_derate / ((t.slew_upper_rise - t.slew_lower_rise) / 100);
  auto edge = [](int k) { return 1e-9 + 3e-9 * k; };
  bool high = start_high;
  std::ostringstream waveform;
  waveform << "0 " << (high ? vdd : 0.0);
  double rise_from = -1, fall_from = -1;
  for (int k = 0; rise_from < 0 || fall_from < 0; ++k) {
    waveform << " " << edge(k) << " " << (high ? vdd : 0.0);
    high = !high;
    waveform << " " << edge(k) + ramp << " " << (high ? vdd : 0.0);
    if (k >= before && high && rise_from < 0) rise_from = edge(k);
    if (k >= before && !high && fall_from < 0) fall_from = edge(k);
  }
  double stop = std::max(rise_from, fall_from) + 3e-9;

  spice::Values values = apart::kit_values(corner);
  values.text("waveform", waveform.str());
  values.seconds("rise_from", rise_from);
  values.seconds("rise_to", rise_from + ramp + 1.5e-9);
  values.seconds("fall_from", fall_from);
  values.seconds("fall_to", fall_from + ramp + 1.5e-9);
  values.seconds("stop", stop);
  fs::path folder = apart::run("pin_capacitance/dfrtp_1_reset_b.sp", values,
                               std::string("pin-capacitance-") + (start_high ? "high" : "low"));
  std::map<std::string, double> charge = apart::printed(folder / "deck.log");
  REQUIRE(charge.size() == 2);
  fs::remove_all(folder);

  // i(vrn) runs into the source, so a rising pin draws negative current
  return {-charge["rise_charge"] / vdd, charge["fall_charge"] / vdd};
}

struct Written {
  double rise = 0, fall = 0;  // farads
};

Written written_reset_b() {
  Corner corner = read_corner(read_corner_spec(kSource / "corners/tt_025C_1v80.toml"));
  liberty::Group library = liberty::parse_file(kSource / "liberty/tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1.lib");
  const liberty::Group* pin = library.child("cell", "sky130_fd_sc_hd__dfrtp_1")->child("pin", "RESET_B");
  REQUIRE(pin);
  return {attribute(*pin, "rise_capacitance") * corner.capacitance_unit_farads,
          attribute(*pin, "fall_capacitance") * corner.capacitance_unit_farads};
}

}  // namespace

// The same history as the pin capacitance deck (the pin starts low, and the second rise and fall
// are measured), with a 50 ps slew where the deck used the grid's fastest.
TEST_CASE("pin capacitance: the committed dfrtp_1 RESET_B figure agrees with a run apart", "[pin_capacitance][ngspice]") {
  Written written = written_reset_b();
  Charges simulated = simulate_reset_b(false, 2);
  CAPTURE(written.rise, simulated.rise, written.fall, simulated.fall);
  CHECK(std::fabs(simulated.rise - written.rise) < 0.02 * written.rise);
  CHECK(std::fabs(simulated.fall - written.fall) < 0.02 * written.fall);
}

// A listed miss: with RESET_B high at the operating point, the release after the first clear
// draws more charge than the deck's history shows, so the written rise_capacitance is not the
// largest that the pin can draw.
TEST_CASE("pin capacitance: dfrtp_1 RESET_B released after a clear from a high start", "[pin_capacitance][ngspice][!mayfail]") {
  Written written = written_reset_b();
  Charges simulated = simulate_reset_b(true, 1);
  CAPTURE(written.rise, simulated.rise);
  CHECK(simulated.rise < 1.02 * written.rise);
}
