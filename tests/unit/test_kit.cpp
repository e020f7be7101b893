#include "kit/kit.h"
#include "test_paths.h"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

using namespace dc;

namespace {

// SHARED INPUTS

std::string casePath(const std::string& name) {
  return std::string(DC_SOURCE_DIR) + "/tests/cases/kit/" + name;
}

// An unset variable must fail the test, never skip it.
std::string requiredEnv(const char* name) {
  const char* value = std::getenv(name);
  if (!value || !*value)
    throw std::runtime_error(std::string(name) +
                             " is not set: the kit tests read sky130_fd_sc_hd from $PDK_ROOT/$PDK");
  return value;
}

const KitPaths& shippedKit() {
  static const KitPaths paths = findKit("sky130_fd_sc_hd", requiredEnv("PDK_ROOT"), requiredEnv("PDK"));
  return paths;
}

const KitLiberty& shippedLiberty() {
  static const KitLiberty liberty(shippedKit().liberty("tt_025C_1v80"));
  return liberty;
}

// The message of the KitError that action throws.
template <typename Action>
std::string kitErrorOf(Action action) {
  try {
    action();
  } catch (const KitError& error) {
    return error.what();
  }
  ADD_FAILURE() << "no KitError was thrown";
  return "";
}

std::vector<std::string> pinNames(const KitCell& cell) {
  std::vector<std::string> names;
  for (const KitPin& pin : cell.pins) names.push_back(pin.name);
  return names;
}

// A complete header; a test swaps or drops one line by key.
const std::vector<std::pair<std::string, std::string>> kHeaderLines = {
    {"time_unit", "time_unit : \"1ns\";"},
    {"capacitive_load_unit", "capacitive_load_unit(1.0, \"pf\");"},
    {"nom_voltage", "nom_voltage : 1.8;"},
    {"input_threshold_pct_fall", "input_threshold_pct_fall : 50.0;"},
    {"input_threshold_pct_rise", "input_threshold_pct_rise : 50.0;"},
    {"output_threshold_pct_fall", "output_threshold_pct_fall : 50.0;"},
    {"output_threshold_pct_rise", "output_threshold_pct_rise : 50.0;"},
    {"slew_derate_from_library", "slew_derate_from_library : 1.0;"},
    {"slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_fall : 20.0;"},
    {"slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_rise : 20.0;"},
    {"slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_fall : 80.0;"},
    {"slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_rise : 80.0;"},
};

KitHeader headerWith(const std::vector<std::pair<std::string, std::string>>& changes) {
  std::string text = "library (limits) {\n";
  for (const auto& [key, line] : kHeaderLines) {
    std::string chosen = line;
    for (const auto& [changedKey, changedLine] : changes)
      if (changedKey == key) chosen = changedLine;
    text += "  " + chosen + "\n";
  }
  text += "}\n";
  return readHeader(parseLiberty(text, "limits"), "limits");
}

KitHeader headerWith(const std::string& key, const std::string& line) {
  return headerWith({{key, line}});
}

}  // namespace

// LIBERTY SYNTAX

TEST(LibertyParse, ReadsEveryForm) {
  LibertyGroup library = readLibertyFile(casePath("syntax.lib"));
  EXPECT_EQ(library.type, "library");
  EXPECT_EQ(library.names, std::vector<std::string>{"forms"});
  EXPECT_EQ(library.line, 1);

  ASSERT_NE(library.findComplex("define"), nullptr);
  EXPECT_EQ(*library.findComplex("define"), (std::vector<std::string>{"def_sim_opt", "library", "string"}));
  EXPECT_EQ(*library.findComplex("technology"), std::vector<std::string>{"cmos"});
  EXPECT_EQ(*library.findComplex("capacitive_load_unit"), (std::vector<std::string>{"1.0", "pf"}));
  EXPECT_EQ(*library.find("delay_model"), "table_lookup");
  EXPECT_EQ(*library.find("default_wire_load_mode"), "top");
  EXPECT_EQ(*library.find("revision"), "1.0");
  EXPECT_EQ(*library.find("long_note"), "first half second half");
  EXPECT_EQ(library.find("absent"), nullptr);

  ASSERT_EQ(library.groups.size(), 2u);
  const LibertyGroup* cell = library.child("cell", "c1");
  ASSERT_NE(cell, nullptr);
  EXPECT_EQ(cell->line, 12);
  ASSERT_EQ(cell->children("leakage_power").size(), 1u);
  EXPECT_TRUE(cell->children("leakage_power")[0]->names.empty());
  EXPECT_EQ(*cell->children("leakage_power")[0]->find("value"), "-0.5");
  ASSERT_NE(cell->child("ff", "IQ"), nullptr);
  EXPECT_EQ(cell->child("ff", "IQ")->names, (std::vector<std::string>{"IQ", "IQN"}));
  EXPECT_EQ(*cell->child("pin", "A")->find("direction"), "input");

  const LibertyGroup* table = library.child("table", "t");
  ASSERT_NE(table, nullptr);
  EXPECT_EQ(*table->findComplex("values"), (std::vector<std::string>{"1, 2", "3, 4"}));
}

TEST(LibertyParse, GarbledFileNamesSourceAndLine) {
  std::string message = kitErrorOf([] { readLibertyFile(casePath("garbled.lib")); });
  EXPECT_NE(message.find("garbled.lib:4:"), std::string::npos) << message;
}

TEST(LibertyParse, RefusesBrokenSyntax) {
  const std::vector<std::pair<std::string, std::string>> broken = {
      {"", "no library group"},
      {"library (x) {\n  a : 1;\n", "x:1: library group is not closed"},
      {"library (x) {\n  cell (c) {\n    a : 1;\n  }\n", "x:1:"},
      {"library (x) {\n  a : 1\n}\n", "x:3:"},
      {"library (x) {\n  a 1;\n}\n", "x:2:"},
      {"library (x) {\n  a : ;\n}\n", "x:2:"},
      {"library (x) {\n  a : \"open;\n}\n", "x:2: quoted string is not closed"},
      {"library (x) {\n  /* open\n  a : 1;\n}\n", "x:2: comment is not closed"},
      {"library (x) {\n  b (1, 2;\n}\n", "x:2:"},
      {"library (x) {\n  b (1 2);\n}\n", "x:2:"},
      {"library (x) {\n  b (1, 2)\n}\n", "x:3:"},
      {"library (x) {\n}\n}\n", "x:3: text after"},
      {"library (x) {\n}\nlibrary (y) {\n}\n", "x:3: text after"},
  };
  for (const auto& [text, expected] : broken) {
    SCOPED_TRACE(text);
    std::string message = kitErrorOf([&text = text] { parseLiberty(text, "x"); });
    EXPECT_NE(message.find(expected), std::string::npos) << message;
  }
}

// A slash opens a comment only when a star follows it
TEST(LibertyParse, LoneSlashStaysInAWord) {
  LibertyGroup library = parseLiberty("library (x) {\n  unit : 1/ns;\n  path : a/b ;\n  tail : c/;\n}\n", "x");
  EXPECT_EQ(*library.find("unit"), "1/ns");
  EXPECT_EQ(*library.find("path"), "a/b");
  EXPECT_EQ(*library.find("tail"), "c/");
}

TEST(LibertyParse, CommentAtTheVeryEnd) {
  LibertyGroup library = parseLiberty("library (x) {\n  a : 1;\n}\n/* end */", "x");
  EXPECT_EQ(*library.find("a"), "1");
  std::string message = kitErrorOf([] { parseLiberty("library (x) {\n  a : 1;\n}\n/*", "x"); });
  EXPECT_NE(message.find("x:4: comment is not closed"), std::string::npos) << message;
  message = kitErrorOf([] { parseLiberty("library (x) {\n  a : 1;\n}\n/", "x"); });
  EXPECT_NE(message.find("x:4: text after"), std::string::npos) << message;
}

TEST(LibertyParse, MissingFileThrows) {
  EXPECT_THROW(readLibertyFile(casePath("absent.lib")), KitError);
}

TEST(LibertyParse, NumberListReadsCommasAndBlanks) {
  EXPECT_EQ(parseNumberList("0.01, 0.023", "t"), (std::vector<double>{0.01, 0.023}));
  EXPECT_EQ(parseNumberList(" 1e-3 -2  +3 ", "t"), (std::vector<double>{1e-3, -2, 3}));
}

TEST(LibertyParse, NumberListRefusesBadNumbers) {
  for (const std::string text : {"0.01, x", "0.01, 0.02x", "0.01,, 0.02", "0.01,", "", " ", "nan", "1, inf", "+-1"}) {
    SCOPED_TRACE(text);
    std::string message = kitErrorOf([&text] { parseNumberList(text, "where"); });
    EXPECT_EQ(message.rfind("where:", 0), 0u) << message;
  }
}

// LIBERTY HEADER

TEST(KitHeader, ReadsCompleteHeader) {
  KitHeader header = headerWith({});
  EXPECT_DOUBLE_EQ(header.vdd, 1.8);
  EXPECT_DOUBLE_EQ(header.slewLowerRise, 0.2);
  EXPECT_DOUBLE_EQ(header.slewUpperFall, 0.8);
  EXPECT_DOUBLE_EQ(header.inputRise, 0.5);
  EXPECT_DOUBLE_EQ(header.timeUnit, 1e-9);
  EXPECT_DOUBLE_EQ(header.capUnit, 1e-12);
}

TEST(KitHeader, EachMissingNumberThrows) {
  for (const auto& [key, line] : kHeaderLines) {
    SCOPED_TRACE(key);
    std::string message = kitErrorOf([&key = key] { headerWith(key, ""); });
    EXPECT_NE(message.find(key), std::string::npos) << message;
  }
}

TEST(KitHeader, ThresholdMustLieInsidePercentRange) {
  for (const auto& [key, line] : kHeaderLines) {
    if (key.find("_pct_") == std::string::npos) continue;
    SCOPED_TRACE(key);
    EXPECT_THROW(headerWith(key, key + " : 0;"), KitError);
    EXPECT_THROW(headerWith(key, key + " : 100;"), KitError);
  }
  EXPECT_DOUBLE_EQ(headerWith("input_threshold_pct_rise", "input_threshold_pct_rise : 0.5;").inputRise, 0.005);
  EXPECT_DOUBLE_EQ(headerWith("output_threshold_pct_fall", "output_threshold_pct_fall : 99.5;").outputFall, 0.995);
}

TEST(KitHeader, SlewLowerMustBeBelowUpper) {
  for (const std::string edge : {"rise", "fall"}) {
    SCOPED_TRACE(edge);
    std::string lower = "slew_lower_threshold_pct_" + edge;
    std::string upper = "slew_upper_threshold_pct_" + edge;
    EXPECT_THROW(headerWith(lower, lower + " : 80;"), KitError);
    EXPECT_NO_THROW(headerWith(lower, lower + " : 79.9;"));
    EXPECT_THROW(headerWith({{lower, lower + " : 80;"}, {upper, upper + " : 20;"}}), KitError);
    EXPECT_NO_THROW(headerWith({{lower, lower + " : 20;"}, {upper, upper + " : 80;"}}));
  }
}

TEST(KitHeader, VddAndDerateMustBePositive) {
  EXPECT_THROW(headerWith("nom_voltage", "nom_voltage : 0;"), KitError);
  EXPECT_DOUBLE_EQ(headerWith("nom_voltage", "nom_voltage : 0.01;").vdd, 0.01);
  EXPECT_THROW(headerWith("slew_derate_from_library", "slew_derate_from_library : 0;"), KitError);
  EXPECT_DOUBLE_EQ(headerWith("slew_derate_from_library", "slew_derate_from_library : 0.5;").slewDerate, 0.5);
}

TEST(KitHeader, UnitsAreScaled) {
  EXPECT_DOUBLE_EQ(headerWith("time_unit", "time_unit : \"1ps\";").timeUnit, 1e-12);
  EXPECT_DOUBLE_EQ(headerWith("time_unit", "time_unit : \"100ps\";").timeUnit, 1e-10);
  EXPECT_DOUBLE_EQ(headerWith("capacitive_load_unit", "capacitive_load_unit(1, ff);").capUnit, 1e-15);
  for (const std::string line : {"time_unit : \"1xs\";", "time_unit : \"ns\";", "time_unit : \"0ns\";",
                                 "time_unit : \"1\";"}) {
    SCOPED_TRACE(line);
    EXPECT_THROW(headerWith("time_unit", line), KitError);
  }
  for (const std::string line : {"capacitive_load_unit(1, nf);", "capacitive_load_unit(1);",
                                 "capacitive_load_unit(x, pf);", "capacitive_load_unit(0, pf);"}) {
    SCOPED_TRACE(line);
    EXPECT_THROW(headerWith("capacitive_load_unit", line), KitError);
  }
}

TEST(KitHeader, GarbledNumberThrows) {
  EXPECT_THROW(headerWith("nom_voltage", "nom_voltage : 1.8V;"), KitError);
  EXPECT_THROW(headerWith("nom_voltage", "nom_voltage : \"1.8, 1.9\";"), KitError);
}

TEST(KitHeader, TopGroupMustBeLibrary) {
  EXPECT_THROW(readHeader(parseLiberty("cell (c) {\n}\n", "x"), "x"), KitError);
}

// SHIPPED LIBERTY

TEST(KitLiberty, ReadsShippedHeader) {
  const KitHeader& header = shippedLiberty().header();
  EXPECT_DOUBLE_EQ(header.vdd, 1.8);
  EXPECT_DOUBLE_EQ(header.slewLowerRise, 0.2);
  EXPECT_DOUBLE_EQ(header.slewLowerFall, 0.2);
  EXPECT_DOUBLE_EQ(header.slewUpperRise, 0.8);
  EXPECT_DOUBLE_EQ(header.slewUpperFall, 0.8);
  EXPECT_DOUBLE_EQ(header.inputRise, 0.5);
  EXPECT_DOUBLE_EQ(header.inputFall, 0.5);
  EXPECT_DOUBLE_EQ(header.outputRise, 0.5);
  EXPECT_DOUBLE_EQ(header.outputFall, 0.5);
  EXPECT_DOUBLE_EQ(header.slewDerate, 1.0);
  EXPECT_DOUBLE_EQ(header.timeUnit, 1e-9);
  EXPECT_DOUBLE_EQ(header.capUnit, 1e-12);

  EXPECT_EQ(header.library.names, std::vector<std::string>{"sky130_fd_sc_hd__tt_025C_1v80"});
  EXPECT_TRUE(header.library.children("cell").empty());
  EXPECT_NE(header.library.child("lu_table_template", "del_1_7_7"), nullptr);
  EXPECT_NE(header.library.child("operating_conditions", "tt_025C_1v80"), nullptr);
}

TEST(KitLiberty, ReadsA221oi1) {
  KitCell cell = shippedLiberty().cell("sky130_fd_sc_hd__a221oi_1");
  EXPECT_EQ(cell.name, "sky130_fd_sc_hd__a221oi_1");
  EXPECT_EQ(pinNames(cell), (std::vector<std::string>{"A1", "A2", "B1", "B2", "C1", "Y"}));
  EXPECT_EQ(cell.pin("A1")->direction, "input");
  EXPECT_TRUE(cell.pin("A1")->timing.empty());
  EXPECT_EQ(cell.pin("VPWR"), nullptr);

  const KitPin* y = cell.pin("Y");
  ASSERT_NE(y, nullptr);
  EXPECT_EQ(y->direction, "output");
  EXPECT_EQ(y->function, "(!A1&!B1&!C1) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | (!A2&!B2&!C1)");
  EXPECT_EQ(y->threeState, "");

  ASSERT_EQ(y->timing.size(), 5u);
  const std::vector<std::string> related = {"A1", "A2", "B1", "B2", "C1"};
  for (std::size_t i = 0; i < related.size(); ++i) {
    SCOPED_TRACE(related[i]);
    const KitTiming& timing = y->timing[i];
    EXPECT_EQ(timing.relatedPin, related[i]);
    EXPECT_EQ(timing.timingSense, "negative_unate");
    EXPECT_EQ(timing.timingType, "combinational");
    EXPECT_FALSE(timing.hasWhen);
    EXPECT_EQ(timing.tableTemplate, "del_1_7_7");
    ASSERT_EQ(timing.index1.size(), 7u);
    ASSERT_EQ(timing.index2.size(), 7u);
    EXPECT_DOUBLE_EQ(timing.index1.front(), 0.01);
    EXPECT_DOUBLE_EQ(timing.index1.back(), 1.5);
    EXPECT_DOUBLE_EQ(timing.index2.front(), 0.0005);
  }
}

TEST(KitLiberty, ReadsClkinv8) {
  KitCell cell = shippedLiberty().cell("sky130_fd_sc_hd__clkinv_8");
  EXPECT_EQ(pinNames(cell), (std::vector<std::string>{"A", "Y"}));
  ASSERT_EQ(cell.pin("Y")->timing.size(), 1u);
  EXPECT_EQ(cell.pin("Y")->timing[0].relatedPin, "A");
  EXPECT_EQ(cell.pin("Y")->function, "(!A)");
}

TEST(KitLiberty, MissingCellThrows) {
  std::string message = kitErrorOf([] { shippedLiberty().cell("sky130_fd_sc_hd__nocell_1"); });
  EXPECT_NE(message.find("sky130_fd_sc_hd__nocell_1"), std::string::npos) << message;
}

TEST(KitLiberty, MissingFileThrows) {
  EXPECT_THROW(KitLiberty(casePath("absent.lib")), KitError);
}

TEST(KitLiberty, GarbledFileThrows) {
  EXPECT_THROW(KitLiberty(casePath("garbled.lib")), KitError);
}

TEST(KitLiberty, MissingThresholdThrows) {
  std::string message = kitErrorOf([] { KitLiberty(casePath("no_threshold.lib")); });
  EXPECT_NE(message.find("slew_upper_threshold_pct_fall"), std::string::npos) << message;
}

TEST(KitLiberty, ReadsTimingDetails) {
  KitLiberty liberty(casePath("cells.lib"));
  KitCell cell = liberty.cell("plain");
  EXPECT_EQ(pinNames(cell), (std::vector<std::string>{"A", "B", "C", "Y"}));
  EXPECT_EQ(cell.pin("C")->direction, "input");

  const std::vector<KitTiming>& timing = cell.pin("Y")->timing;
  ASSERT_EQ(timing.size(), 2u);
  EXPECT_EQ(timing[0].timingType, "combinational");
  EXPECT_TRUE(timing[0].hasWhen);
  EXPECT_EQ(timing[0].index1, (std::vector<double>{0.01, 0.1}));
  EXPECT_EQ(timing[0].index2, (std::vector<double>{0.001, 0.01}));
  EXPECT_EQ(timing[1].relatedPin, "B");
  EXPECT_EQ(timing[1].timingType, "combinational_rise");
  EXPECT_EQ(timing[1].timingSense, "");
  EXPECT_FALSE(timing[1].hasWhen);
  EXPECT_EQ(timing[1].index1, (std::vector<double>{0.02, 0.2}));
  // The kit's values, row by row; tables the group lacks stay empty
  EXPECT_EQ(timing[0].riseDelay, (std::vector<double>{0.1, 0.2, 0.3, 0.4}));
  EXPECT_TRUE(timing[0].fallDelay.empty());
  EXPECT_TRUE(timing[0].riseSlew.empty());
}

TEST(KitLiberty, IncompleteCellsThrow) {
  KitLiberty liberty(casePath("cells.lib"));
  const std::vector<std::pair<std::string, std::string>> broken = {
      {"no_cell_rise", "no cell_rise"},
      {"no_index_2", "no index_2"},
      {"bad_index", "bad number"},
      {"no_related_pin", "no related_pin"},
      {"no_direction", "no direction"},
  };
  for (const auto& [name, expected] : broken) {
    SCOPED_TRACE(name);
    std::string message = kitErrorOf([&liberty, &name = name] { liberty.cell(name); });
    EXPECT_NE(message.find(expected), std::string::npos) << message;
  }
}

// SPICE

TEST(KitSpice, ReadsA221oi1) {
  KitSubckt subckt = readSubckt(shippedKit().spice, "sky130_fd_sc_hd__a221oi_1");
  EXPECT_EQ(subckt.name, "sky130_fd_sc_hd__a221oi_1");
  EXPECT_EQ(subckt.ports, (std::vector<std::string>{"A1", "A2", "B1", "B2", "C1", "VGND", "VNB", "VPB", "VPWR", "Y"}));
  ASSERT_EQ(subckt.devices.size(), 10u);

  int pfets = 0;
  int nfets = 0;
  for (const KitDevice& device : subckt.devices) {
    pfets += device.isPfet();
    nfets += device.isNfet();
  }
  EXPECT_EQ(pfets, 5);
  EXPECT_EQ(nfets, 5);

  const KitDevice& x5 = subckt.devices[5];
  EXPECT_EQ(x5.name, "X5");
  EXPECT_TRUE(x5.isPfet());
  EXPECT_FALSE(x5.isNfet());
  EXPECT_EQ(x5.drain, "a_193_297#");
  EXPECT_EQ(x5.gate, "B1");
  EXPECT_EQ(x5.source, "a_109_297#");
  EXPECT_EQ(x5.bulk, "VPB");
  EXPECT_EQ(x5.model, "sky130_fd_pr__pfet_01v8_hvt");
  EXPECT_EQ(x5.parameters, "w=1e+06u l=150000u");
  EXPECT_TRUE(subckt.devices[0].isNfet());
}

TEST(KitSpice, JoinsContinuationLines) {
  KitSubckt subckt = readSubckt(shippedKit().spice, "sky130_fd_sc_hd__lpflow_isobufsrckapwr_16");
  EXPECT_EQ(subckt.ports,
            (std::vector<std::string>{"A", "SLEEP", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "X"}));

  KitSubckt inverter = parseSubckt(
      ".SUBCKT inv A Y\n+ VGND VPWR\n* body\n\nx0 Y A VGND VGND\n+ nch w=1u\n+ l=0.15u\n.ENDS inv\n", "inv", "x");
  EXPECT_EQ(inverter.ports, (std::vector<std::string>{"A", "Y", "VGND", "VPWR"}));
  ASSERT_EQ(inverter.devices.size(), 1u);
  EXPECT_EQ(inverter.devices[0].model, "nch");
  EXPECT_EQ(inverter.devices[0].parameters, "w=1u l=0.15u");
  EXPECT_FALSE(inverter.devices[0].isPfet());
  EXPECT_FALSE(inverter.devices[0].isNfet());
}

TEST(KitSpice, GarbledSubcktThrows) {
  std::string path = casePath("garbled.sp");
  EXPECT_EQ(readSubckt(path, "readable").devices.size(), 2u);

  std::string shortLine = kitErrorOf([&] { readSubckt(path, "short_line"); });
  EXPECT_NE(shortLine.find("garbled.sp:4:"), std::string::npos) << shortLine;
  std::string noEnds = kitErrorOf([&] { readSubckt(path, "no_ends"); });
  EXPECT_NE(noEnds.find("no .ends"), std::string::npos) << noEnds;
  std::string tailNoEnds = kitErrorOf([&] { readSubckt(path, "tail_no_ends"); });
  EXPECT_NE(tailNoEnds.find("no .ends"), std::string::npos) << tailNoEnds;
}

// A dot-directive other than .ends inside a subcircuit is refused, and the
// message names the directive itself, not its argument.
TEST(KitSpice, StrayDirectiveNamesDirectiveAndCell) {
  std::string message = kitErrorOf([] { readSubckt(casePath("stray_directive.sp"), "stray_param"); });
  EXPECT_NE(message.find("stray_directive.sp:4:"), std::string::npos) << message;
  EXPECT_NE(message.find("unexpected .param "), std::string::npos) << message;
  EXPECT_NE(message.find("stray_param"), std::string::npos) << message;
  EXPECT_EQ(message.find("wn="), std::string::npos) << message;
}

// A directive word alone on its line has no argument to read.
TEST(KitSpice, BareDirectiveNamesDirectiveAndCell) {
  std::string message = kitErrorOf([] { readSubckt(casePath("bare_directive.sp"), "bare_option"); });
  EXPECT_NE(message.find("bare_directive.sp:4:"), std::string::npos) << message;
  EXPECT_NE(message.find("unexpected .option "), std::string::npos) << message;
  EXPECT_NE(message.find("bare_option"), std::string::npos) << message;
}

TEST(KitSpice, RefusesOtherThanFourTerminalDevices) {
  EXPECT_THROW(readSubckt(shippedKit().spice, "sky130_fd_sc_hd__conb_1"), KitError);
  EXPECT_THROW(readSubckt(shippedKit().spice, "sky130_fd_sc_hd__macro_sparecell"), KitError);
  EXPECT_THROW(parseSubckt(".subckt r A B\nR1 A B 1k\n.ends\n", "r", "x"), KitError);
  EXPECT_THROW(parseSubckt(".subckt p A B\n.param w=1\n.ends\n", "p", "x"), KitError);
}

TEST(KitSpice, MissingFileThrows) {
  EXPECT_THROW(readSubckt(casePath("absent.sp"), "readable"), KitError);
}

TEST(KitSpice, MissingSubcktThrows) {
  std::string message = kitErrorOf([] { readSubckt(shippedKit().spice, "sky130_fd_sc_hd__nocell_1"); });
  EXPECT_NE(message.find("sky130_fd_sc_hd__nocell_1"), std::string::npos) << message;
}

// The search ends on the last line, with or without a final newline, and reads nothing past it
TEST(KitSpice, MissingSubcktEndsOnTheLastLine) {
  for (const std::string text : {"", "* comment only", ".subckt other A Y\n.ends\n", ".subckt other A Y\n.ends"}) {
    SCOPED_TRACE(text);
    std::string message = kitErrorOf([&text] { parseSubckt(text, "inv", "x"); });
    EXPECT_EQ(message, "subcircuit inv not found in x");
  }
  std::string message = kitErrorOf([] { readSubckt(casePath("garbled.sp"), "absent"); });
  EXPECT_NE(message.find("subcircuit absent not found in"), std::string::npos) << message;
  EXPECT_EQ(parseSubckt(".subckt inv A Y\n.ends", "inv", "x").ports, (std::vector<std::string>{"A", "Y"}));
}

// LEF

TEST(KitLef, ReadsShippedAreas) {
  EXPECT_NEAR(lefArea(shippedKit().lef, "sky130_fd_sc_hd__a221oi_1"), 3.22 * 2.72, 1e-9);
  EXPECT_NEAR(lefArea(shippedKit().lef, "sky130_fd_sc_hd__clkinv_8"), 5.98 * 2.72, 1e-9);
}

TEST(KitLef, GarbledMacroThrows) {
  std::string path = casePath("garbled.lef");
  EXPECT_NEAR(lefArea(path, "readable"), 1.38 * 2.72, 1e-9);
  for (const std::string name : {"no_size", "no_by", "zero_width"}) {
    SCOPED_TRACE(name);
    std::string message = kitErrorOf([&] { lefArea(path, name); });
    EXPECT_NE(message.find(name), std::string::npos) << message;
  }
}

// A file that ends right after the height has no ';' to read
TEST(KitLef, SizeAtEndOfFileWithoutSemicolonThrows) {
  std::string message = kitErrorOf([] { lefArea(casePath("size_at_end.lef"), "cut_short"); });
  EXPECT_NE(message.find("size_at_end.lef:4: SIZE of cut_short is not 'SIZE w BY h ;'"), std::string::npos)
      << message;
  EXPECT_NEAR(lefArea(casePath("size_closed_at_end.lef"), "closed_short"), 1.38 * 2.72, 1e-9);
}

TEST(KitLef, MissingMacroThrows) {
  EXPECT_THROW(lefArea(shippedKit().lef, "sky130_fd_sc_hd__nocell_1"), KitError);
}

TEST(KitLef, MissingFileThrows) {
  EXPECT_THROW(lefArea(casePath("absent.lef"), "readable"), KitError);
}

// PATHS

TEST(KitPaths, FindsShippedKit) {
  const KitPaths& kit = shippedKit();
  EXPECT_EQ(kit.library, "sky130_fd_sc_hd");
  EXPECT_TRUE(std::filesystem::is_regular_file(kit.spice)) << kit.spice;
  EXPECT_TRUE(std::filesystem::is_regular_file(kit.lef)) << kit.lef;
  EXPECT_TRUE(std::filesystem::is_regular_file(kit.models)) << kit.models;

  std::string root = requiredEnv("PDK_ROOT") + "/" + requiredEnv("PDK");
  EXPECT_EQ(kit.spice, root + "/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");
  EXPECT_EQ(kit.models, root + "/libs.tech/combined/sky130.lib.spice");
  EXPECT_EQ(kit.liberty("tt_025C_1v80"),
            root + "/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
  EXPECT_TRUE(std::filesystem::is_regular_file(kit.liberty("tt_025C_1v80")));
}

TEST(KitPaths, UnknownLibraryThrows) {
  std::string message = kitErrorOf([] { findKit("nokit", requiredEnv("PDK_ROOT"), requiredEnv("PDK")); });
  EXPECT_NE(message.find("nokit"), std::string::npos) << message;
  EXPECT_THROW(findKit("sky130_fd_sc_hd", requiredEnv("PDK_ROOT"), "nokit"), KitError);
}

TEST(KitPaths, EmptyRootThrows) {
  EXPECT_THROW(findKit("sky130_fd_sc_hd", "", requiredEnv("PDK")), KitError);
  EXPECT_THROW(findKit("sky130_fd_sc_hd", requiredEnv("PDK_ROOT"), ""), KitError);
}
