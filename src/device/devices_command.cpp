#include "device/devices_command.h"

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <sstream>

#include "cell/cell.h"
#include "device/seed.h"
#include "liberty/corner.h"
#include "spice/deck.h"
#include "spice/digest.h"
#include "spice/pool.h"
#include "util/text.h"
#include "views/provenance.h"

namespace gipicap::device {

namespace fs = std::filesystem;

int devices_command(const DevicesArguments& args) {
  GitState git = git_state(fs::current_path(), {args.out, args.build});
  setenv("GIPICAP_ROOT", fs::current_path().c_str(), 1);

  std::vector<CellSpec> cells;
  for (const std::string& name : args.cells) cells.push_back(read_cell(fs::path(args.cell_dir) / (name + ".toml")));
  std::vector<Corner> corners;
  for (const std::string& name : args.corners) corners.push_back(read_corner(read_corner_spec(fs::path(args.corner_dir) / (name + ".toml"))));

  SeedOptions options;
  options.models = args.models;
  options.netlist = args.netlist;
  options.decks = args.decks;
  std::string spiceinit = spice::read_text(fs::path(args.decks) / "spiceinit");
  spice::PoolOptions pool;
  pool.workers = args.jobs;
  pool.runs = fs::path(args.build) / "device-runs";
  pool.project_root = fs::current_path();
  pool.spiceinit = spiceinit;
  std::vector<CellSeed> seeds = fit_seeds(cells, corners, options, pool);

  std::string version = spice::ngspice_version("ngspice");
  int failed = 0;
  for (const CellSeed& seed : seeds) {
    const CellSpec& cell = *seed.cell;
    const Corner& corner = *seed.corner;
    std::string netlist = netlist_of(args.netlist, cell);
    spice::DeckSources sources = spice::deck_sources(args.models, corner.spec.section, netlist, cell.name, version, spiceinit);
    std::vector<std::pair<std::string, std::string>> inputs = {
        {cell.source.string(), spice::read_text(cell.source)},
        {corner.spec.source.string(), spice::read_text(corner.spec.source)},
        {(fs::path(args.decks) / "spiceinit").string(), spiceinit},
        {"deck sources", sources.provenance + "\n" + sources.model_digests}};
    for (const char* deck : {"device_lambda.sp", "device_diode.sp", "device_playback.sp"})
      inputs.emplace_back((fs::path(args.decks) / deck).string(), spice::read_text(fs::path(args.decks) / deck));
    std::ostringstream provenance;
    provenance << "Written by Gipicap from its own ngspice runs; do not edit. Run: gipicap devices --cell " << cell.name
               << " --corner " << corner.spec.name << " on " << args.jobs << " workers at " << describe(git)
               << "; inputs sha256 " << inputs_digest(inputs)
               << " (cell and corner descriptions, device deck templates, .spiceinit, model and netlist digests). Netlist "
               << netlist << ", models " << args.models << " section " << corner.spec.section << " (the files that define "
               << join_words(sources.devices) << "), " << version << ".";

    for (const GroupFit& fit : seed.groups) {
      std::printf("device %s %s %s %s %s w=%g l=%g m=%d: ", cell.name.c_str(), corner.spec.name.c_str(),
                  fit.group.pin.c_str(), fit.group.side.c_str(), fit.group.model.c_str(), fit.group.w * 1e6,
                  fit.group.l * 1e6, fit.group.fingers);
      if (fit.ok) {
        std::printf("k %.4e A/V^2, Vt %.4f V, lambda %.4f 1/V, r_DS %.1f ohm, RMS error %.3f, playback %+.2e\n", fit.law.k,
                    fit.law.vt, fit.law.lambda, fit.r_ds, fit.law.rms_error,
                    fit.playback.simulated / fit.playback.predicted - 1);
      } else {
        std::printf("FAILED, no r_DS: %s\n", fit.failure.c_str());
        ++failed;
      }
    }
    fs::path folder = fs::path(args.out) / corner.spec.name;
    fs::create_directories(folder);
    write_file(folder / (cell.name + ".devices"), write_devices(seed, provenance.str()));
  }
  return failed ? 1 : 0;
}

}  // namespace gipicap::device
