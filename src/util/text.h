#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace gipicap {

// one number in a printf format that takes one double, such as "%.6g" or "%+.3f %%"
std::string format_number(const char* format, double value);

// the words with one blank between each two
std::string join_words(const std::vector<std::string>& words);

// "a", "a and b", "a, b and c"
std::string join_list(const std::vector<std::string>& items);

// writes the whole file and names it on standard output
void write_file(const std::filesystem::path& file, const std::string& text);

}  // namespace gipicap
