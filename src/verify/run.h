#pragma once

#include <string>
#include <thread>
#include <vector>

#include "cell/cell.h"
#include "timing/crossings.h"
#include "verify/direct.h"

namespace gipicap::verify {

struct VerifyOptions {
  std::string corner;
  std::vector<std::string> nets;             // sinks loaded by the receivers' pin capacitance
  std::vector<std::string> transistor_nets;  // sinks loaded by the receivers' own transistors
  std::vector<std::string> score_nets;       // pin capacitance at the sinks; a score that gates nothing
  std::string receiver_levels = "tests/cases/verify/receivers.toml";
  std::vector<std::string> cells;
  std::string pending;        // its spec:verify rows are reported and not claimed
  bool check_listed = false;  // the committed sets: every listed row must still miss
  std::string liberty = "liberty";
  std::string left_out = "left-out";
  std::string report;
  std::string build = "build";
  std::string cell_dir = "cells";
  double slew = 0.1;  // library time unit
  int jobs = static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
};

// one written arc to an output, with the output edges its crossing tables hold
struct WrittenArc {
  const ArcSpec* arc = nullptr;
  const CrossingArc* crossings = nullptr;
  std::vector<Edge> edges;
};

// Every arc of the cell to pin that the crossings file holds, in the cell's order. Throws
// InputError when none is written, when the file holds an arc to the pin that the cell lacks,
// or when an arc's crossing edges are not its tables' edges.
std::vector<WrittenArc> written_arcs(const CellSpec& cell, const Crossings& crossings, const std::string& pin);

// OpenSTA's graph delay calculation leaves out a latch's D->Q arc, which it times only behind a
// clocked arrival, so that arc has no OpenSTA figures to set beside ours.
bool opensta_times(const CellSpec& cell, const ArcSpec& arc);

// gipicap verify: the Ceff stage of every written arc against direct ngspice runs
int run_verify(const VerifyOptions& options);

}  // namespace gipicap::verify
