#include "spice/pool.h"

#include <fcntl.h>
#include <sys/file.h>
#include <sys/wait.h>
#include <unistd.h>

#include <atomic>
#include <chrono>
#include <cstring>
#include <fstream>
#include <mutex>
#include <sstream>
#include <stdexcept>
#include <thread>

extern char** environ;

namespace gipicap::spice {

namespace fs = std::filesystem;

namespace {

std::string read_all(const fs::path& path) {
  std::ifstream in(path, std::ios::binary);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

void write_all(const fs::path& path, const std::string& text) {
  std::ofstream out(path, std::ios::binary | std::ios::trunc);
  out << text;
  if (!out) throw std::runtime_error("cannot write " + path.string());
}

RunOutput run_one(const fs::path& folder, const std::string& deck, const PoolOptions& options,
                  const std::vector<std::string>& environment) {
  write_all(folder / "deck.sp", deck);
  fs::path log = folder / "deck.log";

  auto start = std::chrono::steady_clock::now();
  RunOutput result;
  result.exit_status = run_program({options.ngspice, "-b", "deck.sp"}, environment, folder, log);
  result.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  result.output = read_all(log);
  if (result.exit_status == 127) result.output += "\nError: cannot start " + options.ngspice + "\n";
  return result;
}

}  // namespace

int run_program(const std::vector<std::string>& args, const std::vector<std::string>& environment,
                const fs::path& folder, const fs::path& log) {
  if (args.empty()) throw std::invalid_argument("run_program needs a program");
  std::vector<std::string> arg_copy = args, env_copy = environment;
  std::vector<char*> argv, env;
  for (std::string& arg : arg_copy) argv.push_back(arg.data());
  argv.push_back(nullptr);
  for (std::string& entry : env_copy) env.push_back(entry.data());
  env.push_back(nullptr);
  std::string folder_text = folder.string();
  std::string log_text = log.string();

  pid_t pid = fork();
  if (pid < 0) throw std::runtime_error("fork failed");
  if (pid == 0) {
    if (chdir(folder_text.c_str()) != 0) _exit(126);
    int fd = open(log_text.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    if (fd < 0) _exit(126);
    dup2(fd, 1);
    dup2(fd, 2);
    int null = open("/dev/null", O_RDONLY);
    if (null >= 0) dup2(null, 0);
    execvpe(argv[0], argv.data(), env.data());
    _exit(127);
  }
  int status = 0;
  while (waitpid(pid, &status, 0) < 0) {
    if (errno != EINTR) throw std::runtime_error("waitpid failed");
  }
  return WIFEXITED(status) ? WEXITSTATUS(status) : 128 + WTERMSIG(status);
}

fs::path models_folder(const PoolOptions& options) { return fs::absolute(options.runs / "models").lexically_normal(); }

std::string ready_deck(const std::string& deck, const PoolOptions& options) {
  return load_models(deck, models_folder(options), options.models);
}

std::vector<RunOutput> run_decks(const std::vector<std::string>& written, const PoolOptions& options,
                                 const DeckFinished& finished) {
  std::vector<RunOutput> results(written.size());
  if (written.empty()) return results;
  std::vector<std::string> decks;
  for (const std::string& deck : written) decks.push_back(ready_deck(deck, options));
  int workers = std::max(1, std::min<int>(options.workers, static_cast<int>(decks.size())));

  // Two runs in one folder would read each other's logs, so the second one stops here.
  fs::create_directories(options.runs);
  std::string lock_path = (options.runs / "lock").string();
  int lock = open(lock_path.c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0644);
  if (lock < 0) throw std::runtime_error("job pool: cannot open " + lock_path);
  if (flock(lock, LOCK_EX | LOCK_NB) != 0) {
    close(lock);
    throw std::runtime_error("job pool: another run holds " + options.runs.string() + "; give each run its own --build");
  }
  struct Unlock {
    int fd;
    ~Unlock() { close(fd); }
  } unlock{lock};

  std::vector<std::string> environment;
  for (char** entry = environ; *entry; ++entry) {
    std::string text = *entry;
    if (text.rfind("OMP_NUM_THREADS=", 0) == 0 || text.rfind("GIPICAP_ROOT=", 0) == 0 ||
        text.rfind("GIPICAP_MODELS=", 0) == 0)
      continue;
    environment.push_back(text);
  }
  environment.push_back("GIPICAP_MODELS=" + models_folder(options).string());
  environment.push_back("OMP_NUM_THREADS=1");
  environment.push_back("GIPICAP_ROOT=" + fs::absolute(options.project_root).lexically_normal().string());

  std::atomic<std::size_t> next{0};
  std::mutex report;
  std::vector<std::string> errors(workers);
  std::vector<std::thread> threads;
  for (int k = 0; k < workers; ++k) {
    threads.emplace_back([&, k] {
      try {
        fs::path folder = fs::absolute(options.runs / ("w" + std::to_string(k)));
        fs::create_directories(folder);
        write_all(folder / ".spiceinit", options.spiceinit);
        while (true) {
          std::size_t index = next++;
          if (index >= decks.size()) break;
          results[index] = run_one(folder, decks[index], options, environment);
          if (finished) {
            std::lock_guard<std::mutex> hold(report);
            finished(index);
          }
        }
      } catch (const std::exception& error) {
        errors[k] = error.what();
      }
    });
  }
  for (std::thread& thread : threads) thread.join();
  for (const std::string& error : errors)
    if (!error.empty()) throw std::runtime_error("job pool: " + error);
  return results;
}

}  // namespace gipicap::spice
