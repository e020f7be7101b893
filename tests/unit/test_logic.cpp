#include "logic/function.h"

#include <gtest/gtest.h>

#include <functional>
#include <map>
#include <string>
#include <vector>

namespace {

using dc::ArcGroup;
using dc::BoolFunction;
using dc::KitCell;
using dc::KitError;
using dc::KitPin;
using dc::KitTiming;
using dc::SideState;

// HELPERS

// Every vector of the named inputs, the first name the most significant.
std::vector<std::map<std::string, bool>> allVectors(const std::vector<std::string>& names) {
  std::vector<std::map<std::string, bool>> vectors;
  for (size_t code = 0; code < (size_t{1} << names.size()); ++code) {
    std::map<std::string, bool> values;
    for (size_t i = 0; i < names.size(); ++i) values[names[i]] = (code >> (names.size() - 1 - i)) & 1;
    vectors.push_back(values);
  }
  return vectors;
}

void expectTruth(const std::string& text, const std::vector<std::string>& names,
                 const std::function<bool(std::map<std::string, bool>&)>& expected) {
  BoolFunction function = BoolFunction::parse(text);
  for (auto values : allVectors(names)) {
    std::string where = text;
    for (const auto& [name, value] : values) where += " " + name + "=" + (value ? "1" : "0");
    EXPECT_EQ(function.eval(values), expected(values)) << where;
  }
}

std::vector<std::string> labels(const std::vector<SideState>& states) {
  std::vector<std::string> result;
  for (const auto& state : states) result.push_back(state.label());
  return result;
}

int countPositive(const std::vector<SideState>& states) {
  int count = 0;
  for (const auto& state : states) count += state.positive;
  return count;
}

// Index values of the shipped cell_rise tables (tt, del_1_7_7)
const std::vector<double> slewIndex = {0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5};
const std::vector<double> a221oiLoadIndex = {0.0005, 0.00109427, 0.00239486, 0.00524126,
                                             0.0114707, 0.0251042, 0.0549416};

KitTiming timing(const std::string& related, const std::string& sense) {
  KitTiming group;
  group.relatedPin = related;
  group.timingSense = sense;
  group.timingType = "combinational";
  group.tableTemplate = "del_1_7_7";
  group.index1 = slewIndex;
  group.index2 = a221oiLoadIndex;
  return group;
}

KitPin inputPin(const std::string& name) {
  KitPin pin;
  pin.name = name;
  pin.direction = "input";
  return pin;
}

KitPin outputPin(const std::string& name, const std::string& function, std::vector<KitTiming> groups) {
  KitPin pin;
  pin.name = name;
  pin.direction = "output";
  pin.function = function;
  pin.timing = std::move(groups);
  return pin;
}

// SHIPPED CELLS (tt Liberty)

const std::string a221oiFunction = "(!A1&!B1&!C1) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | (!A2&!B2&!C1)";
const std::vector<std::string> a221oiInputs = {"A1", "A2", "B1", "B2", "C1"};

KitCell a221oi() {
  KitCell cell;
  cell.name = "sky130_fd_sc_hd__a221oi_1";
  for (const auto& name : a221oiInputs) cell.pins.push_back(inputPin(name));
  std::vector<KitTiming> groups;
  for (const auto& name : a221oiInputs) groups.push_back(timing(name, "negative_unate"));
  cell.pins.push_back(outputPin("Y", a221oiFunction, groups));
  return cell;
}

KitCell clkinv8() {
  KitCell cell;
  cell.name = "sky130_fd_sc_hd__clkinv_8";
  cell.pins.push_back(inputPin("A"));
  cell.pins.push_back(outputPin("Y", "(!A)", {timing("A", "negative_unate")}));
  return cell;
}

const std::string xor3Function = "(A&!B&!C) | (!A&B&!C) | (!A&!B&C) | (A&B&C)";

// The library writes each non-unate arc as a positive_unate and a
// negative_unate group on the same related pin.
KitCell xor3() {
  KitCell cell;
  cell.name = "sky130_fd_sc_hd__xor3_1";
  for (const char* name : {"A", "B", "C"}) cell.pins.push_back(inputPin(name));
  std::vector<KitTiming> groups;
  for (const char* name : {"A", "B", "C"}) {
    groups.push_back(timing(name, "positive_unate"));
    groups.push_back(timing(name, "negative_unate"));
  }
  cell.pins.push_back(outputPin("X", xor3Function, groups));
  return cell;
}

KitCell mux2i() {
  KitCell cell;
  cell.name = "sky130_fd_sc_hd__mux2i_2";
  for (const char* name : {"A0", "A1", "S"}) cell.pins.push_back(inputPin(name));
  cell.pins.push_back(outputPin("Y", "(!A0&!S) | (!A1&S)",
                                {timing("A0", "negative_unate"), timing("A1", "negative_unate"),
                                 timing("S", "negative_unate"), timing("S", "positive_unate")}));
  return cell;
}

KitCell fa() {
  KitCell cell;
  cell.name = "sky130_fd_sc_hd__fa_1";
  for (const char* name : {"A", "B", "CIN"}) cell.pins.push_back(inputPin(name));
  cell.pins.push_back(outputPin("COUT", "(A&B) | (A&CIN) | (B&CIN)",
                                {timing("A", "positive_unate"), timing("B", "positive_unate"),
                                 timing("CIN", "positive_unate")}));
  std::vector<KitTiming> sumGroups;
  for (const char* name : {"A", "B", "CIN"}) {
    sumGroups.push_back(timing(name, "positive_unate"));
    sumGroups.push_back(timing(name, "negative_unate"));
  }
  cell.pins.push_back(
      outputPin("SUM", "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)", sumGroups));
  return cell;
}

KitPin& output(KitCell& cell) { return cell.pins.back(); }

// PARSER

TEST(BoolFunction, NotForms) {
  for (const char* text : {"A'", "!A", "!(A)", "(A)'"})
    expectTruth(text, {"A"}, [](auto& v) { return !v["A"]; });
  expectTruth("!!A", {"A"}, [](auto& v) { return v["A"]; });
  expectTruth("A''", {"A"}, [](auto& v) { return v["A"]; });
  expectTruth("!A'", {"A"}, [](auto& v) { return v["A"]; });
}

TEST(BoolFunction, AndForms) {
  for (const char* text : {"A*B", "A B", "A&B", "A  &  B", "A\tB", "(A)(B)", "A !B'"})
    expectTruth(text, {"A", "B"}, [](auto& v) { return v["A"] && v["B"]; });
  expectTruth("A !B", {"A", "B"}, [](auto& v) { return v["A"] && !v["B"]; });
  expectTruth("A B C", {"A", "B", "C"}, [](auto& v) { return v["A"] && v["B"] && v["C"]; });
}

TEST(BoolFunction, OrForms) {
  for (const char* text : {"A+B", "A|B", "A + B"})
    expectTruth(text, {"A", "B"}, [](auto& v) { return v["A"] || v["B"]; });
}

TEST(BoolFunction, XorForm) {
  expectTruth("A^B", {"A", "B"}, [](auto& v) { return v["A"] != v["B"]; });
  expectTruth("(A^B^C)", {"A", "B", "C"}, [](auto& v) { return (v["A"] != v["B"]) != v["C"]; });
}

TEST(BoolFunction, Parentheses) {
  expectTruth("(A)", {"A"}, [](auto& v) { return v["A"]; });
  expectTruth("((A))", {"A"}, [](auto& v) { return v["A"]; });
  expectTruth("(A|B)&C", {"A", "B", "C"}, [](auto& v) { return (v["A"] || v["B"]) && v["C"]; });
  expectTruth("(A|B) C", {"A", "B", "C"}, [](auto& v) { return (v["A"] || v["B"]) && v["C"]; });
}

TEST(BoolFunction, Constants) {
  expectTruth("0", {}, [](auto&) { return false; });
  expectTruth("1", {}, [](auto&) { return true; });
  expectTruth("A&1", {"A"}, [](auto& v) { return v["A"]; });
  expectTruth("A|0", {"A"}, [](auto& v) { return v["A"]; });
  expectTruth("A|1", {"A"}, [](auto&) { return true; });
  expectTruth("0'", {}, [](auto&) { return true; });
}

TEST(BoolFunction, AndBindsTighterThanOr) {
  expectTruth("A|B&C", {"A", "B", "C"}, [](auto& v) { return v["A"] || (v["B"] && v["C"]); });
  expectTruth("A&B|C", {"A", "B", "C"}, [](auto& v) { return (v["A"] && v["B"]) || v["C"]; });
  expectTruth("A B+C", {"A", "B", "C"}, [](auto& v) { return (v["A"] && v["B"]) || v["C"]; });
  expectTruth("A+B C", {"A", "B", "C"}, [](auto& v) { return v["A"] || (v["B"] && v["C"]); });
}

TEST(BoolFunction, NotBindsTightest) {
  expectTruth("!A^B", {"A", "B"}, [](auto& v) { return !v["A"] != v["B"]; });
  expectTruth("!A&B", {"A", "B"}, [](auto& v) { return !v["A"] && v["B"]; });
  expectTruth("A&B'", {"A", "B"}, [](auto& v) { return v["A"] && !v["B"]; });
  expectTruth("!A|B", {"A", "B"}, [](auto& v) { return !v["A"] || v["B"]; });
}

TEST(BoolFunction, XorSitsBetweenAndAndOr) {
  expectTruth("A^B&C", {"A", "B", "C"}, [](auto& v) { return v["A"] != (v["B"] && v["C"]); });
  expectTruth("A&B^C", {"A", "B", "C"}, [](auto& v) { return (v["A"] && v["B"]) != v["C"]; });
  expectTruth("A|B^C", {"A", "B", "C"}, [](auto& v) { return v["A"] || (v["B"] != v["C"]); });
  expectTruth("A^B|C", {"A", "B", "C"}, [](auto& v) { return (v["A"] != v["B"]) || v["C"]; });
}

TEST(BoolFunction, ShippedFunction) {
  BoolFunction function = BoolFunction::parse(a221oiFunction);
  EXPECT_EQ(function.text(), a221oiFunction);
  EXPECT_EQ(function.variables(), a221oiInputs);
  expectTruth(a221oiFunction, a221oiInputs, [](auto& v) {
    return (!v["A1"] || !v["A2"]) && (!v["B1"] || !v["B2"]) && !v["C1"];
  });
}

TEST(BoolFunction, VariablesSortedAndUnique) {
  EXPECT_EQ(BoolFunction::parse("B|A&B|!A").variables(), (std::vector<std::string>{"A", "B"}));
  EXPECT_EQ(BoolFunction::parse("D[1] & _n0 | D[0]").variables(),
            (std::vector<std::string>{"D[0]", "D[1]", "_n0"}));
  EXPECT_TRUE(BoolFunction::parse("1").variables().empty());
}

TEST(BoolFunction, GarbledTextThrows) {
  for (const char* text : {"", "   ", "(A", "A)", "((A)", "()", "A&", "&A", "A|", "|A", "A^", "!",
                           "A&&B", "A||B", "A^^B", "A$B", "A-B", "\"A\"", "1A", "2", "01", "A,B",
                           "'A", "A & (B | )"}) {
    EXPECT_THROW(BoolFunction::parse(text), KitError) << '"' << text << '"';
  }
}

TEST(BoolFunction, ErrorNamesTheText) {
  try {
    BoolFunction::parse("(A1&!B1");
    FAIL() << "no exception";
  } catch (const KitError& error) {
    EXPECT_NE(std::string(error.what()).find("(A1&!B1"), std::string::npos) << error.what();
  }
}

TEST(BoolFunction, EvalWithMissingVariableThrows) {
  BoolFunction function = BoolFunction::parse("A&B");
  EXPECT_THROW(function.eval({{"A", true}}), KitError);
  EXPECT_THROW(function.eval({{"B", true}}), KitError);
  EXPECT_THROW(function.eval({}), KitError);

  // The value of the other operand must not hide the unbound name
  EXPECT_THROW(function.eval({{"A", false}}), KitError);
  EXPECT_THROW(BoolFunction::parse("A|B").eval({{"A", true}}), KitError);
  EXPECT_THROW(BoolFunction::parse("B|A").eval({{"A", true}}), KitError);
}

TEST(BoolFunction, EvalOfEmptyFunctionThrows) {
  EXPECT_THROW(BoolFunction().eval({{"A", true}}), KitError);
}

// SIDE STATES

TEST(SideStates, A221oiInFixedOrder) {
  BoolFunction function = BoolFunction::parse(a221oiFunction);
  const std::map<std::string, std::vector<std::string>> expected = {
      {"A1", {"A2=1 B1=0 B2=0 C1=0", "A2=1 B1=0 B2=1 C1=0", "A2=1 B1=1 B2=0 C1=0"}},
      {"A2", {"A1=1 B1=0 B2=0 C1=0", "A1=1 B1=0 B2=1 C1=0", "A1=1 B1=1 B2=0 C1=0"}},
      {"B1", {"A1=0 A2=0 B2=1 C1=0", "A1=0 A2=1 B2=1 C1=0", "A1=1 A2=0 B2=1 C1=0"}},
      {"B2", {"A1=0 A2=0 B1=1 C1=0", "A1=0 A2=1 B1=1 C1=0", "A1=1 A2=0 B1=1 C1=0"}},
      {"C1",
       {"A1=0 A2=0 B1=0 B2=0", "A1=0 A2=0 B1=0 B2=1", "A1=0 A2=0 B1=1 B2=0", "A1=0 A2=1 B1=0 B2=0",
        "A1=0 A2=1 B1=0 B2=1", "A1=0 A2=1 B1=1 B2=0", "A1=1 A2=0 B1=0 B2=0", "A1=1 A2=0 B1=0 B2=1",
        "A1=1 A2=0 B1=1 B2=0"}}};

  size_t total = 0;
  for (const auto& input : a221oiInputs) {
    auto states = sideStates(function, a221oiInputs, input);
    EXPECT_EQ(labels(states), expected.at(input)) << input;
    EXPECT_EQ(countPositive(states), 0) << input;
    total += states.size();
  }
  EXPECT_EQ(total, 21u);

  auto first = sideStates(function, a221oiInputs, "A1").front();
  std::vector<std::pair<std::string, bool>> inputs = {
      {"A2", true}, {"B1", false}, {"B2", false}, {"C1", false}};
  EXPECT_EQ(first.inputs, inputs);
  EXPECT_FALSE(first.positive);
}

TEST(SideStates, SingleInputHasEmptyLabel) {
  auto states = sideStates(BoolFunction::parse("(!A)"), {"A"}, "A");
  ASSERT_EQ(states.size(), 1u);
  EXPECT_TRUE(states[0].inputs.empty());
  EXPECT_EQ(states[0].label(), "");
  EXPECT_FALSE(states[0].positive);

  states = sideStates(BoolFunction::parse("A"), {"A"}, "A");
  ASSERT_EQ(states.size(), 1u);
  EXPECT_TRUE(states[0].positive);
}

TEST(SideStates, KindsFollowTheOutput) {
  // Positive first on A, negative first on B
  auto onA = sideStates(BoolFunction::parse(xor3Function), {"A", "B", "C"}, "A");
  EXPECT_EQ(labels(onA), (std::vector<std::string>{"B=0 C=0", "B=0 C=1", "B=1 C=0", "B=1 C=1"}));
  std::vector<bool> kinds;
  for (const auto& state : onA) kinds.push_back(state.positive);
  EXPECT_EQ(kinds, (std::vector<bool>{true, false, false, true}));

  auto onS = sideStates(BoolFunction::parse("(!A0&!S) | (!A1&S)"), {"A0", "A1", "S"}, "S");
  ASSERT_EQ(onS.size(), 2u);
  EXPECT_EQ(onS[0].label(), "A0=0 A1=1");
  EXPECT_FALSE(onS[0].positive);
  EXPECT_EQ(onS[1].label(), "A0=1 A1=0");
  EXPECT_TRUE(onS[1].positive);
}

TEST(SideStates, IgnoredInputHasNone) {
  EXPECT_TRUE(sideStates(BoolFunction::parse("A"), {"A", "B"}, "B").empty());
  EXPECT_TRUE(sideStates(BoolFunction::parse("A|!A"), {"A"}, "A").empty());
  EXPECT_TRUE(sideStates(BoolFunction::parse("1"), {"A"}, "A").empty());
}

TEST(SideStates, BadInputsThrow) {
  BoolFunction function = BoolFunction::parse("A&B");
  EXPECT_THROW(sideStates(function, {"A", "B"}, "C"), KitError);
  EXPECT_THROW(sideStates(function, {"A"}, "A"), KitError);
  EXPECT_THROW(sideStates(function, {"A", "B", "A"}, "B"), KitError);
  EXPECT_THROW(sideStates(BoolFunction(), {"A"}, "A"), KitError);
}

// ARC MATCHING

TEST(MatchArcs, A221oi) {
  auto groups = matchArcs(a221oi());
  ASSERT_EQ(groups.size(), 5u);
  const std::vector<size_t> counts = {3, 3, 3, 3, 9};
  for (size_t i = 0; i < groups.size(); ++i) {
    EXPECT_EQ(groups[i].output, "Y");
    EXPECT_EQ(groups[i].related, a221oiInputs[i]);
    EXPECT_EQ(groups[i].timingSense, "negative_unate");
    EXPECT_EQ(groups[i].states.size(), counts[i]) << groups[i].related;
    EXPECT_EQ(countPositive(groups[i].states), 0);
    EXPECT_EQ(groups[i].timing.relatedPin, a221oiInputs[i]);
    EXPECT_EQ(groups[i].timing.tableTemplate, "del_1_7_7");
    EXPECT_EQ(groups[i].timing.index1, slewIndex);
    EXPECT_EQ(groups[i].timing.index2, a221oiLoadIndex);
  }
  EXPECT_EQ(groups[0].states[0].label(), "A2=1 B1=0 B2=0 C1=0");
}

TEST(MatchArcs, Clkinv8) {
  auto groups = matchArcs(clkinv8());
  ASSERT_EQ(groups.size(), 1u);
  EXPECT_EQ(groups[0].related, "A");
  EXPECT_EQ(groups[0].timingSense, "negative_unate");
  ASSERT_EQ(groups[0].states.size(), 1u);
  EXPECT_EQ(groups[0].states[0].label(), "");
}

TEST(MatchArcs, Xor3SplitGroups) {
  auto groups = matchArcs(xor3());
  ASSERT_EQ(groups.size(), 6u);
  for (size_t i = 0; i < groups.size(); ++i) {
    bool positive = i % 2 == 0;
    EXPECT_EQ(groups[i].related, std::string(1, "ABC"[i / 2]));
    EXPECT_EQ(groups[i].timingSense, positive ? "positive_unate" : "negative_unate");
    ASSERT_EQ(groups[i].states.size(), 2u);
    EXPECT_EQ(countPositive(groups[i].states), positive ? 2 : 0);
  }
  EXPECT_EQ(labels(groups[0].states), (std::vector<std::string>{"B=0 C=0", "B=1 C=1"}));
  EXPECT_EQ(labels(groups[1].states), (std::vector<std::string>{"B=0 C=1", "B=1 C=0"}));
}

TEST(MatchArcs, NonUnateGroupTakesAllStates) {
  KitCell cell = xor3();
  output(cell).function = "(A^B^C)";
  output(cell).timing = {timing("A", "non_unate"), timing("B", "non_unate"), timing("C", "non_unate")};
  auto groups = matchArcs(cell);
  ASSERT_EQ(groups.size(), 3u);
  for (const auto& group : groups) {
    EXPECT_EQ(group.timingSense, "non_unate");
    EXPECT_EQ(group.states.size(), 4u);
    EXPECT_EQ(countPositive(group.states), 2);
  }

  cell = mux2i();
  output(cell).timing = {timing("A0", "negative_unate"), timing("A1", "negative_unate"),
                         timing("S", "non_unate")};
  groups = matchArcs(cell);
  ASSERT_EQ(groups.size(), 3u);
  EXPECT_EQ(labels(groups[2].states), (std::vector<std::string>{"A0=0 A1=1", "A0=1 A1=0"}));
}

TEST(MatchArcs, Mux2i2) {
  auto groups = matchArcs(mux2i());
  ASSERT_EQ(groups.size(), 4u);
  EXPECT_EQ(groups[0].related, "A0");
  EXPECT_EQ(labels(groups[0].states), (std::vector<std::string>{"A1=0 S=0", "A1=1 S=0"}));
  EXPECT_EQ(groups[1].related, "A1");
  EXPECT_EQ(labels(groups[1].states), (std::vector<std::string>{"A0=0 S=1", "A0=1 S=1"}));
  EXPECT_EQ(countPositive(groups[0].states) + countPositive(groups[1].states), 0);

  EXPECT_EQ(groups[2].related, "S");
  EXPECT_EQ(groups[2].timingSense, "negative_unate");
  EXPECT_EQ(labels(groups[2].states), (std::vector<std::string>{"A0=0 A1=1"}));
  EXPECT_EQ(groups[3].related, "S");
  EXPECT_EQ(groups[3].timingSense, "positive_unate");
  EXPECT_EQ(labels(groups[3].states), (std::vector<std::string>{"A0=1 A1=0"}));
}

TEST(MatchArcs, Fa1TwoOutputs) {
  auto groups = matchArcs(fa());
  ASSERT_EQ(groups.size(), 9u);
  for (size_t i = 0; i < 3; ++i) {
    EXPECT_EQ(groups[i].output, "COUT");
    EXPECT_EQ(groups[i].timingSense, "positive_unate");
    EXPECT_EQ(groups[i].states.size(), 2u);
    EXPECT_EQ(countPositive(groups[i].states), 2);
  }
  EXPECT_EQ(labels(groups[0].states), (std::vector<std::string>{"B=0 CIN=1", "B=1 CIN=0"}));
  EXPECT_EQ(groups[2].related, "CIN");
  EXPECT_EQ(labels(groups[2].states), (std::vector<std::string>{"A=0 B=1", "A=1 B=0"}));

  for (size_t i = 3; i < 9; ++i) {
    bool positive = i % 2 == 1;
    EXPECT_EQ(groups[i].output, "SUM");
    EXPECT_EQ(groups[i].related, (std::vector<std::string>{"A", "B", "CIN"})[(i - 3) / 2]);
    EXPECT_EQ(groups[i].timingSense, positive ? "positive_unate" : "negative_unate");
    EXPECT_EQ(groups[i].states.size(), 2u);
    EXPECT_EQ(countPositive(groups[i].states), positive ? 2 : 0);
  }
}

TEST(MatchArcs, GroupWithWhenThrows) {
  KitCell cell = a221oi();
  output(cell).timing[2].hasWhen = true;
  EXPECT_THROW(matchArcs(cell), KitError);
}

TEST(MatchArcs, NonCombinationalGroupThrows) {
  for (const char* type : {"rising_edge", "three_state_enable", ""}) {
    KitCell cell = clkinv8();
    output(cell).timing[0].timingType = type;
    EXPECT_THROW(matchArcs(cell), KitError) << '"' << type << '"';
  }
}

TEST(MatchArcs, SenseThatDiffersThrows) {
  KitCell cell = a221oi();
  output(cell).timing[0].timingSense = "positive_unate";
  EXPECT_THROW(matchArcs(cell), KitError);

  cell = a221oi();
  output(cell).timing[4].timingSense = "non_unate";
  EXPECT_THROW(matchArcs(cell), KitError);

  cell = fa();
  output(cell).timing[0].timingSense = "negative_unate";   // SUM's A pair, both negative
  EXPECT_THROW(matchArcs(cell), KitError);

  cell = clkinv8();
  output(cell).timing[0].timingSense = "unate";
  EXPECT_THROW(matchArcs(cell), KitError);
}

TEST(MatchArcs, LoneHalfOfNonUnateArcThrows) {
  KitCell cell = xor3();
  output(cell).timing.erase(output(cell).timing.begin() + 1);   // A's negative_unate group
  EXPECT_THROW(matchArcs(cell), KitError);

  cell = mux2i();
  output(cell).timing.pop_back();   // S's positive_unate group
  EXPECT_THROW(matchArcs(cell), KitError);
}

TEST(MatchArcs, SharedRelatedPinThrows) {
  KitCell cell = a221oi();
  output(cell).timing.push_back(timing("A1", "negative_unate"));
  EXPECT_THROW(matchArcs(cell), KitError);

  // A split pair on a pin that the function keeps unate
  cell = a221oi();
  output(cell).timing.push_back(timing("A1", "positive_unate"));
  EXPECT_THROW(matchArcs(cell), KitError);

  cell = xor3();
  output(cell).timing.push_back(timing("A", "non_unate"));
  EXPECT_THROW(matchArcs(cell), KitError);

  cell = xor3();
  output(cell).timing.push_back(timing("B", "positive_unate"));
  EXPECT_THROW(matchArcs(cell), KitError);
}

TEST(MatchArcs, MissingGroupThrows) {
  KitCell cell = a221oi();
  output(cell).timing.pop_back();   // C1
  EXPECT_THROW(matchArcs(cell), KitError);

  cell = fa();
  output(cell).timing.clear();   // SUM has none
  EXPECT_THROW(matchArcs(cell), KitError);
}

TEST(MatchArcs, RelatedPinTheFunctionIgnoresThrows) {
  KitCell cell = clkinv8();
  cell.pins.insert(cell.pins.begin() + 1, inputPin("B"));
  output(cell).timing.push_back(timing("B", "negative_unate"));
  EXPECT_THROW(matchArcs(cell), KitError);

  cell = clkinv8();
  output(cell).timing.push_back(timing("Z", "negative_unate"));
  EXPECT_THROW(matchArcs(cell), KitError);

  cell = clkinv8();
  output(cell).timing[0].relatedPin = "";
  EXPECT_THROW(matchArcs(cell), KitError);

  // A pin named but without effect
  cell = clkinv8();
  cell.pins.insert(cell.pins.begin() + 1, inputPin("B"));
  output(cell).function = "(!A) | (B&!B)";
  output(cell).timing.push_back(timing("B", "negative_unate"));
  EXPECT_THROW(matchArcs(cell), KitError);
}

TEST(MatchArcs, BadFunctionThrows) {
  KitCell cell = a221oi();
  output(cell).function = "(!A1&!B1";
  EXPECT_THROW(matchArcs(cell), KitError);

  // A name that is no input pin
  cell = clkinv8();
  output(cell).function = "!A&EN";
  EXPECT_THROW(matchArcs(cell), KitError);

  cell = clkinv8();
  output(cell).function = "";
  EXPECT_THROW(matchArcs(cell), KitError);
}

TEST(MatchArcs, CellWithoutArcsThrows) {
  KitCell cell;
  cell.name = "sky130_fd_sc_hd__conb_1";
  cell.pins.push_back(outputPin("HI", "1", {}));
  cell.pins.push_back(outputPin("LO", "0", {}));
  EXPECT_THROW(matchArcs(cell), KitError);

  EXPECT_THROW(matchArcs(KitCell{}), KitError);
}

}  // namespace
