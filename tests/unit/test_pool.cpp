#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <fcntl.h>
#include <sys/file.h>
#include <unistd.h>

#include <algorithm>
#include <atomic>
#include <filesystem>
#include <vector>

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

TEST_CASE("pool: each deck reports its end once, one report at a time", "[pool]") {
  fs::path runs = fs::temp_directory_path() / ("gipicap_test_pool_finished_" + std::to_string(getpid()));
  fs::remove_all(runs);
  gipicap::spice::PoolOptions pool = options(runs);
  pool.workers = 3;
  std::vector<int> reported(7, 0);
  std::atomic<int> inside{0};
  int most_inside = 0;
  std::vector<std::string> decks(reported.size(), "* deck\n");
  std::vector<gipicap::spice::RunOutput> outputs = gipicap::spice::run_decks(decks, pool, [&](std::size_t deck) {
    most_inside = std::max(most_inside, ++inside);
    ++reported.at(deck);
    usleep(20000);
    --inside;
  });
  CHECK(outputs.size() == decks.size());
  CHECK(most_inside == 1);
  for (int count : reported) CHECK(count == 1);
  fs::remove_all(runs);
}
