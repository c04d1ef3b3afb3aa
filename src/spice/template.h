#pragma once

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace gipicap::spice {

class TemplateError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// Field values carry their unit, so that no bare number is ever guessed.
// Numbers are written in SI base units, which is what SPICE reads without a suffix.
class Values {
 public:
  void text(const std::string& name, const std::string& value);
  void seconds(const std::string& name, double value);
  void farads(const std::string& name, double value);
  void volts(const std::string& name, double value);
  void celsius(const std::string& name, double value);
  void count(const std::string& name, long value);

  const std::map<std::string, std::string>& all() const { return values_; }

 private:
  void number(const std::string& name, double value, const char* unit);
  std::map<std::string, std::string> values_;
};

class Template {
 public:
  Template() = default;
  Template(std::string text, std::string name);
  static Template load(const std::filesystem::path& path);

  const std::string& name() const { return name_; }
  std::vector<std::string> fields() const;

  // throws when a field has no value, or, unless allow_unused, when a value fills no field
  std::string render(const Values& values, bool allow_unused = false) const;

 private:
  std::string text_;
  std::string name_;
};

std::string format_si(double value);

}  // namespace gipicap::spice
