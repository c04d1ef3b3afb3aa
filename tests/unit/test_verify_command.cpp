#include <catch2/catch_test_macros.hpp>

#include <sys/wait.h>
#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <string>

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
  std::ofstream(pending) << "spec:verify:sky130_fd_sc_hd__dlclkp_4/short 18.07 % above\n";
  auto [status, output] = verify("--pending '" + pending.string() + "'");
  fs::remove(pending);
  CHECK(status == 2);
  CHECK(output.find("is not spec:verify:CELL/SET/FIGURE") != std::string::npos);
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
