#include "spice/deck.h"

#include <algorithm>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

#include "spice/models.h"

namespace gipicap::spice {

namespace fs = std::filesystem;

DeckTemplates load_deck_templates(const fs::path& folder, const std::string& name) {
  DeckTemplates templates;
  templates.body = Template::load(folder / (name + ".sp"));
  templates.point = Template::load(folder / (name + ".point"));
  std::istringstream in(read_text(folder / (name + ".sp")));
  std::string line;
  while (std::getline(in, line)) {
    std::istringstream words(line);
    std::string star, key, word;
    int count = 0;
    if (!(words >> star >> key) || star != "*") continue;
    if (key == "windows" && words >> count) templates.windows = count;
    if ((key == "rise" || key == "fall") && words >> word >> count && word == "window")
      (key == "rise" ? templates.rise_window : templates.fall_window) = count;
  }
  if (templates.windows <= 0) throw std::runtime_error("deck template " + name + ".sp has no '* windows N' line");
  for (int window : {templates.rise_window, templates.fall_window})
    if (window < 0 || window >= templates.windows)
      throw std::runtime_error("deck template " + name + ".sp names an output window outside its windows");
  for (const Template* part : {&templates.body, &templates.point})
    for (const std::string& field : part->fields())
      if ((field == "rise_at" && !templates.rise_window) || (field == "fall_at" && !templates.fall_window))
        throw std::runtime_error("deck template " + name + " uses " + field + " but has no '* " + field.substr(0, 4) +
                                 " window N' line");
  return templates;
}

DeckSources deck_sources(const std::string& models, const std::string& section, const std::string& netlist,
                         const std::string& cell, const std::string& ngspice_version, const std::string& spiceinit,
                         ModelLoading loading) {
  DeckSources sources{models, section, netlist, "", {}, ""};
  std::ostringstream out;
  out << "* simulator " << ngspice_version << "\n";
  out << "* sha256 " << sha256_hex(spiceinit) << " .spiceinit\n";
  for (const IncludedFile& file : included_files(netlist, "")) out << "* sha256 " << file.sha256 << " " << file.shown << "\n";
  sources.provenance = out.str();
  if (!sources.provenance.empty() && sources.provenance.back() == '\n') sources.provenance.pop_back();

  std::set<std::string> devices = netlist_devices(netlist, {cell});
  sources.devices.assign(devices.begin(), devices.end());
  for (const IncludedFile& file : model_include(models, section, devices, loading).files)
    sources.model_digests += "* sha256 " + file.sha256 + " " + file.shown + "\n";
  return sources;
}

std::vector<std::string> subckt_ports(const std::string& netlist, const std::string& cell) {
  std::istringstream in(read_text(expand_environment(netlist)));
  std::string line, joined;
  bool inside = false;
  std::vector<std::string> ports;
  while (std::getline(in, line)) {
    if (inside) {
      if (!line.empty() && line[0] == '+') {
        joined += " " + line.substr(1);
        continue;
      }
      break;
    }
    std::istringstream words(line);
    std::string head, name;
    words >> head >> name;
    if (lower_case(head) == ".subckt" && name == cell) {
      inside = true;
      joined = line;
    }
  }
  if (!inside) throw std::runtime_error(netlist + " has no .subckt " + cell);
  std::istringstream words(joined);
  std::string word;
  words >> word >> word;
  while (words >> word) {
    if (word.find('=') != std::string::npos) break;
    ports.push_back(word);
  }
  return ports;
}

std::string render_deck(const DeckContext& c, const std::vector<DeckPoint>& points, double stop_scale) {
  if (points.empty()) throw std::runtime_error("a deck needs at least one point");
  const Corner& corner = *c.corner;
  const Thresholds& t = corner.thresholds;
  double vdd = corner.spec.vdd;
  double span_rise = (t.slew_upper_rise - t.slew_lower_rise) / 100.0;
  double span_fall = (t.slew_upper_fall - t.slew_lower_fall) / 100.0;
  double unit_time = corner.time_unit_seconds;
  double unit_cap = corner.capacitance_unit_farads;

  struct Stimulus {
    double ramp_rise, ramp_fall, ramp_fast, window, load, stop;
  };
  auto stimulus = [&](const DeckPoint& p) {
    Stimulus s;
    s.ramp_rise = p.slew * unit_time * t.slew_derate / span_rise;
    s.ramp_fall = p.slew * unit_time * t.slew_derate / span_fall;
    s.ramp_fast = c.fast_slew * unit_time * t.slew_derate / span_rise;
    s.load = p.load * unit_cap;
    double ns = c.cell->window.base_ns + c.cell->window.per_pf_ns * s.load / 1e-12 +
                2.0 * std::max(s.ramp_rise, s.ramp_fall) / 1e-9;
    s.window = ns * 1e-9 * stop_scale;
    s.stop = s.window * c.templates->windows;
    return s;
  };

  // POINT BLOCKS
  std::string blocks;
  for (const DeckPoint& p : points) {
    Stimulus s = stimulus(p);
    Values v;
    v.count("point", p.id);
    v.seconds("ramp_rise", s.ramp_rise);
    v.seconds("ramp_fall", s.ramp_fall);
    v.seconds("ramp_fast", s.ramp_fast);
    v.seconds("tw", s.window);
    v.farads("cload", s.load);
    v.seconds("step", c.cell->window.step_ps * 1e-12);
    v.seconds("stop", s.stop);
    v.volts("in_rise", vdd * t.input_rise / 100.0);
    v.volts("in_fall", vdd * t.input_fall / 100.0);
    v.volts("out_rise", vdd * t.output_rise / 100.0);
    v.volts("out_fall", vdd * t.output_fall / 100.0);
    v.volts("slew_low_rise", vdd * t.slew_lower_rise / 100.0);
    v.volts("slew_high_rise", vdd * t.slew_upper_rise / 100.0);
    v.volts("slew_low_fall", vdd * t.slew_lower_fall / 100.0);
    v.volts("slew_high_fall", vdd * t.slew_upper_fall / 100.0);
    v.text("out", c.cell->node(c.arc->pin));
    v.text("related", c.cell->node(c.arc->related_pin));
    if (c.templates->rise_window) {
      int rise = c.arc->inverting ? c.templates->fall_window : c.templates->rise_window;
      int fall = c.arc->inverting ? c.templates->rise_window : c.templates->fall_window;
      v.seconds("rise_at", rise * s.window);
      v.seconds("fall_at", fall * s.window);
    }
    blocks += c.templates->point.render(v, true);
  }

  // CIRCUIT
  Stimulus first = stimulus(points.front());
  std::string instance = "x1";
  for (const std::string& port : c.ports) instance += " " + c.cell->node(port);
  instance += " " + c.cell->name;
  std::string params = "ramp_rise=" + format_si(first.ramp_rise) + " ramp_fall=" + format_si(first.ramp_fall) +
                       " ramp_fast=" + format_si(first.ramp_fast) + " tw=" + format_si(first.window) +
                       " cload=" + format_si(first.load);

  Values v;
  v.text("cell", c.cell->name);
  v.text("arc", c.arc->label());
  v.text("corner", corner.spec.name);
  v.text("state", c.state->label());
  v.text("provenance", c.sources->provenance);
  v.text("models", "\"" + c.sources->models + "\"");
  v.text("section", c.sources->section);
  v.text("netlist", "\"" + c.sources->netlist + "\"");
  v.celsius("temperature", corner.spec.temperature);
  v.volts("vdd", vdd);
  v.text("instance", instance);
  v.text("params", params);
  v.text("points", blocks);

  // NODES OF THE ARC, FOR TEMPLATES THAT NAME THEM
  std::vector<std::string> fields = c.templates->body.fields();
  auto uses = [&](const std::string& field) { return std::find(fields.begin(), fields.end(), field) != fields.end(); };
  for (const auto& [pin, level] : c.state->levels) {
    if (uses("side_" + pin)) {
      v.volts("side_" + pin, level ? vdd : 0.0);
    } else if (!uses("sources")) {
      throw std::runtime_error(c.arc->deck + " sets no level for side pin " + pin);
    }
  }
  if (uses("out")) v.text("out", c.cell->node(c.arc->pin));
  if (uses("related")) v.text("related", c.cell->node(c.arc->related_pin));
  if (uses("data")) {
    if (c.state->data.empty()) throw std::runtime_error(c.arc->deck + " needs a data pin in side state " + c.state->label());
    v.text("data", c.cell->node(c.state->data));
  }
  if (uses("sources")) {
    std::string sources;
    for (const auto& [pin, level] : c.state->levels) {
      std::string node = c.cell->node(pin);
      sources += "vside_" + node + " " + node + " 0 " + format_si(level ? vdd : 0.0) + "\n";
    }
    if (!sources.empty()) sources.pop_back();
    v.text("sources", sources.empty() ? "* no side pins" : sources);
  }
  return c.templates->body.render(v);
}

}  // namespace gipicap::spice
