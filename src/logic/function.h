#pragma once

#include "kit/kit.h"

#include <map>
#include <memory>
#include <string>
#include <vector>

namespace dc {

// A Liberty function string: ! and ' for not, & * and juxtaposition for and,
// | and + for or, ^ for xor, parentheses, 0 and 1.
class BoolFunction {
 public:
  static BoolFunction parse(const std::string& text);   // throws KitError on bad syntax
  bool eval(const std::map<std::string, bool>& values) const;  // throws on an unbound name
  std::vector<std::string> variables() const;           // sorted, unique
  const std::string& text() const { return text_; }

  struct Node;
 private:
  std::string text_;
  std::shared_ptr<const Node> root_;
};

// An assignment of the other inputs under which the output follows one input.
struct SideState {
  std::vector<std::pair<std::string, bool>> inputs;   // other inputs in pin order
  bool positive = false;                              // output moves with the input
  std::string label() const;                          // "A2=1 B1=0 B2=0 C1=0"
};

// Every side state of one input, in a fixed order: the other inputs count up
// in binary in pin order, the first pin the most significant.
std::vector<SideState> sideStates(const BoolFunction& function,
                                  const std::vector<std::string>& inputs,
                                  const std::string& input);

// One shipped timing group with the side states that serve it.
struct ArcGroup {
  std::string output;
  std::string related;
  std::string timingSense;            // positive_unate, negative_unate, non_unate
  std::vector<SideState> states;      // positive_unate: positive states only, and so on
  KitTiming timing;                   // the shipped group, for its index values
};

// Arcs from the function strings, matched one to one against the shipped
// timing groups (related_pin, timing_sense, combinational, no when).
// Throws KitError on any group without a sensitising state, any arc the kit
// lacks, a sense that differs, or a group with a when.
std::vector<ArcGroup> matchArcs(const KitCell& cell);

}  // namespace dc
