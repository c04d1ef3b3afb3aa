#include "timing/characterise.h"

#include <algorithm>
#include <cmath>
#include <memory>
#include <set>
#include <stdexcept>

#include "spice/deck.h"
#include "util/text.h"

namespace gipicap {

namespace {

struct Work {
  const CellSpec* cell;
  const ArcSpec* arc;
  const Corner* corner;
  std::shared_ptr<spice::DeckTemplates> templates;
  const spice::DeckSources* sources;
  std::vector<std::string> ports;
  std::vector<double> x, y;
  double fast_slew = 0;
  refine::Samples samples;                                 // tables, in the arc's order
  std::map<refine::Point, std::vector<double>> crossings;  // in the order of arc->crossings()
  ArcResult result;
  bool done = false;
};

}  // namespace

std::map<std::string, double> slowest_state(const std::vector<std::map<std::string, double>>& states,
                                            const ArcSpec& arc) {
  if (states.empty()) throw std::logic_error("a point has no side state");
  for (const auto& state : states)
    for (const std::string& name : arc.measures())
      if (!state.count(name)) throw std::logic_error("a side state lacks " + name);
  std::map<std::string, double> out;
  for (const std::string& name : arc.tables)
    for (const auto& state : states) {
      double value = state.at(name);
      auto [slot, fresh] = out.emplace(name, value);
      if (!fresh) slot->second = std::max(slot->second, value);
    }
  for (const std::string& name : arc.crossings()) {
    std::string delay = "cell_" + edge_of(name);
    const std::map<std::string, double>* slowest = &states.front();
    for (const auto& state : states)
      if (state.at(delay) > slowest->at(delay)) slowest = &state;
    out[name] = slowest->at(name);
  }
  return out;
}

std::string describe_worst_miss(const refine::Step& step, const ArcSpec& arc, const refine::Bound& bound) {
  if (step.misses.empty()) throw std::logic_error("no miss to describe");
  const refine::Miss* worst = nullptr;
  double worst_ratio = 0;
  for (const refine::Miss& miss : step.misses) {
    double allowed = std::max(bound.fraction * std::fabs(miss.simulated), bound.absolute);
    double ratio = std::fabs(miss.interpolated - miss.simulated) / allowed;
    if (!worst || ratio > worst_ratio) {
      worst = &miss;
      worst_ratio = ratio;
    }
  }
  double allowed = std::max(bound.fraction * std::fabs(worst->simulated), bound.absolute);
  return std::to_string(step.misses.size()) + " middles still miss; worst " + arc.tables.at(worst->table) +
         " at slew " + format_number("%.6g", worst->at.first) + " load " + format_number("%.6g", worst->at.second) +
         ": interpolated " + format_number("%.6g", worst->interpolated) + ", simulated " +
         format_number("%.6g", worst->simulated) + ", off by " +
         format_number("%.6g", std::fabs(worst->interpolated - worst->simulated)) + " against " +
         format_number("%.6g", allowed) + " allowed (" +
         format_number("%.6g", 100.0 * (worst->interpolated - worst->simulated) / worst->simulated) + " %)";
}

std::vector<CellCornerResult> characterise(const std::vector<CellSpec>& cells, const std::vector<Corner>& corners,
                                           const CharacteriseOptions& options, spice::Engine& engine) {
  if (options.netlist.empty()) throw std::runtime_error("no netlist given");

  // SOURCES PER CELL AND CORNER
  std::map<std::string, spice::DeckSources> sources;
  for (const CellSpec& cell : cells)
    for (const Corner& corner : corners)
      sources.emplace(cell.name + " " + corner.spec.name,
                      spice::deck_sources(options.models, corner.spec.section, netlist_of(options.netlist, cell),
                                          cell.name, options.ngspice_version, options.spiceinit,
                                          options.model_loading));

  // WORK, BY CELL, ARC AND CORNER
  std::map<std::string, std::shared_ptr<spice::DeckTemplates>> templates;
  std::vector<Work> works;
  for (const CellSpec& cell : cells) {
    std::vector<std::string> ports = spice::subckt_ports(netlist_of(options.netlist, cell), cell.name);
    for (const ArcSpec& arc : cell.arcs) {
      if (!templates.count(arc.deck))
        templates[arc.deck] = std::make_shared<spice::DeckTemplates>(spice::load_deck_templates(options.decks, arc.deck));
      for (const Corner& corner : corners) {
        Work work;
        work.cell = &cell;
        work.arc = &arc;
        work.corner = &corner;
        work.templates = templates[arc.deck];
        work.sources = &sources.at(cell.name + " " + corner.spec.name);
        work.ports = ports;
        Axes axes = options.axes ? options.axes(cell, arc, corner)
                                 : delay_axes(corner, cell.name, arc.pin, arc.related_pin, arc.timing_type);
        work.x = axes.index_1;
        work.y = axes.index_2;
        work.fast_slew = axes.index_1.front();
        work.result.arc = arc;
        works.push_back(std::move(work));
      }
    }
  }

  int round = 0;
  while (true) {
    // REQUESTS FOR THIS ROUND
    std::vector<spice::DeckRequest> requests;
    struct Owner {
      std::size_t work;
      std::size_t state;
      std::vector<refine::Point> points;
    };
    std::vector<Owner> owners;
    for (std::size_t w = 0; w < works.size(); ++w) {
      Work& work = works[w];
      if (work.done) continue;
      std::vector<refine::Point> needed;
      if (options.refine) {
        needed = refine::needed_points(work.x, work.y);
      } else {
        for (double a : work.x)
          for (double b : work.y) needed.push_back({a, b});
      }
      std::vector<refine::Point> missing;
      for (const refine::Point& p : needed)
        if (!work.samples.count(p)) missing.push_back(p);
      for (std::size_t s = 0; s < work.arc->side_states.size(); ++s) {
        // equal decks of at most points_per_deck points
        std::size_t decks = (missing.size() + options.points_per_deck - 1) / options.points_per_deck;
        for (std::size_t d = 0; d < decks; ++d) {
          std::size_t start = d * missing.size() / decks;
          std::size_t end = (d + 1) * missing.size() / decks;
          std::vector<refine::Point> chunk(missing.begin() + start, missing.begin() + end);
          spice::DeckContext context;
          context.cell = work.cell;
          context.arc = work.arc;
          context.state = &work.arc->side_states[s];
          context.corner = work.corner;
          context.templates = work.templates.get();
          context.sources = work.sources;
          context.ports = work.ports;
          context.fast_slew = work.fast_slew;
          spice::DeckRequest request;
          request.label = work.cell->name + " " + work.arc->label() + " " + work.corner->spec.name + " [" +
                          context.state->label() + "]";
          if (decks > 1) request.label += " block " + std::to_string(d + 1) + " of " + std::to_string(decks);
          for (std::size_t k = 0; k < chunk.size(); ++k) request.points.push_back(static_cast<int>(k + 1));
          request.names = work.arc->measures();
          request.render = [context, chunk](const std::vector<int>& ids, double scale) {
            std::vector<spice::DeckPoint> points;
            for (int id : ids) points.push_back({id, chunk.at(id - 1).first, chunk.at(id - 1).second});
            return spice::render_deck(context, points, scale);
          };
          requests.push_back(std::move(request));
          owners.push_back({w, s, chunk});
        }
      }
    }
    if (requests.empty()) break;

    // SIMULATE
    ++round;
    std::vector<std::map<int, spice::PointResult>> results = engine.run(requests, "round " + std::to_string(round));

    // EVERY SIDE STATE OF EACH POINT, IN STATE ORDER
    std::map<std::size_t, std::map<refine::Point, std::vector<std::map<std::string, double>>>> gathered;
    for (std::size_t r = 0; r < requests.size(); ++r) {
      const Owner& owner = owners[r];
      Work& work = works[owner.work];
      for (std::size_t k = 0; k < owner.points.size(); ++k) {
        const refine::Point& p = owner.points[k];
        const spice::PointResult& point = results[r].at(static_cast<int>(k + 1));
        if (!point.ok) {
          work.result.ok = false;
          work.result.failures.push_back(work.cell->name + " " + work.arc->label() + " " + work.corner->spec.name +
                                         " slew " + format_number("%.6g", p.first) + " load " +
                                         format_number("%.6g", p.second) + " [" +
                                         work.arc->side_states[owner.state].label() + "]: " + point.reason);
          continue;
        }
        std::map<std::string, double> values;
        for (const std::string& name : work.arc->measures()) {
          double value = point.values.at(name) / work.corner->time_unit_seconds;
          if (name.find("transition") != std::string::npos) value /= work.corner->thresholds.slew_derate;
          values[name] = value;
        }
        gathered[owner.work][p].push_back(values);
      }
    }

    // REFINE
    for (std::size_t w = 0; w < works.size(); ++w) {
      Work& work = works[w];
      if (work.done) continue;
      if (!work.result.ok) {
        work.done = true;
        continue;
      }
      for (const auto& [p, states] : gathered[w]) {
        if (states.size() != work.arc->side_states.size()) throw std::logic_error("a side state is missing");
        std::map<std::string, double> slowest = slowest_state(states, *work.arc);
        std::vector<double>& tables = work.samples[p];
        std::vector<double>& crossings = work.crossings[p];
        tables.clear();
        crossings.clear();
        for (const std::string& name : work.arc->tables) tables.push_back(slowest.at(name));
        for (const std::string& name : work.arc->crossings()) crossings.push_back(slowest.at(name));
      }
      if (!options.refine) {
        work.done = true;
        continue;
      }

      // The middles of the grid are simulated before it is judged, so an arc that still
      // misses after its last split is left out rather than written unchecked.
      refine::Bound bound{options.bound_fraction, options.bound_seconds / work.corner->time_unit_seconds};
      refine::Step step = refine::refine_step(work.x, work.y, work.samples, bound);
      if (!step.changed()) {
        work.done = true;
        continue;
      }
      if (work.result.rounds >= options.max_rounds || step.x.size() > options.max_axis_points ||
          step.y.size() > options.max_axis_points) {
        work.result.ok = false;
        work.result.failures.push_back(work.cell->name + " " + work.arc->label() + " " + work.corner->spec.name +
                                       ": refinement stopped at its count (splits " + std::to_string(work.result.rounds) +
                                       " of " + std::to_string(options.max_rounds) + ", grid " +
                                       std::to_string(work.x.size()) + " x " + std::to_string(work.y.size()) +
                                       ", at most " + std::to_string(options.max_axis_points) + " points an axis); " +
                                       describe_worst_miss(step, *work.arc, bound));
        work.done = true;
        continue;
      }
      work.x = step.x;
      work.y = step.y;
      ++work.result.rounds;
    }
  }

  // TABLES
  std::vector<CellCornerResult> out;
  for (Work& work : works) {
    if (work.result.ok) {
      work.result.index_1 = work.x;
      work.result.index_2 = work.y;
      for (std::size_t t = 0; t < work.arc->tables.size(); ++t) {
        Table table(work.x, work.y);
        for (std::size_t i = 0; i < work.x.size(); ++i)
          for (std::size_t j = 0; j < work.y.size(); ++j) {
            auto found = work.samples.find({work.x[i], work.y[j]});
            if (found == work.samples.end()) throw std::logic_error("a grid point of the refined table was not simulated");
            table.at(i, j) = found->second[t];
          }
        work.result.tables[work.arc->tables[t]] = table;
      }
      std::vector<std::string> crossing_names = work.arc->crossings();
      for (std::size_t c = 0; c < crossing_names.size(); ++c) {
        Table table(work.x, work.y);
        for (std::size_t i = 0; i < work.x.size(); ++i)
          for (std::size_t j = 0; j < work.y.size(); ++j) table.at(i, j) = work.crossings.at({work.x[i], work.y[j]})[c];
        work.result.crossings[crossing_names[c]] = table;
      }
      for (const char* edge : {"rise", "fall"}) {
        auto delay = work.result.tables.find(std::string("cell_") + edge);
        if (delay != work.result.tables.end()) work.result.crossings[std::string(edge) + "_output"] = delay->second;
      }
    }
    CellCornerResult* slot = nullptr;
    for (CellCornerResult& entry : out)
      if (entry.cell == work.cell && entry.corner == work.corner) slot = &entry;
    if (!slot) {
      out.push_back({work.cell, work.corner, {}, work.sources->provenance + "\n" + work.sources->model_digests});
      slot = &out.back();
    }
    slot->arcs.push_back(std::move(work.result));
  }
  return out;
}

}  // namespace gipicap
