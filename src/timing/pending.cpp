#include "timing/pending.h"

#include <sstream>

#include "spice/digest.h"

namespace gipicap {

PendingList PendingList::read(const std::filesystem::path& path) {
  PendingList list;
  std::istringstream in(spice::read_text(path));
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    std::istringstream words(line);
    std::string key, reason;
    if (!(words >> key) || key[0] == '#') continue;
    if (!(words >> reason))
      throw InputError(path.string() + ":" + std::to_string(number) + ": row " + key + " gives no reason");
    if (!list.keys_.insert(key).second)
      throw InputError(path.string() + ":" + std::to_string(number) + ": row " + key + " is given twice");
    std::string rest;
    std::getline(words, rest);
    list.rows_[key] = reason + rest;
  }
  return list;
}

std::string arc_key(const CellSpec& cell, const Corner& corner, const ArcSpec& arc) {
  return "arc:" + cell.name + "/" + corner.spec.name + "/" + arc.related_pin + "/" + arc.pin + "/" + arc.timing_type;
}

std::vector<std::string> pending_problems(const std::vector<CellCornerResult>& results, const PendingList& pending) {
  std::vector<std::string> problems;
  for (const CellCornerResult& result : results)
    for (const ArcResult& arc : result.arcs) {
      std::string key = arc_key(*result.cell, *result.corner, arc.arc);
      if (!arc.ok && !pending.has(key)) problems.push_back(key + " is left out but has no pending row");
      if (arc.ok && pending.has(key)) problems.push_back(key + " passes now, so its pending row must go");
    }
  return problems;
}

}  // namespace gipicap
