#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <limits>
#include <string>
#include <vector>

#include "liberty/corner.h"
#include "verify/claims.h"

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;
using namespace gipicap;
using namespace gipicap::verify;

namespace {

// a figure at the given share of its bound
Worst at(double ratio) { return {ratio, 0.05 * ratio, "t0 driver pin"}; }

Judged figure(const std::string& cell, const std::string& set, const std::string& name, double ratio,
              bool score = false) {
  return {cell, set, name, score, at(ratio)};
}

const Scope kScope = {{"acceptance", "short", "stress"}, {"a", "b"}};

}  // namespace

TEST_CASE("claims: spec:verify rows give cell, set and figure, and a garbled row fails", "[verify]") {
  std::vector<Listed> rows = listed_figures({"gipicap:liberty:ss_100C_1v60/present", "spec:verify:a/short/ceff",
                                             "spec:view:sdf", "spec:verify:b/stress/slew"});
  REQUIRE(rows.size() == 2);
  CHECK(rows[0].cell == "a");
  CHECK(rows[0].set == "short");
  CHECK(rows[0].figure == "ceff");
  CHECK(rows[0].key() == "spec:verify:a/short/ceff");
  CHECK(rows[1].key() == "spec:verify:b/stress/slew");
  CHECK(is_listed(rows, "a", "short", "ceff"));
  CHECK_FALSE(is_listed(rows, "a", "short", "delay"));
  CHECK_FALSE(is_listed(rows, "a", "acceptance", "ceff"));

  for (const char* garbled : {"spec:verify:a/short/ceff/rise", "spec:verify:/short/ceff", "spec:verify:a//ceff",
                              "spec:verify:a/short/", "spec:verify:a", "spec:verify:a/", "spec:verify:/stress"})
    CHECK_THROWS_MATCHES(listed_figures({garbled}), InputError,
                         MessageMatches(ContainsSubstring("is not spec:verify:CELL/SET/FIGURE")));

  // a whole-set row stands for every figure of its set
  std::vector<Listed> whole = listed_figures({"spec:verify:b/stress"});
  REQUIRE(whole.size() == 1);
  CHECK(whole[0].figure.empty());
  CHECK(whole[0].key() == "spec:verify:b/stress");
  for (const char* name : {"delay", "slew", "ceff"}) CHECK(is_listed(whole, "b", "stress", name));
  CHECK_FALSE(is_listed(whole, "a", "stress", "delay"));
  CHECK_FALSE(is_listed(whole, "b", "short", "delay"));
  CHECK_THROWS_MATCHES(listed_figures({"spec:verify:a/short/charge"}), InputError,
                       MessageMatches(ContainsSubstring("names the figure charge")));
}

TEST_CASE("claims: an unlisted figure of a set that gates fails just past its bound", "[verify]") {
  CHECK(claim_failures({figure("a", "acceptance", "delay", 1.0)}, {}, kScope, false).empty());
  std::vector<std::string> failures = claim_failures({figure("a", "acceptance", "delay", 1.001)}, {}, kScope, false);
  REQUIRE(failures.size() == 1);
  CHECK_THAT(failures[0], ContainsSubstring("a on acceptance: delay misses its bound"));
  failures = claim_failures({figure("a", "acceptance", "delay", 1.01)}, {}, kScope, false);
  REQUIRE(failures.size() == 1);
  CHECK(failures[0] == "a on acceptance: delay misses its bound, +5.05 % (1.01 of its bound) t0 driver pin");

  Judged never{"a", "acceptance", "slew", false, {}};
  failures = claim_failures({never}, {}, kScope, false);
  REQUIRE(failures.size() == 1);
  CHECK(failures[0] == "a on acceptance: slew was never judged");

  Judged none{"a", "acceptance", "ceff", false, {}};
  no_figure(none.worst, "t3 rise: no Ceff");
  failures = claim_failures({none}, {}, kScope, false);
  REQUIRE(failures.size() == 1);
  CHECK_THAT(failures[0], ContainsSubstring("misses its bound, no figure: t3 rise: no Ceff"));
}

TEST_CASE("claims: a listed figure is not claimed, and with the committed sets it must still miss", "[verify]") {
  std::vector<Listed> listed = listed_figures({"spec:verify:a/short/ceff"});
  std::vector<Judged> missing = {figure("a", "short", "delay", 0.4), figure("a", "short", "ceff", 3.6)};
  CHECK(claim_failures(missing, listed, kScope, false).empty());
  CHECK(claim_failures(missing, listed, kScope, true).empty());

  // the same row with the figure just inside its bound
  std::vector<Judged> passing = {figure("a", "short", "delay", 0.4), figure("a", "short", "ceff", 1.0)};
  CHECK(claim_failures(passing, listed, kScope, false).empty());
  std::vector<std::string> failures = claim_failures(passing, listed, kScope, true);
  REQUIRE(failures.size() == 1);
  CHECK_THAT(failures[0], ContainsSubstring("spec:verify:a/short/ceff passes now"));
  CHECK_THAT(failures[0], ContainsSubstring("so its row must leave the pending list"));

  // a row on another set leaves this set's figure claimed
  failures = claim_failures({figure("a", "acceptance", "ceff", 3.6)}, listed, kScope, false);
  REQUIRE(failures.size() == 1);
  CHECK_THAT(failures[0], ContainsSubstring("a on acceptance: ceff misses its bound"));
}

TEST_CASE("claims: a score set fails nothing, and with the committed sets its misses must be listed", "[verify]") {
  std::vector<Judged> score = {figure("b", "stress", "slew", 5.75, true), figure("b", "stress", "delay", 0.8, true)};
  CHECK(claim_failures(score, {}, kScope, false).empty());
  std::vector<std::string> failures = claim_failures(score, {}, kScope, true);
  REQUIRE(failures.size() == 1);
  CHECK_THAT(failures[0], ContainsSubstring("b on stress: slew misses on a score set"));
  CHECK_THAT(failures[0], ContainsSubstring("has no row spec:verify:b/stress"));
  CHECK(claim_failures(score, listed_figures({"spec:verify:b/stress/slew"}), kScope, true).empty());
  CHECK(claim_failures(score, listed_figures({"spec:verify:b/stress"}), kScope, true).empty());
}

TEST_CASE("claims: a whole-set row must still miss somewhere, and only a score set takes one", "[verify]") {
  std::vector<Listed> listed = listed_figures({"spec:verify:b/stress"});

  // every figure just inside its bound, in both orders
  for (bool swapped : {false, true}) {
    std::vector<Judged> within = {figure("b", "stress", "slew", 1.0, true), figure("b", "stress", "delay", 0.2, true)};
    if (swapped) std::swap(within[0], within[1]);
    CHECK(claim_failures(within, listed, kScope, false).empty());
    std::vector<std::string> failures = claim_failures(within, listed, kScope, true);
    REQUIRE(failures.size() == 1);
    CHECK_THAT(failures[0], ContainsSubstring("spec:verify:b/stress passes now"));

    // one figure just past it
    std::vector<Judged> one_miss = {figure("b", "stress", "slew", 1.001, true), figure("b", "stress", "delay", 0.2, true)};
    if (swapped) std::swap(one_miss[0], one_miss[1]);
    CHECK(claim_failures(one_miss, listed, kScope, true).empty());
  }

  // on a set that gates
  std::vector<std::string> failures =
      claim_failures({figure("a", "acceptance", "delay", 3.0)}, listed_figures({"spec:verify:a/acceptance"}), kScope, false);
  REQUIRE(failures.size() == 1);
  CHECK_THAT(failures[0], ContainsSubstring("spec:verify:a/acceptance stands for a whole set that gates"));
}

TEST_CASE("claims: with the committed sets, a row whose set and cell ran but was never judged fails", "[verify]") {
  std::vector<Listed> listed = listed_figures({"spec:verify:b/short/ceff", "spec:verify:c/short/ceff",
                                               "spec:verify:a/long/ceff"});
  std::vector<Judged> judged = {figure("a", "short", "ceff", 0.3)};
  CHECK(claim_failures(judged, listed, kScope, false).empty());
  std::vector<std::string> failures = claim_failures(judged, listed, kScope, true);
  // c was not run and the set long was not read, so only b's row is judged missing
  REQUIRE(failures.size() == 1);
  CHECK(failures[0] == "spec:verify:b/short/ceff names a cell that drives no net of the set short");
}

TEST_CASE("claims: the worst figure is the one of largest share of its bound, in both orders", "[verify]") {
  std::vector<Worst> figures = {at(0.8), at(1.3), at(1.2)};
  CHECK(worst_figure(figures) == 1);
  std::vector<Worst> reversed(figures.rbegin(), figures.rend());
  CHECK(worst_figure(reversed) == 1);

  // just past, a tie, one never judged and one not worked out
  CHECK(worst_figure({at(1.3), at(1.3001)}) == 1);
  CHECK(worst_figure({at(1.3), at(1.3)}) == 0);
  CHECK(worst_figure({Worst{}, at(0.1)}) == 1);
  Worst none;
  no_figure(none, "t2 rise: no Ceff");
  CHECK(worst_figure({at(7.0), none}) == 1);
  CHECK(worst_figure({none, at(7.0)}) == 0);
  CHECK_THROWS_AS(worst_figure({}), InputError);
}
