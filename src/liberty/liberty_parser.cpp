#include "liberty/liberty_parser.h"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace gipicap::liberty {

namespace {

enum class Kind { word, string, punct, end };

struct Token {
  Kind kind = Kind::end;
  std::string text;
  int line = 0;
};

class Lexer {
 public:
  Lexer(const std::string& text, const std::string& source) : text_(text), source_(source) {}

  Token next() {
    skip();
    Token token;
    token.line = line_;
    if (pos_ >= text_.size()) return token;
    char c = text_[pos_];
    if (c == '"') {
      ++pos_;
      std::string value;
      while (true) {
        if (pos_ >= text_.size()) fail(token.line, "unterminated string");
        char d = text_[pos_++];
        if (d == '"') break;
        if (d == '\\' && pos_ < text_.size() && (text_[pos_] == '\n' || text_[pos_] == '\r')) {
          while (pos_ < text_.size() && (text_[pos_] == '\n' || text_[pos_] == '\r')) {
            if (text_[pos_] == '\n') ++line_;
            ++pos_;
          }
          continue;
        }
        if (d == '\n') ++line_;
        value += d;
      }
      token.kind = Kind::string;
      token.text = value;
      return token;
    }
    if (std::string("(){}:;,").find(c) != std::string::npos) {
      ++pos_;
      token.kind = Kind::punct;
      token.text = std::string(1, c);
      return token;
    }
    std::string word;
    while (pos_ < text_.size()) {
      char d = text_[pos_];
      if (std::isspace(static_cast<unsigned char>(d)) || std::string("(){}:;,\"").find(d) != std::string::npos) break;
      if (d == '\\') break;
      if (d == '/' && pos_ + 1 < text_.size() && (text_[pos_ + 1] == '*' || text_[pos_ + 1] == '/')) break;
      word += d;
      ++pos_;
    }
    if (word.empty()) fail(line_, std::string("unexpected character '") + c + "'");
    token.kind = Kind::word;
    token.text = word;
    return token;
  }

  [[noreturn]] void fail(int line, const std::string& message) const {
    throw ParseError(source_ + ":" + std::to_string(line) + ": " + message);
  }

 private:
  void skip() {
    while (pos_ < text_.size()) {
      char c = text_[pos_];
      if (c == '\n') {
        ++line_;
        ++pos_;
      } else if (std::isspace(static_cast<unsigned char>(c))) {
        ++pos_;
      } else if (c == '\\' && pos_ + 1 < text_.size() && (text_[pos_ + 1] == '\n' || text_[pos_ + 1] == '\r')) {
        ++pos_;
      } else if (c == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*') {
        std::size_t end = text_.find("*/", pos_ + 2);
        if (end == std::string::npos) fail(line_, "unterminated comment");
        for (std::size_t i = pos_; i < end; ++i)
          if (text_[i] == '\n') ++line_;
        pos_ = end + 2;
      } else if (c == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '/') {
        while (pos_ < text_.size() && text_[pos_] != '\n') ++pos_;
      } else {
        break;
      }
    }
  }

  const std::string& text_;
  std::string source_;
  std::size_t pos_ = 0;
  int line_ = 1;
};

class Parser {
 public:
  Parser(const std::string& text, const std::string& source) : lexer_(text, source) { advance(); }

  Group library() {
    Group top;
    if (current_.kind != Kind::word) lexer_.fail(current_.line, "expected a library group");
    Token name = take();
    if (!is("(")) lexer_.fail(current_.line, "expected '(' after " + name.text);
    std::vector<std::string> args = arguments();
    if (!is("{")) lexer_.fail(current_.line, "expected '{' after " + name.text + " (...)");
    advance();
    top.type = name.text;
    top.names = args;
    top.line = name.line;
    body(top);
    if (current_.kind != Kind::end) lexer_.fail(current_.line, "text after the end of the library");
    return top;
  }

 private:
  void advance() { current_ = lexer_.next(); }
  Token take() {
    Token token = current_;
    advance();
    return token;
  }
  bool is(const char* punct) const { return current_.kind == Kind::punct && current_.text == punct; }

  std::vector<std::string> arguments() {
    advance();  // (
    std::vector<std::string> args;
    while (!is(")")) {
      if (current_.kind == Kind::end) lexer_.fail(current_.line, "unterminated argument list");
      if (is(",")) {
        advance();
        continue;
      }
      if (current_.kind == Kind::punct) lexer_.fail(current_.line, "unexpected '" + current_.text + "' in argument list");
      args.push_back(take().text);
    }
    advance();  // )
    return args;
  }

  void body(Group& group) {
    while (!is("}")) {
      if (current_.kind == Kind::end) lexer_.fail(current_.line, "group " + group.type + " opened at line " + std::to_string(group.line) + " is not closed");
      if (is(";")) {
        advance();
        continue;
      }
      if (current_.kind != Kind::word) lexer_.fail(current_.line, "expected an attribute or group name, found '" + current_.text + "'");
      Token name = take();
      if (is(":")) {
        advance();
        Attribute attribute;
        attribute.name = name.text;
        attribute.line = name.line;
        std::string value;
        while (!is(";")) {
          if (current_.kind == Kind::end || is("{") || is("}") || is(":"))
            lexer_.fail(name.line, "attribute " + name.text + " is not ended by ';'");
          if (!value.empty()) value += ' ';
          value += take().text;
        }
        advance();
        if (value.empty()) lexer_.fail(name.line, "attribute " + name.text + " has no value");
        attribute.values.push_back(value);
        group.attributes.push_back(std::move(attribute));
      } else if (is("(")) {
        std::vector<std::string> args = arguments();
        if (is("{")) {
          advance();
          Group child;
          child.type = name.text;
          child.names = args;
          child.line = name.line;
          body(child);
          group.groups.push_back(std::move(child));
        } else {
          if (is(";")) advance();
          else if (!is("}") && current_.kind != Kind::word)
            lexer_.fail(current_.line, "complex attribute " + name.text + " is not ended by ';'");
          Attribute attribute;
          attribute.name = name.text;
          attribute.values = args;
          attribute.complex = true;
          attribute.line = name.line;
          group.attributes.push_back(std::move(attribute));
        }
      } else {
        lexer_.fail(name.line, "expected ':' or '(' after " + name.text);
      }
    }
    advance();  // }
  }

  Lexer lexer_;
  Token current_;
};

}  // namespace

const Attribute* Group::find(const std::string& name) const {
  for (const Attribute& attribute : attributes)
    if (attribute.name == name) return &attribute;
  return nullptr;
}

std::vector<const Attribute*> Group::find_all(const std::string& name) const {
  std::vector<const Attribute*> found;
  for (const Attribute& attribute : attributes)
    if (attribute.name == name) found.push_back(&attribute);
  return found;
}

std::vector<const Group*> Group::children(const std::string& type) const {
  std::vector<const Group*> found;
  for (const Group& group : groups)
    if (group.type == type) found.push_back(&group);
  return found;
}

const Group* Group::child(const std::string& type, const std::string& name) const {
  for (const Group& group : groups)
    if (group.type == type && group.name() == name) return &group;
  return nullptr;
}

Group parse(const std::string& text, const std::string& source) {
  Parser parser(text, source);
  return parser.library();
}

Group parse_file(const std::filesystem::path& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw ParseError("cannot read Liberty file " + path.string());
  std::ostringstream text;
  text << in.rdbuf();
  return parse(text.str(), path.string());
}

std::vector<double> parse_numbers(const std::string& list) {
  std::vector<double> numbers;
  std::size_t pos = 0;
  while (pos < list.size()) {
    while (pos < list.size() && (std::isspace(static_cast<unsigned char>(list[pos])) || list[pos] == ',')) ++pos;
    if (pos >= list.size()) break;
    std::size_t end = pos;
    while (end < list.size() && !std::isspace(static_cast<unsigned char>(list[end])) && list[end] != ',') ++end;
    std::string word = list.substr(pos, end - pos);
    errno = 0;
    char* stop = nullptr;
    double value = std::strtod(word.c_str(), &stop);
    if (stop != word.c_str() + word.size() || errno == ERANGE || !std::isfinite(value))
      throw ParseError("not a number: '" + word + "'");
    numbers.push_back(value);
    pos = end;
  }
  return numbers;
}

}  // namespace gipicap::liberty
