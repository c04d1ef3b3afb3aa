#include <unistd.h>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

#include "device/fit.h"
#include "device/measure.h"
#include "liberty/corner.h"
#include "spice/digest.h"

#include "canned.h"

namespace fs = std::filesystem;
using namespace gipicap;
using namespace gipicap::device;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;

namespace {

const fs::path kSource = GIPICAP_SOURCE_DIR;

// level-1 saturation current, (k/2)(v_gs - vt)^2 (1 + lambda v_ds)
double level1(double k, double vt, double lambda, double v_gs, double v_ds) {
  return v_gs <= vt ? 0.0 : k / 2 * (v_gs - vt) * (v_gs - vt) * (1 + lambda * v_ds);
}

struct Sweep {
  std::vector<double> v, i;
};

Sweep diode_sweep(const std::vector<double>& v, double k, double vt, double lambda) {
  Sweep sweep;
  sweep.v = v;
  for (double x : v) sweep.i.push_back(level1(k, vt, lambda, x, x));
  return sweep;
}

spice::PoolOptions pool_options(const std::string& name) {
  spice::PoolOptions pool;
  pool.workers = 2;
  pool.runs = fs::temp_directory_path() / ("gipicap-device-fit-" + std::to_string(getpid()) + "-" + name);
  pool.project_root = kSource;
  // the models of the test's own decks are named through $GIPICAP_ROOT, which the model include reads here too
  setenv("GIPICAP_ROOT", kSource.c_str(), 1);
  pool.spiceinit = spice::read_text(kSource / "decks/spiceinit");
  fs::remove_all(pool.runs);
  return pool;
}

DeviceConditions hand_conditions(const fs::path& decks) {
  DeviceConditions conditions;
  conditions.models = "$GIPICAP_ROOT/tests/cases/device_fit/level1.lib";
  conditions.section = "square";
  conditions.vdd = 1.8;
  conditions.temperature = 27;
  conditions.decks = decks;
  return conditions;
}

DeviceConditions kit_conditions(const std::string& corner_file) {
  CornerSpec spec = read_corner_spec(kSource / "corners" / corner_file);
  DeviceConditions conditions;
  conditions.models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice";
  conditions.section = spec.section;
  conditions.vdd = spec.vdd;
  conditions.temperature = spec.temperature;
  conditions.decks = kSource / "decks";
  return conditions;
}

using canned::replace;
using canned::run_text;

}  // namespace

// LAMBDA (MC1, MC2)

TEST_CASE("device fit: lambda from two drain points of a square law", "[device]") {
  double lambda = 0.05;
  double i_q = level1(1e-3, 0.5, lambda, 1.08, 1.35);
  double i_q2 = level1(1e-3, 0.5, lambda, 1.08, 1.8);
  CHECK(lambda_from_points(1.35, i_q, 1.8, i_q2) == Approx(lambda).epsilon(1e-9));

  // the order of the two points does not matter
  CHECK(lambda_from_points(1.8, i_q2, 1.35, i_q) == Approx(lambda).epsilon(1e-9));
}

TEST_CASE("device fit: swapped drain voltages give a negative lambda and throw", "[device]") {
  double i_q = level1(1e-3, 0.5, 0.05, 1.08, 1.35);
  double i_q2 = level1(1e-3, 0.5, 0.05, 1.08, 1.8);
  CHECK_THROWS_MATCHES(lambda_from_points(1.8, i_q, 1.35, i_q2), FitError,
                       MessageMatches(ContainsSubstring("not finite and positive") &&
                                      ContainsSubstring("must rise with the drain voltage")));
}

TEST_CASE("device fit: a flat or missing drain point throws", "[device]") {
  CHECK_THROWS_AS(lambda_from_points(1.35, 1e-4, 1.8, 1e-4), FitError);
  CHECK_THROWS_AS(lambda_from_points(1.35, 1e-4, 1.35, 1.1e-4), FitError);
  CHECK_THROWS_AS(lambda_from_points(1.35, NAN, 1.8, 1.1e-4), FitError);
  CHECK_THROWS_AS(lambda_from_points(1.35, 1e-4, INFINITY, 1.1e-4), FitError);
}

// SQUARE LAW (C4, C6)

TEST_CASE("device fit: an exact square law comes back from the diode sweep", "[device]") {
  std::vector<double> v;
  for (int n = 0; n <= 180; ++n) v.push_back(0.01 * n);
  Sweep sweep = diode_sweep(v, 4e-4, 0.45, 0.07);

  SquareLaw law = fit_square_law(sweep.v, sweep.i, 0.07, 1.8);
  CHECK(law.k == Approx(4e-4).epsilon(1e-9));
  CHECK(law.vt == Approx(0.45).epsilon(1e-9));
  CHECK(law.lambda == 0.07);
  CHECK(law.window_low == Approx(0.65).epsilon(1e-9));
  CHECK(law.window_high == 1.8);
  CHECK(law.points == 116);
  CHECK(law.rms_error < 1e-9);
}

TEST_CASE("device fit: the RMS error is that of the current over the window", "[device]") {
  // Three window points at even spacing, off the line y = s (v - vt) by +d, -2d and +d. These
  // residuals are orthogonal to the line, so least squares returns it exactly and the error
  // of each current is (s (v - vt) / y)^2 - 1.
  double k = 2e-4, vt = 0.4, vdd = 1.2;
  double s = std::sqrt(k / 2), d = 0.005 * s;
  std::vector<double> v = {0.3, 0.5, 0.8, 1.0, 1.2};
  std::vector<double> y = {0, s * 0.1, s * 0.4 + d, s * 0.6 - 2 * d, s * 0.8 + d};
  std::vector<double> i;
  for (double value : y) i.push_back(value * value);

  SquareLaw law = fit_square_law(v, i, 0, vdd);
  REQUIRE(law.points == 3);
  CHECK(law.k == Approx(k).epsilon(1e-9));
  CHECK(law.vt == Approx(vt).epsilon(1e-9));
  double sum = 0;
  for (int n = 2; n < 5; ++n) {
    double line = s * (v[n] - vt);
    double error = line * line / i[n] - 1;
    sum += error * error;
  }
  CHECK(law.rms_error == Approx(std::sqrt(sum / 3)).epsilon(1e-6));
  CHECK(law.rms_error > 0.01);
}

TEST_CASE("device fit: a window one point short throws, one just long enough passes", "[device]") {
  std::vector<double> v = {0.0, 0.3, 0.6, 0.75, 0.9};
  double vdd = 0.9;

  // Vt 0.54 V: the window starts at 0.74 V and holds 0.75 V and 0.9 V
  Sweep holds_two = diode_sweep(v, 3e-4, 0.54, 0);
  SquareLaw law = fit_square_law(holds_two.v, holds_two.i, 0, vdd);
  CHECK(law.points == 2);
  CHECK(law.vt == Approx(0.54).epsilon(1e-9));

  // Vt 0.56 V: the window starts at 0.76 V and holds 0.9 V alone
  Sweep holds_one = diode_sweep(v, 3e-4, 0.56, 0);
  CHECK_THROWS_MATCHES(fit_square_law(holds_one.v, holds_one.i, 0, vdd), FitError,
                       MessageMatches(ContainsSubstring("window") && ContainsSubstring("1 point(s)")));
}

TEST_CASE("device fit: a first pass of one point throws", "[device]") {
  std::vector<double> v = {0.1, 0.2, 0.49, 0.9};
  Sweep sweep = diode_sweep(v, 3e-4, 0.05, 0);
  CHECK_THROWS_MATCHES(fit_square_law(sweep.v, sweep.i, 0, 1.0), FitError,
                       MessageMatches(ContainsSubstring("first pass") && ContainsSubstring("1 point(s)")));

  // one more point at VDD/2 makes it two
  v.insert(v.begin() + 3, 0.5);
  Sweep two = diode_sweep(v, 3e-4, 0.05, 0);
  CHECK_NOTHROW(fit_square_law(two.v, two.i, 0, 1.0));
}

TEST_CASE("device fit: a garbled diode sweep throws", "[device]") {
  std::vector<double> v;
  for (int n = 0; n <= 180; ++n) v.push_back(0.01 * n);
  Sweep sweep = diode_sweep(v, 4e-4, 0.45, 0.07);

  SECTION("unequal lengths") {
    sweep.i.pop_back();
    CHECK_THROWS_AS(fit_square_law(sweep.v, sweep.i, 0.07, 1.8), FitError);
  }
  SECTION("a current that is not finite") {
    sweep.i[20] = NAN;
    CHECK_THROWS_AS(fit_square_law(sweep.v, sweep.i, 0.07, 1.8), FitError);
  }
  SECTION("a voltage that is not finite") {
    sweep.v[3] = INFINITY;
    CHECK_THROWS_AS(fit_square_law(sweep.v, sweep.i, 0.07, 1.8), FitError);
  }
  SECTION("a falling current") {
    for (std::size_t n = 0; n < sweep.v.size(); ++n) sweep.i[n] = 1e-4 * (2 - sweep.v[n]);
    CHECK_THROWS_MATCHES(fit_square_law(sweep.v, sweep.i, 0.07, 1.8), FitError,
                         MessageMatches(ContainsSubstring("slope")));
  }
  SECTION("a zero current in the window") {
    sweep.i[150] = 0;
    CHECK_THROWS_MATCHES(fit_square_law(sweep.v, sweep.i, 0.07, 1.8), FitError,
                         MessageMatches(ContainsSubstring("not positive")));
  }
  SECTION("an unusable lambda or vdd") {
    CHECK_THROWS_AS(fit_square_law(sweep.v, sweep.i, -0.01, 1.8), FitError);
    CHECK_THROWS_AS(fit_square_law(sweep.v, sweep.i, NAN, 1.8), FitError);
    CHECK_THROWS_AS(fit_square_law(sweep.v, sweep.i, 0.07, 0), FitError);
  }
}

TEST_CASE("device fit: square-law current and r_DS", "[device]") {
  SquareLaw law;
  law.k = 4e-4;
  law.vt = 0.45;
  law.lambda = 0.07;
  CHECK(square_law_current(law, 0.45, 1.8) == 0);
  CHECK(square_law_current(law, 0.3, 1.8) == 0);
  CHECK(square_law_current(law, 1.8, 1.8) == Approx(2e-4 * 1.35 * 1.35 * (1 + 0.07 * 1.8)).epsilon(1e-12));
  CHECK_THROWS_MATCHES(square_law_current(law, 1.8, 1.0), FitError, MessageMatches(ContainsSubstring("triode")));
  CHECK_THROWS_AS(square_law_current(law, NAN, 1.8), FitError);

  CHECK(r_ds(law, 1.8) == Approx(1 / (4e-4 * 1.35)).epsilon(1e-12));
  CHECK_THROWS_AS(r_ds(law, 0.45), FitError);
  law.k = 0;
  CHECK_THROWS_AS(r_ds(law, 1.8), FitError);
}

// PLAYBACK (S9)

TEST_CASE("device fit: playback within 1 % in both directions", "[device]") {
  double predicted = 2e-4;
  CHECK(playback_within(predicted * 1.0099, predicted, 0.01));
  CHECK(playback_within(predicted * 0.9901, predicted, 0.01));
  CHECK_FALSE(playback_within(predicted * 1.0101, predicted, 0.01));
  CHECK_FALSE(playback_within(predicted * 0.9899, predicted, 0.01));
  CHECK_THROWS_AS(playback_within(NAN, predicted, 0.01), FitError);
  CHECK_THROWS_AS(playback_within(predicted, INFINITY, 0.01), FitError);
  CHECK_THROWS_AS(playback_within(predicted, predicted, -0.01), FitError);
}

TEST_CASE("device fit: the level-1 card carries VTO with the SPICE sign", "[device]") {
  SquareLaw law;
  law.k = 1.5e-4;
  law.vt = 0.62;
  law.lambda = 0.09;
  CHECK(level1_card(law, false, 25) == ".model fit nmos level=1 kp=0.00015 vto=0.62 lambda=0.09 tnom=25");
  CHECK(level1_card(law, true, 100) == ".model fit pmos level=1 kp=0.00015 vto=-0.62 lambda=0.09 tnom=100");
  law.k = NAN;
  CHECK_THROWS_AS(level1_card(law, false, 25), FitError);
}

// OUTPUT LINES

TEST_CASE("device fit: the device line of a kit subckt and of a plain model", "[device]") {
  DeviceUnderTest kit{"sky130_fd_pr__nfet_01v8", true, false, 0.65, 0.15, 4};
  CHECK(device_line(kit) == "xdut d g s b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4");
  DeviceUnderTest plain{"nsquare", false, false, 10e-6, 10e-6, 1};
  CHECK(device_line(plain) == "mdut d g s b nsquare w=1e-05 l=1e-05 m=1");
  plain.m = 0;
  CHECK_THROWS_AS(device_line(plain), FitError);
  plain.m = 1;
  plain.line_model = "";
  CHECK_THROWS_AS(device_line(plain), FitError);
}

TEST_CASE("device fit: the lambda lines are read strictly", "[device]") {
  std::string good = "Circuit: gipicap device lambda nsquare\n"
                     "gipicap lambda v_ds=1.35 i_d=4.08453E-05\n"
                     "gipicap lambda v_ds=1.8 i_d=4.21724E-05\n";
  LambdaPoints points = parse_lambda_output(run_text(good), "nsquare", 1.8);
  CHECK(points.v_ds == 1.35);
  CHECK(points.i_d == 4.08453e-05);
  CHECK(points.v_ds2 == 1.8);
  CHECK(points.i_d2 == 4.21724e-05);

  auto fails = [](const std::string& text, const std::string& part, int status = 0) {
    CHECK_THROWS_MATCHES(parse_lambda_output(run_text(text, status), "nsquare", 1.8), FitError,
                         MessageMatches(ContainsSubstring("device nsquare") && ContainsSubstring(part)));
  };
  fails("gipicap lambda v_ds=1.35 i_d=4.08453E-05\n", "1 'lambda' line(s) where 2");
  fails(good + "gipicap lambda v_ds=1.8 i_d=4.21724E-05\n", "3 'lambda' line(s) where 2");
  fails(replace(good, "i_d=4.21724E-05", "i_d="), "garbled i_d");
  fails(replace(good, "i_d=4.21724E-05", "i_d=4.2x"), "garbled i_d");
  fails(replace(good, "i_d=4.21724E-05", "i_d=nan"), "i_d is not finite");
  fails(replace(good, "i_d=4.21724E-05", "i=4.21724E-05"), "has no i_d=");
  fails(replace(good, "i_d=4.21724E-05", "i_d=4.21724E-05 v_gs=1.08"), "extra field");
  fails(replace(good, "v_ds=1.8 ", "v_ds=1.35 "), "where 1.8 V was set");
  fails(good + "gipicap diode v=0 i=0\n", "unexpected line");
  fails("Error: no such vector i(vdrain)\n" + good, "ngspice reports");
  fails(good, "status 1", 1);
}

TEST_CASE("device fit: the diode lines are read strictly", "[device]") {
  std::string good;
  for (int n = 0; n <= 180; ++n)
    good += "gipicap diode v=" + std::to_string(0.01 * n) + " i=" + std::to_string(1e-6 * n) + "\n";
  DiodeSweep sweep = parse_diode_output(run_text(good), "psquare", 1.8);
  REQUIRE(sweep.v.size() == 181);
  CHECK(sweep.v.back() == Approx(1.8));

  CHECK_THROWS_MATCHES(parse_diode_output(run_text(replace(good, "gipicap diode v=0.500000 i=0.000050\n", "")),
                                          "psquare", 1.8),
                       FitError, MessageMatches(ContainsSubstring("180 'diode' line(s) where 181")));
  CHECK_THROWS_MATCHES(
      parse_diode_output(run_text(replace(good, "v=0.500000 i=0.000050", "v=0.510000 i=0.000050")), "psquare", 1.8),
      FitError, MessageMatches(ContainsSubstring("diode line 51")));
  CHECK_THROWS_MATCHES(parse_diode_output(run_text(replace(good, "i=0.000050", "i=-inf")), "psquare", 1.8), FitError,
                       MessageMatches(ContainsSubstring("not finite")));
  CHECK_THROWS_AS(parse_diode_output(run_text(""), "psquare", 1.8), FitError);
}

TEST_CASE("device fit: the diode sweep lands on VDD in steps of at most 10 mV", "[device]") {
  CHECK(diode_steps(1.8) == 180);
  CHECK(diode_steps(1.6) == 160);
  CHECK(diode_steps(1.605) == 161);
  CHECK_THROWS_AS(diode_steps(0), FitError);
  CHECK_THROWS_AS(diode_steps(NAN), FitError);
}

// THROUGH NGSPICE

TEST_CASE("device fit: level-1 devices of known KP, VTO and LAMBDA come back through the decks",
          "[device][ngspice]") {
  DeviceConditions conditions = hand_conditions(kSource / "decks");
  double vdd = conditions.vdd;

  struct Known {
    DeviceUnderTest device;
    double kp, vto, lambda;
  };
  // W/L = 2 and m = 2, so that k = 4 KP
  std::vector<Known> devices = {
      {{"nsquare", false, false, 20e-6, 10e-6, 2}, 200e-6, 0.5, 0.05},
      {{"psquare", false, true, 20e-6, 10e-6, 2}, 80e-6, 0.6, 0.08},
  };
  for (const Known& known : devices) {
    INFO(known.device.line_model);
    double k = known.kp * (known.device.w / known.device.l) * known.device.m;
    spice::PoolOptions pool = pool_options(known.device.line_model);

    DeviceFit fit = fit_device(known.device, conditions, pool);
    CHECK(fit.law.k == Approx(k).epsilon(0.01));
    CHECK(fit.law.vt == Approx(known.vto).epsilon(0.01));
    CHECK(fit.law.lambda == Approx(known.lambda).epsilon(0.01));
    CHECK(fit.r_ds == Approx(1 / (k * (vdd - known.vto))).epsilon(0.01));
    CHECK(fit.law.window_low == Approx(known.vto + 0.2).epsilon(0.01));
    CHECK(fit.law.window_high == vdd);
    CHECK(fit.law.rms_error < 0.01);

    Playback playback = play_back(fit.law, known.device, conditions, pool);
    CHECK(playback.predicted == Approx(level1(k, known.vto, known.lambda, vdd, vdd)).epsilon(0.01));
    CHECK(playback_within(playback.simulated, playback.predicted, 0.01));
    fs::remove_all(pool.runs);
  }
}

TEST_CASE("device fit: a lambda deck that drops a line gives no r_DS", "[device][ngspice]") {
  fs::path decks = fs::temp_directory_path() / ("gipicap-device-fit-decks-" + std::to_string(getpid()));
  fs::remove_all(decks);
  fs::create_directories(decks);
  for (const char* name : {"device_lambda.sp", "device_diode.sp", "device_playback.sp"})
    fs::copy_file(kSource / "decks" / name, decks / name);

  std::string echo = "echo \"gipicap lambda v_ds=$&v_ds i_d=$&i_d\"\n";
  std::string lambda = spice::read_text(decks / "device_lambda.sp");
  std::size_t last = lambda.rfind(echo);
  REQUIRE(last != std::string::npos);
  REQUIRE(lambda.find(echo) < last);

  DeviceUnderTest device{"nsquare", false, false, 10e-6, 10e-6, 1};
  spice::PoolOptions pool = pool_options("broken");

  SECTION("missing") {
    std::ofstream(decks / "device_lambda.sp", std::ios::trunc) << std::string(lambda).erase(last, echo.size());
    CHECK_THROWS_MATCHES(fit_device(device, hand_conditions(decks), pool), FitError,
                         MessageMatches(ContainsSubstring("nsquare w=1e-05 l=1e-05 m=1") &&
                                        ContainsSubstring("1 'lambda' line(s) where 2")));
  }
  SECTION("garbled") {
    std::string garbled = "echo \"gipicap lambda v_ds=$&v_ds i_d=$&no_such_vector\"\n";
    std::ofstream(decks / "device_lambda.sp", std::ios::trunc) << std::string(lambda).replace(last, echo.size(), garbled);
    CHECK_THROWS_MATCHES(fit_device(device, hand_conditions(decks), pool), FitError,
                         MessageMatches(ContainsSubstring("nsquare w=1e-05 l=1e-05 m=1") &&
                                        ContainsSubstring("ngspice reports")));
  }
  fs::remove_all(pool.runs);
  fs::remove_all(decks);
}

TEST_CASE("device fit: sky130 output devices at tt play back within 1 %", "[device][ngspice]") {
  DeviceConditions conditions = kit_conditions("tt_025C_1v80.toml");
  std::vector<DeviceUnderTest> devices = {
      {"sky130_fd_pr__nfet_01v8", true, false, 0.65, 0.15, 4},
      {"sky130_fd_pr__pfet_01v8_hvt", true, true, 1.0, 0.15, 4},
  };
  for (const DeviceUnderTest& device : devices) {
    INFO(device_name(device));
    spice::PoolOptions pool = pool_options(device.line_model);
    DeviceFit fit = fit_device(device, conditions, pool);
    CHECK(fit.law.lambda > 0);
    CHECK(fit.law.k > 0);
    CHECK(fit.law.vt > 0);
    CHECK(fit.law.vt < conditions.vdd);
    CHECK(fit.r_ds > 0);

    Playback playback = play_back(fit.law, device, conditions, pool);
    CHECK(playback_within(playback.simulated, playback.predicted, 0.01));
    fs::remove_all(pool.runs);
  }
}
