#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <fcntl.h>
#include <sys/file.h>
#include <unistd.h>

#include <filesystem>

#include "spice/pool.h"

namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;

namespace {

const fs::path kSource = GIPICAP_SOURCE_DIR;

gipicap::spice::PoolOptions options(const fs::path& runs) {
  gipicap::spice::PoolOptions pool;
  pool.runs = runs;
  pool.project_root = kSource;
  pool.ngspice = (kSource / "tests/cases/fake_ngspice/ngspice").string();
  return pool;
}

}  // namespace

TEST_CASE("pool: a second run in the same run folder stops before it starts", "[pool]") {
  fs::path runs = fs::temp_directory_path() / ("gipicap_test_pool_" + std::to_string(getpid()));
  fs::remove_all(runs);
  fs::create_directories(runs);
  int held = open((runs / "lock").c_str(), O_RDWR | O_CREAT, 0644);
  REQUIRE(held >= 0);
  REQUIRE(flock(held, LOCK_EX | LOCK_NB) == 0);

  CHECK_THROWS_MATCHES(gipicap::spice::run_decks({"* deck\n"}, options(runs)), std::runtime_error,
                       MessageMatches(ContainsSubstring("another run holds")));

  // once the first run lets go, the folder is free again
  close(held);
  std::vector<gipicap::spice::RunOutput> outputs = gipicap::spice::run_decks({"* deck\n"}, options(runs));
  CHECK(outputs.size() == 1);
  fs::remove_all(runs);
}
