#include "verify/claims.h"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "liberty/corner.h"
#include "util/text.h"

namespace gipicap::verify {

namespace {

const std::string kPrefix = "spec:verify:";

}  // namespace

std::string Listed::key() const { return kPrefix + cell + "/" + set + (figure.empty() ? "" : "/" + figure); }

std::vector<Listed> listed_figures(const std::vector<std::string>& keys) {
  std::vector<Listed> listed;
  for (const std::string& key : keys) {
    if (key.compare(0, kPrefix.size(), kPrefix) != 0) continue;
    std::vector<std::string> parts;
    std::string rest = key.substr(kPrefix.size());
    for (std::size_t start = 0;;) {
      std::size_t slash = rest.find('/', start);
      parts.push_back(rest.substr(start, slash == std::string::npos ? std::string::npos : slash - start));
      if (slash == std::string::npos) break;
      start = slash + 1;
    }
    bool empty_part = std::any_of(parts.begin(), parts.end(), [](const std::string& part) { return part.empty(); });
    if (parts.size() < 2 || parts.size() > 3 || empty_part)
      throw InputError("pending row " + key + " is not spec:verify:CELL/SET/FIGURE or spec:verify:CELL/SET");
    Listed row{parts[0], parts[1], parts.size() == 3 ? parts[2] : ""};
    if (!row.figure.empty() && std::find(kFigures.begin(), kFigures.end(), row.figure) == kFigures.end())
      throw InputError("pending row " + key + " names the figure " + row.figure + ", not delay, slew or ceff");
    listed.push_back(row);
  }
  return listed;
}

bool is_listed(const std::vector<Listed>& listed, const std::string& cell, const std::string& set,
               const std::string& figure) {
  return std::any_of(listed.begin(), listed.end(), [&](const Listed& row) {
    return row.cell == cell && row.set == set && (row.figure.empty() || row.figure == figure);
  });
}

std::size_t worst_figure(const std::vector<Worst>& figures) {
  if (figures.empty()) throw InputError("no figures to take the worst of");
  std::size_t found = 0;
  for (std::size_t k = 1; k < figures.size(); ++k)
    if (figures[k].ratio > figures[found].ratio) found = k;
  return found;
}

std::string describe(const Worst& worst) {
  if (!worst.judged()) return "not judged";
  if (!std::isfinite(worst.error)) return "no figure: " + worst.where;
  return format_number("%+.2f", 100 * worst.error) + " % (" + format_number("%.2f", worst.ratio) + " of its bound) " +
         worst.where;
}

std::vector<std::string> claim_failures(const std::vector<Judged>& judged, const std::vector<Listed>& listed,
                                        const Scope& scope, bool check_listed) {
  std::vector<std::string> failures;
  for (const Judged& figure : judged) {
    bool on_list = is_listed(listed, figure.cell, figure.set, figure.figure);
    std::string what = figure.cell + " on " + figure.set + ": " + figure.figure;
    if (!figure.score && !on_list && !figure.worst.judged()) failures.push_back(what + " was never judged");
    if (!figure.score && !on_list && figure.worst.judged() && !figure.worst.passes())
      failures.push_back(what + " misses its bound, " + describe(figure.worst));
    if (!check_listed) continue;
    Listed exact{figure.cell, figure.set, figure.figure};
    bool own_row = std::any_of(listed.begin(), listed.end(), [&](const Listed& row) { return row.key() == exact.key(); });
    if (own_row && figure.worst.passes())
      failures.push_back(exact.key() + " passes now, " + describe(figure.worst) + ", so its row must leave the pending list");
    if (figure.score && !on_list && !figure.worst.passes())
      failures.push_back(what + " misses on a score set, " + describe(figure.worst) + ", and has no row " + kPrefix +
                         figure.cell + "/" + figure.set);
  }

  // whole-set rows
  for (const Listed& row : listed) {
    if (!row.figure.empty()) continue;
    bool gates = false, seen = false, misses = false;
    for (const Judged& figure : judged) {
      if (figure.cell != row.cell || figure.set != row.set) continue;
      seen = true;
      gates = gates || !figure.score;
      misses = misses || !figure.worst.passes();
    }
    if (gates) failures.push_back(row.key() + " stands for a whole set that gates; such a set lists its figures one by one");
    if (check_listed && seen && !gates && !misses)
      failures.push_back(row.key() + " passes now, every figure within its bound, so its row must leave the pending list");
  }

  if (!check_listed) return failures;
  for (const Listed& row : listed) {
    if (!scope.sets.count(row.set) || !scope.cells.count(row.cell)) continue;
    bool seen = std::any_of(judged.begin(), judged.end(), [&](const Judged& figure) {
      return figure.cell == row.cell && figure.set == row.set && (row.figure.empty() || figure.figure == row.figure);
    });
    if (!seen) failures.push_back(row.key() + " names a cell that drives no net of the set " + row.set);
  }
  return failures;
}

}  // namespace gipicap::verify
