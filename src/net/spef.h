#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

#include "net/rc_net.h"

namespace gipicap::net {

class SpefError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// a top-level port of the design as *PORTS lists it
struct Port {
  std::string name;
  std::string direction;  // I, O or B
};

struct SpefFile {
  std::string design;
  std::vector<RcNet> nets;
  std::vector<Port> ports;
};

// The IEEE 1481 subset that a router such as OpenROAD writes is read: a full header with
// its units, an optional *NAME_MAP, an optional *PORTS, and *D_NET sections of *CONN,
// *CAP and *RES. A *CONN entry is a cell pin (*I, which needs its *D cell) or a port (*P,
// which must be in *PORTS with the same direction), either with *C, *L, *S and *D in any
// order. A port of direction I drives its net; a bidirectional one on a net fails, as it
// leaves the driver unknown. A coupling capacitor adds its full value to ground at this
// net's node. Names are taken with their backslash escapes removed. Triplet values, *R_NET,
// *PHYSICAL_PORTS and the power and ground sections are not read.
//
// The writer writes the nets with their ports as *P and the file's ports as *PORTS. Each
// comment line is written as a // line at the top.
std::string write_spef(const SpefFile& file, const std::string& comment);
SpefFile read_spef(const std::string& text, const std::string& source);
SpefFile read_spef_file(const std::filesystem::path& path);

}  // namespace gipicap::net
