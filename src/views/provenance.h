#pragma once

#include <filesystem>
#include <optional>
#include <string>
#include <utility>
#include <vector>

namespace gipicap {

struct GitState {
  std::string commit;  // empty outside a git work tree
  bool changed = false;
};

// HEAD of the work tree at root, and whether any file outside the excluded folders
// differs from it or is untracked
GitState git_state(const std::filesystem::path& root, const std::vector<std::string>& excluded);

// "commit 0123abcd4567" with " with uncommitted changes", or "no git commit"
std::string describe(const GitState& state);

// SHA-256 over the names and SHA-256 of each input, in the order given
std::string inputs_digest(const std::vector<std::pair<std::string, std::string>>& inputs);

// The first difference of two generated files below their first comment, or nothing when
// they are the same there. Throws when either text does not begin with a comment.
std::optional<std::string> difference_below_first_comment(const std::string& committed, const std::string& built);

}  // namespace gipicap
