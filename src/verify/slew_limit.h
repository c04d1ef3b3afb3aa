#pragma once

#include <filesystem>
#include <map>
#include <memory>
#include <string>

#include "cell/cell.h"
#include "liberty/cell_files.h"
#include "liberty/corner.h"
#include "net/rc_net.h"
#include "timing/crossings.h"

namespace gipicap::verify {

// The slew that the Ceff stage gives a net, as a repaired route is judged against the library's
// default_max_transition: the largest at the driving pin and at every sink, over every written
// arc to the driving pin and each of its output edges, at one input slew.
class SlewLimit {
 public:
  // files hold each cell's .lib, .crossings and .devices; input_slew in the library time unit
  SlewLimit(CellFiles files, std::filesystem::path cell_dir, Corner corner, double input_slew);

  double worst_slew(const net::RcNet& net);  // seconds

  // default_max_transition of the cell's Liberty, seconds
  double max_transition(const std::string& cell) const;

 private:
  struct Driver {
    CellSpec cell;
    Crossings crossings;
  };
  const Driver& driver(const std::string& cell);

  CellFiles files_;
  std::filesystem::path cells_;
  Corner corner_;
  double input_slew_ = 0;
  std::map<std::string, std::unique_ptr<Driver>> drivers_;
};

}  // namespace gipicap::verify
