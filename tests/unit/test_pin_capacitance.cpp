#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <limits>

#include "cell/cell.h"
#include "liberty/corner.h"
#include "spice/deck.h"
#include "spice/digest.h"
#include "spice/engine.h"
#include "timing/pin_capacitance.h"

namespace fs = std::filesystem;
using namespace gipicap;

namespace {

const fs::path kSource = GIPICAP_SOURCE_DIR;
const char* kModels = "$GIPICAP_ROOT/tests/cases/pin_capacitance/models.lib";
const char* kNetlist = "$GIPICAP_ROOT/tests/cases/pin_capacitance/capacitors.spice";
const double kNaN = std::numeric_limits<double>::quiet_NaN();
const double kInfinity = std::numeric_limits<double>::infinity();

const Corner& tt() {
  static Corner corner = read_corner(read_corner_spec(kSource / "corners/tt_025C_1v80.toml"));
  return corner;
}

fs::path fresh_folder(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("gipicap_test_" + name);
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

PinSpec pin(const std::string& name, const std::string& direction, const std::string& node) {
  PinSpec spec;
  spec.name = name;
  spec.direction = direction;
  spec.node = node;
  return spec;
}

PgPinSpec pg_pin(const std::string& name, const std::string& pg_type, const std::string& node) {
  PgPinSpec spec;
  spec.name = name;
  spec.pg_type = pg_type;
  spec.node = node;
  return spec;
}

// the stand-in cells of capacitors.spice: inputs A and B, output Y
CellSpec capacitor_cell(const std::string& name) {
  CellSpec cell;
  cell.name = name;
  cell.pins = {pin("A", "input", "a"), pin("B", "input", "b"), pin("Y", "output", "y")};
  cell.pg_pins = {pg_pin("VGND", "primary_ground", "vgnd"), pg_pin("VNB", "pwell", "vgnd"),
                  pg_pin("VPB", "nwell", "vpwr"), pg_pin("VPWR", "primary_power", "vpwr")};
  cell.window.base_ns = 1.5;
  cell.window.per_pf_ns = 25.0;
  cell.window.step_ps = 100.0;
  return cell;
}

const spice::DeckTemplates& templates() {
  static spice::DeckTemplates loaded = spice::load_deck_templates(kSource / "decks", "pin_capacitance");
  return loaded;
}

// decks name the stand-in files through $GIPICAP_ROOT, which the digests expand too
struct ProjectRoot {
  ProjectRoot() { setenv("GIPICAP_ROOT", kSource.c_str(), 1); }
  ~ProjectRoot() { unsetenv("GIPICAP_ROOT"); }
};

bool within_one_percent(double measured, double expected) { return std::fabs(measured - expected) <= 0.01 * expected; }

// a passing result of every point of the stand-in cell, in farads
std::map<int, spice::PointResult> passing_results() {
  std::map<int, spice::PointResult> results;
  for (int id = 1; id <= 4; ++id) {
    double farads = id <= 2 ? 2e-15 : 5e-15;
    results[id] = spice::PointResult{true, {{"rise_capacitance", farads}, {"fall_capacitance", farads + 0.1e-15 * id}}, ""};
  }
  return results;
}

}  // namespace

TEST_CASE("charge over swing gives back the capacitors of the stand-in cells", "[pin_capacitance][ngspice]") {
  ProjectRoot root;
  CellSpec plain = capacitor_cell("capacitors");
  CellSpec swapped = capacitor_cell("capacitors_swapped");
  std::string spiceinit = spice::read_text(kSource / "decks/spiceinit");
  spice::DeckSources sources = spice::deck_sources(kModels, "tt", kNetlist, plain.name, spice::ngspice_version("ngspice"), spiceinit);

  std::vector<PinCapacitanceDeck> decks;
  for (const CellSpec* cell : {&plain, &swapped}) {
    PinCapacitanceDeck deck;
    deck.cell = cell;
    deck.corner = &tt();
    deck.templates = &templates();
    deck.sources = &sources;
    deck.ports = spice::subckt_ports(kNetlist, cell->name);
    deck.slew = 0.01;
    deck.settle = cell->window.base_ns * 1e-9;
    decks.push_back(deck);
  }
  REQUIRE(decks[1].ports.front() == "B");

  fs::path work = fresh_folder("pin_capacitance");
  spice::PoolOptions pool;
  pool.workers = 2;
  pool.runs = work / "runs";
  pool.project_root = kSource;
  pool.spiceinit = spiceinit;
  spice::Engine engine(pool, spice::Cache(work / "cache", false));
  std::vector<std::map<int, spice::PointResult>> results = engine.run(pin_capacitance_requests(decks));
  REQUIRE(results.size() == 2);
  CHECK(engine.stats().failed == 0);

  // library unit pF: 2 fF is 0.002
  std::map<std::string, PinCapacitance> measured = pin_capacitance_results(decks[0], results[0]);
  std::map<std::string, PinCapacitance> other = pin_capacitance_results(decks[1], results[1]);
  REQUIRE(measured.size() == 2);
  REQUIRE(other.size() == 2);
  for (const auto& [name, pin] : measured) {
    INFO(name << " rise " << pin.rise << " fall " << pin.fall);
    double expected = name == "A" ? 0.002 : 0.005;
    CHECK(within_one_percent(pin.rise, expected));
    CHECK(within_one_percent(pin.fall, expected));
    CHECK(pin.capacitance == Catch::Approx((pin.rise + pin.fall) / 2));
    CHECK((pin.rise_state == (name == "A" ? "B=0" : "A=0") || pin.rise_state == (name == "A" ? "B=1" : "A=1")));
  }

  // the swapped cell carries 5 fF on A, which the check above must refuse
  INFO("swapped A " << other.at("A").rise << " B " << other.at("B").rise);
  CHECK(within_one_percent(other.at("A").rise, 0.005));
  CHECK(within_one_percent(other.at("B").fall, 0.002));
  CHECK_FALSE(within_one_percent(other.at("A").rise, 0.002));
  CHECK_FALSE(within_one_percent(other.at("A").fall, 0.002));
}

TEST_CASE("the largest capacitance of each edge is kept with its state", "[pin_capacitance]") {
  SECTION("unequal values in both orders") {
    PinCapacitance forward = largest_over_states({{"D=0", {0.0017, 0.0018}}, {"D=1", {0.0019, 0.0020}}});
    PinCapacitance backward = largest_over_states({{"D=1", {0.0019, 0.0020}}, {"D=0", {0.0017, 0.0018}}});
    for (const PinCapacitance& pin : {forward, backward}) {
      CHECK(pin.rise == 0.0019);
      CHECK(pin.fall == 0.0020);
      CHECK(pin.rise_state == "D=1");
      CHECK(pin.fall_state == "D=1");
      CHECK(pin.capacitance == Catch::Approx(0.00195));
    }
  }
  SECTION("rise and fall largest in different states") {
    std::vector<std::pair<std::string, std::pair<double, double>>> states = {
        {"D=0 RESET_B=0", {0.0018, 0.0016}}, {"D=0 RESET_B=1", {0.0021, 0.0017}}, {"D=1 RESET_B=1", {0.0019, 0.0022}}};
    PinCapacitance pin = largest_over_states(states);
    CHECK(pin.rise == 0.0021);
    CHECK(pin.rise_state == "D=0 RESET_B=1");
    CHECK(pin.fall == 0.0022);
    CHECK(pin.fall_state == "D=1 RESET_B=1");
    CHECK(pin.capacitance == Catch::Approx(0.00215));
  }
  SECTION("a tie keeps the first state") {
    PinCapacitance pin = largest_over_states({{"D=0", {0.002, 0.002}}, {"D=1", {0.002, 0.002}}});
    CHECK(pin.rise_state == "D=0");
    CHECK(pin.fall_state == "D=0");
  }
  SECTION("no state, or a value that is not finite and positive, throws") {
    CHECK_THROWS(largest_over_states({}));
    CHECK_NOTHROW(largest_over_states({{"D=0", {1e-9, 1e-9}}}));
    for (double bad : {0.0, -1e-9, kNaN, kInfinity}) {
      INFO(bad);
      CHECK_THROWS(largest_over_states({{"D=0", {0.002, 0.002}}, {"D=1", {bad, 0.002}}}));
      CHECK_THROWS(largest_over_states({{"D=0", {0.002, bad}}, {"D=1", {0.002, 0.002}}}));
    }
  }
}

TEST_CASE("every input moves once against every level of the others", "[pin_capacitance]") {
  CellSpec flop = read_cell(kSource / "cells/sky130_fd_sc_hd__dfrtp_1.toml");
  std::vector<PinCapacitancePoint> points = pin_capacitance_points(flop);
  REQUIRE(points.size() == 12);
  CHECK(points[0].pin == "CLK");
  CHECK(points[0].state() == "D=0 RESET_B=0");
  CHECK(points[1].state() == "D=0 RESET_B=1");
  CHECK(points[3].state() == "D=1 RESET_B=1");
  CHECK(points[4].pin == "D");
  CHECK(points[4].state() == "CLK=0 RESET_B=0");
  CHECK(points[11].pin == "RESET_B");
  CHECK(points[11].state() == "CLK=1 D=1");

  // six inputs are enumerated, a seventh is refused
  CellSpec wide = capacitor_cell("wide");
  wide.pins.clear();
  for (const char* name : {"A", "B", "C", "D", "E", "F"}) wide.pins.push_back(pin(name, "input", "n"));
  CHECK(pin_capacitance_points(wide).size() == 6 * 32);
  wide.pins.push_back(pin("G", "input", "g"));
  CHECK_THROWS(pin_capacitance_points(wide));

  CellSpec tie = capacitor_cell("tie");
  tie.pins = {pin("Y", "output", "y")};
  CHECK_THROWS(pin_capacitance_points(tie));
}

TEST_CASE("the deck moves one pin, holds the others and names the ports in subckt order", "[pin_capacitance]") {
  CellSpec cell = capacitor_cell("capacitors_swapped");
  spice::DeckSources sources{"models.lib", "tt", "capacitors.spice", "* provenance"};
  std::vector<std::string> ports = {"B", "A", "VGND", "VNB", "VPB", "VPWR", "Y"};
  PinCapacitanceDeck deck{&cell, &tt(), &templates(), &sources, ports, 0.01, 1.5e-9};
  std::string text = render_pin_capacitance(deck, {4}, 1.0);
  INFO(text);
  CHECK(text.find("x1 b a vgnd vgnd vpwr vpwr y capacitors_swapped\n") != std::string::npos);
  CHECK(text.find("vvgnd vgnd 0 0\nvvpwr vpwr 0 {vdd}\n") != std::string::npos);
  CHECK(text.find("alterparam level_a=1.8\nalterparam move_a=0\nalterparam level_b=0\nalterparam move_b=1\n") !=
        std::string::npos);
  CHECK(text.find("bcharge 0 charge i=-({move_a}*i(va)+{move_b}*i(vb))") != std::string::npos);

  // a 0.01 ns slew between 20 % and 80 % is a 16.67 ps ramp; the window is 1.5 ns plus two ramps
  REQUIRE(tt().thresholds.slew_lower_rise == 20);
  REQUIRE(tt().thresholds.slew_upper_rise == 80);
  CHECK(text.find("ramp_rise=1.66666666667e-11 ramp_fall=1.66666666667e-11 tw=1.53333333333e-09") != std::string::npos);
  CHECK(text.find("rise_start find v(charge) at=4.6e-09\n") != std::string::npos);
  CHECK(text.find("rise_end find v(charge) at=6.11666666667e-09\n") != std::string::npos);

  // a rerun at twice the stop time settles twice as long
  std::string longer = render_pin_capacitance(deck, {4}, 2.0);
  CHECK(longer.find("tw=3.03333333333e-09") != std::string::npos);
  CHECK(longer.find("rise_end find v(charge) at=1.21166666667e-08\n") != std::string::npos);

  SECTION("bad arguments throw") {
    CHECK_THROWS(render_pin_capacitance(deck, {5}, 1.0));
    CHECK_THROWS(render_pin_capacitance(deck, {0}, 1.0));
    CHECK_THROWS(render_pin_capacitance(deck, {}, 1.0));
    CHECK_THROWS(render_pin_capacitance(deck, {1}, 0.0));
    spice::DeckTemplates six = templates();
    six.windows = 6;
    PinCapacitanceDeck bad = deck;
    bad.templates = &six;
    CHECK_THROWS(render_pin_capacitance(bad, {1}, 1.0));
    bad = deck;
    bad.slew = 0;
    CHECK_THROWS(pin_capacitance_requests({bad}));
    bad = deck;
    bad.settle = -1e-9;
    CHECK_THROWS(pin_capacitance_requests({bad}));
    bad = deck;
    bad.sources = nullptr;
    CHECK_THROWS(pin_capacitance_requests({bad}));
    bad = deck;
    bad.ports.push_back("NOPE");
    CHECK_THROWS(render_pin_capacitance(bad, {1}, 1.0));
    CellSpec odd = cell;
    odd.pins[1].node = "a";
    bad = deck;
    bad.cell = &odd;
    CHECK_THROWS(render_pin_capacitance(bad, {1}, 1.0));
    odd = cell;
    odd.pg_pins.push_back(pg_pin("VDDIO", "backup_power", "vddio"));
    bad = deck;
    bad.cell = &odd;
    CHECK_THROWS(render_pin_capacitance(bad, {1}, 1.0));
    odd = cell;
    odd.pg_pins.push_back(pg_pin("VNB2", "pwell", "vpwr"));
    CHECK_THROWS(render_pin_capacitance(bad, {1}, 1.0));
  }
}

TEST_CASE("a failed point, a missing measure or a bad value throws with cell, pin and state", "[pin_capacitance]") {
  CellSpec cell = capacitor_cell("capacitors");
  spice::DeckSources sources{"models.lib", "tt", "capacitors.spice", ""};
  std::vector<std::string> ports = {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"};
  PinCapacitanceDeck deck{&cell, &tt(), &templates(), &sources, ports, 0.01, 1.5e-9};

  std::map<std::string, PinCapacitance> good = pin_capacitance_results(deck, passing_results());
  CHECK(good.at("A").rise == Catch::Approx(0.002));
  CHECK(good.at("A").fall == Catch::Approx(0.0022));
  CHECK(good.at("A").fall_state == "B=1");
  CHECK(good.at("B").fall_state == "A=1");

  auto message = [&](const std::map<int, spice::PointResult>& results) {
    try {
      pin_capacitance_results(deck, results);
    } catch (const std::exception& error) {
      return std::string(error.what());
    }
    return std::string("no error");
  };

  std::map<int, spice::PointResult> results = passing_results();
  results[2] = spice::PointResult{false, {}, "failed twice: missing measure rise_capacitance"};
  CHECK(message(results) ==
        "capacitors pin A [B=1] at tt_025C_1v80: point failed: failed twice: missing measure rise_capacitance");

  results = passing_results();
  results[3].values.erase("fall_capacitance");
  CHECK(message(results) == "capacitors pin B [A=0] at tt_025C_1v80: no fall_capacitance");

  results = passing_results();
  results.erase(4);
  CHECK(message(results) == "capacitors pin B [A=1] at tt_025C_1v80: no result for point 4");

  results = passing_results();
  results[5] = results[4];
  CHECK(message(results).find("point 5, which the deck does not have") != std::string::npos);

  for (double bad : {0.0, -2e-15, kNaN, kInfinity}) {
    INFO(bad);
    results = passing_results();
    results[1].values["rise_capacitance"] = bad;
    CHECK(message(results).find("capacitors pin A [B=0] at tt_025C_1v80: rise_capacitance is ") == 0);
  }
}
