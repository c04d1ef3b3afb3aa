#include <CLI/CLI.hpp>

#include <iostream>
#include <optional>
#include <string>
#include <vector>

#include "device/common_source_command.h"
#include "device/devices_command.h"
#include "liberty/corner.h"
#include "net/nets_command.h"
#include "spice/digest.h"
#include "timing/characterise_command.h"
#include "verify/run.h"
#include "views/provenance.h"

namespace fs = std::filesystem;
using namespace gipicap;

namespace {

// byte for byte below the first comment, which names the run
int compare_command(const std::vector<std::string>& files) {
  if (files.size() % 2 != 0) throw InputError("compare takes pairs of files: COMMITTED BUILT ...");
  int failed = 0;
  for (std::size_t k = 0; k < files.size(); k += 2) {
    std::optional<std::string> difference =
        difference_below_first_comment(spice::read_text(files[k]), spice::read_text(files[k + 1]));
    if (difference) {
      std::cout << "DIFFERS " << files[k] << " and " << files[k + 1] << ": " << *difference << "\n";
      ++failed;
    } else {
      std::cout << "same below the first comment: " << files[k] << " and " << files[k + 1] << "\n";
    }
  }
  return failed ? 1 : 0;
}

}  // namespace

int main(int argc, char** argv) {
  CLI::App app{"Gipicap: sequential cell characterisation with ngspice"};
  app.require_subcommand(1);

  CharacteriseArguments args;
  CLI::App* characterise = app.add_subcommand("characterise", "Characterise cells at corners and write Liberty");
  characterise->add_option("--cell", args.cells, "cell name, read from cells/NAME.toml")->required();
  characterise->add_option("--corner", args.corners, "corner name, read from corners/NAME.toml")->required();
  characterise->add_option("--out", args.out, "folder of the written library, as OUT/CORNER/CELL.lib");
  characterise->add_option("--build", args.build, "folder of run folders and the cache");
  characterise->add_option("--cache", args.cache, "cache folder (default BUILD/cache)");
  characterise->add_option("--cell-dir", args.cell_dir, "folder of the cell descriptions");
  characterise->add_option("--corner-dir", args.corner_dir, "folder of the corner descriptions");
  characterise->add_option("--decks", args.decks, "folder of the deck templates and the .spiceinit");
  characterise->add_option("--models", args.models, "device model library the decks load, named with $PDK_ROOT");
  characterise->add_option("--netlist", args.netlist, "netlist the decks include, named with $PDK_ROOT or $GIPICAP_ROOT");
  characterise->add_option("--netlist-label", args.netlist_label, "words for the netlist in the Liberty comment");
  characterise->add_option("--limits", args.limits, "the specification's limits file");
  characterise->add_option("--pending", args.pending, "pending list on which every left-out arc must stand");
  characterise->add_option("-j,--jobs", args.jobs, "ngspice runs at once")->check(CLI::PositiveNumber);
  characterise->add_option("--points-per-deck", args.points_per_deck, "points of one deck")->check(CLI::PositiveNumber);
  characterise->add_flag("--kit-grid", args.kit_grid, "the kit's own grid, without refinement");
  characterise->add_flag("--no-cache", args.no_cache, "neither read nor write the cache");
  characterise->add_flag("--whole-models", args.whole_models,
                          "load the models' whole section, not the include trimmed to the deck's devices");
  characterise->add_option("--keep-decks", args.keep_decks, "folder that keeps every deck as it ran, as KEY.sp");

  device::DevicesArguments device_args;
  CLI::App* devices = app.add_subcommand("devices", "Fit the output devices of cells and write their r_DS seeds");
  devices->add_option("--cell", device_args.cells, "cell name, read from cells/NAME.toml")->required();
  devices->add_option("--corner", device_args.corners, "corner name, read from corners/NAME.toml")->required();
  devices->add_option("--out", device_args.out, "folder of the written files, as OUT/CORNER/CELL.devices");
  devices->add_option("--build", device_args.build, "folder of the run folders");
  devices->add_option("--cell-dir", device_args.cell_dir, "folder of the cell descriptions");
  devices->add_option("--corner-dir", device_args.corner_dir, "folder of the corner descriptions");
  devices->add_option("--decks", device_args.decks, "folder of the deck templates and the .spiceinit");
  devices->add_option("--models", device_args.models, "device model library the decks load, named with $PDK_ROOT");
  devices->add_option("--netlist", device_args.netlist, "netlist holding the cells, named with $PDK_ROOT or $GIPICAP_ROOT");
  devices->add_option("-j,--jobs", device_args.jobs, "ngspice runs at once")->check(CLI::PositiveNumber);

  device::CommonSourceArguments stage_args;
  CLI::App* common_source =
      app.add_subcommand("common-source", "Bias one fitted pull-down group as a common-source stage at mid-supply");
  common_source->add_option("--cell", stage_args.cell, "cell name of the written .devices file")->required();
  common_source->add_option("--corner", stage_args.corner, "corner name, read from corners/NAME.toml")->required();
  common_source->add_option("--pin", stage_args.pin, "output pin whose pull-down group is run")->required();
  common_source->add_option("--liberty", stage_args.liberty, "folder of the .devices files, as LIBERTY/CORNER/CELL.devices");
  common_source->add_option("--out", stage_args.out, "folder of the written file, as OUT/CORNER/CELL.common_source");
  common_source->add_option("--build", stage_args.build, "folder of the run folder");
  common_source->add_option("--corner-dir", stage_args.corner_dir, "folder of the corner descriptions");
  common_source->add_option("--decks", stage_args.decks, "folder of the deck templates and the .spiceinit");
  common_source->add_option("--models", stage_args.models, "device model library the deck loads, named with $PDK_ROOT");

  net::NetsArguments net_args;
  CLI::App* nets = app.add_subcommand("nets", "Grow the RC nets from fixed seeds, write SPEF and check their pi models");
  nets->add_option("--corner", net_args.corner, "corner of the written library whose pins load the nets")->required();
  nets->add_option("--cell", net_args.cells, "driving cells, each with its trees")->required();
  nets->add_option("--liberty", net_args.liberty, "folder of the written library");
  nets->add_option("--left-out", net_args.left_out, "folder of the tables left out of the written library");
  nets->add_option("--seeds", net_args.seeds, "the committed seeds");
  nets->add_option("--set-rc", net_args.set_rc, "the flow's per-micron RC, named with $FLOW_HOME");
  nets->add_option("--out", net_args.out, "folder of the SPEF and Verilog, as OUT/CORNER/SET.spef");
  nets->add_option("--report", net_args.report, "write the pi-against-tree report here");
  nets->add_option("--build", net_args.build, "folder of the check runs");
  nets->add_option("--cell-dir", net_args.cell_dir, "folder of the cell descriptions");
  nets->add_option("--slew", net_args.slew, "input slew in the library's time unit that sizes the long runs");

  verify::VerifyOptions verify_args;
  CLI::App* verify = app.add_subcommand("verify", "Check the Ceff stage against ngspice running the cells on whole trees");
  verify->add_option("--corner", verify_args.corner, "corner of the written library")->required();
  verify->add_option("--nets", verify_args.nets, "SPEF of trees whose sinks carry the receivers' pin capacitance");
  verify->add_option("--transistor-nets", verify_args.transistor_nets,
                     "SPEF of trees whose sinks carry the receivers' own transistor netlists");
  verify->add_option("--score-nets", verify_args.score_nets, "SPEF of trees whose errors are a score and gate nothing");
  verify->add_option("--receiver-levels", verify_args.receiver_levels, "held input levels of each receiver cell");
  verify->add_option("--cell", verify_args.cells, "only the trees of these driving cells");
  verify->add_option("--pending", verify_args.pending, "pending list whose spec:verify rows are reported, not claimed");
  verify->add_flag("--check-listed", verify_args.check_listed,
                   "the committed sets: every listed row must still miss, and every score miss must be listed");
  verify->add_option("--liberty", verify_args.liberty, "folder of the written library");
  verify->add_option("--left-out", verify_args.left_out, "folder of the tables left out of the written library");
  verify->add_option("--report", verify_args.report, "write the report here");
  verify->add_option("--build", verify_args.build, "folder of the run folders");
  verify->add_option("--slew", verify_args.slew, "input slew of the related pin, library time unit");
  verify->add_option("-j,--jobs", verify_args.jobs, "ngspice runs at once")->check(CLI::PositiveNumber);

  std::vector<std::string> compared;
  CLI::App* compare = app.add_subcommand("compare", "Compare committed and built files below their first comment");
  compare->add_option("files", compared, "COMMITTED BUILT, in pairs")->required();

  CLI11_PARSE(app, argc, argv);
  try {
    if (characterise->parsed()) return characterise_command(args);
    if (compare->parsed()) return compare_command(compared);
    if (devices->parsed()) return device::devices_command(device_args);
    if (common_source->parsed()) return device::common_source_command(stage_args);
    if (nets->parsed()) return net::nets_command(net_args);
    if (verify->parsed()) return verify::run_verify(verify_args);
  } catch (const std::exception& error) {
    std::cerr << "gipicap: " << error.what() << "\n";
    return 2;
  }
  return 0;
}
