#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "spice/results.h"

using Catch::Matchers::ContainsSubstring;
using gipicap::spice::DeckError;
using gipicap::spice::parse_output;

namespace {

const std::vector<int> points{0, 1};
const std::vector<std::string> names{"cell_rise", "rise_transition"};

const std::string point_0 =
    "gipicap begin point=0\n"
    "cell_rise           =  1.250000e-10 targ=  5.125000e-09 trig=  5.000000e-09\n"
    "gipicap point=0 cell_rise=1.25e-10\n"
    "gipicap point=0 rise_transition=4.5e-11\n";

const std::string point_1 =
    "gipicap begin point=1\n"
    "gipicap point=1 cell_rise=1.5e-10\n"
    "gipicap point=1 rise_transition=6.25e-11\n";

std::string with_rise_of_point_1(const std::string& value) {
  return point_0 + "gipicap begin point=1\n" + "gipicap point=1 cell_rise=" + value + "\n" +
         "gipicap point=1 rise_transition=6.25e-11\n";
}

}  // namespace

TEST_CASE("results: good block gives every value", "[results]") {
  auto results = parse_output("Circuit: demo\n" + point_0 + point_1, 0, points, names);

  REQUIRE(results.size() == 2);
  CHECK(results[0].ok);
  CHECK(results[0].values.at("cell_rise") == 1.25e-10);
  CHECK(results[0].values.at("rise_transition") == 4.5e-11);
  CHECK(results[1].ok);
  CHECK(results[1].values.at("cell_rise") == 1.5e-10);
  CHECK(results[1].values.at("rise_transition") == 6.25e-11);
}

TEST_CASE("results: missing measure fails that point only", "[results]") {
  std::string output = point_0 + "gipicap begin point=1\ngipicap point=1 cell_rise=1.5e-10\n";
  auto results = parse_output(output, 0, points, names);

  CHECK(results[0].ok);
  CHECK_FALSE(results[1].ok);
  CHECK_THAT(results[1].reason, ContainsSubstring("rise_transition"));
  CHECK(results[1].values.empty());
}

TEST_CASE("results: point that never begins fails", "[results]") {
  auto results = parse_output(point_0, 0, points, names);

  CHECK(results[0].ok);
  CHECK_FALSE(results[1].ok);
}

TEST_CASE("results: empty value fails the point", "[results]") {
  auto results = parse_output(with_rise_of_point_1(""), 0, points, names);

  CHECK(results[0].ok);
  CHECK_FALSE(results[1].ok);
  CHECK_THAT(results[1].reason, ContainsSubstring("cell_rise"));
}

TEST_CASE("results: non-finite value fails the point", "[results]") {
  for (const char* value : {"nan", "inf", "-inf", "NaN"}) {
    CAPTURE(value);
    auto results = parse_output(with_rise_of_point_1(value), 0, points, names);
    CHECK(results[0].ok);
    CHECK_FALSE(results[1].ok);
    CHECK_THAT(results[1].reason, ContainsSubstring("cell_rise"));
  }
}

TEST_CASE("results: garbled number fails the point", "[results]") {
  for (const char* value : {"1.2.3e-10", "1e-10x", "x", "1e999"}) {
    CAPTURE(value);
    auto results = parse_output(with_rise_of_point_1(value), 0, points, names);
    CHECK(results[0].ok);
    CHECK_FALSE(results[1].ok);
    CHECK_THAT(results[1].reason, ContainsSubstring("cell_rise"));
  }
}

TEST_CASE("results: extra point throws", "[results]") {
  std::string output = point_0 + point_1 + "gipicap begin point=2\ngipicap point=2 cell_rise=1e-10\n";

  CHECK_THROWS_AS(parse_output(output, 0, points, names), DeckError);
}

TEST_CASE("results: value of an extra point throws", "[results]") {
  CHECK_THROWS_AS(parse_output(point_0 + "gipicap point=7 cell_rise=1e-10\n", 0, points, names), DeckError);
}

TEST_CASE("results: unknown measure throws", "[results]") {
  std::string output = point_0 + point_1 + "gipicap point=1 cell_fall=1e-10\n";

  CHECK_THROWS_WITH(parse_output(output, 0, points, names), ContainsSubstring("cell_fall"));
}

TEST_CASE("results: measure printed twice throws", "[results]") {
  CHECK_THROWS_AS(parse_output(point_0 + point_1 + "gipicap point=1 cell_rise=1.5e-10\n", 0, points, names),
                  DeckError);
}

TEST_CASE("results: gipicap line that does not parse throws", "[results]") {
  for (const char* line : {"gipicap begin point=x", "gipicap begin point=1 extra", "gipicap begin",
                           "gipicap point=1", "gipicap point=1 cell_rise", "gipicap point=1 =1e-10",
                           "gipicap pt=1 cell_rise=1e-10"}) {
    CAPTURE(line);
    std::string output = point_0 + "gipicap begin point=1\n" + line + "\n";
    CHECK_THROWS_AS(parse_output(output, 0, points, names), DeckError);
  }
}

TEST_CASE("results: value outside its block throws", "[results]") {
  std::string output = point_0 + "gipicap point=1 cell_rise=1.5e-10\n";

  CHECK_THROWS_AS(parse_output(output, 0, points, names), DeckError);
}

TEST_CASE("results: error inside a block fails that point only", "[results]") {
  std::string output = point_0 + "gipicap begin point=1\n" +
                       "Error: measure  cell_rise  (TRIG) : out of interval\n" +
                       "gipicap point=1 cell_rise=1.5e-10\n" + "gipicap point=1 rise_transition=6.25e-11\n";
  auto results = parse_output(output, 1, points, names);

  CHECK(results[0].ok);
  CHECK(results[0].values.at("cell_rise") == 1.25e-10);
  CHECK_FALSE(results[1].ok);
  CHECK_THAT(results[1].reason, ContainsSubstring("out of interval"));
}

TEST_CASE("results: error before the first point throws", "[results]") {
  std::string output = "Error: unknown subckt: x1 q clk\n" + point_0 + point_1;

  CHECK_THROWS_AS(parse_output(output, 1, points, names), DeckError);
}

TEST_CASE("results: aborted transient fails that point", "[results]") {
  std::string output = point_0 + "gipicap begin point=1\n" + "doAnalyses: TRAN:  Timestep too small\n" +
                       "tran simulation(s) aborted\n" + "gipicap point=1 cell_rise=1.5e-10\n" +
                       "gipicap point=1 rise_transition=6.25e-11\n";
  auto results = parse_output(output, 0, points, names);

  CHECK(results[0].ok);
  CHECK_FALSE(results[1].ok);
  CHECK_THAT(results[1].reason, ContainsSubstring("aborted"));
}

TEST_CASE("results: nonzero exit before any point throws", "[results]") {
  CHECK_THROWS_AS(parse_output("Circuit: demo\n", 1, points, names), DeckError);
}

TEST_CASE("results: clean exit with no output fails every point", "[results]") {
  auto results = parse_output("", 0, points, names);

  CHECK_FALSE(results[0].ok);
  CHECK_FALSE(results[1].ok);
}
