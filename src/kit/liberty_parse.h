#pragma once

#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace dc {

struct KitError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// One Liberty group with its attributes in file order. Values keep their text
// with surrounding quotes removed; a complex attribute keeps one entry per argument.
struct LibertyGroup {
  std::string type;                                                   // cell, pin, timing ...
  std::vector<std::string> names;                                     // the arguments in ( )
  std::vector<std::pair<std::string, std::string>> simple;            // key : value;
  std::vector<std::pair<std::string, std::vector<std::string>>> complex;  // key(a, b);
  std::vector<LibertyGroup> groups;
  int line = 0;

  const std::string* find(const std::string& key) const;              // first simple attribute
  const std::vector<std::string>* findComplex(const std::string& key) const;
  std::vector<const LibertyGroup*> children(const std::string& type) const;
  const LibertyGroup* child(const std::string& type, const std::string& name) const;
};

// Throws KitError with the source name and line on any syntax error.
LibertyGroup parseLiberty(const std::string& text, const std::string& source);
LibertyGroup readLibertyFile(const std::string& path);

// "0.01, 0.023" or "0.01 0.023" into numbers; throws KitError on a bad number.
std::vector<double> parseNumberList(const std::string& text, const std::string& where);

}  // namespace dc
