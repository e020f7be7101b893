#include "logic/function.h"

#include <cctype>
#include <set>
#include <utility>

namespace dc {

// EXPRESSION TREE

struct BoolFunction::Node {
  enum class Kind { Constant, Variable, Not, And, Xor, Or };
  Kind kind = Kind::Constant;
  bool value = false;                          // constants
  std::string name;                            // variables
  std::shared_ptr<const Node> left, right;     // right is unused for Not
};

namespace {

using Node = BoolFunction::Node;
using NodePtr = std::shared_ptr<const Node>;

NodePtr makeConstant(bool value) {
  auto node = std::make_shared<Node>();
  node->kind = Node::Kind::Constant;
  node->value = value;
  return node;
}

NodePtr makeVariable(const std::string& name) {
  auto node = std::make_shared<Node>();
  node->kind = Node::Kind::Variable;
  node->name = name;
  return node;
}

NodePtr makeNot(NodePtr operand) {
  auto node = std::make_shared<Node>();
  node->kind = Node::Kind::Not;
  node->left = std::move(operand);
  return node;
}

NodePtr makeBinary(Node::Kind kind, NodePtr left, NodePtr right) {
  auto node = std::make_shared<Node>();
  node->kind = kind;
  node->left = std::move(left);
  node->right = std::move(right);
  return node;
}

// TOKENS

bool isNameStart(char c) {
  return std::isalpha(static_cast<unsigned char>(c)) || c == '_';
}

bool isNameChar(char c) {
  return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '[' || c == ']';
}

bool isSpace(char c) {
  return c == ' ' || c == '\t' || c == '\r' || c == '\n';
}

// Recursive descent with the usual Liberty precedence: not, and, xor, or.
class Parser {
 public:
  explicit Parser(const std::string& text) : text_(text) {}

  NodePtr parse() {
    skipSpace();
    if (position_ == text_.size()) fail("empty function");
    NodePtr root = parseOr();
    skipSpace();
    if (position_ != text_.size()) fail(std::string("unexpected '") + text_[position_] + "'");
    return root;
  }

 private:
  const std::string& text_;
  size_t position_ = 0;

  [[noreturn]] void fail(const std::string& what) const {
    throw KitError("bad function \"" + text_ + "\": " + what + " at column " +
                   std::to_string(position_ + 1));
  }

  void skipSpace() {
    while (position_ < text_.size() && isSpace(text_[position_])) ++position_;
  }

  char peek() {
    skipSpace();
    return position_ < text_.size() ? text_[position_] : '\0';
  }

  bool startsOperand() {
    char c = peek();
    return isNameStart(c) || std::isdigit(static_cast<unsigned char>(c)) || c == '(' || c == '!';
  }

  NodePtr parseOr() {
    NodePtr left = parseXor();
    while (peek() == '|' || peek() == '+') {
      ++position_;
      left = makeBinary(Node::Kind::Or, left, parseXor());
    }
    return left;
  }

  NodePtr parseXor() {
    NodePtr left = parseAnd();
    while (peek() == '^') {
      ++position_;
      left = makeBinary(Node::Kind::Xor, left, parseAnd());
    }
    return left;
  }

  // Two operands with only space between them are an and.
  NodePtr parseAnd() {
    NodePtr left = parseNot();
    for (;;) {
      char c = peek();
      if (c == '&' || c == '*') {
        ++position_;
        left = makeBinary(Node::Kind::And, left, parseNot());
      } else if (startsOperand()) {
        left = makeBinary(Node::Kind::And, left, parseNot());
      } else {
        return left;
      }
    }
  }

  NodePtr parseNot() {
    if (peek() == '!') {
      ++position_;
      return makeNot(parseNot());
    }
    NodePtr operand = parsePrimary();
    while (peek() == '\'') {
      ++position_;
      operand = makeNot(operand);
    }
    return operand;
  }

  NodePtr parsePrimary() {
    char c = peek();
    if (c == '\0') fail("operand missing at the end");

    if (c == '(') {
      ++position_;
      NodePtr inner = parseOr();
      if (peek() != ')') fail("')' missing");
      ++position_;
      return inner;
    }

    if (isNameStart(c) || std::isdigit(static_cast<unsigned char>(c))) {
      size_t start = position_;
      while (position_ < text_.size() && isNameChar(text_[position_])) ++position_;
      std::string word = text_.substr(start, position_ - start);
      if (isNameStart(c)) return makeVariable(word);
      if (word == "0" || word == "1") return makeConstant(word == "1");
      position_ = start;
      fail("bad constant \"" + word + "\"");
    }

    fail(std::string("unexpected '") + c + "'");
  }
};

bool evaluate(const Node& node, const std::map<std::string, bool>& values) {
  // Both operands are always evaluated so that an unbound name throws
  // whatever the other operand is.
  switch (node.kind) {
    case Node::Kind::Constant:
      return node.value;
    case Node::Kind::Variable: {
      auto found = values.find(node.name);
      if (found == values.end()) throw KitError("function input " + node.name + " has no value");
      return found->second;
    }
    case Node::Kind::Not:
      return !evaluate(*node.left, values);
    case Node::Kind::And: {
      bool left = evaluate(*node.left, values);
      bool right = evaluate(*node.right, values);
      return left && right;
    }
    case Node::Kind::Xor: {
      bool left = evaluate(*node.left, values);
      bool right = evaluate(*node.right, values);
      return left != right;
    }
    case Node::Kind::Or: {
      bool left = evaluate(*node.left, values);
      bool right = evaluate(*node.right, values);
      return left || right;
    }
  }
  throw KitError("function tree is corrupt");
}

void collectVariables(const Node& node, std::set<std::string>& names) {
  if (node.kind == Node::Kind::Variable) names.insert(node.name);
  if (node.left) collectVariables(*node.left, names);
  if (node.right) collectVariables(*node.right, names);
}

}  // namespace

// BOOLEAN FUNCTION

BoolFunction BoolFunction::parse(const std::string& text) {
  BoolFunction function;
  function.text_ = text;
  function.root_ = Parser(text).parse();
  return function;
}

bool BoolFunction::eval(const std::map<std::string, bool>& values) const {
  if (!root_) throw KitError("function is empty");
  return evaluate(*root_, values);
}

std::vector<std::string> BoolFunction::variables() const {
  std::set<std::string> names;
  if (root_) collectVariables(*root_, names);
  return {names.begin(), names.end()};
}

// SIDE STATES

std::string SideState::label() const {
  std::string text;
  for (const auto& [name, value] : inputs) {
    if (!text.empty()) text += ' ';
    text += name + (value ? "=1" : "=0");
  }
  return text;
}

std::vector<SideState> sideStates(const BoolFunction& function,
                                  const std::vector<std::string>& inputs,
                                  const std::string& input) {
  std::set<std::string> known;
  for (const auto& name : inputs) {
    if (!known.insert(name).second) throw KitError("input " + name + " is listed twice");
  }
  if (!known.count(input)) throw KitError("input " + input + " is not among the inputs");
  for (const auto& name : function.variables()) {
    if (!known.count(name))
      throw KitError("function \"" + function.text() + "\" uses " + name + ", which is not an input");
  }

  std::vector<std::string> others;
  for (const auto& name : inputs) {
    if (name != input) others.push_back(name);
  }

  std::vector<SideState> states;
  std::map<std::string, bool> values;
  const size_t count = size_t{1} << others.size();
  for (size_t code = 0; code < count; ++code) {
    SideState state;
    for (size_t i = 0; i < others.size(); ++i) {
      bool bit = (code >> (others.size() - 1 - i)) & 1;   // first pin is the top bit
      values[others[i]] = bit;
      state.inputs.emplace_back(others[i], bit);
    }

    values[input] = false;
    bool low = function.eval(values);
    values[input] = true;
    bool high = function.eval(values);

    if (low != high) {
      state.positive = high;
      states.push_back(std::move(state));
    }
  }
  return states;
}

// ARC MATCHING

namespace {

const std::string positiveUnate = "positive_unate";
const std::string negativeUnate = "negative_unate";
const std::string nonUnate = "non_unate";

std::string derivedSense(const std::vector<SideState>& states) {
  bool anyPositive = false, anyNegative = false;
  for (const auto& state : states) (state.positive ? anyPositive : anyNegative) = true;
  if (anyPositive && anyNegative) return nonUnate;
  return anyPositive ? positiveUnate : negativeUnate;
}

bool fitsSense(const SideState& state, const std::string& sense) {
  if (sense == nonUnate) return true;
  return state.positive == (sense == positiveUnate);
}

}  // namespace

std::vector<ArcGroup> matchArcs(const KitCell& cell) {
  std::vector<std::string> inputs;
  for (const auto& pin : cell.pins) {
    if (pin.direction == "input") inputs.push_back(pin.name);
  }

  std::vector<ArcGroup> groups;
  for (const auto& pin : cell.pins) {
    if (pin.direction != "output") continue;
    const std::string where = cell.name + " pin " + pin.name;
    if (pin.function.empty()) {
      if (!pin.timing.empty()) throw KitError(where + " has timing groups but no function");
      continue;
    }

    BoolFunction function = BoolFunction::parse(pin.function);
    std::map<std::string, std::vector<SideState>> statesOf;
    for (const auto& input : inputs) {
      auto states = sideStates(function, inputs, input);
      if (!states.empty()) statesOf[input] = std::move(states);
    }

    // Shipped groups, each checked alone
    std::map<std::string, std::vector<std::string>> sensesOf;
    for (const auto& timing : pin.timing) {
      const std::string group = where + " timing group of " +
                                (timing.relatedPin.empty() ? "no related pin" : timing.relatedPin);
      if (timing.hasWhen) throw KitError(group + " has a when condition");
      if (timing.timingType != "combinational")
        throw KitError(group + " has timing_type \"" + timing.timingType + "\"");
      if (timing.timingSense != positiveUnate && timing.timingSense != negativeUnate &&
          timing.timingSense != nonUnate)
        throw KitError(group + " has timing_sense \"" + timing.timingSense + "\"");
      if (!statesOf.count(timing.relatedPin))
        throw KitError(group + ": the function \"" + pin.function + "\" never passes it through");
      sensesOf[timing.relatedPin].push_back(timing.timingSense);
    }

    // Senses per related pin. The shipped library writes a non-unate arc as a
    // positive_unate and a negative_unate group on the same pin, so that pair
    // is accepted beside a single non_unate group.
    for (const auto& [related, senses] : sensesOf) {
      const std::string derived = derivedSense(statesOf.at(related));
      const std::string group = where + " related pin " + related;
      if (senses.size() == 1) {
        if (senses[0] != derived)
          throw KitError(group + " is " + senses[0] + " but the function makes it " + derived);
        continue;
      }
      bool splitPair = senses.size() == 2 && senses[0] != senses[1] && senses[0] != nonUnate &&
                       senses[1] != nonUnate;
      if (!splitPair) throw KitError(group + " has " + std::to_string(senses.size()) + " timing groups");
      if (derived != nonUnate)
        throw KitError(group + " has a positive_unate and a negative_unate group but the function makes it " +
                       derived);
    }

    for (const auto& [input, states] : statesOf) {
      if (!sensesOf.count(input))
        throw KitError(where + " depends on " + input + " but the kit has no timing group for it");
    }

    // Groups in shipped order
    for (const auto& timing : pin.timing) {
      ArcGroup arc;
      arc.output = pin.name;
      arc.related = timing.relatedPin;
      arc.timingSense = timing.timingSense;
      for (const auto& state : statesOf.at(timing.relatedPin)) {
        if (fitsSense(state, timing.timingSense)) arc.states.push_back(state);
      }
      arc.timing = timing;
      groups.push_back(std::move(arc));
    }
  }

  if (groups.empty()) throw KitError(cell.name + " has no combinational arc");
  return groups;
}

}  // namespace dc
