#include <unistd.h>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

#include "device/seed.h"
#include "liberty/corner.h"

namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;
using namespace gipicap;

namespace {

const fs::path kSource = GIPICAP_SOURCE_DIR;
const fs::path kGood = kSource / "liberty/tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1.devices";

CornerSpec tt() { return read_corner_spec(kSource / "corners/tt_025C_1v80.toml"); }

fs::path folder() { return fs::temp_directory_path() / ("gipicap-seed-file-" + std::to_string(getpid())); }

// the committed tt file with one line replaced, in a temporary folder
fs::path variant(const std::string& name, const std::string& from, const std::string& to) {
  std::ifstream in(kGood, std::ios::binary);
  std::ostringstream read;
  read << in.rdbuf();
  std::string text = read.str();
  std::size_t at = text.find(from);
  if (at == std::string::npos) throw std::logic_error("the committed file has no '" + from + "'");
  text.replace(at, from.size(), to);
  fs::create_directories(folder());
  fs::path path = folder() / (name + ".devices");
  std::ofstream(path) << text;
  return path;
}

void refused(const fs::path& path, const std::string& words) {
  CAPTURE(path.string());
  CHECK_THROWS_MATCHES(device::read_seed_r_ds(path, "Q", "rise", tt()), InputError,
                       Catch::Matchers::MessageMatches(ContainsSubstring(path.string() + ": " + words)));
}

}  // namespace

TEST_CASE("devices file: the committed tt file of dfrtp_1 gives its r_DS at tt", "[device]") {
  for (const char* edge : {"rise", "fall"}) {
    CAPTURE(edge);
    CHECK(device::read_seed_r_ds(kGood, "Q", edge, tt()) > 0);
  }
  // the same numbers spelt otherwise
  CHECK(device::read_seed_r_ds(variant("spelt", "  vdd : 1.8;\n", "  vdd : 1.80;\n"), "Q", "rise", tt()) ==
        device::read_seed_r_ds(kGood, "Q", "rise", tt()));
  fs::remove_all(folder());
}

TEST_CASE("devices file: the committed ss file of dfrtp_1 is refused at tt", "[device]") {
  refused(kSource / "left-out/ss_100C_1v60/sky130_fd_sc_hd__dfrtp_1.devices",
          "corner ss_100C_1v60 against corner tt_025C_1v80");
}

TEST_CASE("devices file: a file without its corner, vdd or temperature is refused", "[device]") {
  refused(variant("no_corner", "  corner : \"tt_025C_1v80\";\n", ""), "no corner");
  refused(variant("no_vdd", "  vdd : 1.8;\n", ""), "no vdd");
  refused(variant("no_temperature", "  temperature : 25;\n", ""), "no temperature");
  refused(variant("garbled_vdd", "  vdd : 1.8;\n", "  vdd : 1.8V;\n"), "vdd: not a number: '1.8V'");
  refused(variant("two_vdd", "  vdd : 1.8;\n", "  vdd : \"1.8 1.6\";\n"), "vdd must hold one number, not '1.8 1.6'");
  CHECK_THROWS_WITH(device::read_seed_r_ds(folder() / "no-such.devices", "Q", "rise", tt()),
                    ContainsSubstring("cannot read"));
  fs::remove_all(folder());
}

TEST_CASE("devices file: a file of another vdd or temperature is refused, just past ten digits too", "[device]") {
  refused(variant("name", "  corner : \"tt_025C_1v80\";\n", "  corner : \"ss_100C_1v60\";\n"),
          "corner ss_100C_1v60 against corner tt_025C_1v80");
  refused(variant("vdd", "  vdd : 1.8;\n", "  vdd : 1.6;\n"), "vdd 1.6 against corner tt_025C_1v80's 1.8");
  refused(variant("temperature", "  temperature : 25;\n", "  temperature : 100;\n"),
          "temperature 100 against corner tt_025C_1v80's 25");
  refused(variant("vdd_past", "  vdd : 1.8;\n", "  vdd : 1.8000000001;\n"),
          "vdd 1.8000000001 against corner tt_025C_1v80's 1.8");
  refused(variant("temperature_past", "  temperature : 25;\n", "  temperature : 25.00000001;\n"),
          "temperature 25.00000001 against corner tt_025C_1v80's 25");
  fs::remove_all(folder());
}
