#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

#include "verify/bounds.h"

namespace gipicap::verify {

// figures judged on each set of each cell
inline const std::vector<std::string> kFigures = {"delay", "slew", "ceff"};

// A row spec:verify:CELL/SET/FIGURE, or spec:verify:CELL/SET for every figure of the set, of the
// pending list. Only a score set takes such a row: a cell that misses on a set that gates leaves
// the written library instead.
struct Listed {
  std::string cell, set, figure;  // figure empty for the whole set
  std::string key() const;
};

// The spec:verify rows among the keys of a pending list. Throws InputError on such a key that is
// not CELL/SET/FIGURE with a figure of kFigures, or CELL/SET.
std::vector<Listed> listed_figures(const std::vector<std::string>& keys);

bool is_listed(const std::vector<Listed>& listed, const std::string& cell, const std::string& set,
               const std::string& figure);

// A cell left out of the written library at a corner: its row gipicap:liberty:CELL/CORNER/present,
// whose reason names the worst figure of each set that gates and that the cell misses.
struct LeftOut {
  std::string cell, key, reason;
};

// the left-out cell rows of one corner among the rows of a pending list, by key
std::vector<LeftOut> left_out_rows(const std::map<std::string, std::string>& rows, const std::string& corner);

// One figure that a left-out row names, in a segment
//   misses SET: FIGURE at WHERE, ours OURS UNIT, ngspice NGSPICE UNIT (ERROR %)
// with its numbers as the row prints them.
struct NamedMiss {
  std::string set, figure, where, ours, ngspice, error;
};

// Every segment of the reason that starts with "misses". Throws InputError on such a segment that
// does not parse, or on two for one set.
std::vector<NamedMiss> named_misses(const LeftOut& row);

// the segment for the worst figure of a set: delay and slew in ps to 0.01, Ceff in fF to 0.001
std::string miss_segment(const std::string& set, const std::string& figure, const Worst& worst);

// the worst of one figure of one cell over one set
struct Judged {
  std::string cell, set, figure;
  bool score = false;     // a set that gates nothing
  bool left_out = false;  // a cell left out of the written library, run and reported only
  Worst worst;
};

// what the run covered: the sets read, those among them that gate, and the cells it ran
struct Scope {
  std::set<std::string> sets, gating, cells, left_out;
};

// The segments of a left-out row for what the run measured: the worst figure of each set that
// gates and that the cell misses, in the order of the sets' names.
std::vector<std::string> measured_segments(const std::vector<Judged>& judged, const std::string& cell);

// One message per failure. A figure of a written cell on a set that gates fails when it misses or
// was never judged, and a spec:verify row that names a set that gates fails. With check_listed,
// which the committed sets ask for, a listed figure of a score set fails once it passes, a
// whole-set row once every figure of its set passes, an unlisted miss of a score set fails for
// want of its row, and a row whose set and cell the run covered but never judged fails. A
// left-out cell then fails when it has no row, when it passes every figure of every set that gates
// (it must return to the library), and when its row's figures are not the run's to the digits
// that the row prints.
std::vector<std::string> claim_failures(const std::vector<Judged>& judged, const std::vector<Listed>& listed,
                                        const std::vector<LeftOut>& left_out, const Scope& scope, bool check_listed);

// Index of the figure of largest share of its bound, the first on a tie; one that could not be
// worked out has an infinite share and is the worst. Throws InputError on no figures.
std::size_t worst_figure(const std::vector<Worst>& figures);

// "+1.24 % (0.25 of its bound) where, note", or the reason a figure could not be worked out
std::string describe(const Worst& worst);

}  // namespace gipicap::verify
