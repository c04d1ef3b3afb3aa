#pragma once

#include <filesystem>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "spice/cache.h"
#include "spice/pool.h"
#include "spice/results.h"

namespace gipicap::spice {

// One deck's worth of points. render(points, stop_scale) gives the deck text for
// any subset of the points, with every stimulus window scaled by stop_scale.
struct DeckRequest {
  std::string label;
  std::vector<int> points;
  std::vector<std::string> names;
  std::function<std::string(const std::vector<int>&, double)> render;
};

// a deck of one batch whose run has ended
struct DeckProgress {
  std::string batch;     // "round 2", "pin capacitance"; a batch's points run again alone add ", points alone"
  std::size_t done = 0;  // decks of the batch ended so far, this one counted
  std::size_t total = 0;
  std::string label;     // the request's label, with " point N" when the point runs alone
};

// "characterise: deck 12 of 40 (round 2), LABEL, 83.2 s"
std::string progress_line(const std::string& command, const DeckProgress& progress, double seconds);

struct EngineStats {
  long decks_run = 0;
  long points_run = 0;     // points in the decks that ran
  long points_cached = 0;
  long reruns = 0;         // points run again alone
  long failed = 0;         // points that failed twice, or in a failed deck
  double ngspice_seconds = 0;
};

class Engine {
 public:
  Engine(PoolOptions pool, Cache cache);

  // results for each request and point, in request order; batch names the requests in progress reports
  std::vector<std::map<int, PointResult>> run(const std::vector<DeckRequest>& requests, const std::string& batch = "");
  const EngineStats& stats() const { return stats_; }

  // writes a copy of every deck that runs into folder, as KEY.sp
  void keep_decks(std::filesystem::path folder) { kept_ = std::move(folder); }

  // called once for each deck that ngspice runs, one call at a time, from the pool's threads
  void set_progress(std::function<void(const DeckProgress&)> report) { progress_ = std::move(report); }

 private:
  struct Job {
    std::size_t request;
    std::vector<int> points;
    std::string text;
    std::string key;
  };
  void execute(std::vector<Job>& jobs, const std::vector<DeckRequest>& requests, const std::string& batch,
               std::vector<std::map<int, PointResult>>& results, std::vector<std::pair<std::size_t, int>>* failed);

  PoolOptions pool_;
  std::filesystem::path kept_;
  Cache cache_;
  EngineStats stats_;
  std::function<void(const DeckProgress&)> progress_;
};

}  // namespace gipicap::spice
