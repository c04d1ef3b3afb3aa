#include <unistd.h>

#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <map>
#include <regex>

#include "net/pi.h"
#include "net/sets.h"
#include "net/spef.h"
#include "spice/digest.h"

namespace fs = std::filesystem;
using namespace gipicap;
using namespace gipicap::net;

namespace {

const fs::path kSource = GIPICAP_SOURCE_DIR;

}  // namespace

// OpenSTA prints its pi model as C2 (near the driver), Rpi and C1 (far), in pF and kOhm, so its C2 is
// our C1 and its C1 our C2.
TEST_CASE("pi: OpenSTA's report_dcalc drives the same pi model for each edge", "[net][opensta]") {
  fs::path log = fs::temp_directory_path() / ("gipicap-dcalc-" + std::to_string(getpid()) + ".log");
  std::string command = "cd '" + kSource.string() + "' && env -u HOME sta -no_init -no_splash -exit tests/cases/spef/dcalc.tcl > '" +
                        log.string() + "' 2>&1";
  REQUIRE(std::system(command.c_str()) == 0);
  std::string text = spice::read_text(log);
  fs::remove(log);

  std::map<std::string, PiModel> opensta;
  std::regex arc("CLK \\^ -> Q (\\^|v)\\s*\\nPi model C2=([0-9.]+) Rpi=([0-9.]+) C1=([0-9.]+)");
  for (auto match = std::sregex_iterator(text.begin(), text.end(), arc); match != std::sregex_iterator(); ++match)
    opensta[(*match)[1] == "^" ? "rise" : "fall"] = {std::stod((*match)[2]) * 1e-12, std::stod((*match)[3]) * 1e3,
                                                    std::stod((*match)[4]) * 1e-12};
  REQUIRE(opensta.size() == 2);

  SpefFile spef = read_spef_file(kSource / "tests/cases/spef/fanout.spef");
  const RcNet& net = spef.nets.at(0);
  std::map<std::string, Receiver> pins =
      liberty_inputs(kSource / "liberty/tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1.lib", "sky130_fd_sc_hd__dfrtp_1");
  for (const char* edge : {"rise", "fall"}) {
    std::map<std::string, double> added;
    for (const Connection& sink : net.sinks)
      added[sink.node] = std::string(edge) == "rise" ? pins.at(sink.pin).rise_capacitance : pins.at(sink.pin).fall_capacitance;
    PiModel ours = pi_model(net, added);
    const PiModel& theirs = opensta.at(edge);
    CAPTURE(edge, ours.c1, ours.r, ours.c2, theirs.c1, theirs.r, theirs.c2);
    // six decimals of pF and kOhm are 1 aF and 1 mOhm
    CHECK(std::fabs(ours.c1 - theirs.c1) < 1.5e-18);
    CHECK(std::fabs(ours.r - theirs.r) < 1.5e-3);
    CHECK(std::fabs(ours.c2 - theirs.c2) < 1.5e-18);
  }
}
