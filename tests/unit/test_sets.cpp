#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstdlib>
#include <filesystem>

#include "net/sets.h"
#include "net/spef.h"
#include "net/tree.h"
#include "spice/digest.h"

namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;
using namespace gipicap;
using namespace gipicap::net;

namespace {

const fs::path kSource = GIPICAP_SOURCE_DIR;
const fs::path kLiberty = kSource / "liberty/tt_025C_1v80";

std::vector<DriverCell> drivers() {
  return {{"sky130_fd_sc_hd__dfrtp_1", {"Q"}},         {"sky130_fd_sc_hd__sdfxtp_4", {"Q"}},
          {"sky130_fd_sc_hd__edfxtp_1", {"Q"}},        {"sky130_fd_sc_hd__dlxtn_2", {"Q"}},
          {"sky130_fd_sc_hd__dlclkp_4", {"GCLK"}},     {"sky130_fd_sc_hd__dfxbp_2", {"Q", "Q_N"}}};
}

std::vector<NetSet> committed_sets() {
  Technology technology = read_set_rc(spice::expand_environment("$FLOW_HOME/platforms/sky130hd/setRC.tcl"));
  return grow_sets(technology, read_seeds(kSource / "tests/cases/nets/seeds.toml"), drivers(), kLiberty);
}

}  // namespace

TEST_CASE("sets: the seeds give byte-identical SPEF on two runs, equal to the committed files", "[net]") {
  std::vector<NetSet> first = committed_sets();
  std::vector<NetSet> second = committed_sets();
  REQUIRE(first.size() == 3);
  for (std::size_t k = 0; k < first.size(); ++k) {
    std::string a = write_spef({"nets_" + first[k].name, first[k].nets}, "test");
    std::string b = write_spef({"nets_" + second[k].name, second[k].nets}, "test");
    CHECK(a == b);
    std::string committed = spice::read_text(kSource / "tests/cases/nets/tt_025C_1v80" / (first[k].name + ".spef"));
    auto body = [](const std::string& text) { return text.substr(text.find("*SPEF")); };
    CHECK(body(committed) == body(a));
  }
}

TEST_CASE("sets: ten trees a cell from the pins to max_capacitance, the short net and the stress set", "[net]") {
  std::vector<NetSet> sets = committed_sets();
  const NetSet& acceptance = sets[0];
  CHECK(acceptance.name == "acceptance");
  REQUIRE(acceptance.nets.size() == 60);
  for (const RcNet& net : acceptance.nets) {
    check_tree(net);
    CHECK(net.sinks.size() >= 1);
    CHECK(net.sinks.size() <= 6);
  }

  // the last tree of dfrtp_1 carries its max_capacitance with the larger of its rising and falling pins
  const RcNet& largest = acceptance.nets[9];
  double wire = 0, rise = 0, fall = 0;
  for (const auto& [node, farads] : largest.capacitance) wire += farads;
  for (const Connection& sink : largest.sinks) {
    Receiver pin = liberty_inputs(kLiberty / (sink.cell + ".lib"), sink.cell).at(sink.pin);
    rise += pin.rise_capacitance;
    fall += pin.fall_capacitance;
  }
  double max = liberty_max_capacitance(kLiberty / "sky130_fd_sc_hd__dfrtp_1.lib", "sky130_fd_sc_hd__dfrtp_1", "Q");
  CHECK(wire + std::max(rise, fall) <= max * (1 + 1e-9));
  CHECK(std::fabs(wire + std::max(rise, fall) - max) < 1e-3 * max);

  REQUIRE(sets[1].nets.size() == 1);
  CHECK(sets[1].nets[0].driver.cell == "sky130_fd_sc_hd__dlclkp_4");
  CHECK(sets[1].nets[0].sinks.size() == 8);
  REQUIRE(sets[2].nets.size() == 6);
  double stress = 0;
  for (const RcNet& net : sets[2].nets) stress = std::max(stress, largest_resistance_to_sink(net));
  double routed = 0;
  for (const RcNet& net : acceptance.nets) routed = std::max(routed, largest_resistance_to_sink(net));
  CHECK(stress > 2000);
  CHECK(routed < stress);
}

TEST_CASE("sets: pin capacitance in farads from our Liberty", "[net]") {
  Receiver d = liberty_inputs(kLiberty / "sky130_fd_sc_hd__dfrtp_1.lib", "sky130_fd_sc_hd__dfrtp_1").at("D");
  // rise_capacitance 0.0010901800 pF
  CHECK(std::fabs(d.rise_capacitance - 1.09018e-15) < 1e-21);
  CHECK_THROWS(liberty_inputs(kLiberty / "sky130_fd_sc_hd__dfrtp_1.lib", "sky130_fd_sc_hd__nokit_1"));
}

TEST_CASE("sets: largest resistance to a sink, worked out in the test", "[net]") {
  RcNet net;
  net.name = "n";
  net.driver = {"u0:Q", "u0", "cell", "Q"};
  net.sinks = {{"u1:D", "u1", "cell", "D"}, {"u2:D", "u2", "cell", "D"}};
  net.capacitance = {{"u0:Q", 1e-15}, {"n:1", 1e-15}, {"u1:D", 1e-15}, {"u2:D", 1e-15}};
  // driver 100 to n:1, then 300 to u1 and 250 to u2: 400 ohm to u1 is the largest, in either order
  net.resistors = {{"u0:Q", "n:1", 100}, {"n:1", "u1:D", 300}, {"n:1", "u2:D", 250}};
  CHECK(largest_resistance_to_sink(net) == 400);
  std::swap(net.resistors[1].ohms, net.resistors[2].ohms);
  CHECK(largest_resistance_to_sink(net) == 400);
}

TEST_CASE("sets: garbled seeds fail", "[net]") {
  CHECK_THROWS_MATCHES(read_seeds(kSource / "tests/cases/nets_seeds/shared_seed.toml"), std::runtime_error,
                       MessageMatches(ContainsSubstring("seeds of their own")));
  CHECK_THROWS_MATCHES(read_seeds(kSource / "tests/cases/nets_seeds/missing_stress.toml"), std::runtime_error,
                       MessageMatches(ContainsSubstring("stress")));
  CHECK_THROWS_MATCHES(read_seeds(kSource / "tests/cases/nets_seeds/one_tree.toml"), std::runtime_error,
                       MessageMatches(ContainsSubstring("trees_per_cell")));
  CHECK_THROWS(read_seeds(kSource / "tests/cases/nets_seeds/absent.toml"));
}

TEST_CASE("sets: a set's Verilog holds cells only, so a net with a port fails", "[net]") {
  SpefFile routed = read_spef_file(kSource / "tests/cases/spef/routed.spef");
  NetSet cells{"routed", {routed.nets.at(2)}};
  cells.nets[0].sinks.erase(cells.nets[0].sinks.begin());
  CHECK(write_set_verilog(cells, "nets_routed").find("sky130_fd_sc_hd__sdfxtp_4 capture_c (.SCD(q));\n") != std::string::npos);

  NetSet sink{"routed", {routed.nets.at(2)}};
  CHECK_THROWS_MATCHES(write_set_verilog(sink, "nets_routed"), std::invalid_argument,
                       MessageMatches(ContainsSubstring("net q connects port q")));
  NetSet driver{"routed", {routed.nets.at(0)}};
  CHECK_THROWS_MATCHES(write_set_verilog(driver, "nets_routed"), std::invalid_argument,
                       MessageMatches(ContainsSubstring("net clk connects port clk")));
}
