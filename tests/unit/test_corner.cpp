#include <cstdlib>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <catch2/matchers/catch_matchers_vector.hpp>

#include "liberty/corner.h"

using Catch::Matchers::Approx;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;
using Catch::Matchers::WithinRel;
using gipicap::CornerSpec;
using gipicap::InputError;

namespace {

const std::filesystem::path source = GIPICAP_SOURCE_DIR;

std::filesystem::path header(const std::string& name) { return source / "tests/cases/liberty" / name; }

CornerSpec header_spec() {
  CornerSpec spec;
  spec.name = "typical";
  spec.section = "tt";
  spec.vdd = 1.8;
  spec.temperature = 25;
  spec.pdk = "sky130A";
  spec.kit = "sky130_fd_sc_hd";
  spec.liberty = "header_good.lib";
  return spec;
}

gipicap::Corner kit_corner(const std::string& name) {
  REQUIRE(std::getenv("PDK_ROOT") != nullptr);
  return gipicap::read_corner(gipicap::read_corner_spec(source / "corners" / (name + ".toml")));
}

}  // namespace

// CORNER SPECS

TEST_CASE("corner: committed tt corner spec reads", "[corner]") {
  CornerSpec spec = gipicap::read_corner_spec(source / "corners/tt_025C_1v80.toml");

  CHECK(spec.name == "tt_025C_1v80");
  CHECK(spec.section == "tt");
  CHECK(spec.vdd == 1.8);
  CHECK(spec.temperature == 25);
  CHECK(spec.pdk == "sky130A");
  CHECK(spec.kit == "sky130_fd_sc_hd");
  CHECK(spec.liberty == "sky130_fd_sc_hd__tt_025C_1v80.lib");
}

TEST_CASE("corner: unknown key in a corner spec fails", "[corner]") {
  CHECK_THROWS_MATCHES(gipicap::read_corner_spec(source / "tests/cases/corners/unknown_key.toml"), InputError,
                       MessageMatches(ContainsSubstring("unknown key 'voltage'")));
}

TEST_CASE("corner: corner spec without section fails", "[corner]") {
  CHECK_THROWS_MATCHES(gipicap::read_corner_spec(source / "tests/cases/corners/missing_section.toml"), InputError,
                       MessageMatches(ContainsSubstring("section")));
}

TEST_CASE("corner: missing corner spec file fails", "[corner]") {
  CHECK_THROWS_AS(gipicap::read_corner_spec(source / "tests/cases/corners/absent.toml"), InputError);
}

// HEADERS

TEST_CASE("corner: good header reads units and thresholds", "[corner]") {
  gipicap::Corner corner = gipicap::read_corner(header_spec(), header("header_good.lib"));

  CHECK(corner.kit_library == "gipicap_header_tt");
  CHECK(corner.time_unit == "1ns");
  CHECK_THAT(corner.time_unit_seconds, WithinRel(1e-9, 1e-12));
  CHECK(corner.capacitive_load_value == 1);
  CHECK(corner.capacitive_load_unit == "pf");
  CHECK_THAT(corner.capacitance_unit_farads, WithinRel(1e-12, 1e-12));

  const gipicap::Thresholds& t = corner.thresholds;
  CHECK(t.input_rise == 48);
  CHECK(t.input_fall == 52);
  CHECK(t.output_rise == 47);
  CHECK(t.output_fall == 53);
  CHECK(t.slew_lower_rise == 10);
  CHECK(t.slew_upper_rise == 90);
  CHECK(t.slew_lower_fall == 20);
  CHECK(t.slew_upper_fall == 80);
  CHECK(t.slew_derate == 1);
}

TEST_CASE("corner: good header reads conditions, voltage map and driver waveform", "[corner]") {
  gipicap::Corner corner = gipicap::read_corner(header_spec(), header("header_good.lib"));

  CHECK(corner.operating_conditions == "typical");
  CHECK(corner.voltage == 1.8);
  CHECK(corner.temperature == 25);
  CHECK(corner.tree_type == "balanced_tree");
  CHECK(corner.default_max_transition == 1.2);

  using Entry = std::pair<std::string, double>;
  CHECK(corner.voltage_map ==
        std::vector<Entry>{{"VPWR", 1.8}, {"VGND", 0.0}, {"VPB", 1.8}, {"VNB", 0.0}});
  CHECK(corner.driver_waveform_slews == std::vector<double>{0.02, 0.4});
  REQUIRE(corner.kit);
}

TEST_CASE("corner: header missing a threshold names it", "[corner]") {
  CHECK_THROWS_MATCHES(gipicap::read_corner(header_spec(), header("header_no_slew_upper_fall.lib")), InputError,
                       MessageMatches(ContainsSubstring("slew_upper_threshold_pct_fall")));
}

TEST_CASE("corner: garbled header names file and line", "[corner]") {
  CHECK_THROWS_MATCHES(gipicap::read_corner(header_spec(), header("header_garbled.lib")), InputError,
                       MessageMatches(ContainsSubstring("header_garbled.lib:4") &&
                                      ContainsSubstring("voltage_unit")));
}

TEST_CASE("corner: garbled time unit fails", "[corner]") {
  CHECK_THROWS_MATCHES(gipicap::read_corner(header_spec(), header("header_garbled_time_unit.lib")), InputError,
                       MessageMatches(ContainsSubstring("time_unit")));
}

TEST_CASE("corner: missing header file fails", "[corner]") {
  CHECK_THROWS_AS(gipicap::read_corner(header_spec(), header("absent.lib")), InputError);
}

TEST_CASE("corner: bent driver waveform fails", "[corner]") {
  CHECK_THROWS_MATCHES(gipicap::read_corner(header_spec(), header("header_bent_waveform.lib")), InputError,
                       MessageMatches(ContainsSubstring("straight ramp")));
}

TEST_CASE("corner: vdd that disagrees with operating conditions fails", "[corner]") {
  CornerSpec spec = header_spec();
  spec.vdd = 1.6;

  CHECK_THROWS_MATCHES(gipicap::read_corner(spec, header("header_good.lib")), InputError,
                       MessageMatches(ContainsSubstring("1.6") && ContainsSubstring("1.8")));
}

TEST_CASE("corner: temperature that disagrees with operating conditions fails", "[corner]") {
  CornerSpec spec = header_spec();
  spec.temperature = 100;

  CHECK_THROWS_AS(gipicap::read_corner(spec, header("header_good.lib")), InputError);
}

// KIT

TEST_CASE("corner: unknown kit is named", "[corner]") {
  CornerSpec spec = header_spec();
  spec.kit = "nokit";

  CHECK_THROWS_MATCHES(gipicap::kit_liberty_path(spec), InputError, MessageMatches(ContainsSubstring("nokit")));
}

TEST_CASE("corner: dfrtp_1 delay axes at tt are its own delay tables", "[corner][kit]") {
  gipicap::Corner corner = kit_corner("tt_025C_1v80");
  gipicap::Axes axes = gipicap::delay_axes(corner, "sky130_fd_sc_hd__dfrtp_1", "Q", "CLK", "rising_edge");

  std::vector<double> slews{0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5};
  std::vector<double> loads{0.0005, 0.00132718, 0.00352281, 0.00935082, 0.0248204, 0.0658824, 0.174876};
  CHECK_THAT(axes.index_1, Approx(slews).epsilon(1e-9));
  CHECK_THAT(axes.index_2, Approx(loads).epsilon(1e-9));

  // the header ramp has a 0.5 ns slew that no delay table uses
  auto has_half = [](const std::vector<double>& axis) {
    for (double slew : axis)
      if (slew == 0.5) return true;
    return false;
  };
  CHECK(has_half(corner.driver_waveform_slews));
  CHECK_FALSE(has_half(axes.index_1));
}

TEST_CASE("corner: dfrtp_1 delay axes at ss differ from tt", "[corner][kit]") {
  gipicap::Corner typical = kit_corner("tt_025C_1v80");
  gipicap::Corner slow = kit_corner("ss_100C_1v60");
  gipicap::Axes tt = gipicap::delay_axes(typical, "sky130_fd_sc_hd__dfrtp_1", "Q", "CLK", "rising_edge");
  gipicap::Axes ss = gipicap::delay_axes(slow, "sky130_fd_sc_hd__dfrtp_1", "Q", "CLK", "rising_edge");

  REQUIRE(ss.index_1.size() == 7);
  REQUIRE(ss.index_2.size() == 7);
  CHECK(ss.index_1.back() == 5.0);
  CHECK_THAT(ss.index_2.back(), WithinRel(0.375376, 1e-9));
  CHECK(ss.index_1 != tt.index_1);
  CHECK(ss.index_2 != tt.index_2);
}

TEST_CASE("corner: arc missing from the kit fails", "[corner][kit]") {
  gipicap::Corner corner = kit_corner("tt_025C_1v80");

  CHECK_THROWS_AS(gipicap::delay_axes(corner, "sky130_fd_sc_hd__dfrtp_1", "Q", "D", "rising_edge"), InputError);
  CHECK_THROWS_AS(gipicap::delay_axes(corner, "sky130_fd_sc_hd__nocell", "Q", "CLK", "rising_edge"), InputError);
}
