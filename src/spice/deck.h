#pragma once

#include <filesystem>
#include <string>
#include <utility>
#include <vector>

#include "cell/cell.h"
#include "liberty/corner.h"
#include "spice/digest.h"
#include "spice/models.h"
#include "spice/template.h"

namespace gipicap::spice {

// The deck templates of one arc kind: decks/NAME.sp holds the circuit and the
// .control block, decks/NAME.point one point of the alterparam loop.
struct DeckTemplates {
  Template body;
  Template point;
  int windows = 0;  // stimulus windows in one transient, from the "* windows N" line
  // windows in which a non-inverting output rises and falls ("* rise window N"), or 0
  int rise_window = 0;
  int fall_window = 0;
};

DeckTemplates load_deck_templates(const std::filesystem::path& folder, const std::string& name);

// The netlist and models a deck includes, with the provenance comment block. The block names
// the simulator, .spiceinit and netlist; the model digests are written where the deck's section
// is replaced by its include, and model_digests gives those of the cell's own devices.
struct DeckSources {
  std::string models;   // as the deck names it, $PDK_ROOT/...
  std::string section;  // tt, ss
  std::string netlist;  // $PDK_ROOT/... or $GIPICAP_ROOT/...
  std::string provenance;
  std::vector<std::string> devices;  // what the cell instantiates from the models
  std::string model_digests;
};

DeckSources deck_sources(const std::string& models, const std::string& section, const std::string& netlist,
                         const std::string& cell, const std::string& ngspice_version, const std::string& spiceinit,
                         ModelLoading loading = ModelLoading::trimmed);

// ports of .subckt CELL in the netlist, in order
std::vector<std::string> subckt_ports(const std::string& netlist, const std::string& cell);

struct DeckPoint {
  int id = 0;
  double slew = 0;  // library time unit
  double load = 0;  // library capacitance unit
};

struct DeckContext {
  const CellSpec* cell = nullptr;
  const ArcSpec* arc = nullptr;
  const SideState* state = nullptr;
  const Corner* corner = nullptr;
  const DeckTemplates* templates = nullptr;
  const DeckSources* sources = nullptr;
  std::vector<std::string> ports;
  double fast_slew = 0;  // library time unit, for the edges of the other pins
};

std::string render_deck(const DeckContext& context, const std::vector<DeckPoint>& points, double stop_scale);

}  // namespace gipicap::spice
