#include <catch2/catch_test_macros.hpp>

#include <unistd.h>

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "cell/cell.h"
#include "device/common_source.h"
#include "device/measure.h"
#include "liberty/corner.h"
#include "net/pi.h"
#include "net/spef.h"
#include "spice/deck.h"
#include "spice/digest.h"
#include "spice/pool.h"
#include "timing/pin_capacitance.h"
#include "verify/direct.h"

namespace fs = std::filesystem;
using namespace gipicap;

namespace {

const fs::path kSource = GIPICAP_SOURCE_DIR;
const char* kModels = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice";
const char* kNetlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";

// inside the slew and load ranges of the committed tt tables of these cells
constexpr double kSlew = 0.1;
constexpr double kFastSlew = 0.01;
constexpr double kLoad = 0.01;

const std::string& spiceinit() {
  static std::string text = spice::read_text(kSource / "decks/spiceinit");
  return text;
}

const Corner& corner(const std::string& name) {
  static std::map<std::string, Corner> corners;
  auto found = corners.find(name);
  if (found == corners.end())
    found = corners.emplace(name, read_corner(read_corner_spec(kSource / "corners" / (name + ".toml")))).first;
  return found->second;
}

const CellSpec& cell(const std::string& name) {
  static std::map<std::string, CellSpec> cells;
  auto found = cells.find(name);
  if (found == cells.end())
    found = cells.emplace(name, read_cell(kSource / "cells" / ("sky130_fd_sc_hd__" + name + ".toml"))).first;
  return found->second;
}

spice::DeckSources sources(const CellSpec& cell, const Corner& corner) {
  return spice::deck_sources(kModels, corner.spec.section, kNetlist, cell.name, spice::ngspice_version("ngspice"),
                             spiceinit());
}

// one point of the arc's first side state, as characterisation renders it
std::string arc_deck(const CellSpec& cell, std::size_t arc, const Corner& corner) {
  const ArcSpec& spec = cell.arcs.at(arc);
  spice::DeckSources deck_sources = sources(cell, corner);
  spice::DeckTemplates templates = spice::load_deck_templates(kSource / "decks", spec.deck);
  spice::DeckContext context;
  context.cell = &cell;
  context.arc = &spec;
  context.state = &spec.side_states.at(0);
  context.corner = &corner;
  context.templates = &templates;
  context.sources = &deck_sources;
  context.ports = spice::subckt_ports(kNetlist, cell.name);
  context.fast_slew = kFastSlew;
  return spice::render_deck(context, {{1, kSlew, kLoad}}, 1.0);
}

// lines of simulator output that begin with "gipicap ", without their surrounding blanks
std::vector<std::string> measures(const std::string& output) {
  std::vector<std::string> lines;
  std::istringstream in(output);
  std::string line;
  while (std::getline(in, line)) {
    line = spice::trim(line);
    if (spice::starts_with(line, "gipicap ")) lines.push_back(line);
  }
  return lines;
}

// the first line where the two lists differ, with both sides, or empty when they agree
std::string first_difference(const std::vector<std::string>& whole, const std::vector<std::string>& trimmed) {
  for (std::size_t i = 0; i < std::max(whole.size(), trimmed.size()); ++i) {
    std::string left = i < whole.size() ? whole[i] : "(no line)";
    std::string right = i < trimmed.size() ? trimmed[i] : "(no line)";
    if (left != right) return "line " + std::to_string(i + 1) + ": whole '" + left + "', trimmed '" + right + "'";
  }
  return "";
}

int sha256_lines(const std::string& deck) {
  int count = 0;
  std::istringstream in(deck);
  std::string line;
  while (std::getline(in, line))
    if (spice::starts_with(line, "* sha256 ")) ++count;
  return count;
}

// measures other than the "gipicap begin point=N" marker that every point block opens with
std::size_t values_printed(const std::vector<std::string>& lines) {
  return std::count_if(lines.begin(), lines.end(),
                       [](const std::string& line) { return !spice::starts_with(line, "gipicap begin "); });
}

spice::PoolOptions pool_for(const fs::path& runs, spice::ModelLoading loading) {
  spice::PoolOptions pool;
  pool.workers = 2;
  pool.runs = runs;
  pool.project_root = kSource;
  pool.spiceinit = spiceinit();
  pool.models = loading;
  fs::remove_all(runs);
  return pool;
}

std::string folder_name(const std::string& name) {
  std::string out = name;
  for (char& c : out)
    if (!std::isalnum(static_cast<unsigned char>(c))) c = '-';
  return out;
}

// The deck run with the whole section and with the trimmed include prints the same measures.
void same_measures(const std::string& name, const std::string& deck) {
  INFO("deck " << name);
  fs::path work = fs::temp_directory_path() / ("gipicap-models-identity-" + std::to_string(getpid()) + "-" + folder_name(name));
  spice::PoolOptions whole_pool = pool_for(work / "whole", spice::ModelLoading::whole);
  spice::PoolOptions trimmed_pool = pool_for(work / "trimmed", spice::ModelLoading::trimmed);

  // decks as run
  std::string whole_deck = spice::ready_deck(deck, whole_pool);
  std::string trimmed_deck = spice::ready_deck(deck, trimmed_pool);
  CHECK(sha256_lines(trimmed_deck) < sha256_lines(whole_deck));
  CHECK(whole_deck.find("models_bjt.spice") != std::string::npos);
  CHECK(trimmed_deck.find("models_bjt.spice") == std::string::npos);

  // both loadings
  spice::RunOutput whole = spice::run_decks({deck}, whole_pool).at(0);
  spice::RunOutput trimmed = spice::run_decks({deck}, trimmed_pool).at(0);
  INFO("whole run: exit " << whole.exit_status << ", " << whole.seconds << " s; trimmed run: exit "
                          << trimmed.exit_status << ", " << trimmed.seconds << " s");
  REQUIRE(whole.exit_status == 0);
  REQUIRE(trimmed.exit_status == 0);
  std::vector<std::string> whole_lines = measures(whole.output);
  std::vector<std::string> trimmed_lines = measures(trimmed.output);
  REQUIRE(values_printed(whole_lines) > 0);
  std::string difference = first_difference(whole_lines, trimmed_lines);
  INFO(difference);
  CHECK(difference.empty());
  fs::remove_all(work);
}

}  // namespace

TEST_CASE("models identity: only lines that begin with the word gipicap are measures", "[models]") {
  std::string output = "Circuit: gipicap sky130_fd_sc_hd__dfrtp_1\n  gipicap point=1 cell_rise=3.1e-10  \r\n"
                       "gipicapx point=1\nNote: gipicap point=1\ngipicap point=1 cell_fall=2.9e-10\n";
  CHECK(measures(output) == std::vector<std::string>{"gipicap point=1 cell_rise=3.1e-10", "gipicap point=1 cell_fall=2.9e-10"});
  CHECK(measures("").empty());
  CHECK(measures("Error: no such vector cell_rise\n").empty());

  // a point that opens and prints nothing has no value
  CHECK(values_printed(measures("gipicap begin point=1\n")) == 0);
  CHECK(values_printed(measures(output)) == 2);
}

TEST_CASE("models identity: the first differing line is named with both sides", "[models]") {
  std::vector<std::string> fast = {"gipicap point=1 cell_rise=3.1e-10", "gipicap point=1 cell_fall=2.9e-10"};
  std::vector<std::string> slow = {"gipicap point=1 cell_rise=3.1e-10", "gipicap point=1 cell_fall=3.0e-10"};
  CHECK(first_difference(fast, fast).empty());
  CHECK(first_difference(fast, slow) ==
        "line 2: whole 'gipicap point=1 cell_fall=2.9e-10', trimmed 'gipicap point=1 cell_fall=3.0e-10'");
  CHECK(first_difference(slow, fast) ==
        "line 2: whole 'gipicap point=1 cell_fall=3.0e-10', trimmed 'gipicap point=1 cell_fall=2.9e-10'");

  // a line missing on either side
  std::vector<std::string> shorter = {fast.front()};
  CHECK(first_difference(fast, shorter) == "line 2: whole 'gipicap point=1 cell_fall=2.9e-10', trimmed '(no line)'");
  CHECK(first_difference(shorter, fast) == "line 2: whole '(no line)', trimmed 'gipicap point=1 cell_fall=2.9e-10'");
  CHECK_FALSE(first_difference({}, shorter).empty());
}

TEST_CASE("models identity: every deck kind prints the same measures with the trimmed include", "[models][ngspice]") {
  const Corner& tt = corner("tt_025C_1v80");

  SECTION("clock-to-output, dfrtp_1 CLK->Q at tt") { same_measures("clock-to-output tt", arc_deck(cell("dfrtp_1"), 0, tt)); }

  SECTION("clock-to-output, dfrtp_1 CLK->Q at ss") {
    same_measures("clock-to-output ss", arc_deck(cell("dfrtp_1"), 0, corner("ss_100C_1v60")));
  }

  SECTION("clear, dfrtp_1 RESET_B->Q") { same_measures("clear", arc_deck(cell("dfrtp_1"), 1, tt)); }

  SECTION("capture, dfxbp_2 CLK->Q") { same_measures("capture", arc_deck(cell("dfxbp_2"), 0, tt)); }

  SECTION("latch, dlxtn_2 GATE_N->Q") { same_measures("latch", arc_deck(cell("dlxtn_2"), 0, tt)); }

  SECTION("clock gate, dlclkp_4 CLK->GCLK") { same_measures("clock gate", arc_deck(cell("dlclkp_4"), 0, tt)); }

  SECTION("pin capacitance, dfrtp_1 CLK") {
    const CellSpec& flop = cell("dfrtp_1");
    spice::DeckSources deck_sources = sources(flop, tt);
    spice::DeckTemplates templates = spice::load_deck_templates(kSource / "decks", "pin_capacitance");
    PinCapacitanceDeck deck;
    deck.cell = &flop;
    deck.corner = &tt;
    deck.templates = &templates;
    deck.sources = &deck_sources;
    deck.ports = spice::subckt_ports(kNetlist, flop.name);
    deck.slew = kSlew;
    deck.settle = flop.window.base_ns * 1e-9;
    same_measures("pin capacitance", render_pin_capacitance(deck, {1}, 1.0));
  }

  SECTION("device sweeps, dfrtp_1 Q output groups") {
    fs::path devices = kSource / "liberty/tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1.devices";
    device::DeviceConditions conditions{kModels, tt.spec.section, tt.spec.vdd, tt.spec.temperature, kSource / "decks"};
    device::FittedGroup pull_up = device::read_fitted_group(devices, "Q", "pull_up");
    device::FittedGroup pull_down = device::read_fitted_group(devices, "Q", "pull_down");
    device::CommonSourcePrediction stage = device::predict_common_source(pull_down.law, tt.spec.vdd);

    same_measures("lambda pull-up", device::render_lambda_deck(pull_up.device, conditions));
    same_measures("lambda pull-down", device::render_lambda_deck(pull_down.device, conditions));
    same_measures("diode pull-up", device::render_diode_deck(pull_up.device, conditions));
    same_measures("diode pull-down", device::render_diode_deck(pull_down.device, conditions));
    same_measures("common source pull-down", device::render_common_source_deck(pull_down.device, conditions, stage));
  }

  SECTION("verify copies and equal-delay step, dfrtp_1 CLK->Q") {
    net::SpefFile spef = net::read_spef_file(kSource / "tests/cases/nets/tt_025C_1v80/acceptance.spef");
    auto net = std::find_if(spef.nets.begin(), spef.nets.end(), [](const net::RcNet& rc) { return rc.name == "a_dfrtp_1_0"; });
    REQUIRE(net != spef.nets.end());
    std::vector<verify::Tree> trees = {{*net, verify::receiver_pins(*net, CellFiles(kSource / "liberty/tt_025C_1v80", kSource / "left-out/tt_025C_1v80")), {}}};

    const CellSpec& flop = cell("dfrtp_1");
    verify::Stimulus stimulus;
    stimulus.cell = &flop;
    stimulus.arc = &flop.arcs.at(0);
    stimulus.corner = &tt;
    stimulus.slew = kSlew;
    stimulus.fast_slew = kFastSlew;
    stimulus.window = verify::stimulus_window(flop, tt, kSlew, trees, 0);
    stimulus.models = kModels;
    stimulus.netlist = kNetlist;
    stimulus.decks = kSource / "decks";

    // one lumped copy per edge, loaded with C1 of the tree's pi model for that edge
    std::vector<verify::Copy> lumped;
    for (verify::Edge edge : {verify::Edge::rise, verify::Edge::fall}) {
      std::map<std::string, double> pins;
      for (const auto& [node, pin] : trees[0].pins) pins[node] = edge == verify::Edge::rise ? pin.rise : pin.fall;
      lumped.push_back({edge, nullptr, net::pi_model(trees[0].net, pins).c1});
    }

    same_measures("verify tree copies",
                  verify::copies_deck(stimulus, {{verify::Edge::rise, &trees[0], 0}, {verify::Edge::fall, &trees[0], 0}}));
    same_measures("equal-delay step", verify::copies_deck(stimulus, lumped));
  }
}
