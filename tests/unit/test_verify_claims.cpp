#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <limits>
#include <map>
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
Worst at(double ratio) { return {ratio, 0.05 * ratio, "t0 driver pin", 100e-12 * (1 + 0.05 * ratio), 100e-12, ""}; }

Judged figure(const std::string& cell, const std::string& set, const std::string& name, double ratio,
              bool score = false) {
  return {cell, set, name, score, false, at(ratio)};
}

// the three figures of a left-out cell on one set that gates
std::vector<Judged> left_out_set(const std::string& cell, const std::string& set, double delay, double slew, double ceff) {
  std::vector<Judged> figures;
  for (const auto& [name, ratio] : std::vector<std::pair<std::string, double>>{{"delay", delay}, {"slew", slew}, {"ceff", ceff}}) {
    Judged entry{cell, set, name, false, true, at(ratio)};
    entry.worst.where = "l_" + cell + "_1 CLK->Q rising_edge fall driver pin";
    if (name == "ceff") {
      entry.worst.ours = 10e-15 * (1 + 0.05 * ratio);
      entry.worst.ngspice = 10e-15;
    }
    figures.push_back(entry);
  }
  return figures;
}

const Scope kScope = {{"acceptance", "short", "stress"}, {"acceptance", "short"}, {"a", "b"}, {}};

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

TEST_CASE("claims: a figure of a written cell on a set that gates fails just past its bound", "[verify]") {
  CHECK(claim_failures({figure("a", "acceptance", "delay", 1.0)}, {}, {}, kScope, false).empty());
  std::vector<std::string> failures = claim_failures({figure("a", "acceptance", "delay", 1.001)}, {}, {}, kScope, false);
  REQUIRE(failures.size() == 1);
  CHECK_THAT(failures[0], ContainsSubstring("a on acceptance: delay misses its bound"));
  failures = claim_failures({figure("a", "acceptance", "delay", 1.01)}, {}, {}, kScope, false);
  REQUIRE(failures.size() == 1);
  CHECK(failures[0] == "a on acceptance: delay misses its bound, +5.05 % (1.01 of its bound) t0 driver pin");

  Judged never{"a", "acceptance", "slew", false, false, {}};
  failures = claim_failures({never}, {}, {}, kScope, false);
  REQUIRE(failures.size() == 1);
  CHECK(failures[0] == "a on acceptance: slew was never judged");

  Judged none{"a", "acceptance", "ceff", false, false, {}};
  no_figure(none.worst, "t3 rise: no Ceff");
  failures = claim_failures({none}, {}, {}, kScope, false);
  REQUIRE(failures.size() == 1);
  CHECK_THAT(failures[0], ContainsSubstring("misses its bound, no figure: t3 rise: no Ceff"));
}

TEST_CASE("claims: no row excuses a set that gates, and a spec:verify row naming one fails", "[verify]") {
  std::vector<Listed> listed = listed_figures({"spec:verify:a/short/ceff"});
  std::vector<std::string> failures =
      claim_failures({figure("a", "short", "delay", 0.4), figure("a", "short", "ceff", 3.6)}, listed, {}, kScope, false);
  REQUIRE(failures.size() == 2);
  CHECK_THAT(failures[0], ContainsSubstring("a on short: ceff misses its bound"));
  CHECK_THAT(failures[1], ContainsSubstring("spec:verify:a/short/ceff names the set short, which gates"));
  CHECK_THAT(failures[1], ContainsSubstring("gipicap:liberty:a/CORNER/present"));

  // the row fails even where its figure passes, and a whole-set row likewise
  failures = claim_failures({figure("a", "short", "ceff", 0.2)}, listed, {}, kScope, true);
  REQUIRE(failures.size() == 1);
  CHECK_THAT(failures[0], ContainsSubstring("which gates"));
  failures = claim_failures({figure("a", "acceptance", "delay", 3.0)}, listed_figures({"spec:verify:a/acceptance"}), {},
                            kScope, false);
  REQUIRE(failures.size() == 2);
  CHECK_THAT(failures[1], ContainsSubstring("spec:verify:a/acceptance names the set acceptance, which gates"));
}

TEST_CASE("claims: a score set fails nothing, and with the committed sets its misses must be listed", "[verify]") {
  std::vector<Judged> score = {figure("b", "stress", "slew", 5.75, true), figure("b", "stress", "delay", 0.8, true)};
  CHECK(claim_failures(score, {}, {}, kScope, false).empty());
  std::vector<std::string> failures = claim_failures(score, {}, {}, kScope, true);
  REQUIRE(failures.size() == 1);
  CHECK_THAT(failures[0], ContainsSubstring("b on stress: slew misses on a score set"));
  CHECK_THAT(failures[0], ContainsSubstring("has no row spec:verify:b/stress"));
  CHECK(claim_failures(score, listed_figures({"spec:verify:b/stress/slew"}), {}, kScope, true).empty());
  CHECK(claim_failures(score, listed_figures({"spec:verify:b/stress"}), {}, kScope, true).empty());

  // a figure row of a score set that passes now
  failures = claim_failures({figure("b", "stress", "slew", 1.0, true)}, listed_figures({"spec:verify:b/stress/slew"}), {},
                            kScope, true);
  REQUIRE(failures.size() == 1);
  CHECK_THAT(failures[0], ContainsSubstring("spec:verify:b/stress/slew passes now"));
}

TEST_CASE("claims: a whole-set row of a score set must still miss somewhere", "[verify]") {
  std::vector<Listed> listed = listed_figures({"spec:verify:b/stress"});

  // every figure just inside its bound, in both orders
  for (bool swapped : {false, true}) {
    std::vector<Judged> within = {figure("b", "stress", "slew", 1.0, true), figure("b", "stress", "delay", 0.2, true)};
    if (swapped) std::swap(within[0], within[1]);
    CHECK(claim_failures(within, listed, {}, kScope, false).empty());
    std::vector<std::string> failures = claim_failures(within, listed, {}, kScope, true);
    REQUIRE(failures.size() == 1);
    CHECK_THAT(failures[0], ContainsSubstring("spec:verify:b/stress passes now"));

    // one figure just past it
    std::vector<Judged> one_miss = {figure("b", "stress", "slew", 1.001, true), figure("b", "stress", "delay", 0.2, true)};
    if (swapped) std::swap(one_miss[0], one_miss[1]);
    CHECK(claim_failures(one_miss, listed, {}, kScope, true).empty());
  }
}

TEST_CASE("claims: with the committed sets, a score row whose set and cell ran but was never judged fails", "[verify]") {
  std::vector<Listed> listed = listed_figures({"spec:verify:b/stress/ceff", "spec:verify:c/stress/ceff",
                                               "spec:verify:a/long/ceff"});
  std::vector<Judged> judged = {figure("a", "stress", "ceff", 3.0, true)};
  std::vector<Listed> own = listed_figures({"spec:verify:a/stress/ceff"});
  listed.insert(listed.end(), own.begin(), own.end());
  CHECK(claim_failures(judged, listed, {}, kScope, false).empty());
  std::vector<std::string> failures = claim_failures(judged, listed, {}, kScope, true);
  // c was not run and the set long was not read, so only b's row is judged missing
  REQUIRE(failures.size() == 1);
  CHECK(failures[0] == "spec:verify:b/stress/ceff names a cell that drives no net of the set stress");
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

TEST_CASE("claims: left-out rows of a corner and the figures they name", "[verify]") {
  std::map<std::string, std::string> rows = {
      {"gipicap:liberty:ss_100C_1v60/present", "plain median 32 %"},
      {"gipicap:liberty:sky130_fd_sc_hd__dlclkp_4/tt_025C_1v80/present",
       "misses long: slew at l_dlclkp_4_1 CLK->GCLK combinational fall driver pin, ours 402.38 ps, ngspice 295.88 ps "
       "(+35.99 %); misses short: ceff at c_dlclkp_4 CLK->GCLK combinational fall, ours 12.345 fF, ngspice 10.456 fF "
       "(+18.07 %); from make verify at commit 0123456789ab"},
      {"gipicap:liberty:sky130_fd_sc_hd__dfxbp_2/ss_100C_1v60/present", "misses long: ..."},
      {"spec:verify:sky130_fd_sc_hd__dlclkp_4/stress", "10 of 10 trees miss"}};
  std::vector<LeftOut> found = left_out_rows(rows, "tt_025C_1v80");
  REQUIRE(found.size() == 1);
  CHECK(found[0].cell == "sky130_fd_sc_hd__dlclkp_4");
  std::vector<NamedMiss> misses = named_misses(found[0]);
  REQUIRE(misses.size() == 2);
  CHECK(misses[0].set == "long");
  CHECK(misses[0].figure == "slew");
  CHECK(misses[0].where == "l_dlclkp_4_1 CLK->GCLK combinational fall driver pin");
  CHECK(misses[0].ours == "402.38");
  CHECK(misses[0].ngspice == "295.88");
  CHECK(misses[0].error == "+35.99");
  CHECK(misses[1].set == "short");
  CHECK(misses[1].figure == "ceff");
  CHECK(misses[1].ours == "12.345");

  // garbled segments fail, and so does a second figure of one set
  for (const char* garbled :
       {"misses long: slew at x, ours 402.38 ps, ngspice 295.88 ps", "misses long: charge at x, ours 1 ps, ngspice 2 ps (+1 %)",
        "misses long: slew at x, ours 402.38 fF, ngspice 295.88 fF (+35.99 %)",
        "misses long: slew at x, ours many ps, ngspice 295.88 ps (+35.99 %)",
        "misses long: slew at x, ours 1.00 ps, ngspice 2.00 ps (+1.00 %); misses long: delay at y, ours 1.00 ps, "
        "ngspice 2.00 ps (+1.00 %)"})
    CHECK_THROWS_AS(named_misses({"c", "gipicap:liberty:c/tt_025C_1v80/present", garbled}), InputError);
  CHECK(named_misses({"c", "k", "left out by hand; no figures"}).empty());
}

TEST_CASE("claims: the segment of each set a left-out cell misses takes its worst figure, in both orders", "[verify]") {
  std::vector<Judged> judged = left_out_set("c", "long", 0.4, 1.5, 2.0);
  std::vector<Judged> acceptance = left_out_set("c", "acceptance", 0.4, 0.9, 1.0);
  judged.insert(judged.end(), acceptance.begin(), acceptance.end());
  std::vector<std::string> segments = measured_segments(judged, "c");
  REQUIRE(segments.size() == 1);
  CHECK(segments[0] == "misses long: ceff at l_c_1 CLK->Q rising_edge fall driver pin, ours 11.000 fF, ngspice "
                       "10.000 fF (+10.00 %)");
  std::vector<Judged> reversed(judged.rbegin(), judged.rend());
  CHECK(measured_segments(reversed, "c") == segments);
  CHECK(measured_segments(left_out_set("c", "long", 2.0, 1.5, 0.4), "c")[0] ==
        "misses long: delay at l_c_1 CLK->Q rising_edge fall driver pin, ours 110.00 ps, ngspice 100.00 ps (+10.00 %)");
}

TEST_CASE("claims: a left-out cell gates nothing, and its row must give what the run measures", "[verify]") {
  Scope scope = {{"acceptance", "long"}, {"acceptance", "long"}, {"a", "c"}, {"c"}};
  std::vector<Judged> judged = left_out_set("c", "long", 0.4, 1.002, 0.2);
  std::vector<Judged> acceptance = left_out_set("c", "acceptance", 0.4, 0.9, 1.0);
  judged.insert(judged.end(), acceptance.begin(), acceptance.end());
  std::string segment = measured_segments(judged, "c").at(0);
  CHECK(segment == "misses long: slew at l_c_1 CLK->Q rising_edge fall driver pin, ours 105.01 ps, ngspice 100.00 ps "
                   "(+5.01 %)");
  LeftOut row{"c", "gipicap:liberty:c/tt_025C_1v80/present", segment + "; from make verify at commit 0123456789ab"};

  // a figure just past its bound: the row stands
  CHECK(claim_failures(judged, {}, {row}, scope, false).empty());
  CHECK(claim_failures(judged, {}, {row}, scope, true).empty());

  // with no row, the cell fails the committed sets only
  CHECK(claim_failures(judged, {}, {}, scope, false).empty());
  std::vector<std::string> failures = claim_failures(judged, {}, {}, scope, true);
  REQUIRE(failures.size() == 1);
  CHECK_THAT(failures[0], ContainsSubstring("c is left out of the written library but has no row"));

  // every figure just inside its bound: it must return to the library, and the named miss is gone
  std::vector<Judged> within = left_out_set("c", "long", 0.4, 1.0, 0.2);
  within.insert(within.end(), acceptance.begin(), acceptance.end());
  failures = claim_failures(within, {}, {row}, scope, true);
  REQUIRE(failures.size() == 2);
  CHECK_THAT(failures[0], ContainsSubstring("names a miss on long, where every figure of c now passes"));
  CHECK_THAT(failures[1], ContainsSubstring("c passes every figure of every set that gates, so it must return"));

  // a figure that differs in the last printed digit
  for (const std::string& changed :
       {std::string("ours 105.02 ps"), std::string("ngspice 100.01 ps"), std::string("(+5.02 %)")}) {
    std::string reason = row.reason;
    std::string original = changed.rfind("ours", 0) == 0 ? "ours 105.01 ps"
                           : changed.rfind("ngspice", 0) == 0 ? "ngspice 100.00 ps" : "(+5.01 %)";
    reason.replace(reason.find(original), original.size(), changed);
    failures = claim_failures(judged, {}, {{"c", row.key, reason}}, scope, true);
    REQUIRE(failures.size() == 1);
    CHECK_THAT(failures[0], ContainsSubstring("but the run measured \"" + segment + "\""));
  }

  // fewer digits compare to their own count, and another tree or figure differs
  LeftOut coarse{"c", row.key, "misses long: slew at l_c_1 CLK->Q rising_edge fall driver pin, ours 105.0 ps, ngspice "
                               "100.0 ps (+5.0 %)"};
  CHECK(claim_failures(judged, {}, {coarse}, scope, true).empty());
  LeftOut other_tree{"c", row.key, "misses long: slew at l_c_0 CLK->Q rising_edge fall driver pin, ours 105.01 ps, "
                                   "ngspice 100.00 ps (+5.01 %)"};
  CHECK(claim_failures(judged, {}, {other_tree}, scope, true).size() == 1);

  // a miss the row does not name
  std::vector<Judged> both = left_out_set("c", "long", 0.4, 1.002, 0.2);
  std::vector<Judged> acceptance_miss = left_out_set("c", "acceptance", 2.0, 0.9, 1.0);
  both.insert(both.end(), acceptance_miss.begin(), acceptance_miss.end());
  failures = claim_failures(both, {}, {row}, scope, true);
  REQUIRE(failures.size() == 1);
  CHECK_THAT(failures[0], ContainsSubstring("does not name the miss on acceptance: misses acceptance: delay at"));

  // a left-out cell's misses never fail the run as a written cell's would
  for (const std::string& failure : claim_failures(both, {}, {row}, scope, false)) CHECK(failure.empty());
}
