#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <stdexcept>
#include <vector>

#include "net/nets_command.h"

using namespace gipicap::net;

TEST_CASE("nets command: the greatest figure of a set, in both orders, the first on a tie", "[net]") {
  std::vector<NamedFigure> figures = {{0.20, "a"}, {-0.35, "b"}, {0.30, "c"}};
  CHECK(greatest(figures, false).name == "c");
  CHECK(greatest(figures, true).name == "b");
  std::vector<NamedFigure> reversed(figures.rbegin(), figures.rend());
  CHECK(greatest(reversed, false).name == "c");
  CHECK(greatest(reversed, true).name == "b");

  // a magnitude just past another's, and a tie
  CHECK(greatest({{0.3, "a"}, {-0.3000001, "b"}}, true).name == "b");
  CHECK(greatest({{-0.3, "a"}, {0.3, "b"}}, true).name == "a");
  CHECK(greatest({{0.3, "a"}, {0.3, "b"}}, false).name == "a");

  CHECK_THROWS_AS(greatest({}, false), std::invalid_argument);
  CHECK_THROWS_AS(greatest({{0.1, "a"}, {std::nan(""), "b"}}, true), std::invalid_argument);
}
