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

struct SpefFile {
  std::string design;
  std::vector<RcNet> nets;
};

// Only the IEEE 1481 subset Gipicap writes is read: a full header with its units, an
// optional *NAME_MAP, and *D_NET sections of *I pins, ground capacitors and resistors.
// Each comment line is written as a // line at the top.
std::string write_spef(const SpefFile& file, const std::string& comment);
SpefFile read_spef(const std::string& text, const std::string& source);
SpefFile read_spef_file(const std::filesystem::path& path);

}  // namespace gipicap::net
