#include "spice/digest.h"

#include <openssl/evp.h>

#include <array>
#include <cctype>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <memory>
#include <set>
#include <sstream>
#include <stdexcept>

namespace gipicap::spice {

namespace fs = std::filesystem;

namespace {

std::string hex(const unsigned char* data, unsigned size) {
  static const char* digits = "0123456789abcdef";
  std::string out;
  for (unsigned i = 0; i < size; ++i) {
    out += digits[data[i] >> 4];
    out += digits[data[i] & 15];
  }
  return out;
}

}  // namespace

std::string lower_case(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::vector<std::string> deck_words(const std::string& line) {
  std::vector<std::string> out;
  std::size_t pos = 0;
  while (pos < line.size()) {
    while (pos < line.size() && std::isspace(static_cast<unsigned char>(line[pos]))) ++pos;
    if (pos >= line.size()) break;
    std::string word;
    if (line[pos] == '"' || line[pos] == '\'') {
      char quote = line[pos++];
      while (pos < line.size() && line[pos] != quote) word += line[pos++];
      ++pos;
    } else {
      while (pos < line.size() && !std::isspace(static_cast<unsigned char>(line[pos]))) word += line[pos++];
    }
    out.push_back(word);
  }
  return out;
}

namespace {

void walk(const std::string& shown, const fs::path& path, const std::string& section, std::vector<IncludedFile>& out,
          std::set<std::string>& seen) {
  std::string key = fs::weakly_canonical(path).string() + "#" + section;
  if (!seen.insert(key).second) return;
  bool listed = false;
  for (const IncludedFile& file : out)
    if (file.path == path) listed = true;
  if (!listed) out.push_back({shown, path, sha256_file(path)});

  std::istringstream in(read_text(path));
  std::string line;
  bool inside = section.empty();
  std::string wanted = lower_case(section);
  while (std::getline(in, line)) {
    std::vector<std::string> parts = deck_words(line);
    if (parts.empty()) continue;
    std::string head = lower_case(parts[0]);
    if (head == ".lib" && parts.size() == 2) {
      if (!section.empty()) inside = lower_case(parts[1]) == wanted;
      continue;
    }
    if (head == ".endl") {
      if (!section.empty()) inside = false;
      continue;
    }
    if (!inside) continue;
    bool include = (head == ".include" || head == ".inc") && parts.size() >= 2;
    bool library = head == ".lib" && parts.size() >= 3;
    if (!include && !library) continue;

    // a relative name is relative to the including file
    const std::string& target = parts[1];
    std::string next_shown = target;
    fs::path next = expand_environment(target);
    if (next.is_relative()) {
      next = path.parent_path() / next;
      next_shown = shown.substr(0, shown.find_last_of('/') + 1) + target;
    }
    walk(next_shown, next, library ? parts[2] : "", out, seen);
  }
}

}  // namespace

std::string trim(const std::string& text) {
  std::size_t start = text.find_first_not_of(" \t\r");
  if (start == std::string::npos) return "";
  std::size_t end = text.find_last_not_of(" \t\r");
  return text.substr(start, end - start + 1);
}

bool starts_with(const std::string& text, const std::string& prefix) {
  return text.compare(0, prefix.size(), prefix) == 0;
}

std::string sha256_hex(const std::string& data) {
  unsigned char digest[EVP_MAX_MD_SIZE];
  unsigned size = 0;
  if (EVP_Digest(data.data(), data.size(), digest, &size, EVP_sha256(), nullptr) != 1)
    throw std::runtime_error("SHA-256 failed");
  return hex(digest, size);
}

std::string read_text(const fs::path& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error("cannot read " + path.string());
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

std::string sha256_file(const fs::path& path) { return sha256_hex(read_text(path)); }

std::string expand_environment(const std::string& text) {
  std::string out;
  for (std::size_t pos = 0; pos < text.size();) {
    if (text[pos] != '$') {
      out += text[pos++];
      continue;
    }
    std::size_t start = pos + 1;
    std::string name;
    std::size_t end;
    if (start < text.size() && text[start] == '{') {
      end = text.find('}', start);
      if (end == std::string::npos) throw std::runtime_error("unterminated ${ in " + text);
      name = text.substr(start + 1, end - start - 1);
      ++end;
    } else {
      end = start;
      while (end < text.size() && (std::isalnum(static_cast<unsigned char>(text[end])) || text[end] == '_')) ++end;
      name = text.substr(start, end - start);
    }
    const char* value = std::getenv(name.c_str());
    if (name.empty() || !value) throw std::runtime_error("$" + name + " is not set (in " + text + ")");
    out += value;
    pos = end;
  }
  return out;
}

std::string ngspice_version(const std::string& command) {
  std::string line = command + " -v 2>&1";
  std::unique_ptr<FILE, int (*)(FILE*)> pipe(popen(line.c_str(), "r"), pclose);
  if (!pipe) throw std::runtime_error("cannot run " + command);
  std::string output;
  std::array<char, 512> buffer{};
  while (fgets(buffer.data(), buffer.size(), pipe.get())) output += buffer.data();
  std::istringstream in(output);
  std::string text;
  while (std::getline(in, text)) {
    std::size_t at = text.find("ngspice-");
    if (at != std::string::npos) {
      std::string version = text.substr(at);
      while (!version.empty() && std::isspace(static_cast<unsigned char>(version.back()))) version.pop_back();
      return version;
    }
  }
  throw std::runtime_error(command + " -v does not name an ngspice version");
}

std::vector<IncludedFile> included_files(const std::string& shown, const std::string& section) {
  std::vector<IncludedFile> out;
  std::set<std::string> seen;
  fs::path path = expand_environment(shown);
  if (!fs::is_regular_file(path)) throw std::runtime_error("included file " + shown + " does not exist");
  walk(shown, path, section, out, seen);
  return out;
}

}  // namespace gipicap::spice
