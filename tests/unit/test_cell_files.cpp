#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <filesystem>
#include <fstream>
#include <string>
#include <unistd.h>

#include "liberty/cell_files.h"
#include "liberty/corner.h"

namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;
using namespace gipicap;

namespace {

void touch(const fs::path& path) {
  fs::create_directories(path.parent_path());
  std::ofstream(path) << "library (x) { }\n";
}

}  // namespace

TEST_CASE("cell files: a cell is found in the written or the left-out folder, never both or neither", "[liberty]") {
  fs::path root = fs::temp_directory_path() / ("gipicap-cell-files-" + std::to_string(getpid()));
  fs::remove_all(root);
  touch(root / "liberty/tt/sky130_fd_sc_hd__dfrtp_1.lib");
  touch(root / "left-out/tt/sky130_fd_sc_hd__dlclkp_4.lib");
  touch(root / "liberty/tt/sky130_fd_sc_hd__dfxbp_2.lib");
  touch(root / "left-out/tt/sky130_fd_sc_hd__dfxbp_2.lib");
  CellFiles files(root / "liberty/tt", root / "left-out/tt");

  CHECK(files.file("sky130_fd_sc_hd__dfrtp_1", ".crossings") == root / "liberty/tt/sky130_fd_sc_hd__dfrtp_1.crossings");
  CHECK(files.written("sky130_fd_sc_hd__dfrtp_1"));
  CHECK(files.file("sky130_fd_sc_hd__dlclkp_4", ".devices") == root / "left-out/tt/sky130_fd_sc_hd__dlclkp_4.devices");
  CHECK_FALSE(files.written("sky130_fd_sc_hd__dlclkp_4"));
  CHECK_THROWS_WITH(files.folder("sky130_fd_sc_hd__dfxbp_2"), ContainsSubstring("both written"));
  CHECK_THROWS_WITH(files.folder("sky130_fd_sc_hd__nokit_1"), ContainsSubstring("has no Liberty"));

  std::vector<fs::path> libraries = files.libraries();
  REQUIRE(libraries.size() == 4);
  CHECK(libraries.front() == root / "left-out/tt/sky130_fd_sc_hd__dfxbp_2.lib");
  CHECK(libraries.back() == root / "liberty/tt/sky130_fd_sc_hd__dfxbp_2.lib");

  // a left-out folder that does not exist holds nothing
  CellFiles written_only(root / "liberty/tt", root / "left-out/nokit");
  CHECK(written_only.libraries().size() == 2);
  fs::remove_all(root);
}
