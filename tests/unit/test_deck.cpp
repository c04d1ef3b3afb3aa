#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <filesystem>

#include "cell/cell.h"
#include "liberty/corner.h"
#include "spice/deck.h"

namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;
using namespace gipicap;

namespace {

const fs::path kSource = GIPICAP_SOURCE_DIR;
const char* kKitNetlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";

const Corner& tt() {
  static Corner corner = read_corner(read_corner_spec(kSource / "corners/tt_025C_1v80.toml"));
  return corner;
}

// one point at slew 0.1 ns and load 0.01 pF; the window is base + per_pf * load + twice the ramp
std::string render(const CellSpec& cell, std::size_t arc, std::size_t state, const fs::path& decks = kSource / "decks") {
  const ArcSpec& spec = cell.arcs.at(arc);
  static spice::DeckSources sources =
      spice::deck_sources("$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice", "tt", kKitNetlist, cell.name,
                          "ngspice-45", "");
  spice::DeckTemplates templates = spice::load_deck_templates(decks, spec.deck);
  spice::DeckContext context;
  context.cell = &cell;
  context.arc = &spec;
  context.state = &spec.side_states.at(state);
  context.corner = &tt();
  context.templates = &templates;
  context.sources = &sources;
  context.ports = spice::subckt_ports(kKitNetlist, cell.name);
  context.fast_slew = 0.01;
  return spice::render_deck(context, {{1, 0.1, 0.01}}, 1.0);
}

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}  // namespace

TEST_CASE("deck: output windows are read from the template", "[deck]") {
  spice::DeckTemplates capture = spice::load_deck_templates(kSource / "decks", "flop_capture");
  CHECK(capture.windows == 7);
  CHECK(capture.rise_window == 4);
  CHECK(capture.fall_window == 6);
  spice::DeckTemplates clear = spice::load_deck_templates(kSource / "decks", "flop_clear");
  CHECK(clear.rise_window == 0);
  CHECK(clear.fall_window == 0);
}

TEST_CASE("deck: a template that times the output without its window line fails", "[deck]") {
  CHECK_THROWS_MATCHES(spice::load_deck_templates(kSource / "tests/cases/decks", "no_window_line"), std::runtime_error,
                       MessageMatches(ContainsSubstring("rise window")));
}

TEST_CASE("deck: the inverted output of a flop is timed on the other capture", "[deck]") {
  CellSpec cell = read_cell(kSource / "cells/sky130_fd_sc_hd__dfxbp_2.toml");
  std::string q = render(cell, 0, 0);
  std::string q_n = render(cell, 1, 0);

  // window 1.5 + 12.5 * 0.01 + 2 * 0.1 / 0.6 = 1.95833 ns; Q rises after the capture in window 4
  CHECK(has(q, "meas tran cell_rise trig v(clk) val=0.9 rise=1 td=7.83333333333e-09 targ v(q) val=0.9 rise=1 td=7.83333333333e-09"));
  CHECK(has(q, "meas tran cell_fall trig v(clk) val=0.9 rise=1 td=1.175e-08 targ v(q) val=0.9 fall=1 td=1.175e-08"));
  CHECK(has(q_n, "meas tran cell_rise trig v(clk) val=0.9 rise=1 td=1.175e-08 targ v(q_n) val=0.9 rise=1 td=1.175e-08"));
  CHECK(has(q_n, "meas tran cell_fall trig v(clk) val=0.9 rise=1 td=7.83333333333e-09 targ v(q_n) val=0.9 fall=1 td=7.83333333333e-09"));
  CHECK(has(q_n, "cload q_n 0 {cload}"));
}

TEST_CASE("deck: each scan side state drives its own data pin and holds the others", "[deck]") {
  CellSpec cell = read_cell(kSource / "cells/sky130_fd_sc_hd__sdfxtp_4.toml");
  std::string shift = render(cell, 0, 0);
  CHECK(has(shift, "vdata d 0 pwl("));
  CHECK(has(shift, "vside_scd scd 0 0\n"));
  CHECK(has(shift, "vside_sce sce 0 0\n"));
  CHECK(has(shift, "side state D=data SCD=0 SCE=0"));

  std::string scan = render(cell, 0, 3);
  CHECK(has(scan, "vdata scd 0 pwl("));
  CHECK(has(scan, "vside_d d 0 1.8\n"));
  CHECK(has(scan, "vside_sce sce 0 1.8\n"));
  CHECK_FALSE(has(scan, "vdata d "));
}

TEST_CASE("deck: the clock gate captures GATE high and then moves it to its side level", "[deck]") {
  CellSpec cell = read_cell(kSource / "cells/sky130_fd_sc_hd__dlclkp_4.toml");
  std::string held = render(cell, 0, 0);
  CHECK(has(held, "vclock clk 0 pwl("));
  CHECK(has(held, "vgate gate 0 pwl(0 {vdd} {1.5*tw} {vdd} {1.5*tw+ramp_fast} 1.8)"));
  CHECK(has(held, "cload gclk 0 {cload}"));
  CHECK(has(held, "meas tran cell_fall trig v(clk) val=0.9 fall=1"));
  cell.arcs[0].side_states.push_back(SideState{{{"GATE", 0}}, ""});
  std::string dropped = render(cell, 0, 1);
  CHECK(has(dropped, "vgate gate 0 pwl(0 {vdd} {1.5*tw} {vdd} {1.5*tw+ramp_fast} 0)"));
}

TEST_CASE("deck: a deck that needs a data pin fails on a state without one", "[deck]") {
  CellSpec cell = read_cell(kSource / "cells/sky130_fd_sc_hd__edfxtp_1.toml");
  cell.arcs[0].side_states[0].data.clear();
  CHECK_THROWS_MATCHES(render(cell, 0, 0), std::runtime_error, MessageMatches(ContainsSubstring("data pin")));
}

TEST_CASE("deck: a side pin that the deck drives nowhere fails", "[deck]") {
  CellSpec cell = read_cell(kSource / "cells/sky130_fd_sc_hd__dlxtn_2.toml");
  cell.arcs.erase(cell.arcs.begin());
  cell.arcs[0].deck = "no_side_sources";
  CHECK_THROWS_MATCHES(render(cell, 0, 0, kSource / "tests/cases/decks"), std::runtime_error,
                       MessageMatches(ContainsSubstring("side pin GATE_N")));
}
