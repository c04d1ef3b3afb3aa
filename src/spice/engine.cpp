#include "spice/engine.h"

#include <fstream>
#include <stdexcept>

#include "spice/digest.h"
#include "util/text.h"

namespace gipicap::spice {

Engine::Engine(PoolOptions pool, Cache cache) : pool_(std::move(pool)), cache_(std::move(cache)) {}

namespace {

// keeps the deck and log of a failed run, which the run folders overwrite
void keep_failed(const std::filesystem::path& runs, const std::string& key, const std::string& text,
                 const std::string& output) {
  std::filesystem::path folder = runs / "failed";
  std::filesystem::create_directories(folder);
  std::ofstream(folder / (key + ".sp"), std::ios::binary) << text;
  std::ofstream(folder / (key + ".log"), std::ios::binary) << output;
}

}  // namespace

std::string progress_line(const std::string& command, const DeckProgress& progress, double seconds) {
  std::string line = command + ": deck " + std::to_string(progress.done) + " of " + std::to_string(progress.total);
  if (!progress.batch.empty()) line += " (" + progress.batch + ")";
  return line + ", " + progress.label + ", " + format_number("%.1f", seconds) + " s";
}

void Engine::execute(std::vector<Job>& jobs, const std::vector<DeckRequest>& requests, const std::string& batch,
                     std::vector<std::map<int, PointResult>>& results,
                     std::vector<std::pair<std::size_t, int>>* failed) {
  std::vector<std::string> texts;
  for (const Job& job : jobs) texts.push_back(job.text);
  if (!kept_.empty()) {
    std::filesystem::create_directories(kept_);
    for (const Job& job : jobs) {
      std::ofstream out(kept_ / (job.key + ".sp"), std::ios::binary);
      out << job.text;
      if (!out) throw std::runtime_error("cannot write " + (kept_ / (job.key + ".sp")).string());
    }
  }

  // progress, counted in the order the runs end; the second try runs each point alone
  bool alone = failed == nullptr;
  DeckFinished finished;
  std::size_t done = 0;
  if (progress_)
    finished = [&](std::size_t index) {
      const Job& job = jobs[index];
      DeckProgress progress;
      progress.batch = batch;
      progress.done = ++done;
      progress.total = jobs.size();
      progress.label = requests[job.request].label;
      if (alone) progress.label += " point " + std::to_string(job.points.front());
      progress_(progress);
    };
  std::vector<RunOutput> outputs = run_decks(texts, pool_, finished);
  for (std::size_t i = 0; i < jobs.size(); ++i) {
    const Job& job = jobs[i];
    const DeckRequest& request = requests[job.request];
    ++stats_.decks_run;
    stats_.points_run += static_cast<long>(job.points.size());
    stats_.ngspice_seconds += outputs[i].seconds;
    std::map<int, PointResult> parsed;
    try {
      parsed = parse_output(outputs[i].output, outputs[i].exit_status, job.points, request.names);
    } catch (const DeckError& error) {
      keep_failed(pool_.runs, job.key, job.text, outputs[i].output);
      for (int point : job.points) {
        PointResult& result = results[job.request][point];
        result.ok = false;
        result.values.clear();
        result.reason = std::string("deck failed: ") + error.what();
        ++stats_.failed;
      }
      continue;
    }
    for (const auto& entry : parsed)
      if (!entry.second.ok) {
        keep_failed(pool_.runs, job.key, job.text, outputs[i].output);
        break;
      }
    for (auto& [point, result] : parsed) {
      if (result.ok) {
        cache_.store(job.key, point, result.values);
        results[job.request][point] = result;
      } else if (failed) {
        failed->emplace_back(job.request, point);
        results[job.request][point] = result;
      } else {
        result.reason = "failed twice: " + result.reason;
        results[job.request][point] = result;
        ++stats_.failed;
      }
    }
  }
}

std::vector<std::map<int, PointResult>> Engine::run(const std::vector<DeckRequest>& requests, const std::string& batch) {
  std::vector<std::map<int, PointResult>> results(requests.size());
  std::vector<Job> first;

  // CACHE
  for (std::size_t r = 0; r < requests.size(); ++r) {
    const DeckRequest& request = requests[r];
    std::string text = ready_deck(request.render(request.points, 1.0), pool_);
    std::string key = sha256_hex(text);
    std::vector<int> missing;
    for (int point : request.points) {
      if (auto values = cache_.load(key, point)) {
        results[r][point] = PointResult{true, *values, ""};
        ++stats_.points_cached;
        continue;
      }
      std::string alone = ready_deck(request.render({point}, 2.0), pool_);
      if (auto values = cache_.load(sha256_hex(alone), point)) {
        results[r][point] = PointResult{true, *values, ""};
        ++stats_.points_cached;
        continue;
      }
      missing.push_back(point);
    }
    if (missing.empty()) continue;
    if (missing.size() == request.points.size()) {
      first.push_back({r, missing, text, key});
    } else {
      std::string subset = ready_deck(request.render(missing, 1.0), pool_);
      first.push_back({r, missing, subset, sha256_hex(subset)});
    }
  }

  // FIRST RUN
  std::vector<std::pair<std::size_t, int>> failed;
  execute(first, requests, batch, results, &failed);

  // ALONE, TWICE THE STOP TIME
  std::vector<Job> again;
  for (const auto& [r, point] : failed) {
    std::string text = ready_deck(requests[r].render({point}, 2.0), pool_);
    again.push_back({r, {point}, text, sha256_hex(text)});
    ++stats_.reruns;
  }
  execute(again, requests, batch.empty() ? "points alone" : batch + ", points alone", results, nullptr);
  return results;
}

}  // namespace gipicap::spice
