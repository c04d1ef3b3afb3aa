#include "net/spef.h"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include "util/text.h"

namespace gipicap::net {

namespace {

constexpr double kFemtofarad = 1e-15;

const std::vector<std::string> kHeaderKeywords = {
    "*SPEF",      "*DESIGN",    "*DATE",          "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW",
    "*DIVIDER",   "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*C_UNIT",  "*R_UNIT",  "*L_UNIT"};

const std::map<std::string, double> kTimeUnits = {{"NS", 1e-9}, {"PS", 1e-12}};
const std::map<std::string, double> kCapacitanceUnits = {{"PF", 1e-12}, {"FF", 1e-15}};
const std::map<std::string, double> kResistanceUnits = {{"OHM", 1.0}, {"KOHM", 1e3}};
const std::map<std::string, double> kInductanceUnits = {{"HENRY", 1.0}, {"MH", 1e-3}, {"UH", 1e-6}};

bool all_digits(const std::string& text) {
  return !text.empty() && std::all_of(text.begin(), text.end(), [](char c) { return std::isdigit(static_cast<unsigned char>(c)); });
}

std::string upper(std::string text) {
  for (char& c : text) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
  return text;
}

// "net:N" with N all digits
bool internal_node(const std::string& node, const std::string& net) {
  return node.size() > net.size() + 1 && node.compare(0, net.size(), net) == 0 && node[net.size()] == ':' &&
         all_digits(node.substr(net.size() + 1));
}

// Writing

bool writable_name(const std::string& name, bool hierarchical) {
  if (name.empty()) return false;
  for (char c : name) {
    bool plain = std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '[' || c == ']';
    if (!plain && !(hierarchical && c == '/')) return false;
  }
  return name.front() != '/' && name.back() != '/' && name.find("//") == std::string::npos;
}

void check_writable(const RcNet& net, const std::set<std::string>& pins) {
  auto fail = [&](const std::string& message) { throw SpefError("cannot write net " + net.name + " as SPEF: " + message); };

  if (!writable_name(net.name, true)) fail("unwritable net name '" + net.name + "'");
  std::vector<const Connection*> connections = {&net.driver};
  for (const Connection& sink : net.sinks) connections.push_back(&sink);
  for (const Connection* connection : connections) {
    if (!writable_name(connection->instance, true) || !writable_name(connection->pin, false) ||
        !writable_name(connection->cell, false))
      fail("unwritable pin '" + connection->node + "' of cell '" + connection->cell + "'");
    if (connection->node != connection->instance + ":" + connection->pin)
      fail("pin node '" + connection->node + "' is not instance:pin of " + connection->instance + " and " + connection->pin);
  }
  if (pins.size() != connections.size()) fail("a pin appears twice in its connections");

  auto check_node = [&](const std::string& node, const std::string& where) {
    if (!pins.count(node) && !internal_node(node, net.name))
      fail(where + " node '" + node + "' is neither a pin nor an internal node " + net.name + ":N");
  };
  for (const auto& [node, farads] : net.capacitance) {
    check_node(node, "capacitor");
    if (!std::isfinite(farads)) fail("capacitance at " + node + " is not finite");
  }
  for (const Resistor& resistor : net.resistors) {
    check_node(resistor.a, "resistor");
    check_node(resistor.b, "resistor");
    if (!std::isfinite(resistor.ohms)) fail("resistor " + resistor.a + " " + resistor.b + " is not finite");
  }
}

// driver, then sinks as listed, then internal nodes by number
std::vector<std::string> capacitor_order(const RcNet& net) {
  std::vector<std::string> order;
  auto take = [&](const std::string& node) {
    if (net.capacitance.count(node)) order.push_back(node);
  };
  take(net.driver.node);
  for (const Connection& sink : net.sinks) take(sink.node);

  // Shorter numbers first gives numeric order without converting digits of any length
  std::vector<std::pair<std::size_t, std::string>> internal;
  for (const auto& entry : net.capacitance)
    if (internal_node(entry.first, net.name) && std::find(order.begin(), order.end(), entry.first) == order.end())
      internal.emplace_back(entry.first.size(), entry.first);
  std::sort(internal.begin(), internal.end());
  for (const auto& entry : internal) order.push_back(entry.second);
  return order;
}

// Reading

struct Line {
  int number = 0;
  std::vector<std::string> words;
  std::string rest;  // text after the first word
};

std::vector<Line> split_lines(const std::string& text) {
  std::vector<Line> lines;
  std::istringstream in(text);
  std::string raw;
  int number = 0;
  while (std::getline(in, raw)) {
    ++number;

    // Drop a // comment, but not inside a quoted header value
    bool quoted = false;
    for (std::size_t i = 0; i < raw.size(); ++i) {
      if (raw[i] == '"') quoted = !quoted;
      if (!quoted && raw.compare(i, 2, "//") == 0) {
        raw.erase(i);
        break;
      }
    }

    Line line;
    line.number = number;
    std::istringstream words(raw);
    std::string word;
    while (words >> word) line.words.push_back(word);
    if (line.words.empty()) continue;
    std::size_t start = raw.find(line.words.front()) + line.words.front().size();
    std::size_t first = raw.find_first_not_of(" \t\r", start);
    std::size_t last = raw.find_last_not_of(" \t\r");
    if (first != std::string::npos) line.rest = raw.substr(first, last + 1 - first);
    lines.push_back(line);
  }
  return lines;
}

class Reader {
 public:
  Reader(const std::string& text, const std::string& source) : lines_(split_lines(text)), source_(source) {}

  SpefFile read() {
    SpefFile file;
    read_header(file);
    read_name_map();
    std::set<std::string> names;
    while (at_ < lines_.size()) file.nets.push_back(read_net(names));
    if (file.nets.empty()) fail(end_line(), "*D_NET", "the file holds no *D_NET");
    return file;
  }

 private:
  [[noreturn]] void fail(int line, const std::string& field, const std::string& message) const {
    throw SpefError(source_ + ":" + std::to_string(line) + ": " + field + ": " + message);
  }

  int end_line() const { return lines_.empty() ? 0 : lines_.back().number; }

  const Line& take() { return lines_[at_++]; }

  double number(const Line& line, std::size_t index, const std::string& field) const {
    const std::string& word = line.words[index];
    const char* first = word.data();
    const char* end = word.data() + word.size();
    if (first != end && *first == '+') ++first;
    double value = 0;
    auto [stop, error] = std::from_chars(first, end, value);
    if (error != std::errc() || stop != end || !std::isfinite(value))
      fail(line.number, field, "'" + word + "' is not a number");
    return value;
  }

  void expect_words(const Line& line, std::size_t count, const std::string& field, const std::string& form) const {
    if (line.words.size() != count) fail(line.number, field, "expected '" + form + "'");
  }

  // Header

  void read_header(SpefFile& file) {
    std::map<std::string, int> seen;
    while (at_ < lines_.size()) {
      const std::string& keyword = lines_[at_].words.front();
      if (std::find(kHeaderKeywords.begin(), kHeaderKeywords.end(), keyword) == kHeaderKeywords.end()) break;
      const Line& line = take();
      if (!seen.emplace(keyword, line.number).second)
        fail(line.number, keyword, "appears twice, first at line " + std::to_string(seen[keyword]));
      if (line.rest.empty()) fail(line.number, keyword, "has no value");

      if (keyword == "*DESIGN") {
        file.design = line.rest;
        if (file.design.size() >= 2 && file.design.front() == '"' && file.design.back() == '"')
          file.design = file.design.substr(1, file.design.size() - 2);
      } else if (keyword == "*DIVIDER" && line.rest != "/") {
        fail(line.number, keyword, "only / is read, not " + line.rest);
      } else if (keyword == "*DELIMITER" && line.rest != ":") {
        fail(line.number, keyword, "only : is read, not " + line.rest);
      } else if (keyword == "*T_UNIT") {
        unit(line, kTimeUnits, "NS|PS");
      } else if (keyword == "*C_UNIT") {
        farads_ = unit(line, kCapacitanceUnits, "PF|FF");
      } else if (keyword == "*R_UNIT") {
        ohms_ = unit(line, kResistanceUnits, "OHM|KOHM");
      } else if (keyword == "*L_UNIT") {
        unit(line, kInductanceUnits, "HENRY|MH|UH");
      }
    }

    int after = at_ < lines_.size() ? lines_[at_].number : end_line();
    for (const std::string& keyword : kHeaderKeywords)
      if (!seen.count(keyword)) fail(after, keyword, "the header has no " + keyword + " line");
  }

  double unit(const Line& line, const std::map<std::string, double>& scales, const std::string& names) const {
    const std::string& field = line.words.front();
    expect_words(line, 3, field, field + " number " + names);
    double multiplier = number(line, 1, field + " multiplier");
    if (multiplier <= 0) fail(line.number, field, "multiplier " + line.words[1] + " is not positive");
    auto scale = scales.find(upper(line.words[2]));
    if (scale == scales.end()) fail(line.number, field, "unit " + line.words[2] + " is not one of " + names);
    return multiplier * scale->second;
  }

  // Name map

  void read_name_map() {
    if (at_ >= lines_.size() || lines_[at_].words.front() != "*NAME_MAP") return;
    take();
    while (at_ < lines_.size() && lines_[at_].words.front().size() > 1 && lines_[at_].words.front()[0] == '*' &&
           all_digits(lines_[at_].words.front().substr(1))) {
      const Line& line = take();
      expect_words(line, 2, "*NAME_MAP", "*index name");
      if (!names_.emplace(line.words[0], line.words[1]).second)
        fail(line.number, "*NAME_MAP", "index " + line.words[0] + " appears twice");
    }
  }

  // "*7" and the "*7" before a ':' stand for their *NAME_MAP names
  std::string resolve(const Line& line, const std::string& word, const std::string& field) const {
    if (word.empty() || word[0] != '*') return word;
    std::size_t colon = word.find(':');
    std::string index = word.substr(0, colon);
    auto name = names_.find(index);
    if (!all_digits(index.substr(1)) || name == names_.end())
      fail(line.number, field, index + " is not in the *NAME_MAP");
    return colon == std::string::npos ? name->second : name->second + word.substr(colon);
  }

  // Nets

  RcNet read_net(std::set<std::string>& names) {
    const Line& opening = take();
    if (opening.words.front() != "*D_NET") {
      const std::string& keyword = opening.words.front();
      if (keyword == "*PORTS" || keyword == "*R_NET" || keyword == "*D_PNET" || keyword == "*R_PNET" ||
          keyword == "*POWER_NETS" || keyword == "*GROUND_NETS" || keyword == "*DEFINE" || keyword == "*PDEFINE")
        fail(opening.number, keyword, "this section is not supported");
      fail(opening.number, keyword, "expected *D_NET");
    }
    expect_words(opening, 3, "*D_NET", "*D_NET name total_capacitance");

    RcNet net;
    net.name = resolve(opening, opening.words[1], "*D_NET name");
    if (!names.insert(net.name).second) fail(opening.number, "*D_NET name", "net " + net.name + " appears twice");
    double total = number(opening, 2, "*D_NET total capacitance");
    double summed = 0;
    bool has_driver = false;
    std::set<std::string> pins;
    std::string section;

    auto known_node = [&](const Line& line, std::size_t index, const std::string& field) {
      std::string node = resolve(line, line.words[index], field);
      if (!pins.count(node) && !internal_node(node, net.name))
        fail(line.number, field, node + " is neither a *CONN pin nor an internal node " + net.name + ":N");
      return node;
    };
    auto check_index = [&](const Line& line, const std::string& field) {
      if (!all_digits(line.words[0])) fail(line.number, field, "'" + line.words[0] + "' is not an index");
    };

    while (true) {
      if (at_ >= lines_.size())
        fail(end_line(), "*END", "missing for *D_NET " + net.name + " of line " + std::to_string(opening.number));
      const std::string& keyword = lines_[at_].words.front();
      if (keyword == "*D_NET")
        fail(lines_[at_].number, "*END", "missing for *D_NET " + net.name + " of line " + std::to_string(opening.number));
      const Line& line = take();

      // Sections in order
      if (keyword == "*END") {
        expect_words(line, 1, "*END", "*END");
        break;
      }
      if (keyword == "*CONN" || keyword == "*CAP" || keyword == "*RES") {
        expect_words(line, 1, keyword, keyword);
        bool in_order = (keyword == "*CONN" && section.empty()) || (keyword == "*CAP" && section == "*CONN") ||
                        (keyword == "*RES" && (section == "*CONN" || section == "*CAP"));
        if (!in_order) fail(line.number, keyword, "out of order or repeated; expected *CONN, *CAP, *RES");
        section = keyword;
        continue;
      }

      // Connections
      if (section == "*CONN") {
        if (keyword == "*P") fail(line.number, "*CONN", "top-level ports are not supported");
        if (keyword != "*I" || line.words.size() != 5 || line.words[3] != "*D")
          fail(line.number, "*CONN", "expected '*I instance:pin I|O *D cell'");
        Connection connection;
        connection.node = resolve(line, line.words[1], "*CONN pin");
        std::size_t colon = connection.node.rfind(':');
        if (colon == std::string::npos || colon == 0 || colon + 1 == connection.node.size())
          fail(line.number, "*CONN pin", connection.node + " is not instance:pin");
        connection.instance = connection.node.substr(0, colon);
        connection.pin = connection.node.substr(colon + 1);
        connection.cell = line.words[4];
        if (!pins.insert(connection.node).second) fail(line.number, "*CONN pin", connection.node + " appears twice");

        const std::string& direction = line.words[2];
        if (direction == "O") {
          if (has_driver) fail(line.number, "*CONN direction", "second driver " + connection.node + " of net " + net.name);
          has_driver = true;
          net.driver = connection;
        } else if (direction == "I") {
          net.sinks.push_back(connection);
        } else {
          fail(line.number, "*CONN direction", "'" + direction + "' is not I or O");
        }
        continue;
      }

      // Ground capacitors
      if (section == "*CAP") {
        if (line.words.size() == 4) fail(line.number, "*CAP", "coupling capacitors are not supported");
        expect_words(line, 3, "*CAP", "index node value");
        check_index(line, "*CAP index");
        std::string node = known_node(line, 1, "*CAP node");
        double value = number(line, 2, "*CAP value");
        if (!net.capacitance.emplace(node, value * farads_).second)
          fail(line.number, "*CAP node", node + " has a second capacitor");
        summed += value;
        continue;
      }

      // Resistors
      if (section == "*RES") {
        expect_words(line, 4, "*RES", "index node node value");
        check_index(line, "*RES index");
        Resistor resistor;
        resistor.a = known_node(line, 1, "*RES node");
        resistor.b = known_node(line, 2, "*RES node");
        resistor.ohms = number(line, 3, "*RES value") * ohms_;
        net.resistors.push_back(resistor);
        continue;
      }

      fail(line.number, keyword, "unexpected in *D_NET " + net.name + " before *CONN");
    }

    if (!has_driver) fail(opening.number, "*CONN", "net " + net.name + " has no driver (direction O)");
    if (std::abs(total - summed) > 1e-3 * std::abs(summed))
      fail(opening.number, "*D_NET total capacitance",
           format_number("%.10g", total) + " differs from the sum of its *CAP, " + format_number("%.10g", summed) +
               ", by more than 0.1 %");
    return net;
  }

  std::vector<Line> lines_;
  std::string source_;
  std::size_t at_ = 0;
  double farads_ = 0;
  double ohms_ = 0;
  std::map<std::string, std::string> names_;
};

}  // namespace

std::string write_spef(const SpefFile& file, const std::string& comment) {
  if (file.nets.empty()) throw SpefError("cannot write SPEF of design " + file.design + ": no nets");
  if (file.design.empty() || file.design.find_first_of("\"\n\r") != std::string::npos)
    throw SpefError("cannot write SPEF: unwritable design name '" + file.design + "'");

  std::ostringstream out;

  // Comment
  if (!comment.empty()) {
    std::istringstream lines(comment);
    std::string line;
    while (std::getline(lines, line)) out << (line.empty() ? "//" : "// " + line) << "\n";
  }

  // Header
  out << "*SPEF \"IEEE 1481-1998\"\n"
      << "*DESIGN \"" << file.design << "\"\n"
      << "*DATE \"Thu Jan 01 00:00:00 1970\"\n"
      << "*VENDOR \"gipicap\"\n"
      << "*PROGRAM \"gipicap\"\n"
      << "*VERSION \"1.0\"\n"
      << "*DESIGN_FLOW \"PIN_CAP NONE\"\n"
      << "*DIVIDER /\n"
      << "*DELIMITER :\n"
      << "*BUS_DELIMITER [ ]\n"
      << "*T_UNIT 1 PS\n"
      << "*C_UNIT 1 FF\n"
      << "*R_UNIT 1 OHM\n"
      << "*L_UNIT 1 HENRY\n";

  std::set<std::string> names;
  for (const RcNet& net : file.nets) {
    std::set<std::string> pins = {net.driver.node};
    for (const Connection& sink : net.sinks) pins.insert(sink.node);
    check_writable(net, pins);
    if (!names.insert(net.name).second) throw SpefError("cannot write SPEF: net " + net.name + " appears twice");

    std::vector<std::string> order = capacitor_order(net);
    double total = 0;
    for (const std::string& node : order) total += net.capacitance.at(node) / kFemtofarad;

    out << "\n*D_NET " << net.name << " " << format_number("%.10g", total) << "\n";

    out << "\n*CONN\n";
    out << "*I " << net.driver.node << " O *D " << net.driver.cell << "\n";
    for (const Connection& sink : net.sinks) out << "*I " << sink.node << " I *D " << sink.cell << "\n";

    out << "\n*CAP\n";
    int index = 0;
    for (const std::string& node : order)
      out << ++index << " " << node << " " << format_number("%.10g", net.capacitance.at(node) / kFemtofarad) << "\n";

    out << "\n*RES\n";
    index = 0;
    for (const Resistor& resistor : net.resistors)
      out << ++index << " " << resistor.a << " " << resistor.b << " " << format_number("%.10g", resistor.ohms) << "\n";
    out << "*END\n";
  }
  return out.str();
}

SpefFile read_spef(const std::string& text, const std::string& source) { return Reader(text, source).read(); }

SpefFile read_spef_file(const std::filesystem::path& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw SpefError("cannot read SPEF " + path.string());
  std::ostringstream text;
  text << in.rdbuf();
  return read_spef(text.str(), path.string());
}

}  // namespace gipicap::net
