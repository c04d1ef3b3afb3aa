#include <stdlib.h>
#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <string>

#include <catch2/catch_test_macros.hpp>

#include "spice/digest.h"

namespace fs = std::filesystem;
using gipicap::spice::expand_environment;
using gipicap::spice::included_files;
using gipicap::spice::IncludedFile;
using gipicap::spice::sha256_hex;

namespace {

// Each test sets GIPICAP_TEST_MODELS to its own folder, which holds a small SPICE tree.
class ModelTree {
 public:
  explicit ModelTree(const std::string& name)
      : path_(fs::temp_directory_path() / ("gipicap-" + name + "-" + std::to_string(getpid()))) {
    fs::remove_all(path_);
    fs::create_directories(path_ / "cells");
    setenv("GIPICAP_TEST_MODELS", path_.c_str(), 1);

    write("top.spice",
          "* top of the model tree\n"
          ".include \"$GIPICAP_TEST_MODELS/cells/flop.spice\"\n"
          ".lib corners.lib tt\n");
    write("cells/flop.spice", ".subckt flop d clk q\n.ends\n");
    write("corners.lib",
          "* corners\n"
          ".lib tt\n"
          ".include tt_models.spice\n"
          ".lib shared.lib mos\n"
          ".endl tt\n"
          "\n"
          ".lib ss\n"
          ".include ss_models.spice\n"
          ".endl ss\n");
    write("tt_models.spice", ".param corner_shift=0\n");
    write("ss_models.spice", ".param corner_shift=1\n");
    write("shared.lib",
          ".lib mos\n"
          ".inc mos_models.spice\n"
          ".endl mos\n"
          ".lib res\n"
          ".inc res_models.spice\n"
          ".endl res\n");
    write("mos_models.spice", ".model nfet nmos\n");
    write("res_models.spice", ".model rpoly r\n");
  }
  ~ModelTree() {
    unsetenv("GIPICAP_TEST_MODELS");
    fs::remove_all(path_);
  }

  void write(const std::string& name, const std::string& text) const { std::ofstream(path_ / name) << text; }
  const fs::path& path() const { return path_; }

 private:
  fs::path path_;
};

std::vector<std::string> shown(const std::vector<IncludedFile>& files) {
  std::vector<std::string> names;
  for (const IncludedFile& file : files) names.push_back(file.shown);
  return names;
}

}  // namespace

TEST_CASE("digest: sha256 of abc is the standard vector", "[digest]") {
  CHECK(sha256_hex("abc") == "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
  CHECK(sha256_hex("") == "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
}

TEST_CASE("digest: includes and library sections are followed depth first", "[digest]") {
  ModelTree tree("digest-follow");

  auto files = included_files("$GIPICAP_TEST_MODELS/top.spice", "");

  CHECK(shown(files) == std::vector<std::string>{
                            "$GIPICAP_TEST_MODELS/top.spice",
                            "$GIPICAP_TEST_MODELS/cells/flop.spice",
                            "$GIPICAP_TEST_MODELS/corners.lib",
                            "$GIPICAP_TEST_MODELS/tt_models.spice",
                            "$GIPICAP_TEST_MODELS/shared.lib",
                            "$GIPICAP_TEST_MODELS/mos_models.spice",
                        });
  CHECK(files[3].path == tree.path() / "tt_models.spice");
  CHECK(files[3].sha256 == sha256_hex(".param corner_shift=0\n"));
}

TEST_CASE("digest: a section skips the includes of other sections", "[digest]") {
  ModelTree tree("digest-section");

  auto files = included_files("$GIPICAP_TEST_MODELS/corners.lib", "ss");

  CHECK(shown(files) ==
        std::vector<std::string>{"$GIPICAP_TEST_MODELS/corners.lib", "$GIPICAP_TEST_MODELS/ss_models.spice"});
}

TEST_CASE("digest: section names match without regard to case", "[digest]") {
  ModelTree tree("digest-case");

  auto files = included_files("$GIPICAP_TEST_MODELS/corners.lib", "SS");

  CHECK(shown(files) ==
        std::vector<std::string>{"$GIPICAP_TEST_MODELS/corners.lib", "$GIPICAP_TEST_MODELS/ss_models.spice"});
}

TEST_CASE("digest: editing an included file changes its sha256", "[digest]") {
  ModelTree tree("digest-edit");
  auto before = included_files("$GIPICAP_TEST_MODELS/top.spice", "");

  tree.write("mos_models.spice", ".model nfet nmos level=54\n");
  auto after = included_files("$GIPICAP_TEST_MODELS/top.spice", "");

  REQUIRE(before.size() == after.size());
  for (std::size_t i = 0; i < before.size(); ++i) {
    CAPTURE(before[i].shown);
    if (before[i].shown == "$GIPICAP_TEST_MODELS/mos_models.spice")
      CHECK(before[i].sha256 != after[i].sha256);
    else
      CHECK(before[i].sha256 == after[i].sha256);
  }
  CHECK(after.back().sha256 == sha256_hex(".model nfet nmos level=54\n"));
}

TEST_CASE("digest: missing included file throws", "[digest]") {
  ModelTree tree("digest-missing");
  fs::remove(tree.path() / "mos_models.spice");

  CHECK_THROWS(included_files("$GIPICAP_TEST_MODELS/top.spice", ""));
  CHECK_THROWS(included_files("$GIPICAP_TEST_MODELS/absent.spice", ""));
}

TEST_CASE("digest: expand_environment fills set names", "[digest]") {
  setenv("GIPICAP_TEST_ROOT", "models", 1);

  CHECK(expand_environment("$GIPICAP_TEST_ROOT/a.spice") == "models/a.spice");
  CHECK(expand_environment("${GIPICAP_TEST_ROOT}_b.spice") == "models_b.spice");
  CHECK(expand_environment("plain.spice") == "plain.spice");
  unsetenv("GIPICAP_TEST_ROOT");
}

TEST_CASE("digest: expand_environment of an unset name throws", "[digest]") {
  unsetenv("GIPICAP_TEST_UNSET");

  CHECK_THROWS(expand_environment("$GIPICAP_TEST_UNSET/a.spice"));
  CHECK_THROWS(expand_environment("${GIPICAP_TEST_UNSET}/a.spice"));
  CHECK_THROWS(expand_environment("${GIPICAP_TEST_UNSET"));
}
