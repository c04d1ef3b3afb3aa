#include "device/common_source_command.h"

#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <sstream>
#include <vector>

#include "device/common_source.h"
#include "liberty/corner.h"
#include "spice/digest.h"
#include "spice/pool.h"
#include "util/text.h"
#include "views/provenance.h"

namespace gipicap::device {

namespace fs = std::filesystem;

int common_source_command(const CommonSourceArguments& args) {
  auto start = std::chrono::steady_clock::now();
  GitState git = git_state(fs::current_path(), {args.out, args.build});
  setenv("GIPICAP_ROOT", fs::current_path().c_str(), 1);

  // FITTED GROUP AND CORNER
  CornerSpec corner = read_corner_spec(fs::path(args.corner_dir) / (args.corner + ".toml"));
  fs::path devices = fs::path(args.liberty) / corner.name / (args.cell + ".devices");
  FittedGroup fitted = read_fitted_group(devices, args.pin, "pull_down");
  if (fitted.cell != args.cell || fitted.corner != corner.name || fitted.vdd != corner.vdd)
    throw InputError(devices.string() + " holds " + fitted.cell + " at " + fitted.corner + " and vdd " +
                     format_number("%g", fitted.vdd) + " V, not " + args.cell + " at " + corner.name + " and vdd " +
                     format_number("%g", corner.vdd) + " V");

  // PREDICTION AND RUN
  CommonSourcePrediction prediction = predict_common_source(fitted.law, corner.vdd);
  DeviceConditions conditions{args.models, corner.section, corner.vdd, corner.temperature, args.decks};
  std::string spiceinit = spice::read_text(fs::path(args.decks) / "spiceinit");
  spice::PoolOptions pool;
  pool.workers = 1;
  pool.runs = fs::path(args.build) / "common-source-runs";
  pool.project_root = fs::current_path();
  pool.spiceinit = spiceinit;
  CommonSourceRun run = run_common_source(fitted.device, conditions, prediction, pool);

  std::printf("common-source %s %s %s pull_down %s: V_G %.4f V, R_D %.1f ohm, predicted r_o %.1f ohm\n",
              args.cell.c_str(), corner.name.c_str(), args.pin.c_str(), device_name(fitted.device).c_str(),
              prediction.v_g, prediction.r_d, prediction.r_o);
  auto row = [](const char* figure, const char* unit, double predicted, double simulated) {
    std::printf("  %-3s predicted %+.5e %s, simulated %+.5e %s, error %+.2f %%\n", figure, predicted, unit, simulated,
                unit, (simulated / predicted - 1) * 100);
  };
  row("V_D", "V", prediction.v_d, run.v_d);
  row("I_D", "A", prediction.i_d, run.i_d);
  row("g_m", "S", prediction.g_m, run.g_m);
  row("A_v", "V/V", prediction.a_v, run.a_v);
  std::printf("  v(d) at %g Hz: %.4f V at %.2f degrees for 1 V at the gate\n", run.frequency, run.gain, run.phase);

  // PROVENANCE AND FILE
  fs::path deck = fs::path(args.decks) / "device_common_source.sp";
  std::string models;
  spice::ModelInclude include = spice::model_include(args.models, corner.section,
                                                     {spice::lower_case(fitted.device.line_model)}, spice::ModelLoading::trimmed);
  for (const spice::IncludedFile& file : include.files) models += file.sha256 + " " + file.shown + "\n";
  std::string version = spice::ngspice_version("ngspice");
  std::vector<std::pair<std::string, std::string>> inputs = {
      {devices.string(), spice::read_text(devices)},
      {corner.source.string(), spice::read_text(corner.source)},
      {(fs::path(args.decks) / "spiceinit").string(), spiceinit},
      {deck.string(), spice::read_text(deck)},
      {"model digests", models}};
  std::ostringstream provenance;
  provenance << "Written by Gipicap from its own ngspice runs; do not edit. Run: gipicap common-source --cell " << args.cell
             << " --corner " << corner.name << " --pin " << args.pin << " at " << describe(git) << "; inputs sha256 "
             << inputs_digest(inputs) << " (the .devices file, corner description, deck template, .spiceinit, model "
             << "digests). Models " << args.models << " section " << corner.section << ", the files that define "
             << include.devices.front() << ", " << version << ".";
  fs::path folder = fs::path(args.out) / corner.name;
  fs::create_directories(folder);
  write_file(folder / (args.cell + ".common_source"), write_common_source(fitted, prediction, run, provenance.str()));

  double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  std::printf("ngspice: 1 deck, %.1f s wall\n", wall);
  return 0;
}

}  // namespace gipicap::device
