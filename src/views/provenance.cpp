#include "views/provenance.h"

#include <algorithm>
#include <array>
#include <cstdio>
#include <memory>
#include <sstream>

#include "liberty/corner.h"
#include "spice/digest.h"

namespace gipicap {

namespace {

// stdout of a shell command, and whether it exited with status 0
std::pair<std::string, bool> capture(const std::string& command) {
  std::unique_ptr<FILE, int (*)(FILE*)> pipe(popen(command.c_str(), "r"), pclose);
  if (!pipe) return {"", false};
  std::string output;
  std::array<char, 512> buffer{};
  while (fgets(buffer.data(), buffer.size(), pipe.get())) output += buffer.data();
  int status = pclose(pipe.release());
  return {output, status == 0};
}

std::string quoted(const std::string& text) {
  std::string out = "'";
  for (char c : text) out += c == '\'' ? std::string("'\\''") : std::string(1, c);
  return out + "'";
}

// where the text below the first comment starts
std::size_t below_first_comment(const std::string& text, const std::string& which) {
  std::size_t start = text.find_first_not_of(" \t\r\n");
  if (start == std::string::npos || text.compare(start, 2, "/*") != 0)
    throw InputError("the " + which + " file does not begin with a comment");
  std::size_t end = text.find("*/", start + 2);
  if (end == std::string::npos) throw InputError("the first comment of the " + which + " file is not closed");
  return end + 2;
}

}  // namespace

GitState git_state(const std::filesystem::path& root, const std::vector<std::string>& excluded) {
  GitState state;
  std::string at = "git -C " + quoted(root.string()) + " ";
  auto [head, ok] = capture(at + "rev-parse --short=12 HEAD 2>/dev/null");
  if (!ok) return state;
  state.commit = head.substr(0, head.find_first_of("\r\n"));
  std::string command = at + "status --porcelain -- .";
  for (const std::string& folder : excluded) command += " " + quoted(":(exclude)" + folder);
  auto [status, listed] = capture(command + " 2>/dev/null");
  state.changed = !listed || !status.empty();
  return state;
}

std::string describe(const GitState& state) {
  if (state.commit.empty()) return "no git commit";
  return "commit " + state.commit + (state.changed ? " with uncommitted changes" : "");
}

std::string inputs_digest(const std::vector<std::pair<std::string, std::string>>& inputs) {
  std::ostringstream list;
  for (const auto& [name, text] : inputs) list << spice::sha256_hex(text) << " " << name << "\n";
  return spice::sha256_hex(list.str());
}

std::optional<std::string> difference_below_first_comment(const std::string& committed, const std::string& built) {
  std::size_t a = below_first_comment(committed, "committed");
  std::size_t b = below_first_comment(built, "built");
  if (committed.compare(a, std::string::npos, built, b, std::string::npos) == 0) return std::nullopt;

  // the first byte that differs, and its line in each file
  std::size_t k = 0;
  while (a + k < committed.size() && b + k < built.size() && committed[a + k] == built[b + k]) ++k;
  auto line_of = [k](const std::string& text, std::size_t below) {
    std::size_t at = below + k;
    std::size_t begin = at == 0 ? 0 : text.rfind('\n', at - 1);
    begin = begin == std::string::npos || at == 0 ? 0 : begin + 1;
    if (begin < below) begin = below;
    long number = 1 + static_cast<long>(std::count(text.begin(), text.begin() + static_cast<long>(begin), '\n'));
    std::string shown = begin >= text.size() ? "(end of file)" : "'" + text.substr(begin, text.find('\n', begin) - begin) + "'";
    return std::make_pair(number, shown);
  };
  auto [committed_line, committed_text] = line_of(committed, a);
  auto [built_line, built_text] = line_of(built, b);
  return "committed line " + std::to_string(committed_line) + " " + committed_text + " differs from built line " +
         std::to_string(built_line) + " " + built_text;
}

}  // namespace gipicap
