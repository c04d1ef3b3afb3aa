#include "net/pi_check.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <set>
#include <sstream>
#include <stdexcept>

#include "spice/digest.h"
#include "spice/pool.h"
#include "spice/template.h"
#include "util/text.h"

namespace gipicap::net {

namespace fs = std::filesystem;

namespace {

void check_positive(const std::string& what, double value) {
  if (std::isfinite(value) && value > 0) return;
  throw std::invalid_argument("pi check: " + what + " " + format_number("%g", value) + " is not positive");
}

void check_pi_values(const PiModel& pi) {
  for (double value : {pi.c1, pi.r, pi.c2})
    if (!std::isfinite(value) || value < 0)
      throw std::invalid_argument("pi check: the pi model holds a negative or non-finite value");
}

}  // namespace

std::string pi_check_deck(const RcNet& net, const std::map<std::string, double>& pin_capacitance, const PiModel& pi,
                          double r_driver, double ramp, double vdd, const fs::path& decks) {
  check_positive("driver resistance", r_driver);
  check_positive("ramp", ramp);
  check_positive("vdd", vdd);
  check_pi_values(pi);
  if (net.name.find_first_of("\r\n") != std::string::npos)
    throw std::invalid_argument("pi check: the net name runs over more than one line");
  RootedTree tree = rooted_tree(net, pin_capacitance);

  // whole tree
  std::ostringstream tree_lines;
  double total_farads = 0;
  for (std::size_t k = 0; k < tree.node.size(); ++k) {
    std::string node = "t" + std::to_string(k);
    if (tree.node[k].find_first_of("\r\n") != std::string::npos)
      throw std::invalid_argument("pi check: a node name runs over more than one line");
    tree_lines << "* " << node << " " << tree.node[k] << "\n";
    // ngspice raises a 0 Ohm resistor to 1e-12 Ohm with a warning, which leaves the delay as it is
    if (k > 0)
      tree_lines << "rt" << k << " t" << tree.parent[k] << " " << node << " " << spice::format_si(tree.ohms[k]) << "\n";
    if (tree.capacitance[k] > 0) {
      tree_lines << "ct" << k << " " << node << " 0 " << spice::format_si(tree.capacitance[k]) << "\n";
      total_farads += tree.capacitance[k];
    }
  }

  // pi model
  std::ostringstream pi_lines;
  if (pi.c1 > 0) pi_lines << "cp1 p1 0 " << spice::format_si(pi.c1) << "\n";
  if (pi.r > 0 && pi.c2 > 0) {
    pi_lines << "rp p1 p2 " << spice::format_si(pi.r) << "\n";
    pi_lines << "cp2 p2 0 " << spice::format_si(pi.c2) << "\n";
  } else if (pi.c2 > 0) {
    pi_lines << "cp2 p1 0 " << spice::format_si(pi.c2) << "\n";
  }

  // After the ramp each driving point crosses 50 % within its Elmore delay, r_driver times
  // all the capacitance; five times that leaves margin.
  double elmore = r_driver * std::max(total_farads, pi.c1 + pi.c2);
  double stop = ramp + 5 * elmore;

  spice::Values values;
  values.text("net", net.name);
  values.seconds("ramp", ramp);
  values.volts("vdd", vdd);
  values.text("r_driver", spice::format_si(r_driver));
  values.text("tree", tree_lines.str());
  values.text("pi", pi_lines.str());
  values.seconds("step", stop / 4000);
  values.seconds("stop", stop);
  values.volts("half", vdd / 2);
  values.seconds("midpoint", ramp / 2);
  return spice::Template::load(decks / "pi_check.sp").render(values);
}

PiCheck parse_pi_check(const std::string& output, int exit_status) {
  if (exit_status != 0) throw std::runtime_error("pi check: ngspice stopped with status " + std::to_string(exit_status));
  const std::set<std::string> names = {"tree_delay", "pi_delay"};
  std::map<std::string, double> values;
  std::istringstream in(output);
  std::string raw;
  while (std::getline(in, raw)) {
    std::string line = spice::trim(raw);
    if (spice::starts_with(line, "Error") || spice::starts_with(line, "error:") ||
        line.find("simulation(s) aborted") != std::string::npos)
      throw std::runtime_error("pi check: " + line);
    if (!spice::starts_with(line, "gipicap ")) continue;
    std::string pair = spice::trim(line.substr(8));
    std::size_t equals = pair.find('=');
    if (equals == std::string::npos || pair.find_first_of(" \t") != std::string::npos)
      throw std::runtime_error("pi check: line does not parse: " + line);
    std::string name = pair.substr(0, equals);
    std::string text = pair.substr(equals + 1);
    if (!names.count(name)) throw std::runtime_error("pi check: unknown value " + name + ": " + line);
    if (values.count(name)) throw std::runtime_error("pi check: " + name + " printed twice");
    errno = 0;
    char* stop = nullptr;
    double value = std::strtod(text.c_str(), &stop);
    if (text.empty() || stop != text.c_str() + text.size() || errno == ERANGE || !std::isfinite(value))
      throw std::runtime_error("pi check: garbled value for " + name + ": '" + text + "'");
    values[name] = value;
  }
  for (const std::string& name : names)
    if (!values.count(name)) throw std::runtime_error("pi check: ngspice printed no " + name);
  return {values.at("tree_delay"), values.at("pi_delay")};
}

PiCheck check_pi(const RcNet& net, const std::map<std::string, double>& pin_capacitance, const PiModel& pi,
                 double r_driver, double ramp, double vdd, const fs::path& folder, const fs::path& decks) {
  std::string deck = pi_check_deck(net, pin_capacitance, pi, r_driver, ramp, vdd, decks);
  spice::PoolOptions options;
  options.workers = 1;
  options.runs = folder;
  options.project_root = fs::current_path();
  options.spiceinit = spice::read_text(decks / "spiceinit");
  spice::RunOutput run = spice::run_decks({deck}, options).front();
  return parse_pi_check(run.output, run.exit_status);
}

PiCheck check_pi(const RcNet& net, const std::map<std::string, double>& pin_capacitance, double r_driver,
                 double ramp, double vdd, const fs::path& folder, const fs::path& decks) {
  return check_pi(net, pin_capacitance, pi_model(net, pin_capacitance), r_driver, ramp, vdd, folder, decks);
}

}  // namespace gipicap::net
