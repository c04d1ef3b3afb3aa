#pragma once

#include <filesystem>
#include <set>
#include <string>
#include <vector>

#include "spice/digest.h"

namespace gipicap::spice {

enum class ModelLoading {
  whole,    // the deck's .lib section as the kit wrote it
  trimmed,  // its statements, parameter files and the model files that define the deck's devices
};

struct ModelInclude {
  std::string name;                  // file name in the models folder, such as tt-0123456789abcdef.spice
  std::string text;
  std::vector<IncludedFile> files;   // every kit file it reads, in the kit's order
  std::vector<std::string> devices;  // what it was trimmed to, sorted; empty for the whole section
};

// The include that loads section of library (named as decks name it, with $PDK_ROOT). Trimmed,
// it keeps, in the kit's order, the section's own statements and those of the files it follows,
// every file that defines no device, and every file that defines one of the devices or of the
// devices their subcircuits use. Throws naming every device that no file of the section defines.
ModelInclude model_include(const std::string& library, const std::string& section, const std::set<std::string>& devices,
                           ModelLoading loading);

// Subcircuits and models, in lower case, that the deck's instances use and that neither the deck
// nor a netlist it includes defines, followed through the subcircuits that they do define.
std::set<std::string> deck_devices(const std::string& deck);

// the same for the named subcircuits of a netlist
std::set<std::string> netlist_devices(const std::string& netlist, const std::vector<std::string>& subckts);

// The deck with its `.lib "LIBRARY" SECTION` line replaced by the digests of the files that the
// include reads and an .include of it through $GIPICAP_MODELS, the include being written into
// folder unless it is there. A deck with no such line comes back unchanged; two such lines fail.
std::string load_models(const std::string& deck, const std::filesystem::path& folder, ModelLoading loading);

}  // namespace gipicap::spice
