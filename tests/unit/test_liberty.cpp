#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "liberty/liberty_parser.h"

using Catch::Matchers::ContainsSubstring;
using gipicap::liberty::Group;
using gipicap::liberty::parse;
using gipicap::liberty::parse_numbers;
using gipicap::liberty::ParseError;

TEST_CASE("liberty: groups and simple attributes", "[liberty]") {
  Group library = parse(R"(library (demo) {
  time_unit : "1ns" ;
  default_max_transition : 1.5 ;
  cell (inv_1) {
    area : 3.75 ;
    pin (A) { direction : input ; }
    pin (Y) { direction : output ; function : "!A" ; }
  }
}
)",
                        "demo.lib");

  CHECK(library.type == "library");
  CHECK(library.name() == "demo");
  REQUIRE(library.find("time_unit"));
  CHECK(library.find("time_unit")->values == std::vector<std::string>{"1ns"});
  CHECK_FALSE(library.find("time_unit")->complex);
  CHECK(library.find("default_max_transition")->line == 3);

  const Group* cell = library.child("cell", "inv_1");
  REQUIRE(cell);
  CHECK(cell->line == 4);
  CHECK(cell->find("area")->values.front() == "3.75");
  REQUIRE(cell->children("pin").size() == 2);
  CHECK(cell->child("pin", "Y")->find("function")->values.front() == "!A");
  CHECK(cell->child("pin", "Z") == nullptr);
}

TEST_CASE("liberty: complex attributes keep each argument", "[liberty]") {
  Group library = parse(R"(library (demo) {
  capacitive_load_unit (1, "pf") ;
  voltage_map ("VPWR", 1.8) ;
  voltage_map ("VGND", 0.0) ;
}
)",
                        "demo.lib");

  const auto* load = library.find("capacitive_load_unit");
  REQUIRE(load);
  CHECK(load->complex);
  CHECK(load->values == std::vector<std::string>{"1", "pf"});

  auto maps = library.find_all("voltage_map");
  REQUIRE(maps.size() == 2);
  CHECK(maps[1]->values == std::vector<std::string>{"VGND", "0.0"});
}

TEST_CASE("liberty: comments are skipped and keep the line count", "[liberty]") {
  Group library = parse(R"(/* block comment
   over two lines */
library (demo) {
  // line comment
  nom_voltage : 1.8 ; /* trailing */
  nom_temperature : 25/* glued */;
}
)",
                        "demo.lib");

  REQUIRE(library.find("nom_voltage"));
  CHECK(library.find("nom_voltage")->line == 5);
  CHECK(library.find("nom_temperature")->values.front() == "25");
  CHECK(library.attributes.size() == 2);
}

TEST_CASE("liberty: backslash continues a line", "[liberty]") {
  Group library = parse("library (demo) {\n"
                        "  table (t) {\n"
                        "    values (\"1, 2\", \\\n"
                        "            \"3, 4\") ;\n"
                        "  }\n"
                        "  after : 1 ;\n"
                        "}\n",
                        "demo.lib");

  const auto* values = library.child("table", "t")->find("values");
  REQUIRE(values);
  CHECK(values->values == std::vector<std::string>{"1, 2", "3, 4"});
  CHECK(library.find("after")->line == 6);
}

TEST_CASE("liberty: unclosed group names source and line", "[liberty]") {
  CHECK_THROWS_MATCHES(parse("library (demo) {\n  cell (a) {\n    area : 1 ;\n", "open.lib"), ParseError,
                       Catch::Matchers::MessageMatches(ContainsSubstring("open.lib:4") &&
                                                       ContainsSubstring("opened at line 2")));
}

TEST_CASE("liberty: attribute without semicolon names source and line", "[liberty]") {
  CHECK_THROWS_MATCHES(parse("library (demo) {\n  area : 1\n  leakage : 2 ;\n}\n", "nosemi.lib"), ParseError,
                       Catch::Matchers::MessageMatches(ContainsSubstring("nosemi.lib:2") &&
                                                       ContainsSubstring("area")));
}

TEST_CASE("liberty: stray character names source and line", "[liberty]") {
  CHECK_THROWS_WITH(parse("library (demo) {\n  area : 1 ;\n  ) \n}\n", "stray.lib"),
                    ContainsSubstring("stray.lib:3"));
  CHECK_THROWS_WITH(parse("library (demo) {\n  area : 1 ;\n  \\ area : 2 ;\n}\n", "stray.lib"),
                    ContainsSubstring("stray.lib:3"));
  CHECK_THROWS_AS(parse("library (demo) {\n}\n}\n", "stray.lib"), ParseError);
}

TEST_CASE("liberty: unterminated string names source and line", "[liberty]") {
  CHECK_THROWS_MATCHES(parse("library (demo) {\n  time_unit : \"1ns ;\n}\n", "quote.lib"), ParseError,
                       Catch::Matchers::MessageMatches(ContainsSubstring("quote.lib:2") &&
                                                       ContainsSubstring("unterminated string")));
}

TEST_CASE("liberty: parse_numbers takes commas or spaces", "[liberty]") {
  CHECK(parse_numbers("0.01, 0.02,0.5") == std::vector<double>{0.01, 0.02, 0.5});
  CHECK(parse_numbers(" 1e-3 2 ") == std::vector<double>{1e-3, 2});
  CHECK(parse_numbers("").empty());
}

TEST_CASE("liberty: parse_numbers rejects a word", "[liberty]") {
  CHECK_THROWS_AS(parse_numbers("0.1, x"), ParseError);
  CHECK_THROWS_AS(parse_numbers("0.1, 2ns"), ParseError);
}
