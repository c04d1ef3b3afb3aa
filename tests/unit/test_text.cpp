#include <catch2/catch_test_macros.hpp>

#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <sstream>

#include "util/text.h"

namespace fs = std::filesystem;
using gipicap::format_number;

TEST_CASE("format_number gives what printf gives for each format in use", "[text]") {
  CHECK(format_number("%.6g", 0.0248204) == "0.0248204");
  CHECK(format_number("%.6g", 1234567.0) == "1.23457e+06");
  CHECK(format_number("%.6e", -4.02) == "-4.020000e+00");
  CHECK(format_number("%.10g", 1.0 / 3) == "0.3333333333");
  CHECK(format_number("%.10f", 0.5) == "0.5000000000");
  CHECK(format_number("%.12g", 1e-15) == "1e-15");
  CHECK(format_number("%.17g", 0.1) == "0.10000000000000001");
  CHECK(format_number("%g", 25.0) == "25");
  CHECK(format_number("%.1f", 83.24) == "83.2");
  CHECK(format_number("%+.3f %%", -1.23456) == "-1.235 %");
}

TEST_CASE("format_number keeps every digit of a number longer than its buffer", "[text]") {
  // the double nearest 1e60 has 60 digits; Python's '%.10f' % 1e60 gives the same text
  CHECK(format_number("%.10f", 1e60) == "999999999999999949387135297074018866963645011013410073083904.0000000000");
}

TEST_CASE("write_file writes the whole text and fails on a folder it cannot write", "[text]") {
  fs::path folder = fs::temp_directory_path() / ("gipicap_test_text_" + std::to_string(getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  gipicap::write_file(folder / "out.txt", "line one\nline two\n");
  std::ifstream in(folder / "out.txt", std::ios::binary);
  std::ostringstream text;
  text << in.rdbuf();
  CHECK(text.str() == "line one\nline two\n");
  CHECK_THROWS(gipicap::write_file(folder / "missing" / "out.txt", "text"));
  fs::remove_all(folder);
}

TEST_CASE("text: a list reads a, b and c", "[text]") {
  CHECK(gipicap::join_list({}) == "");
  CHECK(gipicap::join_list({"a"}) == "a");
  CHECK(gipicap::join_list({"a", "b"}) == "a and b");
  CHECK(gipicap::join_list({"a", "b", "c"}) == "a, b and c");
}
