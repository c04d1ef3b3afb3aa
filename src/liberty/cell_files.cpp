#include "liberty/cell_files.h"

#include <algorithm>
#include <utility>

#include "liberty/corner.h"

namespace gipicap {

namespace fs = std::filesystem;

CellFiles::CellFiles(fs::path written, fs::path left_out) : written_(std::move(written)), left_out_(std::move(left_out)) {}

fs::path CellFiles::folder(const std::string& cell) const {
  bool in_written = fs::exists(written_ / (cell + ".lib"));
  bool in_left_out = fs::exists(left_out_ / (cell + ".lib"));
  if (in_written && in_left_out)
    throw InputError(cell + " is both written (" + written_.string() + ") and left out (" + left_out_.string() + ")");
  if (!in_written && !in_left_out)
    throw InputError(cell + " has no Liberty in " + written_.string() + " or " + left_out_.string());
  return in_written ? written_ : left_out_;
}

fs::path CellFiles::file(const std::string& cell, const std::string& extension) const {
  return folder(cell) / (cell + extension);
}

bool CellFiles::written(const std::string& cell) const { return folder(cell) == written_; }

std::vector<fs::path> CellFiles::libraries() const {
  std::vector<fs::path> found;
  for (const fs::path& root : {written_, left_out_}) {
    if (!fs::is_directory(root)) continue;
    for (const auto& entry : fs::directory_iterator(root))
      if (entry.path().extension() == ".lib") found.push_back(entry.path());
  }
  std::sort(found.begin(), found.end());
  return found;
}

}  // namespace gipicap
