#include <catch2/catch_test_macros.hpp>

#include <sys/wait.h>
#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <string>

#include "net/sets.h"
#include "net/spef.h"
#include "spice/digest.h"

namespace fs = std::filesystem;

namespace {

const fs::path kSource = GIPICAP_SOURCE_DIR;

// exit status and output of gipicap verify with the given arguments, before any simulation
std::pair<int, std::string> verify(const std::string& arguments) {
  fs::path log = fs::temp_directory_path() / ("gipicap-verify-command-" + std::to_string(getpid()) + ".log");
  std::string command = "cd '" + kSource.string() + "' && '" + std::string(GIPICAP_BINARY) +
                        "' verify --corner tt_025C_1v80 --nets tests/cases/nets/tt_025C_1v80/acceptance.spef --build '" +
                        (fs::temp_directory_path() / "gipicap-verify-command").string() + "' " + arguments + " > '" +
                        log.string() + "' 2>&1";
  int status = std::system(command.c_str());
  std::string output = gipicap::spice::read_text(log);
  fs::remove(log);
  return {WIFEXITED(status) ? WEXITSTATUS(status) : -1, output};
}

}  // namespace

TEST_CASE("verify command: a cell that drives no net fails before any run", "[verify]") {
  auto [status, output] = verify("--cell sky130_fd_sc_hd__nokit_1");
  CHECK(status == 2);
  CHECK(output.find("driven by") != std::string::npos);
}

TEST_CASE("verify command: a set that gates but runs no tree fails before any run", "[verify]") {
  auto [status, output] = verify("--transistor-nets tests/cases/nets/tt_025C_1v80/short.spef --cell sky130_fd_sc_hd__dfrtp_1");
  CHECK(status == 2);
  CHECK(output.find("set short gates, but no net of it is driven by a cell run here") != std::string::npos);
}

TEST_CASE("verify command: a garbled spec:verify row of the pending list fails before any run", "[verify]") {
  fs::path pending = fs::temp_directory_path() / ("gipicap-pending-" + std::to_string(getpid()));
  std::ofstream(pending) << "spec:verify:sky130_fd_sc_hd__dlclkp_4/short/ceff/rise 18.07 % above\n";
  auto [status, output] = verify("--pending '" + pending.string() + "'");
  fs::remove(pending);
  CHECK(status == 2);
  CHECK(output.find("is not spec:verify:CELL/SET/FIGURE") != std::string::npos);
}

TEST_CASE("verify command: a left-out row of a written cell fails before any run", "[verify]") {
  fs::path pending = fs::temp_directory_path() / ("gipicap-pending-" + std::to_string(getpid()));
  std::ofstream(pending) << "gipicap:liberty:sky130_fd_sc_hd__dfrtp_1/tt_025C_1v80/present misses long: ...\n";
  auto [status, output] = verify("--pending '" + pending.string() + "' --cell sky130_fd_sc_hd__dfrtp_1");
  fs::remove(pending);
  CHECK(status == 2);
  CHECK(output.find("stands on the pending list, but sky130_fd_sc_hd__dfrtp_1 is in liberty/tt_025C_1v80") !=
        std::string::npos);
}

TEST_CASE("verify command: a run of left-out cells alone fails before any run", "[verify]") {
  auto [status, output] = verify("--cell sky130_fd_sc_hd__dlclkp_4");
  CHECK(status == 2);
  CHECK(output.find("left out: sky130_fd_sc_hd__dlclkp_4 is left out of the written library") != std::string::npos);
  CHECK(output.find("no cell of the run is written at tt_025C_1v80") != std::string::npos);
}

TEST_CASE("verify command: transistor receivers without held levels fail before any run", "[verify]") {
  fs::path levels = fs::temp_directory_path() / ("gipicap-no-levels-" + std::to_string(getpid()) + ".toml");
  std::ofstream(levels) << "[sky130_fd_sc_hd__dfxbp_2]\nCLK = 0\nD = 0\n";
  auto [status, output] = verify("--transistor-nets tests/cases/nets/tt_025C_1v80/short.spef --receiver-levels '" +
                                 levels.string() + "'");
  fs::remove(levels);
  CHECK(status == 2);
  CHECK(output.find("no held levels of sky130_fd_sc_hd__dfrtp_1") != std::string::npos);
}

// The nets driven by ports are left out as the set is read, before net q's port sink fails.
TEST_CASE("verify command: a net driven by a port is left out, and a port sink on a set marked transistors fails",
          "[verify]") {
  auto [status, output] = verify("--transistor-nets tests/cases/spef/routed.spef --cell sky130_fd_sc_hd__dfrtp_1");
  CHECK(status == 2);
  for (const char* net : {"clk", "d"})
    CHECK(output.find("left out: net " + std::string(net) + " is driven by port " + net + "\n") != std::string::npos);
  CHECK(output.find("left out: net q ") == std::string::npos);
  CHECK(output.find("net q sink q: a port has no receiver's transistors to run") != std::string::npos);
}

// One dlxtn_2 tree of the acceptance set, written apart, through the whole command: both arcs to
// Q, each on both output edges, are run, judged and named in the report. The latch is left out
// of the written library, so the test writes a library of every cell's files for the run.
TEST_CASE("verify command: both written arcs of the latch's output run through verify on a tree", "[verify][ngspice]") {
  fs::path folder = fs::temp_directory_path() / ("gipicap-two-arcs-" + std::to_string(getpid()));
  fs::create_directories(folder / "liberty/tt_025C_1v80");
  for (const char* source : {"liberty/tt_025C_1v80", "left-out/tt_025C_1v80"})
    if (fs::exists(kSource / source))
      for (const auto& entry : fs::directory_iterator(kSource / source))
        fs::copy_file(entry.path(), folder / "liberty/tt_025C_1v80" / entry.path().filename());
  gipicap::net::SpefFile acceptance =
      gipicap::net::read_spef_file(kSource / "tests/cases/nets/tt_025C_1v80/acceptance.spef");
  gipicap::net::NetSet set{"two_arcs", {}};
  for (const gipicap::net::RcNet& rc : acceptance.nets)
    if (rc.name == "a_dlxtn_2_0") set.nets.push_back(rc);
  REQUIRE(set.nets.size() == 1);
  std::ofstream(folder / "two_arcs.spef") << gipicap::net::write_spef({"nets_two_arcs", set.nets}, "one acceptance tree");
  std::ofstream(folder / "two_arcs.v") << gipicap::net::write_set_verilog(set, "nets_two_arcs");

  fs::path log = folder / "verify.log";
  std::string command = "cd '" + kSource.string() + "' && '" + std::string(GIPICAP_BINARY) +
                        "' verify --corner tt_025C_1v80 --nets '" + (folder / "two_arcs.spef").string() +
                        "' --liberty '" + (folder / "liberty").string() + "' --left-out '" +
                        (folder / "left-out").string() + "' --build '" + (folder / "build").string() + "' -j 2 --report '" +
                        (folder / "report.md").string() + "' > '" + log.string() + "' 2>&1";
  int status = std::system(command.c_str());
  std::string output = gipicap::spice::read_text(log);
  std::string report = fs::exists(folder / "report.md") ? gipicap::spice::read_text(folder / "report.md") : "";
  fs::remove_all(folder);
  INFO(output);
  CHECK(WIFEXITED(status));
  CHECK(WEXITSTATUS(status) == 0);
  for (const char* line : {"verify a_dlxtn_2_0 GATE_N->Q falling_edge rise:", "verify a_dlxtn_2_0 GATE_N->Q falling_edge fall:",
                           "verify a_dlxtn_2_0 D->Q combinational rise:", "verify a_dlxtn_2_0 D->Q combinational fall:"})
    CHECK(output.find(line) != std::string::npos);
  CHECK(report.find("| two_arcs | sky130_fd_sc_hd__dlxtn_2 | GATE_N->Q falling_edge | rise and fall | 1 |") !=
        std::string::npos);
  CHECK(report.find("| two_arcs | sky130_fd_sc_hd__dlxtn_2 | D->Q combinational | rise and fall | 1 |") !=
        std::string::npos);
}
