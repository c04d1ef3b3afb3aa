#include <unistd.h>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdlib>
#include <filesystem>
#include <fstream>

#include "liberty/corner.h"
#include "views/provenance.h"

namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;
using gipicap::difference_below_first_comment;
using gipicap::GitState;
using gipicap::InputError;

namespace {

const std::string kBody = "library (x) {\n  time_unit : \"1ns\";\n  values (\"0.1, 0.2\");\n}\n";

fs::path fresh_folder(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("gipicap-" + name + "-" + std::to_string(getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

int shell(const std::string& command) { return std::system(command.c_str()); }

}  // namespace

// COMPARISON BELOW THE FIRST COMMENT

TEST_CASE("compare: another first comment is the same file", "[provenance]") {
  CHECK_FALSE(difference_below_first_comment("/* run at 8 workers */\n" + kBody, "/* run at 2 workers */\n" + kBody));
}

TEST_CASE("compare: one changed digit is found on its line, in either order", "[provenance]") {
  std::string changed = kBody;
  changed.replace(changed.find("0.2"), 3, "0.3");
  auto forward = difference_below_first_comment("/* a */\n" + kBody, "/* b */\n" + changed);
  auto backward = difference_below_first_comment("/* a */\n" + changed, "/* b */\n" + kBody);
  REQUIRE(forward);
  REQUIRE(backward);
  CHECK(*forward == "committed line 4 '  values (\"0.1, 0.2\");' differs from built line 4 '  values (\"0.1, 0.3\");'");
  CHECK(*backward == "committed line 4 '  values (\"0.1, 0.3\");' differs from built line 4 '  values (\"0.1, 0.2\");'");

  // a first comment of two lines moves the built file's line numbers only
  auto longer = difference_below_first_comment("/* a */\n" + kBody, "/* b\n   c */\n" + changed);
  REQUIRE(longer);
  CHECK_THAT(*longer, ContainsSubstring("committed line 4 "));
  CHECK_THAT(*longer, ContainsSubstring("built line 5 "));
}

TEST_CASE("compare: a file cut short or one byte longer differs", "[provenance]") {
  std::string shorter = kBody.substr(0, kBody.size() - 2);
  CHECK(difference_below_first_comment("/* a */\n" + kBody, "/* a */\n" + shorter));
  CHECK(difference_below_first_comment("/* a */\n" + shorter, "/* a */\n" + kBody));
  CHECK(difference_below_first_comment("/* a */\n" + kBody, "/* a */\n" + kBody + "\n"));
  CHECK(difference_below_first_comment("/* a */\n" + kBody, "/* a */\n" + kBody.substr(0, kBody.size() - 1) + "\r\n"));
}

TEST_CASE("compare: a file without a first comment cannot be compared", "[provenance]") {
  CHECK_THROWS_AS(difference_below_first_comment(kBody, "/* a */\n" + kBody), InputError);
  CHECK_THROWS_AS(difference_below_first_comment("/* a */\n" + kBody, kBody), InputError);
  CHECK_THROWS_AS(difference_below_first_comment("/* never closed\n" + kBody, "/* a */\n" + kBody), InputError);
  CHECK_THROWS_AS(difference_below_first_comment("", ""), InputError);
}

// DIGEST OF THE INPUTS

TEST_CASE("inputs digest: any changed input, name or order gives another digest", "[provenance]") {
  std::vector<std::pair<std::string, std::string>> inputs = {{"cells/a.toml", "name = \"a\"\n"}, {"decks/spiceinit", "set x\n"}};
  std::string base = gipicap::inputs_digest(inputs);
  CHECK(base.size() == 64);
  CHECK(gipicap::inputs_digest(inputs) == base);

  auto changed = inputs;
  changed[1].second += "set y\n";
  CHECK(gipicap::inputs_digest(changed) != base);
  auto renamed = inputs;
  renamed[0].first = "cells/b.toml";
  CHECK(gipicap::inputs_digest(renamed) != base);
  CHECK(gipicap::inputs_digest({inputs[1], inputs[0]}) != base);
}

// GIT STATE

TEST_CASE("git state: commit, uncommitted changes and excluded output folders", "[provenance]") {
  fs::path repo = fresh_folder("git-state");
  std::string git = "git -C '" + repo.string() + "' -c user.name=gipicap -c user.email=gipicap@localhost ";
  REQUIRE(shell(git + "init -q") == 0);
  fs::create_directories(repo / "liberty");
  std::ofstream(repo / "cell.toml") << "name = \"a\"\n";
  std::ofstream(repo / "liberty/a.lib") << "/* a */\n";
  REQUIRE(shell(git + "add -A && " + git + "commit -q -m first") == 0);

  GitState clean = gipicap::git_state(repo, {"liberty"});
  CHECK(clean.commit.size() == 12);
  CHECK_FALSE(clean.changed);
  CHECK(gipicap::describe(clean) == "commit " + clean.commit);

  // an output of the run is no change of its inputs
  std::ofstream(repo / "liberty/a.lib") << "/* b */\n";
  CHECK_FALSE(gipicap::git_state(repo, {"liberty"}).changed);

  std::ofstream(repo / "cell.toml", std::ios::app) << "# more\n";
  GitState changed = gipicap::git_state(repo, {"liberty"});
  CHECK(changed.changed);
  CHECK(gipicap::describe(changed) == "commit " + clean.commit + " with uncommitted changes");

  REQUIRE(shell(git + "checkout -q cell.toml") == 0);
  std::ofstream(repo / "new_cell.toml") << "name = \"b\"\n";
  CHECK(gipicap::git_state(repo, {"liberty"}).changed);
}

TEST_CASE("git state: a folder outside git has no commit", "[provenance]") {
  fs::path folder = fresh_folder("no-git");
  GitState state = gipicap::git_state(folder, {});
  CHECK(state.commit.empty());
  CHECK(gipicap::describe(state) == "no git commit");
}
