#include <unistd.h>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <filesystem>
#include <limits>
#include <map>
#include <string>
#include <vector>

#include "liberty/liberty_parser.h"
#include "liberty/cell_files.h"
#include "net/sets.h"
#include "net/spef.h"
#include "timing/table.h"
#include "verify/opensta.h"

namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;
using namespace gipicap;
using namespace gipicap::verify;

namespace {

const fs::path kSource = GIPICAP_SOURCE_DIR;
const fs::path kCase = kSource / "tests/cases/spef";
const fs::path kDfrtp = kSource / "liberty/tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1.lib";

std::vector<StaNet> two_nets() {
  return {{"n1", "n1_u0", "CLK", "Q", {"n1_u1/D", "n1_u2/CLK"}, {"rise", "fall"}},
          {"n2", "n2_u0", "GATE_N", "Q", {}, {"rise", "fall"}}};
}

std::string good_output() {
  return "\n"
         "read_spef done\n"
         "gipicap net=n1 edge=rise point=driver delay=0.556517 slew=0.523576 ceff=0.048408128\n"
         "gipicap net=n1 edge=rise point=sink1 delay=0.565212 slew=0.523781\n"
         "gipicap net=n1 edge=rise point=sink2 delay=0.564075 slew=0.52373\n"
         "gipicap net=n1 edge=fall point=driver delay=0.389306 slew=0.220204 ceff=0.04717119\n"
         "gipicap net=n1 edge=fall point=sink1 delay=0.397969 slew=0.220652\n"
         "gipicap net=n1 edge=fall point=sink2 delay=0.396841 slew=0.220535\n"
         "  gipicap net=n2 edge=rise point=driver delay=0.297604 slew=0.026589 ceff=0.003224896\n"
         "gipicap net=n2 edge=fall point=driver slew=0.019456 ceff=0.003207024 delay=0.214474\n";
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
  std::size_t at = text.find(from);
  REQUIRE(at != std::string::npos);
  return text.replace(at, from.size(), to);
}

bool near(double a, double b) { return std::fabs(a - b) <= 1e-9 * std::fabs(b); }

Table table_of(const liberty::Group& group) {
  Table table(liberty::parse_numbers(group.find("index_1")->values.at(0)),
              liberty::parse_numbers(group.find("index_2")->values.at(0)));
  table.values.clear();
  for (const std::string& row : group.find("values")->values)
    for (double value : liberty::parse_numbers(row)) table.values.push_back(value);
  return table;
}

// the dfrtp_1 CLK->Q table, ns by input slew (ns) and load (pF)
Table clk_to_q(const std::string& name) {
  liberty::Group library = liberty::parse_file(kDfrtp);
  const liberty::Group* cell = library.child("cell", "sky130_fd_sc_hd__dfrtp_1");
  REQUIRE(cell);
  const liberty::Group* q = cell->child("pin", "Q");
  REQUIRE(q);
  for (const liberty::Group* timing : q->children("timing")) {
    const liberty::Attribute* related = timing->find("related_pin");
    const liberty::Attribute* type = timing->find("timing_type");
    if (!related || !type || related->values.at(0) != "CLK" || type->values.at(0) != "rising_edge") continue;
    std::vector<const liberty::Group*> tables = timing->children(name);
    REQUIRE(tables.size() == 1);
    return table_of(*tables.front());
  }
  FAIL("dfrtp_1 has no CLK->Q rising_edge arc");
  return {};
}

StaRun fanout_run(const std::string& name) {
  StaRun run;
  run.liberty = {kDfrtp};
  run.verilog = kCase / "fanout.v";
  run.spef = kCase / "fanout.spef";
  run.design = "spef_fanout";
  run.slew_ns = 0.1;
  run.script = kSource / "sta/dcalc.tcl";
  run.folder = fs::temp_directory_path() / ("gipicap-opensta-" + name + "-" + std::to_string(getpid()));
  fs::remove_all(run.folder);
  return run;
}

}  // namespace

// PARSING

TEST_CASE("opensta: good output gives each net's figures in seconds and farads, in the request's order",
          "[verify][opensta]") {
  std::vector<StaResult> results = parse_dcalc(good_output(), 0, two_nets());
  REQUIRE(results.size() == 2);
  CHECK(near(results[0].rise.driver.delay, 0.556517e-9));
  CHECK(near(results[0].rise.driver.slew, 0.523576e-9));
  CHECK(near(results[0].rise.ceff, 0.048408128e-12));
  REQUIRE(results[0].rise.sinks.size() == 2);
  CHECK(near(results[0].rise.sinks[1].delay, 0.564075e-9));
  CHECK(near(results[0].rise.sinks[1].slew, 0.52373e-9));
  CHECK(near(results[0].fall.ceff, 0.04717119e-12));
  CHECK(near(results[0].fall.sinks[0].delay, 0.397969e-9));
  CHECK(near(results[1].fall.driver.delay, 0.214474e-9));
  CHECK(near(results[1].fall.driver.slew, 0.019456e-9));
  CHECK(results[1].rise.sinks.empty());
}

TEST_CASE("opensta: a net asked for its falling edge alone gives that edge and refuses a rising one", "[verify][opensta]") {
  std::vector<StaNet> nets = two_nets();
  nets[1].edges = {"fall"};
  const std::string rise = "  gipicap net=n2 edge=rise point=driver delay=0.297604 slew=0.026589 ceff=0.003224896\n";
  std::vector<StaResult> results = parse_dcalc(replaced(good_output(), rise, ""), 0, nets);
  REQUIRE(results.size() == 2);
  CHECK(near(results[1].fall.driver.delay, 0.214474e-9));
  CHECK(results[1].rise.driver.delay == 0);
  CHECK(results[1].rise.ceff == 0);
  CHECK_THROWS_MATCHES(parse_dcalc(good_output(), 0, nets), OpenStaError,
                       MessageMatches(ContainsSubstring("net n2 edge rise: the request asks for no rise edge")));
  nets[1].edges.clear();
  CHECK_THROWS_MATCHES(parse_dcalc(good_output(), 0, nets), OpenStaError,
                       MessageMatches(ContainsSubstring("net n2 asks for no output edge")));
}

TEST_CASE("opensta: missing, doubled, unknown and garbled figures fail naming the net, edge and point",
          "[verify][opensta]") {
  std::vector<StaNet> nets = two_nets();
  auto fails = [&](const std::string& output, const std::string& part, int status = 0) {
    CAPTURE(part);
    CHECK_THROWS_MATCHES(parse_dcalc(output, status, nets), OpenStaError, MessageMatches(ContainsSubstring(part)));
  };
  const std::string sink2 = "gipicap net=n1 edge=fall point=sink2 delay=0.396841 slew=0.220535\n";

  // missing or twice
  fails(replaced(good_output(), sink2, ""), "net n1 edge fall sink2: not printed");
  fails(replaced(good_output(), " ceff=0.003224896", ""), "net n2 edge rise driver: no ceff");
  fails(good_output() + sink2, "net n1 edge fall sink2: printed twice");
  fails(replaced(good_output(), "slew=0.220535", "slew=0.220535 slew=0.220535"), "net n1 edge fall sink2 slew: printed twice");
  fails("", "net n1 edge rise driver: not printed");

  // not in the request
  fails(good_output() + "gipicap net=n3 edge=rise point=driver delay=0.1 slew=0.1 ceff=0.1\n", "net n3 is not in the request");
  fails(good_output() + "gipicap net=n1 edge=rise point=sink3 delay=0.1 slew=0.1\n", "net n1 edge rise sink3: no such point");
  fails(good_output() + "gipicap net=n1 edge=rise point=sink0 delay=0.1 slew=0.1\n", "net n1 edge rise sink0: no such point");
  fails(good_output() + "gipicap net=n2 edge=rise point=sink1 delay=0.1 slew=0.1\n", "net n2 edge rise sink1: no such point");
  fails(good_output() + "gipicap net=n1 edge=up point=driver delay=0.1 slew=0.1 ceff=0.1\n", "net n1 edge up: no such edge");
  fails(replaced(good_output(), "point=sink1 delay=0.565212", "point=sink1 ceff=0.1 delay=0.565212"),
        "net n1 edge rise sink1: no such figure ceff");

  // garbled numbers
  fails(replaced(good_output(), "delay=0.565212", "delay=0.56S212"), "net n1 edge rise sink1 delay: garbled value '0.56S212'");
  fails(replaced(good_output(), "delay=0.565212", "delay="), "net n1 edge rise sink1 delay: garbled value ''");
  fails(replaced(good_output(), "slew=0.220204", "slew=nan"), "net n1 edge fall driver slew: value 'nan' is not finite");
  fails(replaced(good_output(), "slew=0.220204", "slew=inf"), "net n1 edge fall driver slew: value 'inf' is not finite");
  fails(replaced(good_output(), "slew=0.220204", "slew=1e999"), "net n1 edge fall driver slew: garbled value '1e999'");
  fails(replaced(good_output(), "ceff=0.003207024", "ceff=-0.003207024"), "net n2 edge fall driver ceff: value '-0.003207024' is negative");

  // lines that do not parse
  fails(good_output() + "gipicap net=n1 edge=rise\n", "line does not parse: gipicap net=n1 edge=rise");
  fails(good_output() + "gipicap edge=rise net=n1 point=driver delay=0.1 slew=0.1 ceff=0.1\n", "line does not parse");
  fails(good_output() + "gipicapnet=n1 edge=rise point=driver delay=0.1 slew=0.1 ceff=0.1\n", "line does not parse");
  fails(replaced(good_output(), "delay=0.565212", "delay 0.565212"), "net n1 edge rise sink1: line does not parse");

  // sta's own complaints
  fails(good_output() + "Error: tests/cases/spef/fanout.v line 3, syntax error\n", "sta reported: Error: tests/cases");
  fails(good_output() + "Warning: fanout.spef line 20, pin u9/D not found.\n", "sta reported: Warning: fanout.spef");
  fails(good_output(), "sta stopped with status 1", 1);
  fails(replaced(good_output(), sink2, "Error: gipicap: net n1 edge fall sink2: slew '-1e+30' is negative\n"),
        "sta stopped with status 1 (Error: gipicap: net n1 edge fall sink2", 1);
}

// REQUEST

TEST_CASE("opensta: the request braces every path and name for the script", "[verify][opensta]") {
  StaRun run;
  run.liberty = {"liberty/tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1.lib", "/lib folder/other.lib"};
  run.verilog = "tests/cases/spef/fanout.v";
  run.spef = "tests/cases/spef/fanout.spef";
  run.design = "spef_fanout";
  run.slew_ns = 0.1;
  CHECK(dcalc_request(run, two_nets()) ==
        "# gipicap dcalc request\n"
        "set liberty_files {\n"
        "  {liberty/tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1.lib}\n"
        "  {/lib folder/other.lib}\n"
        "}\n"
        "set verilog_file {tests/cases/spef/fanout.v}\n"
        "set design {spef_fanout}\n"
        "set spef_file {tests/cases/spef/fanout.spef}\n"
        "set input_slew 0.10000000000000001\n"
        "set nets {\n"
        "  {{n1} {n1_u0} {CLK} {Q} {{n1_u1/D} {n1_u2/CLK}} {rise fall}}\n"
        "  {{n2} {n2_u0} {GATE_N} {Q} {} {rise fall}}\n"
        "}\n");
}

TEST_CASE("opensta: the request refuses newlines, braces and backslashes, blank names, a bad slew and a doubled net",
          "[verify][opensta]") {
  StaRun good;
  good.liberty = {kDfrtp};
  good.verilog = "fanout.v";
  good.spef = "fanout.spef";
  good.design = "spef_fanout";
  good.slew_ns = 0.1;
  REQUIRE_NOTHROW(dcalc_request(good, two_nets()));
  auto fails = [&](const StaRun& run, const std::vector<StaNet>& nets, const std::string& part) {
    CAPTURE(part);
    CHECK_THROWS_MATCHES(dcalc_request(run, nets), OpenStaError, MessageMatches(ContainsSubstring(part)));
  };

  StaRun run = good;
  run.spef = "fan\nout.spef";
  fails(run, two_nets(), "SPEF path 'fan\nout.spef' holds a brace, backslash or newline");
  run = good;
  run.verilog = "fan}out.v";
  fails(run, two_nets(), "Verilog path 'fan}out.v' holds");
  run = good;
  run.liberty.push_back("dir\\x.lib");
  fails(run, two_nets(), "Liberty path 'dir\\x.lib' holds");
  run = good;
  run.liberty.clear();
  fails(run, two_nets(), "names no Liberty file");
  run = good;
  run.design = "";
  fails(run, two_nets(), "design name is empty");

  // just past each end of the slew
  for (double slew : {0.0, -1e-9, std::numeric_limits<double>::infinity(), std::nan("")}) {
    run = good;
    run.slew_ns = slew;
    fails(run, two_nets(), "is not positive");
  }
  run = good;
  run.slew_ns = 1e-9;
  CHECK_NOTHROW(dcalc_request(run, two_nets()));

  std::vector<StaNet> nets = two_nets();
  nets[0].net = "n{1";
  fails(good, nets, "net name 'n{1' holds");
  nets = two_nets();
  nets[1].related_pin = "GATE N";
  fails(good, nets, "net 'n2': related pin 'GATE N' holds a blank");
  nets = two_nets();
  nets[0].sinks[1] = "n1_u2/CLK\n";
  fails(good, nets, "net 'n1': sink 2 'n1_u2/CLK\n' holds");
  nets = two_nets();
  nets[0].instance.clear();
  fails(good, nets, "net 'n1': driver instance is empty");
  nets = two_nets();
  nets[1].net = "n1";
  fails(good, nets, "net 'n1' is in the request twice");
  nets = two_nets();
  nets[1].edges.clear();
  fails(good, nets, "net 'n2' asks for no output edge");
  nets[1].edges = {"fall", "fall"};
  fails(good, nets, "net 'n2' asks for the fall edge twice");
  nets[1].edges = {"falling"};
  fails(good, nets, "net 'n2': no output edge falling");
  fails(good, {}, "names no net");
}

TEST_CASE("opensta: a net's OpenSTA names come from its SPEF connections", "[verify][opensta]") {
  net::SpefFile spef = net::read_spef_file(kCase / "fanout.spef");
  REQUIRE(spef.nets.size() == 1);
  StaNet net = sta_net(spef.nets.at(0), "CLK", {"fall"});
  CHECK(net.net == "fanout");
  CHECK(net.edges == std::vector<std::string>{"fall"});
  CHECK(net.instance == "u1");
  CHECK(net.related_pin == "CLK");
  CHECK(net.pin == "Q");
  CHECK(net.sinks == std::vector<std::string>{"u2/D", "u3/D"});
}

TEST_CASE("opensta: a port sink is named by its port", "[verify][opensta]") {
  net::SpefFile spef = net::read_spef_file(kCase / "routed.spef");
  StaNet net = sta_net(spef.nets.at(2), "CLK", {"rise"});
  CHECK(net.instance == "launch");
  CHECK(net.sinks == std::vector<std::string>{"q", "capture_a/D", "capture_b/D", "capture_c/SCD"});
}

// RUNS OF STA

// The driver delay must be the Liberty table at the input slew and OpenSTA's own Ceff. OpenSTA
// prints it to 1 fs and its table lookup runs in float, hence 1.5 fs.
TEST_CASE("opensta: dfrtp_1 on the fanout net gives the cell_rise and cell_fall tables at 0.1 ns and its Ceff",
          "[verify][opensta]") {
  StaRun run = fanout_run("fanout");
  net::SpefFile spef = net::read_spef_file(run.spef);
  std::vector<StaNet> nets = {sta_net(spef.nets.at(0), "CLK", {"rise", "fall"})};
  std::vector<StaResult> results = opensta_dcalc(run, nets);
  REQUIRE(results.size() == 1);
  CHECK(fs::exists(run.folder / "dcalc.request.tcl"));
  CHECK(fs::exists(run.folder / "dcalc.log"));

  std::map<std::string, net::Receiver> pins = net::liberty_inputs(kDfrtp, "sky130_fd_sc_hd__dfrtp_1");
  for (const auto& [name, edge] : {std::pair{"cell_rise", results[0].rise}, std::pair{"cell_fall", results[0].fall}}) {
    double table = interpolate(clk_to_q(name), 0.1, edge.ceff / 1e-12) * 1e-9;
    CAPTURE(name, edge.driver.delay, table, edge.ceff);
    CHECK(std::fabs(edge.driver.delay - table) <= 1.5e-15);
    double total = 7.8e-15 + 2 * (name == std::string("cell_rise") ? pins.at("D").rise_capacitance
                                                                     : pins.at("D").fall_capacitance);
    CHECK(edge.ceff > total / 2);
    CHECK(edge.ceff < total);
    CHECK(edge.driver.slew > 0);
    REQUIRE(edge.sinks.size() == 2);
    for (const StaTiming& sink : edge.sinks) {
      CHECK(sink.delay > edge.driver.delay);
      CHECK(sink.slew >= edge.driver.slew);
    }
  }
  fs::remove_all(run.folder);
}

// OpenSTA leaves clear arcs out unless asked, and a pin's slew is the largest over the arcs that
// reach it, so the script enables the clear arc and disables CLK->Q while it is timed.
TEST_CASE("opensta: the dfrtp_1 clear arc on the fanout net gives its own cell_fall table at 0.1 ns", "[verify][opensta]") {
  StaRun run = fanout_run("clear");
  net::SpefFile spef = net::read_spef_file(run.spef);
  std::vector<StaResult> clear = opensta_dcalc(run, {sta_net(spef.nets.at(0), "RESET_B", {"fall"})});
  fs::remove_all(run.folder);
  std::vector<StaResult> clock = opensta_dcalc(run, {sta_net(spef.nets.at(0), "CLK", {"fall"})});
  fs::remove_all(run.folder);
  REQUIRE(clear.size() == 1);
  REQUIRE(clock.size() == 1);

  liberty::Group library = liberty::parse_file(kDfrtp);
  const liberty::Group* q = library.child("cell", "sky130_fd_sc_hd__dfrtp_1")->child("pin", "Q");
  const liberty::Group* arc = nullptr;
  for (const liberty::Group* timing : q->children("timing"))
    if (timing->find("timing_type")->values.at(0) == "clear") arc = timing;
  REQUIRE(arc);
  double table = interpolate(table_of(*arc->children("cell_fall").at(0)), 0.1, clear[0].fall.ceff / 1e-12) * 1e-9;
  double transition = interpolate(table_of(*arc->children("fall_transition").at(0)), 0.1, clear[0].fall.ceff / 1e-12) * 1e-9;
  CAPTURE(clear[0].fall.driver.delay, table, clear[0].fall.driver.slew, transition, clock[0].fall.driver.slew);
  CHECK(std::fabs(clear[0].fall.driver.delay - table) <= 1.5e-15);
  CHECK(clear[0].rise.ceff == 0);
  REQUIRE(clear[0].fall.sinks.size() == 2);
  // the pin's slew is the clear arc's own, not that of CLK->Q, which differs by more than 1 ps
  CHECK(std::fabs(clear[0].fall.driver.slew - clock[0].fall.driver.slew) > 1e-12);
  CHECK(std::fabs(clear[0].fall.driver.slew - transition) < 0.1 * transition);
}

// OpenSTA grounds the coupling capacitors as the reader does, and the port q carries no load.
TEST_CASE("opensta: the routed net times at its port sink as at its cell sinks", "[verify][opensta]") {
  StaRun run = fanout_run("routed");
  run.liberty.clear();
  CellFiles files(kSource / "liberty/tt_025C_1v80", kSource / "left-out/tt_025C_1v80");
  for (const char* cell : {"dfrtp_1", "dfxbp_2", "sdfxtp_4"})
    run.liberty.push_back(files.file("sky130_fd_sc_hd__" + std::string(cell), ".lib"));
  run.verilog = kCase / "routed.v";
  run.spef = kCase / "routed.spef";
  run.design = "spef_routed";
  net::SpefFile spef = net::read_spef_file(run.spef);
  std::vector<StaResult> results = opensta_dcalc(run, {sta_net(spef.nets.at(2), "CLK", {"rise", "fall"})});
  REQUIRE(results.size() == 1);
  for (const StaEdge& edge : {results[0].rise, results[0].fall}) {
    REQUIRE(edge.sinks.size() == 4);
    for (const StaTiming& sink : edge.sinks) {
      CHECK(sink.delay > edge.driver.delay);
      CHECK(sink.slew >= edge.driver.slew);
    }
  }

  auto fails = [&](const std::vector<std::string>& sinks, const std::string& part) {
    CAPTURE(part);
    CHECK_THROWS_MATCHES(opensta_dcalc(run, {{"q", "launch", "CLK", "Q", sinks, {"rise"}}}), OpenStaError,
                         MessageMatches(ContainsSubstring(part)));
  };
  fails({"capture_a/D", "d"}, "net q: sink port d is not on net q");
  fails({"capture_a/D", "nowhere"}, "net q: no sink pin nowhere, nor a port of that name");
  fs::remove_all(run.folder);
}

TEST_CASE("opensta: a net without parasitics, a pin the design lacks, a missing script or a missing sta fails",
          "[verify][opensta]") {
  StaRun run = fanout_run("fails");
  auto fails = [&](const StaRun& with, const std::vector<StaNet>& nets, const std::string& part) {
    CAPTURE(part);
    CHECK_THROWS_MATCHES(opensta_dcalc(with, nets), OpenStaError, MessageMatches(ContainsSubstring(part)));
  };
  const std::vector<std::string> both = {"rise", "fall"};
  std::vector<StaNet> fanout = {{"fanout", "u1", "CLK", "Q", {"u2/D", "u3/D"}, both}};

  fails(run, {{"q2", "u2", "CLK", "Q", {}, both}}, "net q2 edge rise driver: report_dcalc gives no Ceff");
  fails(run, {{"fanout", "u1", "CLK", "Q", {"u2/D", "u9/D"}, both}}, "net fanout: no sink pin u9/D");
  fails(run, {{"fanout", "u1", "CLK", "Q", {"u2/D", "u2/CLK"}, both}}, "sink u2/CLK is on net clk");
  fails(run, {{"fanout", "u1", "D", "Q", {"u2/D"}, both}}, "net fanout: no timing edge u1/D -> u1/Q");
  // the clear arc has no rising output
  fails(run, {{"fanout", "u1", "RESET_B", "Q", {"u2/D", "u3/D"}, both}}, "net fanout edge rise driver: report_dcalc gives no Ceff");

  StaRun other = run;
  other.script = kCase / "no_such_script.tcl";
  fails(other, fanout, "sta stopped with status 1");
  other = run;
  other.program = "gipicap-no-such-sta";
  fails(other, fanout, "Error: cannot start gipicap-no-such-sta");
  other = run;
  other.spef = kCase / "no_such.spef";
  fails(other, fanout, "sta stopped with status 1");
  fs::remove_all(run.folder);
}
