#pragma once

#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <stdexcept>
#include <string>

#include "liberty/corner.h"
#include "spice/digest.h"
#include "spice/models.h"
#include "spice/template.h"

// Decks that check a written figure with a run apart from the characterisation decks.
namespace gipicap::apart {

inline const std::filesystem::path kSource = GIPICAP_SOURCE_DIR;

// the kit's models and netlist, the corner's temperature and VDD
inline spice::Values kit_values(const Corner& corner) {
  spice::Values values;
  values.text("models", "\"" + spice::expand_environment("$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice") + "\"");
  values.text("netlist", "\"" + spice::expand_environment("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice") + "\"");
  values.celsius("temperature", corner.spec.temperature);
  values.volts("vdd", corner.spec.vdd);
  return values;
}

// Renders the deck under tests/cases, runs it with the trimmed model include in a fresh folder
// with the project's .spiceinit and returns the folder, which holds deck.log and whatever the
// deck writes.
inline std::filesystem::path run(const std::string& deck, const spice::Values& values, const std::string& name) {
  std::filesystem::path folder = std::filesystem::temp_directory_path() / ("gipicap-" + name + "-" + std::to_string(getpid()));
  std::filesystem::remove_all(folder);
  std::filesystem::create_directories(folder);
  std::string text = spice::Template::load(kSource / "tests/cases" / deck).render(values);
  std::ofstream(folder / "deck.sp") << spice::load_models(text, folder / "models", spice::ModelLoading::trimmed);
  std::ofstream(folder / ".spiceinit") << spice::read_text(kSource / "decks/spiceinit");
  std::string command = "cd '" + folder.string() + "' && GIPICAP_MODELS='" + (folder / "models").string() +
                        "' OMP_NUM_THREADS=1 ngspice -b deck.sp > deck.log 2>&1";
  if (std::system(command.c_str()) != 0) throw std::runtime_error("ngspice failed on " + deck + " in " + folder.string());
  return folder;
}

// the "gipicap NAME=VALUE" lines of a log, by name
inline std::map<std::string, double> printed(const std::filesystem::path& log) {
  std::map<std::string, double> values;
  std::string text = spice::read_text(log);
  std::regex line("gipicap (\\w+)=([-+0-9.eE]+)");
  for (auto match = std::sregex_iterator(text.begin(), text.end(), line); match != std::sregex_iterator(); ++match)
    values[(*match)[1]] = std::stod((*match)[2]);
  return values;
}

}  // namespace gipicap::apart
