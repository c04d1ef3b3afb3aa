#include "views/lef.h"

#include <fstream>
#include <sstream>

#include "liberty/corner.h"

namespace gipicap {

double lef_area(const std::filesystem::path& lef, const std::string& cell) {
  std::ifstream in(lef);
  if (!in) throw InputError("cannot read LEF " + lef.string());
  std::string line;
  bool inside = false;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    std::istringstream words(line);
    std::string head;
    if (!(words >> head)) continue;
    if (head == "MACRO") {
      std::string name;
      words >> name;
      inside = name == cell;
      continue;
    }
    if (!inside) continue;
    if (head == "END") {
      std::string name;
      if (words >> name && name == cell) break;
      continue;
    }
    if (head == "SIZE") {
      double width = 0, height = 0;
      std::string by, end;
      if (!(words >> width >> by >> height >> end) || by != "BY" || end != ";" || width <= 0 || height <= 0)
        throw InputError(lef.string() + ":" + std::to_string(number) + ": garbled SIZE of " + cell);
      return width * height;
    }
  }
  throw InputError(lef.string() + " has no SIZE for MACRO " + cell);
}

}  // namespace gipicap
