#include "spice/template.h"

#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

#include "util/text.h"

namespace gipicap::spice {

namespace {

bool valid_name(const std::string& name) {
  if (name.empty()) return false;
  for (char c : name)
    if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_')) return false;
  return true;
}

}  // namespace

std::string format_si(double value) {
  if (!std::isfinite(value)) throw TemplateError("a deck value is not finite");
  return format_number("%.12g", value);
}

void Values::text(const std::string& name, const std::string& value) {
  if (!valid_name(name)) throw TemplateError("bad field name '" + name + "'");
  if (!values_.emplace(name, value).second) throw TemplateError("field " + name + " is set twice");
}

void Values::number(const std::string& name, double value, const char* unit) {
  if (!std::isfinite(value)) throw TemplateError(std::string("field ") + name + " (" + unit + ") is not finite");
  text(name, format_si(value));
}

void Values::seconds(const std::string& name, double value) { number(name, value, "s"); }
void Values::farads(const std::string& name, double value) { number(name, value, "F"); }
void Values::volts(const std::string& name, double value) { number(name, value, "V"); }
void Values::celsius(const std::string& name, double value) { number(name, value, "C"); }
void Values::count(const std::string& name, long value) { text(name, std::to_string(value)); }

Template::Template(std::string text, std::string name) : text_(std::move(text)), name_(std::move(name)) {
  fields();
}

Template Template::load(const std::filesystem::path& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw TemplateError("cannot read deck template " + path.string());
  std::ostringstream text;
  text << in.rdbuf();
  return Template(text.str(), path.filename().string());
}

std::vector<std::string> Template::fields() const {
  std::set<std::string> seen;
  std::vector<std::string> names;
  std::size_t pos = 0;
  while ((pos = text_.find("{{", pos)) != std::string::npos) {
    std::size_t end = text_.find("}}", pos + 2);
    if (end == std::string::npos) throw TemplateError(name_ + ": '{{' without '}}'");
    std::string name = text_.substr(pos + 2, end - pos - 2);
    if (!valid_name(name)) throw TemplateError(name_ + ": bad field name '" + name + "'");
    if (seen.insert(name).second) names.push_back(name);
    pos = end + 2;
  }
  return names;
}

std::string Template::render(const Values& values, bool allow_unused) const {
  std::vector<std::string> names = fields();
  std::set<std::string> used(names.begin(), names.end());
  for (const std::string& name : names)
    if (!values.all().count(name)) throw TemplateError(name_ + ": field {{" + name + "}} has no value");
  for (const auto& entry : values.all())
    if (!allow_unused && !used.count(entry.first)) throw TemplateError(name_ + ": value " + entry.first + " fills no field");
  std::string out;
  std::size_t pos = 0;
  while (true) {
    std::size_t start = text_.find("{{", pos);
    if (start == std::string::npos) {
      out += text_.substr(pos);
      break;
    }
    std::size_t end = text_.find("}}", start + 2);
    out += text_.substr(pos, start - pos);
    out += values.all().at(text_.substr(start + 2, end - start - 2));
    pos = end + 2;
  }
  return out;
}

}  // namespace gipicap::spice
