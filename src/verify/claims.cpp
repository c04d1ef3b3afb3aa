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

std::string Listed::key() const { return kPrefix + cell + "/" + set + "/" + figure; }

std::vector<Listed> listed_figures(const std::vector<std::string>& keys) {
  std::vector<Listed> listed;
  for (const std::string& key : keys) {
    if (key.compare(0, kPrefix.size(), kPrefix) != 0) continue;
    std::string rest = key.substr(kPrefix.size());
    std::size_t first = rest.find('/');
    std::size_t second = first == std::string::npos ? first : rest.find('/', first + 1);
    if (second == std::string::npos || rest.find('/', second + 1) != std::string::npos || first == 0 ||
        second == first + 1 || second + 1 == rest.size())
      throw InputError("pending row " + key + " is not spec:verify:CELL/SET/FIGURE");
    Listed row{rest.substr(0, first), rest.substr(first + 1, second - first - 1), rest.substr(second + 1)};
    if (std::find(kFigures.begin(), kFigures.end(), row.figure) == kFigures.end())
      throw InputError("pending row " + key + " names the figure " + row.figure + ", not delay, slew or ceff");
    listed.push_back(row);
  }
  return listed;
}

bool is_listed(const std::vector<Listed>& listed, const std::string& cell, const std::string& set,
               const std::string& figure) {
  return std::any_of(listed.begin(), listed.end(), [&](const Listed& row) {
    return row.cell == cell && row.set == set && row.figure == figure;
  });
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
    Listed row{figure.cell, figure.set, figure.figure};
    bool on_list = is_listed(listed, figure.cell, figure.set, figure.figure);
    std::string what = figure.cell + " on " + figure.set + ": " + figure.figure;
    if (!figure.score && !on_list && !figure.worst.judged()) failures.push_back(what + " was never judged");
    if (!figure.score && !on_list && figure.worst.judged() && !figure.worst.passes())
      failures.push_back(what + " misses its bound, " + describe(figure.worst));
    if (!check_listed) continue;
    if (on_list && figure.worst.passes())
      failures.push_back(row.key() + " passes now, " + describe(figure.worst) + ", so its row must leave the pending list");
    if (figure.score && !on_list && !figure.worst.passes())
      failures.push_back(what + " misses on a score set, " + describe(figure.worst) + ", and has no row " + row.key());
  }

  if (!check_listed) return failures;
  for (const Listed& row : listed) {
    if (!scope.sets.count(row.set) || !scope.cells.count(row.cell)) continue;
    bool seen = std::any_of(judged.begin(), judged.end(), [&](const Judged& figure) {
      return figure.cell == row.cell && figure.set == row.set && figure.figure == row.figure;
    });
    if (!seen) failures.push_back(row.key() + " names a cell that drives no net of the set " + row.set);
  }
  return failures;
}

}  // namespace gipicap::verify
