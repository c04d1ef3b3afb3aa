#include "verify/opensta.h"

#include <unistd.h>

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include "spice/digest.h"
#include "spice/pool.h"
#include "util/text.h"

extern char** environ;

namespace gipicap::verify {

namespace fs = std::filesystem;

namespace {

const char* const kEdges[] = {"rise", "fall"};
const std::string kDriver = "driver";

// REQUEST

// Tcl reads each field inside braces, where a brace or a backslash would end or escape it.
std::string braced(const std::string& text, const std::string& what) {
  if (text.empty()) throw OpenStaError(what + " is empty");
  if (text.find_first_of("{}\\\r\n") != std::string::npos)
    throw OpenStaError(what + " '" + text + "' holds a brace, backslash or newline");
  return "{" + text + "}";
}

// The output splits on blanks, so a name must have none.
std::string name_field(const std::string& name, const std::string& what) {
  std::string field = braced(name, what);
  if (name.find_first_of(" \t\v\f") != std::string::npos) throw OpenStaError(what + " '" + name + "' holds a blank");
  return field;
}

// PARSING

struct Point {
  std::size_t net = 0;
  int edge = 0;
  std::size_t sink = 0;  // 0 for the driver, k for sink k
};

std::string point_name(std::size_t sink) { return sink == 0 ? kDriver : "sink" + std::to_string(sink); }

bool parse_index(const std::string& digits, std::size_t& value) {
  if (digits.empty() || digits.size() > 6 || digits.find_first_not_of("0123456789") != std::string::npos ||
      digits[0] == '0')
    return false;
  value = std::stoul(digits);
  return true;
}

// "key=value" with the key it must have
bool field(const std::string& word, const std::string& key, std::string& value) {
  if (word.compare(0, key.size() + 1, key + "=") != 0) return false;
  value = word.substr(key.size() + 1);
  return !value.empty();
}

// RUNNING

void write_text(const fs::path& path, const std::string& text) {
  std::ofstream out(path, std::ios::binary | std::ios::trunc);
  out << text;
  out.close();
  if (!out) throw OpenStaError("cannot write " + path.string());
}

struct Output {
  int exit_status = -1;
  std::string text;
};

Output run_sta(const StaRun& run, const fs::path& request, const fs::path& log) {
  std::vector<std::string> environment;
  for (char** entry = environ; *entry; ++entry) {
    std::string text = *entry;
    if (text.rfind("HOME=", 0) == 0 || text.rfind("GIPICAP_DCALC=", 0) == 0) continue;
    environment.push_back(text);
  }
  environment.push_back("GIPICAP_DCALC=" + fs::absolute(request).string());
  int status = 0;
  try {
    status = spice::run_program({run.program, "-no_init", "-no_splash", "-exit", run.script.string()}, environment,
                                fs::current_path(), log);
  } catch (const std::runtime_error& error) {
    throw OpenStaError("cannot run " + run.program + ": " + error.what());
  }
  std::string log_text = log.string();

  Output output;
  output.exit_status = status;
  output.text = fs::exists(log) ? spice::read_text(log) : "";
  if (output.exit_status == 126) output.text += "\nError: cannot write " + log_text + "\n";
  if (output.exit_status == 127) output.text += "\nError: cannot start " + run.program + "\n";
  return output;
}

}  // namespace

StaNet sta_net(const net::RcNet& net, const std::string& related_pin, const std::vector<std::string>& edges) {
  StaNet out{net.name, net.driver.instance, related_pin, net.driver.pin, {}, edges};
  for (const net::Connection& sink : net.sinks) out.sinks.push_back(sink.port ? sink.node : sink.instance + "/" + sink.pin);
  return out;
}

std::string dcalc_request(const StaRun& run, const std::vector<StaNet>& nets) {
  if (run.liberty.empty()) throw OpenStaError("the request names no Liberty file");
  if (!std::isfinite(run.slew_ns) || run.slew_ns <= 0)
    throw OpenStaError("the input slew " + format_number("%.17g", run.slew_ns) + " ns is not positive");
  if (nets.empty()) throw OpenStaError("the request names no net");

  std::ostringstream out;
  out << "# gipicap dcalc request\n";
  out << "set liberty_files {\n";
  for (const fs::path& path : run.liberty) out << "  " << braced(path.string(), "Liberty path") << "\n";
  out << "}\n";
  out << "set verilog_file " << braced(run.verilog.string(), "Verilog path") << "\n";
  out << "set design " << name_field(run.design, "design name") << "\n";
  out << "set spef_file " << braced(run.spef.string(), "SPEF path") << "\n";
  out << "set input_slew " << format_number("%.17g", run.slew_ns) << "\n";

  std::set<std::string> seen;
  out << "set nets {\n";
  for (const StaNet& net : nets) {
    std::string where = "net '" + net.net + "'";
    out << "  {" << name_field(net.net, "net name");
    if (!seen.insert(net.net).second) throw OpenStaError(where + " is in the request twice");
    out << " " << name_field(net.instance, where + ": driver instance");
    out << " " << name_field(net.related_pin, where + ": related pin");
    out << " " << name_field(net.pin, where + ": output pin") << " {";
    for (std::size_t k = 0; k < net.sinks.size(); ++k)
      out << (k ? " " : "") << name_field(net.sinks[k], where + ": sink " + std::to_string(k + 1));
    out << "} {";
    if (net.edges.empty()) throw OpenStaError(where + " asks for no output edge");
    std::set<std::string> edges;
    for (const std::string& edge : net.edges) {
      if (edge != "rise" && edge != "fall") throw OpenStaError(where + ": no output edge " + edge);
      if (!edges.insert(edge).second) throw OpenStaError(where + " asks for the " + edge + " edge twice");
      out << (edges.size() > 1 ? " " : "") << edge;
    }
    out << "}}\n";
  }
  out << "}\n";
  return out.str();
}

std::vector<StaResult> parse_dcalc(const std::string& output, int exit_status, const std::vector<StaNet>& nets) {
  std::map<std::string, std::size_t> index;
  for (std::size_t i = 0; i < nets.size(); ++i) {
    if (!index.emplace(nets[i].net, i).second) throw OpenStaError("net " + nets[i].net + " is in the request twice");
    if (nets[i].edges.empty()) throw OpenStaError("net " + nets[i].net + " asks for no output edge");
  }

  // figures by net, edge, point and name
  std::vector<std::map<std::pair<int, std::size_t>, std::map<std::string, double>>> values(nets.size());
  std::string first_error;

  std::istringstream in(output);
  std::string raw;
  while (std::getline(in, raw)) {
    std::string line = spice::trim(raw);
    if (spice::starts_with(line, "Error") || spice::starts_with(line, "Warning")) {
      if (first_error.empty()) first_error = line;
      continue;
    }
    if (!spice::starts_with(line, "gipicap")) continue;

    std::istringstream words(line);
    std::string head, net_word, edge_word, point_word;
    words >> head >> net_word >> edge_word >> point_word;
    std::string net_text, edge_text, point_text;
    if (head != "gipicap" || !field(net_word, "net", net_text) || !field(edge_word, "edge", edge_text) ||
        !field(point_word, "point", point_text))
      throw OpenStaError("line does not parse: " + line);

    auto found = index.find(net_text);
    if (found == index.end()) throw OpenStaError("net " + net_text + " is not in the request: " + line);
    const StaNet& net = nets[found->second];
    std::string where = "net " + net_text + " edge " + edge_text;
    if (edge_text != "rise" && edge_text != "fall") throw OpenStaError(where + ": no such edge: " + line);
    Point point{found->second, edge_text == "rise" ? 0 : 1, 0};
    if (std::find(net.edges.begin(), net.edges.end(), edge_text) == net.edges.end())
      throw OpenStaError(where + ": the request asks for no " + edge_text + " edge: " + line);
    where += " " + point_text;
    if (point_text != kDriver &&
        (point_text.compare(0, 4, "sink") != 0 || !parse_index(point_text.substr(4), point.sink) ||
         point.sink > net.sinks.size()))
      throw OpenStaError(where + ": no such point: " + line);

    std::set<std::string> expected = {"delay", "slew"};
    if (point.sink == 0) expected.insert("ceff");
    std::map<std::string, double> figures;
    std::string pair;
    while (words >> pair) {
      std::size_t equals = pair.find('=');
      if (equals == std::string::npos || equals == 0) throw OpenStaError(where + ": line does not parse: " + line);
      std::string name = pair.substr(0, equals);
      std::string text = pair.substr(equals + 1);
      if (!expected.count(name)) throw OpenStaError(where + ": no such figure " + name + ": " + line);
      if (figures.count(name)) throw OpenStaError(where + " " + name + ": printed twice in one line: " + line);
      errno = 0;
      char* stop = nullptr;
      double value = std::strtod(text.c_str(), &stop);
      if (text.empty() || stop != text.c_str() + text.size() || errno == ERANGE)
        throw OpenStaError(where + " " + name + ": garbled value '" + text + "'");
      if (!std::isfinite(value)) throw OpenStaError(where + " " + name + ": value '" + text + "' is not finite");
      if (value < 0) throw OpenStaError(where + " " + name + ": value '" + text + "' is negative");
      figures[name] = value;
    }
    for (const std::string& name : expected)
      if (!figures.count(name)) throw OpenStaError(where + ": no " + name + ": " + line);
    auto& slot = values[point.net];
    if (!slot.emplace(std::make_pair(point.edge, point.sink), figures).second)
      throw OpenStaError(where + ": printed twice");
  }

  std::string after = first_error.empty() ? "" : " (" + first_error + ")";
  if (exit_status != 0) throw OpenStaError("sta stopped with status " + std::to_string(exit_status) + after);
  auto asked = [&](std::size_t i, int edge) {
    return std::find(nets[i].edges.begin(), nets[i].edges.end(), kEdges[edge]) != nets[i].edges.end();
  };
  for (std::size_t i = 0; i < nets.size(); ++i)
    for (int edge : {0, 1})
      for (std::size_t sink = 0; sink <= nets[i].sinks.size() && asked(i, edge); ++sink)
        if (!values[i].count({edge, sink}))
          throw OpenStaError("net " + nets[i].net + " edge " + kEdges[edge] + " " + point_name(sink) + ": not printed" +
                             after);
  if (!first_error.empty()) throw OpenStaError("sta reported: " + first_error);

  std::vector<StaResult> results(nets.size());
  for (std::size_t i = 0; i < nets.size(); ++i)
    for (int edge : {0, 1}) {
      if (!asked(i, edge)) continue;
      StaEdge& out = edge == 0 ? results[i].rise : results[i].fall;
      const auto& driver = values[i].at({edge, 0});
      out.driver = {driver.at("delay") * 1e-9, driver.at("slew") * 1e-9};
      out.ceff = driver.at("ceff") * 1e-12;
      for (std::size_t sink = 1; sink <= nets[i].sinks.size(); ++sink) {
        const auto& figures = values[i].at({edge, sink});
        out.sinks.push_back({figures.at("delay") * 1e-9, figures.at("slew") * 1e-9});
      }
    }
  return results;
}

std::vector<StaResult> opensta_dcalc(const StaRun& run, const std::vector<StaNet>& nets) {
  std::string request = dcalc_request(run, nets);
  if (run.folder.empty()) throw OpenStaError("the run names no folder");
  std::error_code error;
  fs::create_directories(run.folder, error);
  if (error) throw OpenStaError("cannot make " + run.folder.string() + ": " + error.message());
  fs::path request_path = run.folder / "dcalc.request.tcl";
  fs::path log = run.folder / "dcalc.log";
  write_text(request_path, request);

  Output output = run_sta(run, request_path, log);
  try {
    return parse_dcalc(output.text, output.exit_status, nets);
  } catch (const OpenStaError& failure) {
    throw OpenStaError(std::string(failure.what()) + " (see " + log.string() + ")");
  }
}

}  // namespace gipicap::verify
