#include "spice/cache.h"

#include <unistd.h>

#include <atomic>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "util/text.h"

namespace gipicap::spice {

namespace fs = std::filesystem;

Cache::Cache(fs::path folder, bool enabled) : folder_(std::move(folder)), enabled_(enabled) {}

fs::path Cache::entry(const std::string& key, int point) const {
  return folder_ / key.substr(0, 2) / (key + "-" + std::to_string(point));
}

std::optional<std::map<std::string, double>> Cache::load(const std::string& key, int point) const {
  if (!enabled_) return std::nullopt;
  std::ifstream in(entry(key, point));
  if (!in) return std::nullopt;
  std::map<std::string, double> values;
  std::string line;
  while (std::getline(in, line)) {
    std::istringstream words(line);
    std::string name, text, extra;
    if (!(words >> name >> text) || (words >> extra)) return std::nullopt;
    char* stop = nullptr;
    errno = 0;
    double value = std::strtod(text.c_str(), &stop);
    if (stop != text.c_str() + text.size() || errno == ERANGE || !std::isfinite(value)) return std::nullopt;
    values[name] = value;
  }
  if (values.empty()) return std::nullopt;
  return values;
}

void Cache::store(const std::string& key, int point, const std::map<std::string, double>& values) const {
  if (!enabled_) return;
  fs::path path = entry(key, point);
  fs::create_directories(path.parent_path());
  fs::path temporary = path;
  static std::atomic<long> serial{0};
  temporary += ".tmp" + std::to_string(getpid()) + "." + std::to_string(serial++);
  {
    std::ofstream out(temporary, std::ios::trunc);
    for (const auto& [name, value] : values) out << name << ' ' << format_number("%.17g", value) << '\n';
    if (!out) throw std::runtime_error("cannot write cache entry " + temporary.string());
  }
  fs::rename(temporary, path);
}

}  // namespace gipicap::spice
