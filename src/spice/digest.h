#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace gipicap::spice {

// the whole file; throws if it cannot be read
std::string read_text(const std::filesystem::path& path);

// a line of simulator output without its surrounding blanks
std::string trim(const std::string& text);
bool starts_with(const std::string& text, const std::string& prefix);
std::string lower_case(std::string text);

// the blank-separated words of a deck line, a quoted word as one without its quotes
std::vector<std::string> deck_words(const std::string& line);

std::string sha256_hex(const std::string& data);
std::string sha256_file(const std::filesystem::path& path);

// $NAME and ${NAME} from the environment; an unset name is an error
std::string expand_environment(const std::string& text);

// first line of `ngspice -v` that names the version, such as "ngspice-45 : Circuit level simulation program"
std::string ngspice_version(const std::string& command);

struct IncludedFile {
  std::string shown;  // as the deck names it, with $PDK_ROOT or $GIPICAP_ROOT
  std::filesystem::path path;
  std::string sha256;
};

// the file and everything it includes, depth first; for a .lib file with a section,
// only the includes inside that section are followed
std::vector<IncludedFile> included_files(const std::string& shown, const std::string& section);

}  // namespace gipicap::spice
