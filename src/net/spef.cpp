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

// "*7", an index of the *NAME_MAP
bool name_index(const std::string& word) { return word.size() > 1 && word[0] == '*' && all_digits(word.substr(1)); }

// the last ':' that no backslash escapes, or npos
std::size_t delimiter(const std::string& word) {
  std::size_t found = std::string::npos;
  for (std::size_t i = 0; i < word.size(); ++i) {
    if (word[i] == '\\') {
      ++i;
    } else if (word[i] == ':') {
      found = i;
    }
  }
  return found;
}

std::string unescaped(const std::string& word) {
  std::string text;
  for (std::size_t i = 0; i < word.size(); ++i) {
    if (word[i] == '\\' && i + 1 < word.size()) ++i;
    text += word[i];
  }
  return text;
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

void check_writable(const RcNet& net, const std::set<std::string>& pins, const std::map<std::string, std::string>& ports) {
  auto fail = [&](const std::string& message) { throw SpefError("cannot write net " + net.name + " as SPEF: " + message); };

  if (!writable_name(net.name, true)) fail("unwritable net name '" + net.name + "'");
  std::vector<const Connection*> connections = {&net.driver};
  for (const Connection& sink : net.sinks) connections.push_back(&sink);
  for (const Connection* connection : connections) {
    if (connection->port) {
      if (!connection->instance.empty() || !connection->cell.empty() || !connection->pin.empty())
        fail("port '" + connection->node + "' names an instance, cell or pin");
      std::string direction = connection == &net.driver ? "I" : "O";
      auto declared = ports.find(connection->node);
      if (declared == ports.end() || declared->second != direction)
        fail("port '" + connection->node + "' is not among the file's ports with direction " + direction);
      continue;
    }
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

std::map<std::string, std::string> writable_ports(const SpefFile& file) {
  std::map<std::string, std::string> ports;
  for (const Port& port : file.ports) {
    if (!writable_name(port.name, false)) throw SpefError("cannot write SPEF: unwritable port name '" + port.name + "'");
    if (port.direction != "I" && port.direction != "O" && port.direction != "B")
      throw SpefError("cannot write SPEF: port " + port.name + " has direction '" + port.direction + "', not I, O or B");
    if (!ports.emplace(port.name, port.direction).second)
      throw SpefError("cannot write SPEF: port " + port.name + " appears twice");
  }
  return ports;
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
    read_ports(file);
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
    while (at_ < lines_.size() && name_index(lines_[at_].words.front())) {
      const Line& line = take();
      expect_words(line, 2, "*NAME_MAP", "*index name");
      if (!names_.emplace(line.words[0], line.words[1]).second)
        fail(line.number, "*NAME_MAP", "index " + line.words[0] + " appears twice");
    }
  }

  // "*7" alone or before the last ':' stands for its *NAME_MAP name, and a backslash takes the
  // character after it as it is
  std::string resolve(const Line& line, const std::string& word, const std::string& field) const {
    std::size_t colon = delimiter(word);
    std::string head = word.substr(0, colon);
    std::string tail = colon == std::string::npos ? "" : word.substr(colon);
    if (!head.empty() && head[0] == '*') {
      auto name = names_.find(head);
      if (!name_index(head) || name == names_.end()) fail(line.number, field, head + " is not in the *NAME_MAP");
      head = name->second;
    }
    return unescaped(head) + unescaped(tail);
  }

  // Ports

  void read_ports(SpefFile& file) {
    if (at_ >= lines_.size() || lines_[at_].words.front() != "*PORTS") return;
    expect_words(take(), 1, "*PORTS", "*PORTS");
    while (at_ < lines_.size() && (lines_[at_].words.front()[0] != '*' || name_index(lines_[at_].words.front()))) {
      const Line& line = take();
      if (line.words.size() < 2)
        fail(line.number, "*PORTS", "expected 'port I|O|B [*C x y] [*L value] [*S rise fall] [*D cell]'");
      Port port{resolve(line, line.words[0], "*PORTS port"), line.words[1]};
      if (port.direction != "I" && port.direction != "O" && port.direction != "B")
        fail(line.number, "*PORTS direction", "'" + port.direction + "' is not I, O or B");
      read_attributes(line, 2, "*PORTS");
      if (!ports_.emplace(port.name, port.direction).second)
        fail(line.number, "*PORTS port", port.name + " appears twice");
      file.ports.push_back(port);
    }
  }

  // Attributes from words[from] on: *C x y, *L value, *S rise fall [threshold threshold] and
  // *D cell, each at most once and in any order. Gives the *D cell, or "" without one.
  std::string read_attributes(const Line& line, std::size_t from, const std::string& section) const {
    static const std::map<std::string, std::string> forms = {
        {"*C", "*C x y"}, {"*L", "*L value"}, {"*S", "*S rise fall [threshold threshold]"}, {"*D", "*D cell"}};
    std::set<std::string> seen;
    std::string cell;
    std::size_t at = from;
    while (at < line.words.size()) {
      const std::string& attribute = line.words[at];
      auto form = forms.find(attribute);
      if (form == forms.end()) fail(line.number, section, "'" + attribute + "' is not one of *C, *L, *S, *D");
      std::string field = section + " " + attribute;
      if (!seen.insert(attribute).second) fail(line.number, field, "appears twice");
      std::size_t first = ++at;
      while (at < line.words.size() && !forms.count(line.words[at])) ++at;
      std::size_t count = at - first;

      bool counted = attribute == "*C" ? count == 2 : attribute == "*S" ? count == 2 || count == 4 : count == 1;
      if (!counted) fail(line.number, field, "expected '" + form->second + "'");
      if (attribute == "*D") {
        cell = resolve(line, line.words[first], field);
      } else {
        for (std::size_t k = first; k < at; ++k) number(line, k, field);
      }
    }
    return cell;
  }

  // Nets

  RcNet read_net(std::set<std::string>& names) {
    const Line& opening = take();
    if (opening.words.front() != "*D_NET") {
      const std::string& keyword = opening.words.front();
      if (keyword == "*NAME_MAP" || keyword == "*PORTS")
        fail(opening.number, keyword, "must come after the header and before the first *D_NET, *NAME_MAP first");
      if (keyword == "*PHYSICAL_PORTS" || keyword == "*R_NET" || keyword == "*D_PNET" || keyword == "*R_PNET" ||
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
    std::set<std::string> grounded;
    std::string section;

    auto on_net = [&](const std::string& node) { return pins.count(node) || internal_node(node, net.name); };
    auto known_node = [&](const Line& line, std::size_t index, const std::string& field) {
      std::string node = resolve(line, line.words[index], field);
      if (!on_net(node))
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
        bool port = keyword == "*P";
        if ((keyword != "*I" && !port) || line.words.size() < 3)
          fail(line.number, "*CONN", "expected '*I instance:pin I|O ... *D cell' or '*P port I|O ...'");
        Connection connection;
        connection.port = port;
        const std::string& direction = line.words[2];
        if (port) {
          connection.node = resolve(line, line.words[1], "*CONN port");
          auto declared = ports_.find(connection.node);
          if (declared == ports_.end()) fail(line.number, "*CONN port", connection.node + " is not in *PORTS");
          if (direction == "B")
            fail(line.number, "*CONN direction",
                 "bidirectional port " + connection.node + " leaves the driver of net " + net.name + " unknown");
          if (direction != "I" && direction != "O")
            fail(line.number, "*CONN direction", "'" + direction + "' is not I or O");
          if (direction != declared->second)
            fail(line.number, "*CONN direction", "port " + connection.node + " is " + declared->second + " in *PORTS");
          // A port's *D names a cell outside the design, which is not kept.
          read_attributes(line, 3, "*CONN");
        } else {
          std::size_t colon = delimiter(line.words[1]);
          if (colon == std::string::npos || colon == 0 || colon + 1 == line.words[1].size())
            fail(line.number, "*CONN pin", resolve(line, line.words[1], "*CONN pin") + " is not instance:pin");
          connection.instance = resolve(line, line.words[1].substr(0, colon), "*CONN pin");
          connection.pin = unescaped(line.words[1].substr(colon + 1));
          connection.node = connection.instance + ":" + connection.pin;
          if (direction != "I" && direction != "O")
            fail(line.number, "*CONN direction", "'" + direction + "' is not I or O");
          connection.cell = read_attributes(line, 3, "*CONN");
          if (connection.cell.empty()) fail(line.number, "*CONN", "pin " + connection.node + " has no '*D cell'");
        }
        if (!pins.insert(connection.node).second) fail(line.number, "*CONN pin", connection.node + " appears twice");

        if (direction == (port ? "I" : "O")) {
          if (has_driver) fail(line.number, "*CONN direction", "second driver " + connection.node + " of net " + net.name);
          has_driver = true;
          net.driver = connection;
        } else {
          net.sinks.push_back(connection);
        }
        continue;
      }

      // Capacitors
      if (section == "*CAP") {
        if (line.words.size() != 3 && line.words.size() != 4)
          fail(line.number, "*CAP", "expected 'index node value' or 'index node node value'");
        check_index(line, "*CAP index");
        std::string node;
        if (line.words.size() == 3) {
          node = known_node(line, 1, "*CAP node");
          if (!grounded.insert(node).second) fail(line.number, "*CAP node", node + " has a second capacitor to ground");
        } else {
          // grounded at this net's node at its full value, as OpenSTA's read_spef does by default
          std::string first = resolve(line, line.words[1], "*CAP node");
          std::string second = resolve(line, line.words[2], "*CAP node");
          if (on_net(first) == on_net(second))
            fail(line.number, "*CAP node",
                 std::string(on_net(first) ? "both " : "neither of ") + first + " and " + second +
                     (on_net(first) ? " are nodes" : " is a node") + " of net " + net.name);
          node = on_net(first) ? first : second;
        }
        double value = number(line, line.words.size() - 1, "*CAP value");
        net.capacitance[node] += value * farads_;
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

    if (!has_driver)
      fail(opening.number, "*CONN", "net " + net.name + " has no driver (a pin of direction O or a port of direction I)");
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
  std::map<std::string, std::string> ports_;  // direction by name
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

  std::map<std::string, std::string> ports = writable_ports(file);
  if (!file.ports.empty()) {
    out << "\n*PORTS\n";
    for (const Port& port : file.ports) out << port.name << " " << port.direction << "\n";
  }

  std::set<std::string> names;
  for (const RcNet& net : file.nets) {
    std::set<std::string> pins = {net.driver.node};
    for (const Connection& sink : net.sinks) pins.insert(sink.node);
    check_writable(net, pins, ports);
    if (!names.insert(net.name).second) throw SpefError("cannot write SPEF: net " + net.name + " appears twice");

    std::vector<std::string> order = capacitor_order(net);
    double total = 0;
    for (const std::string& node : order) total += net.capacitance.at(node) / kFemtofarad;

    out << "\n*D_NET " << net.name << " " << format_number("%.10g", total) << "\n";

    out << "\n*CONN\n";
    auto connect = [&](const Connection& connection, bool driver) {
      if (connection.port) {
        out << "*P " << connection.node << " " << (driver ? "I" : "O") << "\n";
      } else {
        out << "*I " << connection.node << " " << (driver ? "O" : "I") << " *D " << connection.cell << "\n";
      }
    };
    connect(net.driver, true);
    for (const Connection& sink : net.sinks) connect(sink, false);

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
