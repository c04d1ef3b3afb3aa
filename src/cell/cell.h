#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace gipicap {

struct PinSpec {
  std::string name;
  std::string direction;  // input or output
  bool clock = false;
  std::string function;        // outputs
  std::string state_function;  // outputs of a statetable cell
  std::string clock_gate;      // clock, enable or out, on an integrated clock gate
  std::string node;            // node of the deck templates
};

struct PgPinSpec {
  std::string name;
  std::string pg_type;    // primary_power, primary_ground, nwell, pwell
  std::string node;
};

struct FfSpec {
  std::string state, state_inverted;
  std::string clocked_on, next_state;
  std::string clear, preset;
};

struct LatchSpec {
  std::string state, state_inverted;
  std::string enable, data_in;
};

struct StatetableSpec {
  std::string inputs;    // "CLK GATE"
  std::string internal;  // internal node, "M0"
  std::string table;
};

// Levels of the side pins during one arc's measurement, by pin name. The data pin, if
// any, carries the value that the cell stores, as the deck's stimulus moves it.
struct SideState {
  std::map<std::string, int> levels;
  std::string data;
  std::string label() const;  // "CLK=0 D=1", "SCE=1 SCD=data", or "-" for none
};

struct ArcSpec {
  std::string pin;
  std::string related_pin;
  std::string timing_type;
  std::string timing_sense;
  std::string deck;                 // template name under decks/
  std::vector<std::string> tables;  // cell_rise, rise_transition, cell_fall, fall_transition
  std::vector<SideState> side_states;
  std::string label() const;        // "CLK->Q rising_edge"
  bool inverting = false;           // the pin drives the inverted state, so its edges swap in the decks

  // crossing times the deck prints beside each delay: rise_slew_lower and rise_slew_upper
  // for cell_rise, fall_slew_upper and fall_slew_lower for cell_fall
  std::vector<std::string> crossings() const;
  std::vector<std::string> measures() const;  // tables, then crossings
};

// the edge of a crossing or delay name ("rise" or "fall")
std::string edge_of(const std::string& name);

// stimulus window of one event: base + per_pf * load + 2 * input ramp
struct Window {
  double base_ns = 0;
  double per_pf_ns = 0;
  double step_ps = 0;  // largest time step of a transient
};

struct CellSpec {
  std::string name;
  std::vector<PinSpec> pins;
  std::vector<PgPinSpec> pg_pins;
  std::optional<FfSpec> ff;
  std::optional<LatchSpec> latch;
  std::string clock_gating;  // clock_gating_integrated_cell, "latch_posedge"
  std::optional<StatetableSpec> statetable;
  std::vector<ArcSpec> arcs;
  Window window;
  std::filesystem::path source;

  const PinSpec& pin(const std::string& name) const;
  std::string node(const std::string& port) const;  // node of a pin or pg_pin
};

CellSpec read_cell(const std::filesystem::path& toml);

// the netlist as decks name it, with {cell} replaced by the cell's name
std::string netlist_of(const std::string& netlist, const CellSpec& cell);

}  // namespace gipicap
