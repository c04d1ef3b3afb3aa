#include "verify/claims.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <regex>

#include "liberty/corner.h"
#include "util/text.h"

namespace gipicap::verify {

namespace {

const std::string kPrefix = "spec:verify:";
const std::string kLeftOutPrefix = "gipicap:liberty:";
const std::string kMisses = "misses ";

std::vector<std::string> split(const std::string& text, const std::string& separator) {
  std::vector<std::string> parts;
  for (std::size_t start = 0;;) {
    std::size_t found = text.find(separator, start);
    parts.push_back(text.substr(start, found == std::string::npos ? std::string::npos : found - start));
    if (found == std::string::npos) break;
    start = found + separator.size();
  }
  return parts;
}

bool is_time(const std::string& figure) { return figure != "ceff"; }

// the measured value with as many decimals as the row's own text shows
std::string to_digits_of(double value, const std::string& printed, bool sign) {
  std::size_t point = printed.find('.');
  int decimals = point == std::string::npos ? 0 : static_cast<int>(printed.size() - point - 1);
  char format[16];
  std::snprintf(format, sizeof format, sign ? "%%+.%df" : "%%.%df", decimals);
  return format_number(format, value);
}

}  // namespace

std::string Listed::key() const { return kPrefix + cell + "/" + set + (figure.empty() ? "" : "/" + figure); }

std::vector<Listed> listed_figures(const std::vector<std::string>& keys) {
  std::vector<Listed> listed;
  for (const std::string& key : keys) {
    if (key.compare(0, kPrefix.size(), kPrefix) != 0) continue;
    std::vector<std::string> parts = split(key.substr(kPrefix.size()), "/");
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

std::vector<LeftOut> left_out_rows(const std::map<std::string, std::string>& rows, const std::string& corner) {
  std::vector<LeftOut> found;
  std::string suffix = "/" + corner + "/present";
  for (const auto& [key, reason] : rows) {
    if (key.compare(0, kLeftOutPrefix.size(), kLeftOutPrefix) != 0) continue;
    if (key.size() <= kLeftOutPrefix.size() + suffix.size() ||
        key.compare(key.size() - suffix.size(), suffix.size(), suffix) != 0)
      continue;
    std::string cell = key.substr(kLeftOutPrefix.size(), key.size() - kLeftOutPrefix.size() - suffix.size());
    if (cell.find('/') != std::string::npos) continue;
    found.push_back({cell, key, reason});
  }
  return found;
}

std::vector<NamedMiss> named_misses(const LeftOut& row) {
  static const std::regex segment(
      R"(misses (\S+): (delay|slew|ceff) at (.+), ours (-?[0-9]+\.?[0-9]*) (ps|fF), ngspice (-?[0-9]+\.?[0-9]*) (ps|fF) \(([+-][0-9]+\.?[0-9]*) %\))");
  std::vector<NamedMiss> misses;
  for (const std::string& part : split(row.reason, "; ")) {
    if (part.compare(0, kMisses.size(), kMisses) != 0) continue;
    std::smatch match;
    if (!std::regex_match(part, match, segment))
      throw InputError("pending row " + row.key + ": \"" + part + "\" is not \"misses SET: FIGURE at WHERE, ours X ps, " +
                       "ngspice Y ps (+Z %)\"");
    NamedMiss miss{match[1], match[2], match[3], match[4], match[6], match[8]};
    std::string unit = is_time(miss.figure) ? "ps" : "fF";
    if (match[5] != unit || match[7] != unit)
      throw InputError("pending row " + row.key + ": the " + miss.figure + " of " + miss.set + " is given in " +
                       std::string(match[5]) + ", not " + unit);
    bool twice = std::any_of(misses.begin(), misses.end(), [&](const NamedMiss& other) { return other.set == miss.set; });
    if (twice) throw InputError("pending row " + row.key + " names two figures of the set " + miss.set);
    misses.push_back(miss);
  }
  return misses;
}

std::string miss_segment(const std::string& set, const std::string& figure, const Worst& worst) {
  std::string unit = is_time(figure) ? "ps" : "fF";
  const char* format = is_time(figure) ? "%.2f" : "%.3f";
  double scale = is_time(figure) ? 1e12 : 1e15;
  if (!std::isfinite(worst.error)) return kMisses + set + ": " + figure + " at " + worst.where + ", no figure";
  return kMisses + set + ": " + figure + " at " + worst.where + ", ours " + format_number(format, worst.ours * scale) +
         " " + unit + ", ngspice " + format_number(format, worst.ngspice * scale) + " " + unit + " (" +
         format_number("%+.2f", 100 * worst.error) + " %)";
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
         worst.where + (worst.note.empty() ? "" : ", " + worst.note);
}

std::vector<std::string> measured_segments(const std::vector<Judged>& judged, const std::string& cell) {
  std::map<std::string, std::vector<const Judged*>> by_set;
  for (const Judged& figure : judged)
    if (figure.cell == cell && !figure.score) by_set[figure.set].push_back(&figure);
  std::vector<std::string> segments;
  for (const auto& [set, figures] : by_set) {
    std::vector<Worst> worsts;
    for (const Judged* figure : figures) worsts.push_back(figure->worst);
    const Judged& worst = *figures[worst_figure(worsts)];
    if (!worst.worst.passes()) segments.push_back(miss_segment(set, worst.figure, worst.worst));
  }
  return segments;
}

std::vector<std::string> claim_failures(const std::vector<Judged>& judged, const std::vector<Listed>& listed,
                                        const std::vector<LeftOut>& left_out, const Scope& scope, bool check_listed) {
  std::vector<std::string> failures;

  // FIGURES
  for (const Judged& figure : judged) {
    if (figure.left_out) continue;
    bool on_list = is_listed(listed, figure.cell, figure.set, figure.figure);
    std::string what = figure.cell + " on " + figure.set + ": " + figure.figure;
    if (!figure.score && !figure.worst.judged()) failures.push_back(what + " was never judged");
    if (!figure.score && figure.worst.judged() && !figure.worst.passes())
      failures.push_back(what + " misses its bound, " + describe(figure.worst));
    if (!check_listed || !figure.score) continue;
    Listed exact{figure.cell, figure.set, figure.figure};
    bool own_row = std::any_of(listed.begin(), listed.end(), [&](const Listed& row) { return row.key() == exact.key(); });
    if (own_row && figure.worst.passes())
      failures.push_back(exact.key() + " passes now, " + describe(figure.worst) + ", so its row must leave the pending list");
    if (!on_list && !figure.worst.passes())
      failures.push_back(what + " misses on a score set, " + describe(figure.worst) + ", and has no row " + kPrefix +
                         figure.cell + "/" + figure.set);
  }

  // SPEC:VERIFY ROWS
  for (const Listed& row : listed) {
    if (scope.gating.count(row.set)) {
      failures.push_back(row.key() + " names the set " + row.set + ", which gates; a cell that misses there leaves " +
                         "the written library and stands as " + kLeftOutPrefix + row.cell + "/CORNER/present");
      continue;
    }
    if (!row.figure.empty()) continue;
    bool seen = false, misses = false;
    for (const Judged& figure : judged) {
      if (figure.cell != row.cell || figure.set != row.set) continue;
      seen = true;
      misses = misses || !figure.worst.passes();
    }
    if (check_listed && seen && !misses)
      failures.push_back(row.key() + " passes now, every figure within its bound, so its row must leave the pending list");
  }
  if (!check_listed) return failures;
  for (const Listed& row : listed) {
    if (!scope.sets.count(row.set) || !scope.cells.count(row.cell) || scope.gating.count(row.set)) continue;
    bool seen = std::any_of(judged.begin(), judged.end(), [&](const Judged& figure) {
      return figure.cell == row.cell && figure.set == row.set && (row.figure.empty() || figure.figure == row.figure);
    });
    if (!seen) failures.push_back(row.key() + " names a cell that drives no net of the set " + row.set);
  }

  // LEFT-OUT CELLS
  for (const std::string& cell : scope.left_out) {
    auto row = std::find_if(left_out.begin(), left_out.end(), [&](const LeftOut& entry) { return entry.cell == cell; });
    if (row == left_out.end()) {
      failures.push_back(cell + " is left out of the written library but has no row " + kLeftOutPrefix + cell +
                         "/CORNER/present");
      continue;
    }
    std::map<std::string, std::vector<const Judged*>> by_set;
    for (const Judged& figure : judged)
      if (figure.cell == cell && !figure.score) by_set[figure.set].push_back(&figure);
    if (by_set.empty()) continue;

    std::vector<NamedMiss> named = named_misses(*row);
    bool misses_somewhere = false;
    for (const auto& [set, figures] : by_set) {
      std::vector<Worst> worsts;
      for (const Judged* figure : figures) worsts.push_back(figure->worst);
      const Judged& worst = *figures[worst_figure(worsts)];
      auto entry = std::find_if(named.begin(), named.end(), [&](const NamedMiss& miss) { return miss.set == set; });
      if (worst.worst.passes()) {
        if (entry != named.end())
          failures.push_back(row->key + " names a miss on " + set + ", where every figure of " + cell +
                             " now passes, worst " + worst.figure + " " + describe(worst.worst));
        continue;
      }
      misses_somewhere = true;
      std::string measured = miss_segment(set, worst.figure, worst.worst);
      if (entry == named.end()) {
        failures.push_back(row->key + " does not name the miss on " + set + ": " + measured);
        continue;
      }
      double scale = is_time(worst.figure) ? 1e12 : 1e15;
      bool same = entry->figure == worst.figure && entry->where == worst.worst.where &&
                  std::isfinite(worst.worst.error) && entry->ours == to_digits_of(worst.worst.ours * scale, entry->ours, false) &&
                  entry->ngspice == to_digits_of(worst.worst.ngspice * scale, entry->ngspice, false) &&
                  entry->error == to_digits_of(100 * worst.worst.error, entry->error, true);
      if (!same)
        failures.push_back(row->key + " names \"misses " + set + ": " + entry->figure + " at " + entry->where + ", ours " +
                           entry->ours + ", ngspice " + entry->ngspice + " (" + entry->error + " %)\", but the run " +
                           "measured \"" + measured + "\"");
    }
    bool names_unseen = std::any_of(named.begin(), named.end(), [&](const NamedMiss& miss) { return !by_set.count(miss.set); });
    if (!misses_somewhere && !names_unseen)
      failures.push_back(cell + " passes every figure of every set that gates, so it must return to the written " +
                         "library and its row " + row->key + " must leave the pending list");
  }
  return failures;
}

}  // namespace gipicap::verify
