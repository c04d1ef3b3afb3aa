#include <unistd.h>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <string>

#include "device/common_source.h"
#include "device/fit.h"
#include "device/measure.h"
#include "liberty/corner.h"
#include "spice/digest.h"
#include "spice/template.h"

#include "canned.h"

namespace fs = std::filesystem;
using namespace gipicap;
using namespace gipicap::device;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;

namespace {

const fs::path kSource = GIPICAP_SOURCE_DIR;
const fs::path kDevices = kSource / "liberty/tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1.devices";

spice::PoolOptions pool_options(const std::string& name) {
  spice::PoolOptions pool;
  pool.workers = 1;
  pool.runs = fs::temp_directory_path() / ("gipicap-common-source-" + std::to_string(getpid()) + "-" + name);
  pool.project_root = kSource;
  // the models of the test's own decks are named through $GIPICAP_ROOT, which the model include reads here too
  setenv("GIPICAP_ROOT", kSource.c_str(), 1);
  pool.spiceinit = spice::read_text(kSource / "decks/spiceinit");
  fs::remove_all(pool.runs);
  return pool;
}

using canned::replace;
using canned::run_text;

SquareLaw law_of(double k, double vt, double lambda) {
  SquareLaw law;
  law.k = k;
  law.vt = vt;
  law.lambda = lambda;
  return law;
}

struct Scratch {
  fs::path folder = fs::temp_directory_path() / ("gipicap-common-source-files-" + std::to_string(getpid()));
  Scratch() {
    fs::remove_all(folder);
    fs::create_directories(folder);
  }
  ~Scratch() { fs::remove_all(folder); }
  fs::path write(const std::string& text) const {
    fs::path file = folder / "variant.devices";
    std::ofstream(file, std::ios::trunc) << text;
    return file;
  }
};

}  // namespace

// BIAS (C7)

TEST_CASE("common source: the bias formulas at one point", "[device]") {
  // k 800 uA/V^2, Vt 0.5 V, lambda 0.05 1/V at VDD 1.8 V: V_GS = V_DS = 0.9 V, overdrive 0.4 V,
  // 1 + lambda V_DS = 1.045
  CommonSourcePrediction stage = predict_common_source(law_of(800e-6, 0.5, 0.05), 1.8);
  CHECK(stage.v_g == 0.9);
  CHECK(stage.v_d == 0.9);
  CHECK(stage.i_d == Approx(400e-6 * 0.16 * 1.045).epsilon(1e-12));       // 66.88 uA
  CHECK(stage.r_d == Approx(0.9 / 66.88e-6).epsilon(1e-9));               // 13457 ohm
  CHECK(stage.g_m == Approx(800e-6 * 0.4 * 1.045).epsilon(1e-12));        // 334.4 uS
  CHECK(stage.r_o == Approx((20 + 0.9) / 66.88e-6).epsilon(1e-9));        // 312.5 kohm
  CHECK(stage.a_v == Approx(-334.4e-6 * 12901.376146789).epsilon(1e-9));  // -4.3142
}

TEST_CASE("common source: a gate at or below Vt cannot be biased", "[device]") {
  auto fails = [](double vt, const std::string& part) {
    CHECK_THROWS_MATCHES(predict_common_source(law_of(800e-6, vt, 0.05), 1.8), FitError,
                         MessageMatches(ContainsSubstring("cannot be biased") && ContainsSubstring(part)));
  };
  fails(0.9, "V_G 0.9 V is not above Vt 0.9 V");
  fails(1.2, "overdrive of -0.3 V");
  CHECK(predict_common_source(law_of(800e-6, 0.8999, 0.05), 1.8).i_d > 0);

  // a negative Vt leaves the drain at VDD/2 in the triode region
  CHECK_THROWS_MATCHES(predict_common_source(law_of(800e-6, -0.1, 0.05), 1.8), FitError,
                       MessageMatches(ContainsSubstring("triode")));
}

TEST_CASE("common source: unusable parameters throw", "[device]") {
  CHECK_THROWS_AS(predict_common_source(law_of(0, 0.5, 0.05), 1.8), FitError);
  CHECK_THROWS_AS(predict_common_source(law_of(800e-6, 0.5, 0), 1.8), FitError);
  CHECK_THROWS_AS(predict_common_source(law_of(NAN, 0.5, 0.05), 1.8), FitError);
  CHECK_THROWS_AS(predict_common_source(law_of(800e-6, 0.5, INFINITY), 1.8), FitError);
  CHECK_THROWS_AS(predict_common_source(law_of(800e-6, 0.5, 0.05), 0), FitError);
}

// DECK

TEST_CASE("common source: the deck runs the kit device at its drawn size", "[device]") {
  DeviceUnderTest device{"sky130_fd_pr__nfet_01v8", true, false, 0.65, 0.15, 2};
  DeviceConditions conditions{"$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice", "tt", 1.8, 25, kSource / "decks"};
  CommonSourcePrediction stage = predict_common_source(law_of(2.57432e-4, 0.5458541, 0.4022075), 1.8);
  std::string deck = render_common_source_deck(device, conditions, stage);
  CHECK_THAT(deck, ContainsSubstring(".lib \"$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice\" tt\n"));
  CHECK_THAT(deck, ContainsSubstring(".temp 25\n"));
  CHECK_THAT(deck, ContainsSubstring("xdut d g s b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2\n"));
  CHECK_THAT(deck, ContainsSubstring("vgate g 0 dc 0.9 ac 1\n"));
  CHECK_THAT(deck, ContainsSubstring("rdrain dd d " + spice::format_si(stage.r_d) + "\n"));
  CHECK_THAT(deck, ContainsSubstring("let g_m = @m.xdut.msky130_fd_pr__nfet_01v8[gm]\n"));
  CHECK_THAT(deck, ContainsSubstring("ac lin 1 10000 10000\n"));

  DeviceUnderTest plain{"nsquare", false, false, 20e-6, 10e-6, 1};
  CHECK(op_point_vector(plain, "gm") == "@mdut[gm]");

  device.p_channel = true;
  CHECK_THROWS_MATCHES(render_common_source_deck(device, conditions, stage), FitError,
                       MessageMatches(ContainsSubstring("n-channel")));
  device.p_channel = false;
  conditions.vdd = 1.6;
  CHECK_THROWS_MATCHES(render_common_source_deck(device, conditions, stage), FitError,
                       MessageMatches(ContainsSubstring("predicted at 1.8 V")));
}

// OUTPUT LINES

TEST_CASE("common source: the output lines are read strictly", "[device]") {
  std::string good = "Circuit: gipicap device common_source nsquare\n"
                     "gipicap op v_g=0.9 v_d=0.934326 i_d=2.11486E-05 g_m=1.74843E-04\n"
                     "gipicap ac frequency=10000 gain=4.9351 phase=180\n";
  CommonSourceRun run = parse_common_source_output(run_text(good), "nsquare", 0.9);
  CHECK(run.v_d == 0.934326);
  CHECK(run.i_d == 2.11486e-05);
  CHECK(run.g_m == 1.74843e-04);
  CHECK(run.gain == 4.9351);
  CHECK(run.a_v == Approx(-4.9351).epsilon(1e-12));
  CHECK(parse_common_source_output(run_text(replace(good, "phase=180", "phase=-179.9")), "nsquare", 0.9).a_v < 0);
  CHECK(parse_common_source_output(run_text(replace(good, "phase=180", "phase=0")), "nsquare", 0.9).a_v ==
        Approx(4.9351).epsilon(1e-12));

  auto fails = [&](const std::string& text, const std::string& part, int status = 0) {
    CHECK_THROWS_MATCHES(parse_common_source_output(run_text(text, status), "nsquare", 0.9), FitError,
                         MessageMatches(ContainsSubstring("device nsquare") && ContainsSubstring(part)));
  };
  SECTION("garbled") {
    fails(replace(good, "v_d=0.934326", "v_d=0.93x"), "garbled v_d");
    fails(replace(good, "i_d=2.11486E-05", "i_d="), "garbled i_d");
    fails(replace(good, "gain=4.9351", "gain=$&gain"), "garbled gain");
    fails(replace(good, "g_m=1.74843E-04", "gm=1.74843E-04"), "unexpected field 'gm=1.74843E-04'");
    fails(replace(good, "phase=180", "phase=180 note=1"), "unexpected field 'note=1'");
    fails(good + "gipicap tran v_d=0\n", "unexpected line");
  }
  SECTION("missing") {
    fails(replace(good, " g_m=1.74843E-04", ""), "has no g_m");
    fails(replace(good, "gipicap ac frequency=10000 gain=4.9351 phase=180\n", ""),
          "no ac line, so frequency, gain, phase are missing");
    fails("", "no op line, so v_g, v_d, i_d, g_m are missing");
  }
  SECTION("doubled") {
    fails(good + "gipicap op v_g=0.9 v_d=0.934326 i_d=2.11486E-05 g_m=1.74843E-04\n",
          "the op line (v_g, v_d, i_d, g_m) is printed twice");
    fails(replace(good, "gain=4.9351", "gain=4.9351 gain=4.9351"), "gain twice");
  }
  SECTION("not finite") {
    fails(replace(good, "i_d=2.11486E-05", "i_d=nan"), "i_d is not finite");
    fails(replace(good, "gain=4.9351", "gain=inf"), "gain is not finite");
    fails(replace(good, "v_d=0.934326", "v_d=1e999"), "garbled v_d");
  }
  SECTION("a failed run") {
    fails(good, "status 1", 1);
    fails("Error: no such device or model name m.xdut.mnothere\n" + good, "ngspice reports");
    fails(replace(good, "Circuit:", " Reference value :  0.00000e+00Error: RHS invalid\nCircuit:"), "ngspice reports");
  }
  SECTION("another bias or frequency") {
    fails(replace(good, "v_g=0.9", "v_g=0.90002"), "v_g=0.90002 where 0.9 V was set");
    CHECK_NOTHROW(parse_common_source_output(run_text(replace(good, "v_g=0.9", "v_g=0.900009")), "nsquare", 0.9));
    fails(replace(good, "frequency=10000", "frequency=10001"), "frequency=10001 where 10000 Hz");
    fails(replace(good, "phase=180", "phase=10313.2"), "phase=10313.2 is outside");
    fails(replace(good, "gain=4.9351", "gain=-4.9351"), "gain=-4.9351 is a negative magnitude");
  }
}

// .DEVICES FILE

TEST_CASE("common source: the pull-down group of a written .devices file", "[device]") {
  FittedGroup fitted = read_fitted_group(kDevices, "Q", "pull_down");
  CHECK(fitted.cell == "sky130_fd_sc_hd__dfrtp_1");
  CHECK(fitted.corner == "tt_025C_1v80");
  CHECK(fitted.vdd == 1.8);
  CHECK(device_line(fitted.device) == "xdut d g s b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1");
  CHECK_FALSE(fitted.device.p_channel);
  CHECK(fitted.law.k == 2.574320e-04);
  CHECK(fitted.law.vt == 5.458541e-01);
  CHECK(fitted.law.lambda == 4.022075e-01);
}

TEST_CASE("common source: a .devices file without the pin or the group fails", "[device]") {
  Scratch scratch;
  std::string good = spice::read_text(kDevices);
  std::size_t group = good.find("    group (\"pull_down\")");
  std::size_t end = good.find("    }\n", group) + 6;
  REQUIRE(group != std::string::npos);
  std::string pull_down = good.substr(group, end - group);

  auto fails = [&](const std::string& text, const std::string& part) {
    INFO(part);
    CHECK_THROWS_MATCHES(read_fitted_group(scratch.write(text), "Q", "pull_down"), FitError,
                         MessageMatches(ContainsSubstring("variant.devices") && ContainsSubstring(part)));
  };
  fails(replace(good, "pin (\"Q\")", "pin (\"Q_N\")"), "has no pin Q");
  fails(replace(good, pull_down, ""), "pin Q has no group pull_down");
  fails(replace(good, "group (\"pull_down\")", "group (\"pull_up\")"), "has no group pull_down");
  fails(replace(good, pull_down, pull_down + pull_down), "has group pull_down twice");
  fails(replace(good, "      k : 2.574320e-04;\n", "      failed : \"lambda is below zero\";\n"),
        "failed its fit: lambda is below zero");
  fails(replace(good, "k : 2.574320e-04", "k : 2.57x"), "garbled k");
  fails(replace(good, "vt : 5.458541e-01", "vt : nan"), "vt is not finite");
  fails(replace(good, "      lambda : 4.022075e-01;\n", ""), "group pull_down has no lambda");
  fails(replace(good, pull_down, replace(pull_down, "      m : 1;\n", "      m : 1;\n      m : 2;\n")), "has m twice");
  fails(replace(good, pull_down, replace(pull_down, "      m : 1;\n", "      m : 1.5;\n")), "m 1.5 is not a whole count");
  fails(replace(good, pull_down, replace(pull_down, "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")),
        "is not of the side pull_down");
  fails(replace(good, "  corner : \"tt_025C_1v80\";\n", ""), "has no corner");
  fails(replace(good, "devices (\"", "cells (\""), "is not a devices file");
  CHECK_THROWS_AS(read_fitted_group(scratch.write(good.substr(0, good.size() / 2)), "Q", "pull_down"), FitError);
  CHECK_THROWS_MATCHES(read_fitted_group(scratch.folder / "absent.devices", "Q", "pull_down"), FitError,
                       MessageMatches(ContainsSubstring("absent.devices")));
}

// THROUGH NGSPICE

TEST_CASE("common source: a level-1 card of known KP, VTO and LAMBDA matches the hand calculation",
          "[device][ngspice]") {
  // W/L = 2 and m = 2, so that k = 4 KP
  double kp = 200e-6, vto = 0.5, lambda = 0.05, vdd = 1.8;
  DeviceUnderTest device{"nsquare", false, false, 20e-6, 10e-6, 2};
  DeviceConditions conditions{"$GIPICAP_ROOT/tests/cases/device_fit/level1.lib", "square", vdd, 27, kSource / "decks"};
  double k = kp * (device.w / device.l) * device.m;

  // hand calculation at V_GS = V_DS = VDD/2
  double v_gs = vdd / 2, v_ds = vdd / 2;
  double i_d = k / 2 * (v_gs - vto) * (v_gs - vto) * (1 + lambda * v_ds);
  double r_d = (vdd - v_ds) / i_d;
  double g_m = k * (v_gs - vto) * (1 + lambda * v_ds);
  double r_o = (1 + lambda * v_ds) / (lambda * i_d);
  double a_v = -g_m * r_o * r_d / (r_o + r_d);

  CommonSourcePrediction stage = predict_common_source(law_of(k, vto, lambda), vdd);
  CHECK(stage.r_d == Approx(r_d).epsilon(1e-9));

  spice::PoolOptions pool = pool_options("level1");
  CommonSourceRun run = run_common_source(device, conditions, stage, pool);
  CHECK(run.v_g == Approx(v_gs).epsilon(1e-6));
  CHECK(run.v_d == Approx(v_ds).epsilon(0.01));
  CHECK(run.i_d == Approx(i_d).epsilon(0.01));
  CHECK(run.g_m == Approx(g_m).epsilon(0.01));
  CHECK(run.a_v == Approx(a_v).epsilon(0.01));
  CHECK(std::fabs(run.phase) == Approx(180).margin(0.01));

  // the product's own prediction
  CHECK(run.v_d == Approx(stage.v_d).epsilon(0.01));
  CHECK(run.i_d == Approx(stage.i_d).epsilon(0.01));
  CHECK(run.g_m == Approx(stage.g_m).epsilon(0.01));
  CHECK(run.a_v == Approx(stage.a_v).epsilon(0.01));
  fs::remove_all(pool.runs);
}

TEST_CASE("common source: the dfrtp_1 pull-down group at tt inverts with gain", "[device][ngspice]") {
  CornerSpec corner = read_corner_spec(kSource / "corners/tt_025C_1v80.toml");
  FittedGroup fitted = read_fitted_group(kDevices, "Q", "pull_down");
  DeviceConditions conditions{"$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice", corner.section, corner.vdd,
                              corner.temperature, kSource / "decks"};
  CommonSourcePrediction stage = predict_common_source(fitted.law, corner.vdd);

  spice::PoolOptions pool = pool_options("kit");
  CommonSourceRun run = run_common_source(fitted.device, conditions, stage, pool);
  CHECK(run.v_d > 0.1 * corner.vdd);
  CHECK(run.v_d < 0.9 * corner.vdd);
  CHECK(run.i_d > 0);
  CHECK(run.g_m > 0);
  CHECK(run.a_v < -1);
  CHECK(std::fabs(run.phase) > 170);
  fs::remove_all(pool.runs);
}
