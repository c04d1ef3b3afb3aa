#pragma once

#include <filesystem>
#include <functional>
#include <string>
#include <vector>

#include "spice/models.h"

namespace gipicap::spice {

struct PoolOptions {
  int workers = 1;
  std::filesystem::path runs;          // build/runs; worker k uses runs/wk
  std::filesystem::path project_root;  // given to decks as $GIPICAP_ROOT
  std::string ngspice = "ngspice";
  std::string spiceinit;               // written as .spiceinit in each run folder
  ModelLoading models = ModelLoading::trimmed;
};

// where the decks' model includes are written, given to decks as $GIPICAP_MODELS
std::filesystem::path models_folder(const PoolOptions& options);

// the deck as it runs, with its .lib section replaced by the model include
std::string ready_deck(const std::string& deck, const PoolOptions& options);

struct RunOutput {
  int exit_status = -1;
  std::string output;  // stdout and stderr
  double seconds = 0;  // wall time of the ngspice run
};

// Runs a program in folder with its stdout and stderr in log and stdin from /dev/null, and
// returns its exit status (128 plus the signal when killed); 126 when it cannot enter the
// folder or open the log, 127 when it cannot start.
int run_program(const std::vector<std::string>& args, const std::vector<std::string>& environment,
                const std::filesystem::path& folder, const std::filesystem::path& log);

// called with a deck's index as its run ends, one call at a time, in the order the runs end
using DeckFinished = std::function<void(std::size_t deck)>;

// Runs each deck once with `ngspice -b`, one single-threaded ngspice per worker, after
// ready_deck, and returns the outputs in the order of the decks.
std::vector<RunOutput> run_decks(const std::vector<std::string>& decks, const PoolOptions& options,
                                 const DeckFinished& finished = {});

}  // namespace gipicap::spice
