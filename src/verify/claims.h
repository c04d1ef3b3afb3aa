#pragma once

#include <set>
#include <string>
#include <vector>

#include "verify/bounds.h"

namespace gipicap::verify {

// figures judged on each set of each cell
inline const std::vector<std::string> kFigures = {"delay", "slew", "ceff"};

// A row spec:verify:CELL/SET/FIGURE of the pending list. The figure misses on that set, so it is
// reported and left out of what verify claims for the cell. A score set's row is
// spec:verify:CELL/SET, one a cell, and stands for every figure of that set.
struct Listed {
  std::string cell, set, figure;  // figure empty for the whole set
  std::string key() const;
};

// The spec:verify rows among the keys of a pending list. Throws InputError on such a key that is
// not CELL/SET/FIGURE with a figure of kFigures, or CELL/SET.
std::vector<Listed> listed_figures(const std::vector<std::string>& keys);

bool is_listed(const std::vector<Listed>& listed, const std::string& cell, const std::string& set,
               const std::string& figure);

// the worst of one figure of one cell over one set
struct Judged {
  std::string cell, set, figure;
  bool score = false;  // a set that gates nothing
  Worst worst;
};

// what the run covered: the sets read and the cells it ran, written and asked for
struct Scope {
  std::set<std::string> sets, cells;
};

// One message per failure. An unlisted figure of a set that gates fails when it misses or was
// never judged, and a whole-set row on a set that gates fails. With check_listed, which the
// committed sets ask for, a listed figure fails once it passes, a whole-set row once every figure
// of its set passes, an unlisted miss of a score set fails for want of its row, and a row whose set
// and cell the run covered but never judged fails.
std::vector<std::string> claim_failures(const std::vector<Judged>& judged, const std::vector<Listed>& listed,
                                        const Scope& scope, bool check_listed);

// Index of the figure of largest share of its bound, the first on a tie; one that could not be
// worked out has an infinite share and is the worst. Throws InputError on no figures.
std::size_t worst_figure(const std::vector<Worst>& figures);

// "+1.24 % (0.25 of its bound) where", or the reason a figure could not be worked out
std::string describe(const Worst& worst);

}  // namespace gipicap::verify
