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

TEST_CASE("verify command: a left-out cell that drives no net fails before any run", "[verify]") {
  auto [status, output] = verify("--left-out sky130_fd_sc_hd__nokit_1");
  CHECK(status == 2);
  CHECK(output.find("listed as left out but drives no net") != std::string::npos);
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
