#include "spice/models.h"

#include <unistd.h>

#include <algorithm>
#include <cctype>
#include <fstream>
#include <map>
#include <memory>
#include <mutex>
#include <sstream>
#include <stdexcept>
#include <thread>

#include "util/text.h"

namespace gipicap::spice {

namespace fs = std::filesystem;

namespace {

// STATEMENTS

// one statement: its lines as written, comment lines left out, and its words
struct Statement {
  std::string text;
  std::vector<std::string> words;
};

// the words of a line up to an inline comment, which starts with a lone $ or a ;
std::vector<std::string> line_words(const std::string& line) {
  std::vector<std::string> words = deck_words(line);
  for (std::size_t i = 0; i < words.size(); ++i)
    if (words[i] == "$" || (!words[i].empty() && words[i][0] == ';')) {
      words.resize(i);
      break;
    }
  return words;
}

std::vector<Statement> statements(const std::string& text) {
  std::vector<Statement> out;
  std::istringstream in(text);
  std::string line;
  while (std::getline(in, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    std::size_t first = line.find_first_not_of(" \t");
    if (first == std::string::npos || line[first] == '*') continue;
    if (line[0] == '+') {
      if (out.empty()) throw std::runtime_error("continuation line with no statement before it: " + line);
      out.back().text += "\n" + line;
      for (std::string& word : line_words(line.substr(1))) out.back().words.push_back(word);
      continue;
    }
    std::vector<std::string> words = line_words(line);
    if (!words.empty() && !words.front().empty()) out.push_back({line, words});
  }
  return out;
}

std::string head(const Statement& statement) { return lower_case(statement.words.front()); }

bool is_include(const Statement& statement) {
  std::string word = head(statement);
  return ((word == ".include" || word == ".inc") && statement.words.size() >= 2) ||
         (word == ".lib" && statement.words.size() >= 3);
}

// a model's name without the bin number, which instances leave out
std::string unbinned(const std::string& name) {
  std::size_t dot = name.find_last_of('.');
  if (dot == std::string::npos || dot + 1 == name.size()) return name;
  for (std::size_t i = dot + 1; i < name.size(); ++i)
    if (!std::isdigit(static_cast<unsigned char>(name[i]))) return name;
  return name.substr(0, dot);
}

// The subcircuit or model that an element line names: the last plain word of X, the model of
// M (after four nodes), of D (after two) and of R and C when a name stands there for a value.
std::string element_target(const Statement& statement) {
  const std::vector<std::string>& w = statement.words;
  char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(w.front()[0])));
  auto plain = [](const std::string& word) {
    return !word.empty() && word.find('=') == std::string::npos && lower_case(word) != "params:";
  };
  if (kind == 'x') {
    for (std::size_t i = w.size(); i-- > 1;)
      if (plain(w[i])) return lower_case(w[i]);
    return "";
  }
  if (kind == 'm' && w.size() > 5 && plain(w[5])) return lower_case(w[5]);
  if (kind == 'd' && w.size() > 3 && plain(w[3])) return lower_case(w[3]);
  if ((kind == 'r' || kind == 'c') && w.size() > 3 && plain(w[3]) &&
      std::isalpha(static_cast<unsigned char>(w[3][0])))
    return lower_case(w[3]);
  return "";
}

// a name an included file gives, relative to the file that includes it
struct Target {
  std::string shown;
  fs::path path;
};

Target target_of(const std::string& including_shown, const fs::path& including_path, const std::string& name) {
  Target target{name, expand_environment(name)};
  if (target.path.is_relative()) {
    target.path = including_path.parent_path() / target.path;
    target.shown = including_shown.substr(0, including_shown.find_last_of('/') + 1) + name;
  }
  return target;
}

// KIT FILES

struct Step {
  bool own = false;  // a statement of the file itself, else an include
  std::string text;
  std::string shown;
  fs::path path;
  std::string section;
};

// size and modification time, so that a file changed while the process runs is read again
struct Stamp {
  std::uintmax_t size = 0;
  fs::file_time_type time;
  bool operator==(const Stamp& other) const { return size == other.size && time == other.time; }
};

Stamp stamp_of(const fs::path& path) { return {fs::file_size(path), fs::last_write_time(path)}; }

struct KitFile {
  Stamp stamp;
  std::string shown;
  fs::path path;
  std::string section;
  std::string sha256;
  std::vector<Step> steps;
  std::set<std::string> defines;  // subcircuits and models, bins under their plain name too
  std::map<std::string, std::set<std::string>> uses;  // words of the element lines of each subcircuit
  bool includes = false;
};

std::shared_ptr<const KitFile> parse_kit_file(const std::string& shown, const fs::path& path,
                                              const std::string& section) {
  auto file = std::make_shared<KitFile>();
  file->shown = shown;
  file->path = path;
  file->section = section;
  if (!fs::is_regular_file(path)) throw std::runtime_error("model file " + shown + " does not exist");
  file->stamp = stamp_of(path);
  std::string text = read_text(path);
  file->sha256 = sha256_hex(text);

  std::string wanted = lower_case(section);
  bool inside = section.empty(), found = section.empty();
  int depth = 0;
  std::string subckt;
  for (const Statement& statement : statements(text)) {
    std::string word = head(statement);
    if (!section.empty()) {
      if (word == ".lib" && statement.words.size() == 2) {
        if (inside) throw std::runtime_error(shown + " opens section " + statement.words[1] + " inside section " + section);
        inside = lower_case(statement.words[1]) == wanted;
        found = found || inside;
        continue;
      }
      if (word == ".endl") {
        inside = false;
        continue;
      }
      if (!inside) continue;
    }
    if (word == ".subckt" && statement.words.size() >= 2) {
      if (depth == 0) {
        subckt = lower_case(statement.words[1]);
        file->defines.insert(subckt);
      }
      ++depth;
      continue;
    }
    if (word == ".ends") {
      if (depth == 0) throw std::runtime_error(shown + " has an .ends outside any .subckt");
      --depth;
      continue;
    }
    if (depth > 0) {
      if (word[0] != '.')
        for (std::size_t i = 1; i < statement.words.size(); ++i)
          if (statement.words[i].find('=') == std::string::npos)
            file->uses[subckt].insert(lower_case(statement.words[i]));
      continue;
    }
    if (word == ".model" && statement.words.size() >= 2) {
      std::string name = lower_case(statement.words[1]);
      file->defines.insert(name);
      file->defines.insert(unbinned(name));
    }
    if (is_include(statement)) {
      Target target = target_of(shown, path, statement.words[1]);
      file->steps.push_back({false, "", target.shown, target.path, word == ".lib" ? statement.words[2] : ""});
      file->includes = true;
      continue;
    }
    file->steps.push_back({true, statement.text, "", {}, ""});
  }
  if (!found) throw std::runtime_error(shown + " has no section " + section);
  if (inside && !section.empty()) throw std::runtime_error("section " + section + " of " + shown + " has no .endl");
  if (depth != 0) throw std::runtime_error(shown + " ends inside a .subckt");
  return file;
}

std::mutex memo_mutex;

std::shared_ptr<const KitFile> kit_file(const std::string& shown, const fs::path& path, const std::string& section) {
  static std::map<std::string, std::shared_ptr<const KitFile>> files;
  std::string key = fs::weakly_canonical(path).string() + "#" + lower_case(section);
  {
    std::lock_guard<std::mutex> hold(memo_mutex);
    auto found = files.find(key);
    if (found != files.end() && found->second->shown == shown && fs::is_regular_file(path) &&
        found->second->stamp == stamp_of(path))
      return found->second;
  }
  std::shared_ptr<const KitFile> file = parse_kit_file(shown, path, section);
  std::lock_guard<std::mutex> hold(memo_mutex);
  files[key] = file;
  return file;
}

std::shared_ptr<const KitFile> child_of(const Step& step) { return kit_file(step.shown, step.path, step.section); }

// every file of the section below file, depth first, in the kit's order
void reach(const std::shared_ptr<const KitFile>& file, std::vector<std::shared_ptr<const KitFile>>& out, int depth) {
  if (depth > 32) throw std::runtime_error("the includes below " + file->shown + " nest deeper than 32 files");
  out.push_back(file);
  for (const Step& step : file->steps)
    if (!step.own) reach(child_of(step), out, depth + 1);
}

// TRIMMED INCLUDE

// kept files by path and section, so that a file read again in between is still known
std::string file_key(const KitFile& file) { return file.path.lexically_normal().string() + "#" + lower_case(file.section); }

struct Trim {
  std::set<std::string> kept;
  std::ostringstream text;
  std::vector<IncludedFile> files;
};

void add_file(Trim& trim, const KitFile& file) {
  for (const IncludedFile& listed : trim.files)
    if (listed.path == file.path) return;
  trim.files.push_back({file.shown, file.path, file.sha256});
}

void emit(Trim& trim, const KitFile& file) {
  for (const Step& step : file.steps) {
    if (step.own) {
      trim.text << step.text << "\n";
      continue;
    }
    std::shared_ptr<const KitFile> child = child_of(step);
    bool model_file = !child->defines.empty();
    if (model_file && !trim.kept.count(file_key(*child))) continue;
    add_file(trim, *child);
    if (child->includes) {
      emit(trim, *child);
      continue;
    }
    if (!child->section.empty())
      trim.text << ".lib \"" << child->shown << "\" " << child->section << "\n";
    else
      trim.text << ".include \"" << child->shown << "\"\n";
  }
}

}  // namespace

ModelInclude model_include(const std::string& library, const std::string& section, const std::set<std::string>& devices,
                           ModelLoading loading) {
  ModelInclude include;
  fs::path path = expand_environment(library);
  std::vector<std::shared_ptr<const KitFile>> all;
  reach(kit_file(library, path, section), all, 0);
  if (loading == ModelLoading::whole) {
    include.text = "* Written by Gipicap: section " + section + " of " + library + " as a whole; do not edit.\n" +
                   ".lib \"" + library + "\" " + section + "\n";
    Trim listed;
    for (const auto& file : all) add_file(listed, *file);
    include.files = listed.files;
  } else {
    for (const auto& file : all)
      if (file->includes && !file->defines.empty())
        throw std::runtime_error(file->shown +
                                 " both defines devices and includes files, which the trimmed models do not follow");
    std::set<std::string> defined;
    for (const auto& file : all) defined.insert(file->defines.begin(), file->defines.end());
    std::vector<std::string> missing;
    for (const std::string& device : devices)
      if (!defined.count(device)) missing.push_back(device);
    if (!missing.empty())
      throw std::runtime_error("no file of section " + section + " of " + library + " defines " + join_words(missing));

    // the devices and what their subcircuits use, then every file that defines one of them
    std::set<std::string> needed;
    std::vector<std::string> pending(devices.begin(), devices.end());
    while (!pending.empty()) {
      std::string name = pending.back();
      pending.pop_back();
      if (!needed.insert(name).second) continue;
      for (const auto& file : all) {
        auto uses = file->uses.find(name);
        if (uses == file->uses.end()) continue;
        for (const std::string& word : uses->second)
          if (defined.count(word) && !needed.count(word)) pending.push_back(word);
      }
    }
    Trim trim;
    for (const auto& file : all)
      if (std::any_of(file->defines.begin(), file->defines.end(),
                      [&](const std::string& name) { return needed.count(name) > 0; }))
        trim.kept.insert(file_key(*file));

    include.devices.assign(devices.begin(), devices.end());
    trim.text << "* Written by Gipicap: section " << section << " of " << library
              << " with only the model files that define " << join_words(include.devices)
              << " or what they use; do not edit.\n";
    add_file(trim, *all.front());
    emit(trim, *all.front());
    include.text = trim.text.str();
    include.files = trim.files;
  }
  include.name = lower_case(section) + "-" + sha256_hex(include.text).substr(0, 16) + ".spice";
  return include;
}

namespace {

// NETLISTS

struct Netlist {
  Stamp stamp;
  std::map<std::string, std::set<std::string>> subckts;  // name, what its instances name
  std::vector<fs::path> includes;
};

// the subcircuits of netlist text, with the top level under "" and the control block left out
Netlist parse_netlist(const std::string& text, const std::string& shown, const fs::path& path) {
  Netlist netlist;
  std::vector<std::string> open;
  bool control = false;
  for (const Statement& statement : statements(text)) {
    std::string word = head(statement);
    if (word == ".control") control = true;
    if (word == ".endc") control = false;
    if (control || word == ".endc") continue;
    if (word == ".end") break;
    if (word == ".subckt" && statement.words.size() >= 2) {
      open.push_back(lower_case(statement.words[1]));
      netlist.subckts[open.back()];
      continue;
    }
    if (word == ".ends") {
      if (open.empty()) throw std::runtime_error(shown + " has an .ends outside any .subckt");
      open.pop_back();
      continue;
    }
    if ((word == ".include" || word == ".inc") && statement.words.size() >= 2) {
      netlist.includes.push_back(target_of(shown, path, statement.words[1]).path);
      continue;
    }
    if (word[0] == '.') continue;
    std::string target = element_target(statement);
    if (!target.empty()) netlist.subckts[open.empty() ? "" : open.back()].insert(target);
  }
  if (!open.empty()) throw std::runtime_error(shown + " ends inside .subckt " + open.back());
  return netlist;
}

std::shared_ptr<const Netlist> netlist_file(const fs::path& path) {
  static std::map<std::string, std::shared_ptr<const Netlist>> files;
  std::string key = fs::weakly_canonical(path).string();
  {
    std::lock_guard<std::mutex> hold(memo_mutex);
    auto found = files.find(key);
    if (found != files.end() && fs::is_regular_file(path) && found->second->stamp == stamp_of(path))
      return found->second;
  }
  if (!fs::is_regular_file(path)) throw std::runtime_error("netlist " + path.string() + " does not exist");
  Netlist parsed = parse_netlist(read_text(path), path.string(), path);
  parsed.stamp = stamp_of(path);
  auto netlist = std::make_shared<const Netlist>(std::move(parsed));
  std::lock_guard<std::mutex> hold(memo_mutex);
  files[key] = netlist;
  return netlist;
}

// subcircuits of the netlist and of every file it includes, the first definition of a name kept
void gather(const Netlist& netlist, std::map<std::string, std::set<std::string>>& subckts, int depth) {
  if (depth > 32) throw std::runtime_error("netlist includes nest deeper than 32 files");
  for (const auto& [name, uses] : netlist.subckts)
    if (!name.empty()) subckts.emplace(name, uses);
  for (const fs::path& path : netlist.includes) gather(*netlist_file(path), subckts, depth + 1);
}

std::set<std::string> closure(const std::map<std::string, std::set<std::string>>& subckts,
                              std::vector<std::string> pending) {
  std::set<std::string> devices, seen;
  while (!pending.empty()) {
    std::string name = pending.back();
    pending.pop_back();
    if (!seen.insert(name).second) continue;
    auto found = subckts.find(name);
    if (found == subckts.end()) {
      devices.insert(name);
      continue;
    }
    pending.insert(pending.end(), found->second.begin(), found->second.end());
  }
  return devices;
}

void write_once(const fs::path& path, const std::string& text) {
  if (fs::is_regular_file(path) && read_text(path) == text) return;
  fs::create_directories(path.parent_path());
  std::ostringstream name;
  name << path.filename().string() << ".tmp." << getpid() << "." << std::this_thread::get_id();
  fs::path temporary = path.parent_path() / name.str();
  {
    std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
    out << text;
    if (!out) throw std::runtime_error("cannot write " + temporary.string());
  }
  fs::rename(temporary, path);
}

}  // namespace

std::set<std::string> deck_devices(const std::string& deck) {
  std::size_t title = deck.find('\n');
  std::string body = title == std::string::npos ? "" : deck.substr(title + 1);
  Netlist top = parse_netlist(body, "the deck", fs::current_path() / "deck.sp");
  std::map<std::string, std::set<std::string>> subckts;
  gather(top, subckts, 0);
  auto found = top.subckts.find("");
  if (found == top.subckts.end()) return {};
  return closure(subckts, {found->second.begin(), found->second.end()});
}

std::set<std::string> netlist_devices(const std::string& netlist, const std::vector<std::string>& names) {
  std::map<std::string, std::set<std::string>> subckts;
  gather(*netlist_file(expand_environment(netlist)), subckts, 0);
  std::vector<std::string> pending;
  for (const std::string& name : names) {
    if (!subckts.count(lower_case(name))) throw std::runtime_error(netlist + " has no subcircuit " + name);
    pending.push_back(lower_case(name));
  }
  return closure(subckts, pending);
}

std::string load_models(const std::string& deck, const fs::path& folder, ModelLoading loading) {
  std::istringstream in(deck);
  std::string line;
  std::ostringstream out;
  int found = 0;
  while (std::getline(in, line)) {
    std::vector<std::string> words = deck_words(line);
    if (words.size() != 3 || lower_case(words[0]) != ".lib") {
      out << line << "\n";
      continue;
    }
    if (++found > 1) throw std::runtime_error("the deck loads two .lib sections");
    if (folder.empty()) throw std::runtime_error("no folder is given for the deck's model include");
    std::set<std::string> devices;
    if (loading == ModelLoading::trimmed) devices = deck_devices(deck);
    ModelInclude include = model_include(words[1], words[2], devices, loading);
    write_once(folder / include.name, include.text);

    out << "* models: section " << words[2] << " of " << words[1];
    if (loading == ModelLoading::whole)
      out << " as a whole\n";
    else
      out << ", the files that define " << join_words(include.devices) << "\n";
    for (const IncludedFile& file : include.files) out << "* sha256 " << file.sha256 << " " << file.shown << "\n";
    out << ".include \"$GIPICAP_MODELS/" << include.name << "\"\n";
  }
  std::string text = out.str();
  if (!deck.empty() && deck.back() != '\n' && !text.empty()) text.pop_back();
  return text;
}

}  // namespace gipicap::spice
