#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "cell/cell.h"
#include "liberty/corner.h"
#include "spice/deck.h"
#include "spice/engine.h"

namespace gipicap {

struct PinCapacitance {
  double rise = 0, fall = 0, capacitance = 0;  // library capacitance unit
  std::string rise_state, fall_state;          // side state of each largest value
};

// one cell at one corner, measured in a single deck
struct PinCapacitanceDeck {
  const CellSpec* cell = nullptr;
  const Corner* corner = nullptr;
  const spice::DeckTemplates* templates = nullptr;  // decks/pin_capacitance
  const spice::DeckSources* sources = nullptr;
  std::vector<std::string> ports;  // of the cell's .subckt, in order
  double slew = 0;                 // library time unit
  double settle = 0;               // seconds after each measured ramp
};

// the moving pin of one point, and the levels of the other inputs in pin order
struct PinCapacitancePoint {
  std::string pin;
  std::vector<std::pair<std::string, int>> levels;
  std::string state() const;  // "D=0 RESET_B=1", or "-" for none
};

// every input pin with every combination of the other inputs; point N is entry N-1
std::vector<PinCapacitancePoint> pin_capacitance_points(const CellSpec& cell);

std::string render_pin_capacitance(const PinCapacitanceDeck& deck, const std::vector<int>& points, double stop_scale);

// one request per deck, in deck order
std::vector<spice::DeckRequest> pin_capacitance_requests(const std::vector<PinCapacitanceDeck>& decks);

// By input pin. Throws, naming cell, pin and side state, on a failed or missing point, a
// missing measure, or a capacitance that is not finite and positive.
std::map<std::string, PinCapacitance> pin_capacitance_results(const PinCapacitanceDeck& deck,
                                                              const std::map<int, spice::PointResult>& results);

// Per edge the largest over the side states, the first on a tie, since a larger
// capacitance is the safer figure for delay; capacitance is the mean of the two.
PinCapacitance largest_over_states(const std::vector<std::pair<std::string, std::pair<double, double>>>& states);

}  // namespace gipicap
