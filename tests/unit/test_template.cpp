#include <cmath>
#include <limits>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "spice/template.h"

using Catch::Matchers::ContainsSubstring;
using gipicap::spice::Template;
using gipicap::spice::TemplateError;
using gipicap::spice::Values;

TEST_CASE("template: render fills every field", "[template]") {
  Template deck("vclk clk 0 pwl(0 0 {{ramp}} {{vdd}})\ncload q 0 {{cload}}\n.temp {{temperature}}\n* {{ramp}}\n",
                "demo.sp");
  Values values;
  values.seconds("ramp", 1.5e-10);
  values.volts("vdd", 1.8);
  values.farads("cload", 5e-16);
  values.celsius("temperature", -40);

  CHECK(deck.fields() == std::vector<std::string>{"ramp", "vdd", "cload", "temperature"});
  CHECK(deck.render(values) == "vclk clk 0 pwl(0 0 1.5e-10 1.8)\ncload q 0 5e-16\n.temp -40\n* 1.5e-10\n");
}

TEST_CASE("template: seconds are written in SI without a suffix", "[template]") {
  Template deck("{{step}}", "demo.sp");
  Values values;
  values.seconds("step", 1.5e-10);

  CHECK(deck.render(values) == "1.5e-10");
}

TEST_CASE("template: text and count fill fields as given", "[template]") {
  Template deck("{{points}} {{name}}", "demo.sp");
  Values values;
  values.count("points", 32);
  values.text("name", "sky130_fd_sc_hd__dfrtp_1");

  CHECK(deck.render(values) == "32 sky130_fd_sc_hd__dfrtp_1");
}

TEST_CASE("template: field with no value throws", "[template]") {
  Template deck("{{vdd}} {{ramp}}", "demo.sp");
  Values values;
  values.volts("vdd", 1.8);

  CHECK_THROWS_WITH(deck.render(values), ContainsSubstring("ramp"));
}

TEST_CASE("template: value that fills no field throws unless allowed", "[template]") {
  Template deck("{{vdd}}", "demo.sp");
  Values values;
  values.volts("vdd", 1.8);
  values.seconds("ramp", 1e-10);

  CHECK_THROWS_WITH(deck.render(values), ContainsSubstring("ramp"));
  CHECK(deck.render(values, true) == "1.8");
}

TEST_CASE("template: non-finite number throws", "[template]") {
  Values values;

  CHECK_THROWS_AS(values.seconds("ramp", std::numeric_limits<double>::quiet_NaN()), TemplateError);
  CHECK_THROWS_AS(values.farads("cload", std::numeric_limits<double>::infinity()), TemplateError);
  CHECK_THROWS_AS(values.volts("vdd", -std::numeric_limits<double>::infinity()), TemplateError);
  CHECK_THROWS_AS(gipicap::spice::format_si(std::nan("")), TemplateError);
}

TEST_CASE("template: field set twice throws", "[template]") {
  Values values;
  values.seconds("ramp", 1e-10);

  CHECK_THROWS_AS(values.seconds("ramp", 2e-10), TemplateError);
  CHECK_THROWS_AS(values.text("ramp", "1e-10"), TemplateError);
}

TEST_CASE("template: garbled field throws", "[template]") {
  CHECK_THROWS_AS(Template("{{vdd", "demo.sp"), TemplateError);
  CHECK_THROWS_AS(Template("{{v dd}}", "demo.sp"), TemplateError);
  CHECK_THROWS_AS(Template("{{}}", "demo.sp"), TemplateError);

  Values values;
  CHECK_THROWS_AS(values.text("v-dd", "1.8"), TemplateError);
}

TEST_CASE("template: missing template file throws", "[template]") {
  CHECK_THROWS_AS(Template::load(std::filesystem::path(GIPICAP_SOURCE_DIR) / "decks/absent.sp"), TemplateError);
}
