#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "device/netlist.h"

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinRel;
using gipicap::device::Group;
using gipicap::device::output_groups;
using gipicap::device::read_transistors;
using gipicap::device::Transistor;
using Names = std::vector<std::string>;

namespace {

const char* kPfet = "sky130_fd_pr__pfet_01v8_hvt";
const char* kNfet = "sky130_fd_pr__nfet_01v8";

std::string read_text(const std::filesystem::path& path) {
  std::ifstream in(path);
  REQUIRE(in);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

std::string kit_netlist() {
  const char* root = std::getenv("PDK_ROOT");
  REQUIRE(root != nullptr);
  return read_text(std::filesystem::path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");
}

std::string case_netlist(const std::string& name) {
  return read_text(std::filesystem::path(GIPICAP_SOURCE_DIR) / "tests/cases/device_netlist" / name);
}

std::vector<Group> kit_groups(const std::string& cell, const Names& outputs) {
  return output_groups(read_transistors(kit_netlist(), "sky130_fd_sc_hd__" + cell), outputs);
}

void check_group(const Group& group, const std::string& pin, const std::string& side, const std::string& model,
                 double w_um, double l_um, int fingers, const Names& names) {
  INFO(pin + " " + side + " " + model);
  CHECK(group.pin == pin);
  CHECK(group.side == side);
  CHECK(group.p_channel == (side == "pull_up"));
  CHECK(group.model == model);
  CHECK_THAT(group.w, WithinRel(w_um * 1e-6, 1e-12));
  CHECK_THAT(group.l, WithinRel(l_um * 1e-6, 1e-12));
  CHECK(group.fingers == fingers);
  CHECK(group.names == names);
}

// the inverter stage every kit cell of the six ends in
void check_kit_stage(const std::vector<Group>& groups, std::size_t first, const std::string& pin, int fingers,
                     const Names& pull_up, const Names& pull_down) {
  REQUIRE(groups.size() >= first + 2);
  check_group(groups[first], pin, "pull_up", kPfet, 1.0, 0.15, fingers, pull_up);
  check_group(groups[first + 1], pin, "pull_down", kNfet, 0.65, 0.15, fingers, pull_down);
}

}  // namespace

TEST_CASE("device: sdfxtp_4 devices are read in metres as ngspice scales them", "[device][kit]") {
  std::vector<Transistor> devices = read_transistors(kit_netlist(), "sky130_fd_sc_hd__sdfxtp_4");

  REQUIRE(devices.size() >= 2);
  CHECK(devices[0].name == "X0");
  CHECK(devices[0].drain == "Q");
  CHECK(devices[0].gate == "a_1527_315#");
  CHECK(devices[0].source == "VPWR");
  CHECK(devices[0].body == "VPB");
  CHECK(devices[0].model == kPfet);
  CHECK_THAT(devices[0].w, WithinRel(1.0e-6, 1e-12));
  CHECK(devices[0].m == 1);
  CHECK(devices[1].name == "X1");
  CHECK_THAT(devices[1].w, WithinRel(0.65e-6, 1e-12));
  CHECK_THAT(devices[1].l, WithinRel(0.15e-6, 1e-12));
  for (std::size_t i = 0; i < devices.size(); ++i) CHECK(devices[i].name == "X" + std::to_string(i));
}

TEST_CASE("device: sdfxtp_4 Q is four pull-up and four pull-down fingers", "[device][kit]") {
  std::vector<Group> groups = kit_groups("sdfxtp_4", {"Q"});

  REQUIRE(groups.size() == 2);
  check_kit_stage(groups, 0, "Q", 4, {"X0", "X4", "X6", "X21"}, {"X1", "X11", "X15", "X30"});
}

TEST_CASE("device: dfxbp_2 Q and Q_N each have their own stage", "[device][kit]") {
  std::vector<Group> groups = kit_groups("dfxbp_2", {"Q", "Q_N"});

  REQUIRE(groups.size() == 4);
  check_kit_stage(groups, 0, "Q", 2, {"X14", "X17"}, {"X11", "X20"});
  check_kit_stage(groups, 2, "Q_N", 2, {"X5", "X12"}, {"X1", "X28"});
}

TEST_CASE("device: Q_N given first comes first", "[device][kit]") {
  std::vector<Group> groups = kit_groups("dfxbp_2", {"Q_N", "Q"});

  REQUIRE(groups.size() == 4);
  check_kit_stage(groups, 0, "Q_N", 2, {"X5", "X12"}, {"X1", "X28"});
  check_kit_stage(groups, 2, "Q", 2, {"X14", "X17"}, {"X11", "X20"});
}

TEST_CASE("device: output stages of dfrtp_1, edfxtp_1, dlxtn_2 and dlclkp_4", "[device][kit]") {
  std::vector<Group> dfrtp_1 = kit_groups("dfrtp_1", {"Q"});
  REQUIRE(dfrtp_1.size() == 2);
  check_kit_stage(dfrtp_1, 0, "Q", 1, {"X19"}, {"X5"});

  std::vector<Group> edfxtp_1 = kit_groups("edfxtp_1", {"Q"});
  REQUIRE(edfxtp_1.size() == 2);
  check_kit_stage(edfxtp_1, 0, "Q", 1, {"X31"}, {"X9"});

  std::vector<Group> dlxtn_2 = kit_groups("dlxtn_2", {"Q"});
  REQUIRE(dlxtn_2.size() == 2);
  check_kit_stage(dlxtn_2, 0, "Q", 2, {"X0", "X7"}, {"X9", "X17"});

  std::vector<Group> dlclkp_4 = kit_groups("dlclkp_4", {"GCLK"});
  REQUIRE(dlclkp_4.size() == 2);
  check_kit_stage(dlclkp_4, 0, "GCLK", 4, {"X11", "X18", "X19", "X24"}, {"X2", "X6", "X10", "X25"});
}

TEST_CASE("device: fingers of two widths on one side make two groups", "[device]") {
  std::string text = case_netlist("two_widths.spice");

  for (const char* cell : {"wide_first", "narrow_first"}) {
    INFO(cell);
    std::vector<Group> groups = output_groups(read_transistors(text, cell), {"Y"});
    REQUIRE(groups.size() == 3);
    check_group(groups[0], "Y", "pull_up", kPfet, 1.0, 0.15, 1, {"X0"});
    check_group(groups[1], "Y", "pull_down", kNfet, 0.42, 0.15, 1, {"X2"});
    Names wide = std::string(cell) == "wide_first" ? Names{"X1", "X3"} : Names{"X3", "X1"};
    check_group(groups[2], "Y", "pull_down", kNfet, 0.65, 0.15, 2, wide);
  }
}

TEST_CASE("device: pull_up comes first, then model, then length", "[device]") {
  std::vector<Group> groups = output_groups(read_transistors(case_netlist("two_widths.spice"), "mixed_pull_up"), {"Y"});

  REQUIRE(groups.size() == 4);
  check_group(groups[0], "Y", "pull_up", "sky130_fd_pr__pfet_01v8", 1.0, 0.15, 1, {"X2"});
  check_group(groups[1], "Y", "pull_up", kPfet, 1.0, 0.15, 1, {"X3"});
  check_group(groups[2], "Y", "pull_up", kPfet, 1.0, 0.18, 1, {"X1"});
  check_group(groups[3], "Y", "pull_down", kNfet, 0.65, 0.15, 1, {"X0"});
}

TEST_CASE("device: an output on the source side is found, one on a gate is not", "[device]") {
  std::vector<Group> groups = output_groups(read_transistors(case_netlist("shapes.spice"), "source_on_output"), {"Y"});

  REQUIRE(groups.size() == 2);
  check_group(groups[0], "Y", "pull_up", kPfet, 1.0, 0.15, 1, {"X0"});
  check_group(groups[1], "Y", "pull_down", kNfet, 0.65, 0.15, 1, {"X1"});
}

TEST_CASE("device: continued lines, spaced parameters and m", "[device]") {
  std::vector<Transistor> devices = read_transistors(case_netlist("shapes.spice"), "continued");

  REQUIRE(devices.size() == 5);
  CHECK(devices[0].model == kPfet);
  CHECK_THAT(devices[0].w, WithinRel(1.0e-6, 1e-12));
  CHECK_THAT(devices[0].l, WithinRel(0.15e-6, 1e-12));
  CHECK(devices[0].m == 2);
  CHECK_THAT(devices[1].w, WithinRel(0.65e-6, 1e-12));
  CHECK(devices[1].m == 3);

  std::vector<Group> groups = output_groups(devices, {"Y", "Z"});
  REQUIRE(groups.size() == 6);
  check_group(groups[0], "Y", "pull_up", kPfet, 1.0, 0.15, 2, {"X0"});
  check_group(groups[1], "Y", "pull_down", kNfet, 0.42, 0.15, 1, {"X4"});
  check_group(groups[2], "Y", "pull_down", kNfet, 0.65, 0.15, 3, {"X1"});
  check_group(groups[3], "Z", "pull_up", kPfet, 1.0, 0.15, 1, {"X2"});
  check_group(groups[4], "Z", "pull_down", kNfet, 0.42, 0.15, 1, {"X4"});
  check_group(groups[5], "Z", "pull_down", kNfet, 0.65, 0.15, 1, {"X3"});
}

TEST_CASE("device: garbled device lines fail", "[device]") {
  std::string text = case_netlist("garbled.spice");
  struct Fault {
    const char* cell;
    const char* message;
  };
  const Fault faults[] = {
      {"missing_w", "has no w"},
      {"missing_l", "has no l"},
      {"zero_w", "w=0 is not positive"},
      {"negative_l", "is not positive"},
      {"word_w", "w=wide is not a number"},
      {"unit_w", "w=650000um is not a number"},
      {"expression_w", "is not a number"},
      {"twice_w", "gives w twice"},
      {"zero_m", "m=0 is not positive"},
      {"fraction_m", "m=1.5 is not a whole count"},
      {"two_nf", "nf=2"},
      {"unknown_model", "sky130_fd_pr__res_generic_po is neither nfet nor pfet"},
      {"short_line", "has 4 words"},
      {"long_line", "has 6 words"},
      {"loose_word", "cannot read fast"},
  };
  for (const Fault& fault : faults) {
    INFO(fault.cell);
    CHECK_THROWS_WITH(read_transistors(text, fault.cell),
                      ContainsSubstring(fault.cell) && ContainsSubstring("X1") && ContainsSubstring(fault.message));
  }
}

TEST_CASE("device: garbled cells fail", "[device]") {
  std::string text = case_netlist("garbled.spice");

  CHECK_THROWS_WITH(read_transistors(text, "absent_cell"), ContainsSubstring("no .subckt absent_cell"));
  CHECK_THROWS_WITH(read_transistors("", "missing_w"), ContainsSubstring("no .subckt missing_w"));
  CHECK_THROWS_WITH(read_transistors(text, "m_line"), ContainsSubstring("M1 is an M line"));
  CHECK_THROWS_WITH(read_transistors(text, "no_transistors"), ContainsSubstring("no_transistors has no transistors"));
  CHECK_THROWS_WITH(read_transistors(text, "twice"), ContainsSubstring("second definition"));
  CHECK_THROWS_WITH(read_transistors(text, "nested"), ContainsSubstring(".subckt inside the cell"));
  CHECK_THROWS_WITH(read_transistors(text, "no_ends"), ContainsSubstring("has no .ends"));
  CHECK_THROWS_WITH(read_transistors("+ w=1\n.subckt lone Y\n.ends\n", "lone"), ContainsSubstring("continuation"));
}

TEST_CASE("device: an output with no device on it fails", "[device]") {
  std::vector<Transistor> devices = read_transistors(case_netlist("shapes.spice"), "source_on_output");

  CHECK_THROWS_WITH(output_groups(devices, {"Y", "Q"}), ContainsSubstring("output Q"));
  CHECK_THROWS_WITH(output_groups(devices, {"A"}), ContainsSubstring("output A"));
  CHECK_THROWS_WITH(output_groups({}, {"Y"}), ContainsSubstring("output Y"));
  CHECK_THROWS_WITH(output_groups(devices, {}), ContainsSubstring("no outputs"));
  CHECK_THROWS_WITH(output_groups(devices, {"Y", "Y"}), ContainsSubstring("Y is given twice"));
  CHECK_THROWS_WITH(output_groups(devices, {""}), ContainsSubstring("no name"));
}

TEST_CASE("device: garbled transistors given to output_groups fail", "[device]") {
  Transistor good{"X0", "Y", "A", "VGND", "VNB", kNfet, 0.65e-6, 0.15e-6, 1};

  Transistor resistor = good;
  resistor.model = "sky130_fd_pr__res_generic_po";
  CHECK_THROWS_WITH(output_groups({good, resistor}, {"Y"}), ContainsSubstring("X0") && ContainsSubstring("neither"));

  Transistor both = good;
  both.model = "nfet_pfet";
  CHECK_THROWS_WITH(output_groups({both}, {"Y"}), ContainsSubstring("neither"));

  Transistor no_width = good;
  no_width.w = 0;
  CHECK_THROWS_WITH(output_groups({no_width}, {"Y"}), ContainsSubstring("W is not positive"));

  Transistor no_length = good;
  no_length.l = -0.15e-6;
  CHECK_THROWS_WITH(output_groups({no_length}, {"Y"}), ContainsSubstring("L is not positive"));

  Transistor no_count = good;
  no_count.m = 0;
  CHECK_THROWS_WITH(output_groups({no_count}, {"Y"}), ContainsSubstring("m is not positive"));

  CHECK(output_groups({good}, {"Y"}).size() == 1);
}
