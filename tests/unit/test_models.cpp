#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <set>
#include <string>
#include <vector>

#include "spice/digest.h"
#include "spice/models.h"

namespace fs = std::filesystem;
using namespace gipicap;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;

namespace {

const fs::path kSource = GIPICAP_SOURCE_DIR;
const std::string kLibrary = "$GIPICAP_MODELS_KIT/combined.lib.spice";
const std::string kKit = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice";

// the stand-in kit under tests/cases/models, or a copy of it
struct StandInKit {
  explicit StandInKit(const fs::path& folder = kSource / "tests/cases/models/kit") {
    setenv("GIPICAP_MODELS_KIT", folder.c_str(), 1);
    setenv("GIPICAP_MODELS_CELLS", (kSource / "tests/cases/models").c_str(), 1);
  }
  ~StandInKit() {
    unsetenv("GIPICAP_MODELS_KIT");
    unsetenv("GIPICAP_MODELS_CELLS");
  }
};

fs::path fresh_folder(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("gipicap-models-" + std::to_string(getpid()) + "-" + name);
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

std::vector<std::string> shown(const spice::ModelInclude& include) {
  std::vector<std::string> out;
  for (const spice::IncludedFile& file : include.files) {
    std::string name = file.shown;
    std::size_t root = name.find('/');
    out.push_back(name.substr(root + 1));
  }
  return out;
}

bool before(const std::string& text, const std::string& first, const std::string& second) {
  std::size_t a = text.find(first), b = text.find(second);
  return a != std::string::npos && b != std::string::npos && a < b;
}

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

const std::string kDeck =
    "xinv title line that reads like an instance of nokit_special\n"
    ".lib \"$GIPICAP_MODELS_KIT/combined.lib.spice\" alpha\n"
    ".include \"$GIPICAP_MODELS_CELLS/cells.spice\"\n"
    "vdd vdd 0 1.8\n"
    "x1 a y vdd 0 nokit_inv\n"
    ".control\n"
    "let m = 1\n"
    "xinv = 2\n"
    ".endc\n"
    ".end\n";

}  // namespace

// TRIMMED INCLUDE

TEST_CASE("models: the trimmed include keeps the section's statements, parameter files and the devices' files in order",
          "[models]") {
  StandInKit kit;
  spice::ModelInclude include = spice::model_include(kLibrary, "alpha", {"nokit_nfet"}, spice::ModelLoading::trimmed);
  const std::string& text = include.text;
  CHECK(include.devices == std::vector<std::string>{"nokit_nfet"});
  CHECK(shown(include) == std::vector<std::string>{"combined.lib.spice", "parameters/alpha.spice", "models/global.spice",
                                                   "models/fets.spice", "corners/alpha.spice",
                                                   "corners/../parameters/special.spice"});
  CHECK(before(text, ".param switch_a=1", "parameters/alpha.spice\""));
  CHECK(before(text, "parameters/alpha.spice\"", "models/global.spice\""));
  CHECK(before(text, "models/global.spice\"", "models/fets.spice\""));
  CHECK(before(text, "models/fets.spice\"", ".param nokit_corner = 2"));
  CHECK(before(text, ".param nokit_corner = 2", "parameters/special.spice\""));
  CHECK_FALSE(has(text, "diodes.spice"));
  CHECK_FALSE(has(text, "special.spice\"\n.include \"$GIPICAP_MODELS_KIT/corners/../models"));
  CHECK_FALSE(has(text, "models/special.spice"));
  CHECK_FALSE(has(text, "switch_a=0"));
  CHECK(include.name.rfind("alpha-", 0) == 0);
}

TEST_CASE("models: a subcircuit's own instances bring their files, another subcircuit's do not", "[models]") {
  StandInKit kit;
  spice::ModelInclude plain = spice::model_include(kLibrary, "alpha", {"nokit_nfet"}, spice::ModelLoading::trimmed);
  spice::ModelInclude isolated =
      spice::model_include(kLibrary, "alpha", {"nokit_pfet_iso"}, spice::ModelLoading::trimmed);
  spice::ModelInclude special = spice::model_include(kLibrary, "alpha", {"nokit_special"}, spice::ModelLoading::trimmed);
  CHECK_FALSE(has(plain.text, "models/diodes.spice"));
  CHECK(has(isolated.text, "models/diodes.spice"));
  CHECK(has(special.text, "models/special.spice"));
  CHECK(has(special.text, "models/fets.spice"));  // its transistor's model
  CHECK_FALSE(has(special.text, "models/diodes.spice"));
  CHECK(plain.name != isolated.name);
}

TEST_CASE("models: a binned model is found under its plain name", "[models]") {
  StandInKit kit;
  spice::ModelInclude include =
      spice::model_include(kLibrary, "beta", {"nokit_plain_model"}, spice::ModelLoading::trimmed);
  CHECK(shown(include) == std::vector<std::string>{"combined.lib.spice", "parameters/beta.spice", "models/global.spice",
                                                   "models/fets.spice"});
  CHECK(has(include.text, ".param switch_a=0"));
}

TEST_CASE("models: a device that no file of the section defines fails with its name", "[models]") {
  StandInKit kit;
  CHECK_THROWS_MATCHES(spice::model_include(kLibrary, "beta", {"nokit_nfet", "nokit_diode"}, spice::ModelLoading::trimmed),
                       std::runtime_error, MessageMatches(ContainsSubstring("defines nokit_diode")));
  CHECK_THROWS_MATCHES(spice::model_include(kLibrary, "alpha", {"nokit_bjt"}, spice::ModelLoading::trimmed),
                       std::runtime_error, MessageMatches(ContainsSubstring("nokit_bjt")));
}

TEST_CASE("models: a missing section or file and a garbled model file fail", "[models]") {
  StandInKit kit;
  std::string garbled = "$GIPICAP_MODELS_CELLS/garbled/library.lib.spice";
  setenv("GIPICAP_MODELS_CELLS", (kSource / "tests/cases/models").c_str(), 1);
  auto trimmed = [&](const std::string& library, const std::string& section) {
    return spice::model_include(library, section, {"nokit_nfet"}, spice::ModelLoading::trimmed);
  };
  CHECK_THROWS_MATCHES(trimmed(kLibrary, "gamma"), std::runtime_error, MessageMatches(ContainsSubstring("no section gamma")));
  CHECK_THROWS_MATCHES(trimmed(garbled, "no_endl"), std::runtime_error, MessageMatches(ContainsSubstring("no .endl")));
  CHECK_THROWS_MATCHES(trimmed(garbled, "loose_ends"), std::runtime_error,
                       MessageMatches(ContainsSubstring(".ends outside")));
  CHECK_THROWS_MATCHES(trimmed(garbled, "mixed"), std::runtime_error,
                       MessageMatches(ContainsSubstring("both defines devices and includes files")));
  // the whole section takes such a file as it stands, and names it among the files it reads
  spice::ModelInclude whole = spice::model_include(garbled, "mixed", {}, spice::ModelLoading::whole);
  CHECK(whole.files.size() >= 2);
  CHECK_THROWS_MATCHES(trimmed(garbled, "missing_file"), std::runtime_error,
                       MessageMatches(ContainsSubstring("absent.spice does not exist")));
}

TEST_CASE("models: the whole section is one .lib line and every file below it", "[models]") {
  StandInKit kit;
  spice::ModelInclude whole = spice::model_include(kLibrary, "alpha", {}, spice::ModelLoading::whole);
  CHECK(has(whole.text, ".lib \"" + kLibrary + "\" alpha\n"));
  CHECK(whole.devices.empty());
  CHECK(whole.files.size() == 8);
}

// DEVICES OF A DECK

TEST_CASE("models: a deck's devices follow its cells through the netlist, past its title and control block",
          "[models]") {
  StandInKit kit;
  CHECK(spice::deck_devices(kDeck) == std::set<std::string>{"nokit_nfet", "nokit_pfet_iso"});
  CHECK(spice::netlist_devices("$GIPICAP_MODELS_CELLS/cells.spice", {"nokit_buf"}) ==
        std::set<std::string>{"nokit_nfet", "nokit_pfet_iso"});
  CHECK(spice::netlist_devices("$GIPICAP_MODELS_CELLS/cells.spice", {"nokit_pass"}) ==
        std::set<std::string>{"nokit_special"});
  CHECK_THROWS_MATCHES(spice::netlist_devices("$GIPICAP_MODELS_CELLS/cells.spice", {"nokit_nand"}), std::runtime_error,
                       MessageMatches(ContainsSubstring("no subcircuit nokit_nand")));
}

TEST_CASE("models: M, D, R and C lines name their models, a deck's own subcircuit is followed, a note is not read",
          "[models]") {
  std::string deck =
      "title\n"
      ".subckt wrap a b\n"
      "m1 a b 0 0 nokit_plain_model w=1 l=1\n"
      ".ends\n"
      "xw n1 n2 wrap $ an inline note that names nokit_special\n"
      "d1 n1 0 nokit_junction\n"
      "r1 n1 n2 nokit_poly_res l=2\n"
      "r2 n1 n2 1k\n"
      "c1 n2 0 {cload}\n"
      "+ m=1\n";
  CHECK(spice::deck_devices(deck) == std::set<std::string>{"nokit_plain_model", "nokit_junction", "nokit_poly_res"});
}

// THE DECK AS IT RUNS

TEST_CASE("models: the deck's .lib line becomes the digests and an include written once into the folder", "[models]") {
  StandInKit kit;
  fs::path folder = fresh_folder("load");
  std::string ready = spice::load_models(kDeck, folder, spice::ModelLoading::trimmed);
  spice::ModelInclude include =
      spice::model_include(kLibrary, "alpha", {"nokit_nfet", "nokit_pfet_iso"}, spice::ModelLoading::trimmed);
  CHECK_FALSE(has(ready, ".lib "));
  CHECK(has(ready, ".include \"$GIPICAP_MODELS/" + include.name + "\"\n"));
  CHECK(has(ready, "* models: section alpha of " + kLibrary + ", the files that define nokit_nfet nokit_pfet_iso\n"));
  for (const spice::IncludedFile& file : include.files)
    CHECK(has(ready, "* sha256 " + file.sha256 + " " + file.shown + "\n"));
  CHECK(spice::read_text(folder / include.name) == include.text);
  CHECK(spice::load_models(ready, folder, spice::ModelLoading::trimmed) == ready);
  CHECK(spice::load_models(kDeck, folder, spice::ModelLoading::trimmed) == ready);

  std::string whole = spice::load_models(kDeck, folder, spice::ModelLoading::whole);
  CHECK(has(whole, "as a whole\n"));
  CHECK(whole != ready);
}

TEST_CASE("models: a deck with no .lib line is left alone, one with two fails, and one needs a folder", "[models]") {
  StandInKit kit;
  fs::path folder = fresh_folder("count");
  std::string plain = "title\nr1 a 0 1k\n.end\n";
  CHECK(spice::load_models(plain, folder, spice::ModelLoading::trimmed) == plain);
  std::string twice = "title\n.lib \"" + kLibrary + "\" alpha\n.lib \"" + kLibrary + "\" beta\n.end\n";
  CHECK_THROWS_MATCHES(spice::load_models(twice, folder, spice::ModelLoading::trimmed), std::runtime_error,
                       MessageMatches(ContainsSubstring("two .lib sections")));
  CHECK_THROWS_MATCHES(spice::load_models(kDeck, "", spice::ModelLoading::trimmed), std::runtime_error,
                       MessageMatches(ContainsSubstring("no folder")));
  std::string unknown = "title\n.lib \"" + kLibrary + "\" beta\nx1 a b nokit_diode\n.end\n";
  CHECK_THROWS_MATCHES(spice::load_models(unknown, folder, spice::ModelLoading::trimmed), std::runtime_error,
                       MessageMatches(ContainsSubstring("defines nokit_diode")));
}

TEST_CASE("models: a changed file that the include reads changes the deck, a changed file it leaves out does not",
          "[models]") {
  fs::path copy = fresh_folder("changed") / "kit";
  fs::copy(kSource / "tests/cases/models/kit", copy, fs::copy_options::recursive);
  StandInKit kit(copy);
  fs::path folder = copy.parent_path() / "includes";
  std::string trimmed = spice::load_models(kDeck, folder, spice::ModelLoading::trimmed);
  std::string whole = spice::load_models(kDeck, folder, spice::ModelLoading::whole);

  SECTION("a kept model file") {
    std::ofstream(copy / "models/fets.spice", std::ios::app) << "* one more line\n";
    CHECK(spice::load_models(kDeck, folder, spice::ModelLoading::trimmed) != trimmed);
    CHECK(spice::load_models(kDeck, folder, spice::ModelLoading::whole) != whole);
  }
  SECTION("a model file left out") {
    std::ofstream(copy / "models/special.spice", std::ios::app) << "* one more line\n";
    CHECK(spice::load_models(kDeck, folder, spice::ModelLoading::trimmed) == trimmed);
    CHECK(spice::load_models(kDeck, folder, spice::ModelLoading::whole) != whole);
  }
}

// THE KIT

TEST_CASE("models: the clock gate at tt and ss loads the FET models and the special nFET, not the rest", "[models]") {
  std::string netlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
  std::set<std::string> devices = spice::netlist_devices(netlist, {"sky130_fd_sc_hd__dlclkp_4"});
  CHECK(devices == std::set<std::string>{"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt",
                                         "sky130_fd_pr__special_nfet_01v8"});
  for (const char* section : {"tt", "ss"}) {
    spice::ModelInclude include = spice::model_include(kKit, section, devices, spice::ModelLoading::trimmed);
    std::string text = include.text;
    CHECK(has(text, "continuous/parameters_fet_" + std::string(section) + ".spice\""));
    CHECK(has(text, "continuous/models_fet.spice\""));
    CHECK(has(text, "sky130_fd_pr__special_nfet_01v8__" + std::string(section) + ".pm3.spice\""));
    CHECK_FALSE(has(text, "models_bjt.spice"));
    CHECK_FALSE(has(text, "rf_nfet_01v8_b.pm3.spice"));
    CHECK(include.files.size() < spice::included_files(kKit, section).size());
  }
}
