#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>

namespace gipicap::spice {

// One entry for each passed point of a deck, keyed by the SHA-256 of the deck text.
class Cache {
 public:
  Cache(std::filesystem::path folder, bool enabled);

  std::optional<std::map<std::string, double>> load(const std::string& key, int point) const;
  void store(const std::string& key, int point, const std::map<std::string, double>& values) const;
  bool enabled() const { return enabled_; }

 private:
  std::filesystem::path entry(const std::string& key, int point) const;
  std::filesystem::path folder_;
  bool enabled_;
};

}  // namespace gipicap::spice
