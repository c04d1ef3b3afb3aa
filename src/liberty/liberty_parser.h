#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

namespace gipicap::liberty {

class ParseError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

struct Attribute {
  std::string name;
  std::vector<std::string> values;
  bool complex = false;  // name (a, b) ; rather than name : a ;
  int line = 0;
};

struct Group {
  std::string type;
  std::vector<std::string> names;
  std::vector<Attribute> attributes;
  std::vector<Group> groups;
  int line = 0;

  const Attribute* find(const std::string& name) const;
  std::vector<const Attribute*> find_all(const std::string& name) const;
  std::vector<const Group*> children(const std::string& type) const;
  const Group* child(const std::string& type, const std::string& name) const;
  std::string name() const { return names.empty() ? std::string() : names.front(); }
};

Group parse(const std::string& text, const std::string& source);
Group parse_file(const std::filesystem::path& path);

// "0.01, 0.02" or "0.01 0.02" to numbers; throws on anything else
std::vector<double> parse_numbers(const std::string& list);

}  // namespace gipicap::liberty
