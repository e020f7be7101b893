#include "kit/liberty_parse.h"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <fstream>
#include <sstream>
#include <system_error>

namespace dc {

// GROUP LOOKUP

const std::string* LibertyGroup::find(const std::string& key) const {
  for (const auto& [name, value] : simple)
    if (name == key) return &value;
  return nullptr;
}

const std::vector<std::string>* LibertyGroup::findComplex(const std::string& key) const {
  for (const auto& [name, values] : complex)
    if (name == key) return &values;
  return nullptr;
}

std::vector<const LibertyGroup*> LibertyGroup::children(const std::string& groupType) const {
  std::vector<const LibertyGroup*> found;
  for (const auto& group : groups)
    if (group.type == groupType) found.push_back(&group);
  return found;
}

const LibertyGroup* LibertyGroup::child(const std::string& groupType, const std::string& name) const {
  for (const auto& group : groups) {
    if (group.type != groupType) continue;
    for (const auto& groupName : group.names)
      if (groupName == name) return &group;
  }
  return nullptr;
}

namespace {

// TOKENS

enum class TokenKind { Word, String, Punct, End };

struct Token {
  TokenKind kind = TokenKind::End;
  std::string text;   // the word, the string without quotes, or the punctuation mark
  int line = 0;
};

class Lexer {
 public:
  Lexer(const std::string& text, const std::string& source)
      : pos_(text.data()), end_(text.data() + text.size()), source_(source) {}

  [[noreturn]] void fail(int line, const std::string& message) const {
    throw KitError(source_ + ":" + std::to_string(line) + ": " + message);
  }

  Token next() {
    skipSpace();
    Token token;
    token.line = line_;
    if (pos_ == end_) return token;

    char c = *pos_;
    if (c == '"') {
      token.kind = TokenKind::String;
      readString(token.text);
      return token;
    }
    if (isPunct(c)) {
      token.kind = TokenKind::Punct;
      token.text.assign(1, c);
      ++pos_;
      return token;
    }
    token.kind = TokenKind::Word;
    const char* start = pos_;
    while (pos_ != end_ && !isSpace(*pos_) && !isPunct(*pos_) && *pos_ != '"' &&
           !startsComment() && !startsContinuation())
      ++pos_;
    token.text.assign(start, pos_);
    return token;
  }

 private:
  static bool isPunct(char c) {
    return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ',';
  }
  static bool isSpace(char c) {
    return c == ' ' || c == '\t' || c == '\n' || c == '\r' || c == '\f' || c == '\v';
  }

  bool startsComment() const { return pos_ + 1 < end_ && pos_[0] == '/' && pos_[1] == '*'; }

  // A backslash with only blanks before the end of its line joins the next line.
  bool startsContinuation() const {
    if (*pos_ != '\\') return false;
    const char* p = pos_ + 1;
    while (p != end_ && (*p == ' ' || *p == '\t' || *p == '\r')) ++p;
    return p == end_ || *p == '\n';
  }

  void skipContinuation() {
    ++pos_;
    while (pos_ != end_ && *pos_ != '\n') ++pos_;
    if (pos_ != end_) {
      ++pos_;
      ++line_;
    }
  }

  void skipSpace() {
    while (pos_ != end_) {
      char c = *pos_;
      if (c == '\n') {
        ++line_;
        ++pos_;
      } else if (isSpace(c)) {
        ++pos_;
      } else if (startsComment()) {
        int opened = line_;
        pos_ += 2;
        while (pos_ != end_ && !(pos_ + 1 < end_ && pos_[0] == '*' && pos_[1] == '/')) {
          if (*pos_ == '\n') ++line_;
          ++pos_;
        }
        if (pos_ == end_) fail(opened, "comment is not closed");
        pos_ += 2;
      } else if (startsContinuation()) {
        skipContinuation();
      } else {
        return;
      }
    }
  }

  void readString(std::string& out) {
    int opened = line_;
    ++pos_;
    const char* start = pos_;
    while (true) {
      if (pos_ == end_ || *pos_ == '\n') fail(opened, "quoted string is not closed");
      char c = *pos_;
      if (c == '"') break;
      if (c == '\\' && startsContinuation()) {
        out.append(start, pos_);
        skipContinuation();
        start = pos_;
        continue;
      }
      if (c == '\\' && pos_ + 1 != end_ && pos_[1] != '\n') ++pos_;  // keeps \" inside
      ++pos_;
    }
    out.append(start, pos_);
    ++pos_;
  }

  const char* pos_;
  const char* end_;
  const std::string& source_;
  int line_ = 1;
};

// GRAMMAR

class Parser {
 public:
  Parser(const std::string& text, const std::string& source) : lexer_(text, source) {
    advance();
  }

  LibertyGroup parseFile() {
    if (token_.kind == TokenKind::End) lexer_.fail(token_.line, "no library group");
    if (token_.kind != TokenKind::Word) unexpected("a group type");
    Token type = token_;
    advance();
    expectPunct("(");
    LibertyGroup top;
    top.type = type.text;
    top.line = type.line;
    top.names = readArguments();
    expectPunct("{");
    readBody(top);
    if (token_.kind != TokenKind::End) lexer_.fail(token_.line, "text after the closing brace of " + top.type);
    return top;
  }

 private:
  void advance() { token_ = lexer_.next(); }

  bool isPunct(const char* mark) const {
    return token_.kind == TokenKind::Punct && token_.text == mark;
  }

  [[noreturn]] void unexpected(const std::string& wanted) const {
    std::string seen;
    switch (token_.kind) {
      case TokenKind::End: seen = "end of file"; break;
      case TokenKind::String: seen = "\"" + token_.text + "\""; break;
      default: seen = "'" + token_.text + "'"; break;
    }
    lexer_.fail(token_.line, "expected " + wanted + ", found " + seen);
  }

  void expectPunct(const char* mark) {
    if (!isPunct(mark)) unexpected(std::string("'") + mark + "'");
    advance();
  }

  // After '(' up to and including ')'.
  std::vector<std::string> readArguments() {
    std::vector<std::string> arguments;
    if (isPunct(")")) {
      advance();
      return arguments;
    }
    while (true) {
      if (token_.kind != TokenKind::Word && token_.kind != TokenKind::String) unexpected("an argument");
      arguments.push_back(std::move(token_.text));
      advance();
      if (isPunct(")")) {
        advance();
        return arguments;
      }
      expectPunct(",");
    }
  }

  // After '{' up to and including '}'.
  void readBody(LibertyGroup& group) {
    while (true) {
      if (isPunct("}")) {
        advance();
        return;
      }
      if (token_.kind == TokenKind::End)
        lexer_.fail(group.line, group.type + " group is not closed");
      if (token_.kind != TokenKind::Word) unexpected("an attribute or group");

      Token key = token_;
      advance();
      if (isPunct(":")) {
        advance();
        if (token_.kind != TokenKind::Word && token_.kind != TokenKind::String)
          unexpected("a value for " + key.text);
        group.simple.emplace_back(std::move(key.text), std::move(token_.text));
        advance();
        expectPunct(";");
      } else if (isPunct("(")) {
        advance();
        std::vector<std::string> arguments = readArguments();
        if (isPunct("{")) {
          advance();
          LibertyGroup inner;
          inner.type = std::move(key.text);
          inner.names = std::move(arguments);
          inner.line = key.line;
          readBody(inner);
          group.groups.push_back(std::move(inner));
        } else {
          expectPunct(";");
          group.complex.emplace_back(std::move(key.text), std::move(arguments));
        }
      } else {
        unexpected("':' or '(' after " + key.text);
      }
    }
  }

  Lexer lexer_;
  Token token_;
};

}  // namespace

LibertyGroup parseLiberty(const std::string& text, const std::string& source) {
  return Parser(text, source).parseFile();
}

LibertyGroup readLibertyFile(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw KitError("cannot open Liberty file " + path);
  std::ostringstream buffer;
  buffer << in.rdbuf();
  if (in.bad()) throw KitError("cannot read Liberty file " + path);
  return parseLiberty(buffer.str(), path);
}

// NUMBERS

std::vector<double> parseNumberList(const std::string& text, const std::string& where) {
  std::vector<double> numbers;
  const char* p = text.data();
  const char* end = p + text.size();
  auto skipBlanks = [&] {
    while (p != end && (*p == ' ' || *p == '\t' || *p == '\n' || *p == '\r')) ++p;
  };
  auto bad = [&](const std::string& why) -> KitError {
    return KitError(where + ": " + why + " in number list \"" + text + "\"");
  };

  auto isSeparator = [](char c) { return c == ',' || c == ' ' || c == '\t' || c == '\n' || c == '\r'; };

  skipBlanks();
  while (p != end) {
    const char* start = p;
    const char* stop = std::find_if(start, end, isSeparator);
    if (stop == start) throw bad("empty entry");
    if (*p == '+' && p + 1 != end && p[1] != '-' && p[1] != '+') ++p;  // from_chars refuses a plus
    double value = 0;
    auto [next, error] = std::from_chars(p, stop, value);
    if (error != std::errc() || next != stop || !std::isfinite(value))
      throw bad("bad number '" + std::string(start, stop) + "'");
    numbers.push_back(value);

    p = stop;
    skipBlanks();
    if (p != end && *p == ',') {
      ++p;
      skipBlanks();
      if (p == end) throw bad("trailing comma");
    }
  }
  if (numbers.empty()) throw bad("no numbers");
  return numbers;
}

}  // namespace dc
