#include "util/text.h"

#include <cstdio>
#include <fstream>
#include <iostream>
#include <stdexcept>

namespace gipicap {

std::string format_number(const char* format, double value) {
  char buffer[64];
  int length = std::snprintf(buffer, sizeof buffer, format, value);
  if (length < 0) throw std::invalid_argument(std::string("cannot format a number with '") + format + "'");
  if (static_cast<std::size_t>(length) < sizeof buffer) return buffer;
  std::string text(static_cast<std::size_t>(length), '\0');
  std::snprintf(text.data(), text.size() + 1, format, value);
  return text;
}

std::string join_words(const std::vector<std::string>& words) {
  std::string out;
  for (const std::string& word : words) out += (out.empty() ? "" : " ") + word;
  return out;
}

std::string join_list(const std::vector<std::string>& items) {
  std::string out;
  for (std::size_t k = 0; k < items.size(); ++k) out += (k == 0 ? "" : k + 1 == items.size() ? " and " : ", ") + items[k];
  return out;
}

void write_file(const std::filesystem::path& file, const std::string& text) {
  std::ofstream out(file, std::ios::binary | std::ios::trunc);
  out << text;
  if (!out) throw std::runtime_error("cannot write " + file.string());
  std::cout << "wrote " << file.string() << "\n";
}

}  // namespace gipicap
