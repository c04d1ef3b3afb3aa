#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <string>

#include <catch2/catch_test_macros.hpp>

#include "spice/cache.h"
#include "spice/digest.h"

namespace fs = std::filesystem;
using gipicap::spice::Cache;
using gipicap::spice::sha256_hex;

namespace {

class Scratch {
 public:
  explicit Scratch(const std::string& name)
      : path_(fs::temp_directory_path() / ("gipicap-" + name + "-" + std::to_string(getpid()))) {
    fs::remove_all(path_);
    fs::create_directories(path_);
  }
  ~Scratch() { fs::remove_all(path_); }
  const fs::path& path() const { return path_; }

 private:
  fs::path path_;
};

void write(const fs::path& path, const std::string& text) {
  fs::create_directories(path.parent_path());
  std::ofstream(path) << text;
}

}  // namespace

TEST_CASE("cache: store then load is bit exact", "[cache]") {
  Scratch scratch("cache-round-trip");
  Cache cache(scratch.path(), true);
  std::string key = sha256_hex("deck text");
  std::map<std::string, double> values{
      {"cell_rise", 1.0 / 3.0 * 1e-9}, {"rise_transition", 0.1 + 0.2}, {"cell_fall", 4.9406564584124654e-300}};

  cache.store(key, 3, values);
  auto loaded = cache.load(key, 3);

  REQUIRE(loaded);
  CHECK(*loaded == values);
}

TEST_CASE("cache: missing entry loads as empty", "[cache]") {
  Scratch scratch("cache-missing");
  Cache cache(scratch.path(), true);

  CHECK_FALSE(cache.load(sha256_hex("never stored"), 0));
}

TEST_CASE("cache: garbled entry loads as empty", "[cache]") {
  Scratch scratch("cache-garbled");
  Cache cache(scratch.path(), true);
  std::string key = sha256_hex("deck text");
  cache.store(key, 0, {{"cell_rise", 1.25e-10}});
  fs::path entry = scratch.path() / key.substr(0, 2) / (key + "-0");
  REQUIRE(fs::is_regular_file(entry));

  for (const char* text : {"cell_rise 1.2.3e-10\n", "cell_rise nan\n", "cell_rise\n", "", "cell_rise 1e999\n"}) {
    CAPTURE(text);
    write(entry, text);
    CHECK_FALSE(cache.load(key, 0));
  }
}

TEST_CASE("cache: entry with a dangling name loads as empty", "[cache]") {
  Scratch scratch("cache-dangling");
  Cache cache(scratch.path(), true);
  std::string key = sha256_hex("deck text");
  cache.store(key, 0, {{"cell_rise", 1.25e-10}});

  write(scratch.path() / key.substr(0, 2) / (key + "-0"), "cell_rise 1.25e-10\ncell_fall\n");

  CHECK_FALSE(cache.load(key, 0));
}

TEST_CASE("cache: disabled cache stores and loads nothing", "[cache]") {
  Scratch scratch("cache-disabled");
  Cache cache(scratch.path(), false);
  std::string key = sha256_hex("deck text");

  cache.store(key, 0, {{"cell_rise", 1.25e-10}});

  CHECK(fs::is_empty(scratch.path()));
  CHECK_FALSE(cache.load(key, 0));
  CHECK_FALSE(cache.enabled());
}

TEST_CASE("cache: each point and each key has its own entry", "[cache]") {
  Scratch scratch("cache-keys");
  Cache cache(scratch.path(), true);
  std::string key = sha256_hex("deck text");
  std::string other = sha256_hex("other deck text");

  cache.store(key, 0, {{"cell_rise", 1e-10}});
  cache.store(key, 1, {{"cell_rise", 2e-10}});
  cache.store(other, 0, {{"cell_rise", 3e-10}});

  CHECK(cache.load(key, 0)->at("cell_rise") == 1e-10);
  CHECK(cache.load(key, 1)->at("cell_rise") == 2e-10);
  CHECK(cache.load(other, 0)->at("cell_rise") == 3e-10);
  CHECK_FALSE(cache.load(other, 1));
}
