#pragma once

#include <filesystem>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "timing/characterise.h"

namespace gipicap {

// signoff/pending: one row a line, a key and then its reason; '#' starts a comment line
class PendingList {
 public:
  static PendingList read(const std::filesystem::path& path);
  bool has(const std::string& key) const { return keys_.count(key) != 0; }
  const std::set<std::string>& keys() const { return keys_; }
  const std::map<std::string, std::string>& rows() const { return rows_; }  // reason by key

 private:
  std::set<std::string> keys_;
  std::map<std::string, std::string> rows_;
};

// arc:CELL/CORNER/RELATED_PIN/PIN/TIMING_TYPE
std::string arc_key(const CellSpec& cell, const Corner& corner, const ArcSpec& arc);

// every arc left out with no row, and every row of an arc that passes now
std::vector<std::string> pending_problems(const std::vector<CellCornerResult>& results, const PendingList& pending);

}  // namespace gipicap
