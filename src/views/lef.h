#pragma once

#include <filesystem>
#include <string>

namespace gipicap {

// width times height of MACRO cell, from its SIZE statement (square microns)
double lef_area(const std::filesystem::path& lef, const std::string& cell);

}  // namespace gipicap
