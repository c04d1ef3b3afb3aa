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

std::string below_first_comment(const std::string& text, const std::string& which) {
  std::size_t start = text.find_first_not_of(" \t\r\n");
  if (start == std::string::npos || text.compare(start, 2, "/*") != 0)
    throw InputError("the " + which + " file does not begin with a comment");
  std::size_t end = text.find("*/", start + 2);
  if (end == std::string::npos) throw InputError("the first comment of the " + which + " file is not closed");
  return text.substr(end + 2);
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
  std::string a = below_first_comment(committed, "committed");
  std::string b = below_first_comment(built, "built");
  if (a == b) return std::nullopt;

  // the line of the first byte that differs
  std::size_t at = 0;
  while (at < a.size() && at < b.size() && a[at] == b[at]) ++at;
  std::size_t begin = a.rfind('\n', at == 0 ? 0 : at - 1);
  begin = begin == std::string::npos || at == 0 ? 0 : begin + 1;
  long line = 1 + static_cast<long>(std::count(a.begin(), a.begin() + static_cast<long>(begin), '\n'));
  auto line_of = [begin](const std::string& text) {
    if (begin >= text.size()) return std::string("(end of file)");
    return "'" + text.substr(begin, text.find('\n', begin) - begin) + "'";
  };
  return "line " + std::to_string(line) + " below the first comment differs: committed " + line_of(a) + ", built " +
         line_of(b);
}

}  // namespace gipicap
