#pragma once

#include <catch2/catch_test_macros.hpp>

#include <string>

#include "spice/pool.h"

// Simulator output written out in a test, and edits of it.
namespace gipicap::canned {

inline spice::RunOutput run_text(const std::string& text, int status = 0) {
  spice::RunOutput run;
  run.exit_status = status;
  run.output = text;
  return run;
}

// the text with the first `from` replaced; the test stops when there is none
inline std::string replace(std::string text, const std::string& from, const std::string& to) {
  std::size_t at = text.find(from);
  REQUIRE(at != std::string::npos);
  return text.replace(at, from.size(), to);
}

}  // namespace gipicap::canned
