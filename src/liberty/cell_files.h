#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace gipicap {

// The written library of one corner and the tables of the cells left out of it. A cell's
// Liberty, crossings and device files lie together in exactly one of the two folders.
class CellFiles {
 public:
  // the corner's folders under the written library and the left-out tables, such as
  // liberty/tt_025C_1v80 and left-out/tt_025C_1v80
  CellFiles(std::filesystem::path written, std::filesystem::path left_out);

  // the folder that holds CELL.lib; throws InputError when neither folder holds it, or both do
  std::filesystem::path folder(const std::string& cell) const;

  // CELL plus extension (".lib", ".crossings", ".devices") in the cell's folder
  std::filesystem::path file(const std::string& cell, const std::string& extension) const;

  bool written(const std::string& cell) const;

  // every .lib of both folders, sorted, for a tool that must link cells of either
  std::vector<std::filesystem::path> libraries() const;

  const std::filesystem::path& written_folder() const { return written_; }
  const std::filesystem::path& left_out_folder() const { return left_out_; }

 private:
  std::filesystem::path written_, left_out_;
};

}  // namespace gipicap
