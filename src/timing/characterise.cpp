#include "timing/characterise.h"

#include <algorithm>
#include <cstdio>
#include <memory>
#include <set>
#include <stdexcept>

#include "spice/deck.h"

namespace gipicap {

namespace {

std::string format(double value) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.6g", value);
  return buffer;
}

struct Work {
  const CellSpec* cell;
  const ArcSpec* arc;
  const Corner* corner;
  std::shared_ptr<spice::DeckTemplates> templates;
  const spice::DeckSources* sources;
  std::vector<std::string> ports;
  std::vector<double> x, y;
  double fast_slew = 0;
  refine::Samples samples;
  ArcResult result;
  bool done = false;
};

}  // namespace

std::string netlist_of(const CharacteriseOptions& options, const CellSpec& cell) {
  std::string netlist = options.netlist;
  std::size_t at = netlist.find("{cell}");
  if (at != std::string::npos) netlist.replace(at, 6, cell.name);
  return netlist;
}

void keep_slowest(std::vector<double>& kept, const std::vector<double>& values) {
  if (kept.empty()) {
    kept = values;
    return;
  }
  if (kept.size() != values.size()) throw std::logic_error("side states give different numbers of tables");
  for (std::size_t t = 0; t < values.size(); ++t) kept[t] = std::max(kept[t], values[t]);
}

std::vector<CellCornerResult> characterise(const std::vector<CellSpec>& cells, const std::vector<Corner>& corners,
                                           const CharacteriseOptions& options, spice::Engine& engine) {
  if (options.netlist.empty()) throw std::runtime_error("no netlist given");

  // SOURCES PER CELL AND CORNER
  std::map<std::string, spice::DeckSources> sources;
  for (const CellSpec& cell : cells)
    for (const Corner& corner : corners)
      sources.emplace(cell.name + " " + corner.spec.name,
                      spice::deck_sources(options.models, corner.spec.section, netlist_of(options, cell),
                                          options.ngspice_version, options.spiceinit));

  // WORK, BY CELL, ARC AND CORNER
  std::map<std::string, std::shared_ptr<spice::DeckTemplates>> templates;
  std::vector<Work> works;
  for (const CellSpec& cell : cells) {
    std::vector<std::string> ports = spice::subckt_ports(netlist_of(options, cell), cell.name);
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
          for (std::size_t k = 0; k < chunk.size(); ++k) request.points.push_back(static_cast<int>(k + 1));
          request.names = work.arc->tables;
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
    std::vector<std::map<int, spice::PointResult>> results = engine.run(requests);

    // SLOWEST SIDE STATE
    std::map<std::size_t, std::map<refine::Point, std::vector<double>>> gathered;
    std::map<std::size_t, std::map<refine::Point, std::size_t>> state_count;
    for (std::size_t r = 0; r < requests.size(); ++r) {
      const Owner& owner = owners[r];
      Work& work = works[owner.work];
      for (std::size_t k = 0; k < owner.points.size(); ++k) {
        const refine::Point& p = owner.points[k];
        const spice::PointResult& point = results[r].at(static_cast<int>(k + 1));
        if (!point.ok) {
          work.result.ok = false;
          work.result.failures.push_back(work.cell->name + " " + work.arc->label() + " " + work.corner->spec.name +
                                         " slew " + format(p.first) + " load " + format(p.second) + " [" +
                                         work.arc->side_states[owner.state].label() + "]: " + point.reason);
          continue;
        }
        std::vector<double> values;
        for (const std::string& name : work.arc->tables) {
          double seconds = point.values.at(name);
          double value = seconds / work.corner->time_unit_seconds;
          if (name.find("transition") != std::string::npos) value /= work.corner->thresholds.slew_derate;
          values.push_back(value);
        }
        keep_slowest(gathered[owner.work][p], values);
        ++state_count[owner.work][p];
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
      for (const auto& [p, values] : gathered[w]) {
        if (state_count[w][p] != work.arc->side_states.size()) throw std::logic_error("a side state is missing");
        work.samples[p] = values;
      }
      if (!options.refine) {
        work.done = true;
        continue;
      }
      refine::Bound bound{options.bound_fraction, options.bound_seconds / work.corner->time_unit_seconds};
      refine::Step step = refine::refine_step(work.x, work.y, work.samples, bound);
      ++work.result.rounds;
      if (!step.changed()) {
        work.done = true;
        continue;
      }
      work.x = step.x;
      work.y = step.y;
      if (work.result.rounds >= options.max_rounds || work.x.size() > options.max_axis_points ||
          work.y.size() > options.max_axis_points) {
        work.result.notes.push_back("refinement stopped at its count after " + std::to_string(work.result.rounds) +
                                    " rounds with " + std::to_string(step.misses.size()) +
                                    " middles still off by more than a quarter of the bound");
        work.done = true;
      }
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
    }
    CellCornerResult* slot = nullptr;
    for (CellCornerResult& entry : out)
      if (entry.cell == work.cell && entry.corner == work.corner) slot = &entry;
    if (!slot) {
      out.push_back({work.cell, work.corner, {}});
      slot = &out.back();
    }
    slot->arcs.push_back(std::move(work.result));
  }
  return out;
}

}  // namespace gipicap
