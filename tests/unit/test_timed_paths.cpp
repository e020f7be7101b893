#include "kit/kit.h"
#include "kit/liberty_parse.h"
#include "mission/mission.h"
#include "test_paths.h"
#include "timing/netlist.h"
#include "timing/sta_report.h"
#include "timing/timed_paths.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

namespace fs = std::filesystem;

// CASES AND FOLDERS
std::string sourcePath(const std::string& relative) { return std::string(DC_SOURCE_DIR) + "/" + relative; }

std::string casePath(const std::string& name) { return sourcePath("tests/cases/timed_paths/" + name); }

std::string readCase(const std::string& name) {
  std::ifstream in(casePath(name), std::ios::binary);
  if (!in) throw std::runtime_error("cannot read " + casePath(name));
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

void writeFile(const fs::path& path, const std::string& text) { std::ofstream(path, std::ios::binary) << text; }

struct TempFolder {
  fs::path path;
  TempFolder() {
    std::string pattern = (fs::temp_directory_path() / "timed-paths-XXXXXX").string();
    if (!mkdtemp(pattern.data())) throw std::runtime_error("cannot make a folder from " + pattern);
    path = pattern;
  }
  ~TempFolder() {
    std::error_code ignored;
    fs::remove_all(path, ignored);
  }
};

const dc::LibraryLogic& caseLogic() {
  static const dc::LibraryLogic logic =
      dc::libraryLogic(dc::parseLiberty(readCase("logic.lib"), casePath("logic.lib")));
  return logic;
}

dc::Netlist caseNetlist(const std::string& file, const std::string& top) {
  return dc::parseYosysJson(readCase(file), top, casePath(file));
}

// PATHS WITH SET FIGURES
dc::StaStage stage(const std::string& instance, const std::string& cell, const std::string& inputPin,
                   const std::string& outputPin) {
  dc::StaStage entry;
  entry.instance = instance;
  entry.cell = "sky130_fd_sc_hd__" + cell;
  entry.inputPin = inputPin;
  entry.outputPin = outputPin;
  return entry;
}

dc::StaPath staPath(const std::string& start, bool startRises, const std::string& end, bool endRises,
                    const std::vector<dc::StaStage>& stages) {
  dc::StaPath path;
  path.start = start;
  path.end = end;
  path.startRises = startRises;
  path.endRises = endRises;
  path.stages = stages;
  return path;
}

dc::StaPath carryPath(bool startRises, bool endRises) {
  std::vector<dc::StaStage> stages;
  for (int i = 0; i < 4; ++i) stages.push_back(stage("u_fa" + std::to_string(i), "fa_1", "CIN", "COUT"));
  return staPath("cin", startRises, "cout", endRises, stages);
}

dc::StaPath muxPath(bool endRises) {
  return staPath("start", true, "out", endRises,
                 {stage("u_nand", "nand2_1", "A", "Y"), stage("u_mux", "mux2i_1", "A0", "Y")});
}

std::string bit(const std::string& bus, int i) { return bus + "[" + std::to_string(i) + "]"; }

dc::TimedPath timedPath(double staNs, const std::vector<double>& spiceNs) {
  dc::TimedPath path;
  path.design = "carry";
  path.name = "cin rise cout rise";
  path.found = true;
  path.sta.arrivalNs = staNs;
  path.vectors.resize(spiceNs.size());
  path.sensitising = spiceNs.size();
  path.spiceNs = spiceNs;
  return path;
}

std::vector<std::string> judged(const std::vector<dc::TimedPath>& paths) {
  dc::TimedPathsResult result;
  result.paths = paths;
  dc::judgePaths(result);
  return result.failures;
}

bool passes(double staNs, const std::vector<double>& spiceNs) { return judged({timedPath(staNs, spiceNs)}).empty(); }

// PATH BOUND AND JUDGEMENT
TEST(PathBound, JustInsideTenPercentPassesAndJustPastFails) {
  // STA slow
  EXPECT_TRUE(dc::withinPathBound(1.099, 1.0));
  EXPECT_FALSE(dc::withinPathBound(1.101, 1.0));
  // STA fast
  EXPECT_TRUE(dc::withinPathBound(0.901, 1.0));
  EXPECT_FALSE(dc::withinPathBound(0.899, 1.0));
}

TEST(JudgePaths, JustInsideTenPercentPassesAndJustPastFails) {
  EXPECT_TRUE(passes(0.5495, {0.5}));
  EXPECT_FALSE(passes(0.5505, {0.5}));
  EXPECT_TRUE(passes(0.4505, {0.5}));
  EXPECT_FALSE(passes(0.4495, {0.5}));
}

TEST(JudgePaths, ComparesTheSlowestVectorInEitherOrder) {
  for (const std::vector<double>& spice : {std::vector<double>{1.0, 1.2}, std::vector<double>{1.2, 1.0}}) {
    SCOPED_TRACE(std::to_string(spice[0]) + ", " + std::to_string(spice[1]));

    // 1.12 ns lies within 10 % of 1.2 ns but not of 1.0 ns, 1.05 ns the other way round
    EXPECT_TRUE(passes(1.12, spice));
    EXPECT_FALSE(passes(1.05, spice));

    dc::TimedPathsResult result;
    result.paths = {timedPath(1.12, spice)};
    dc::judgePaths(result);
    EXPECT_DOUBLE_EQ(result.paths[0].spiceNs[result.paths[0].slowest], 1.2);
  }
}

TEST(JudgePaths, ErrorIsSignedShareOfTheSlowest) {
  dc::TimedPathsResult result;
  result.paths = {timedPath(1.05, {0.8, 1.25}), timedPath(1.26, {1.2})};
  dc::judgePaths(result);

  // (1.05 - 1.25) / 1.25 and (1.26 - 1.2) / 1.2
  EXPECT_EQ(result.paths[0].slowest, 1u);
  EXPECT_NEAR(result.paths[0].errorPct(), -16.0, 1e-9);
  EXPECT_NEAR(result.paths[1].errorPct(), 5.0, 1e-9);
  ASSERT_EQ(result.failures.size(), 1u);
  EXPECT_NE(result.failures[0].find("-16.00 %"), std::string::npos) << result.failures[0];
}

TEST(JudgePaths, PathWithoutSensitisingVectorFailsAsFalsePath) {
  const auto failures = judged({timedPath(0.5, {})});
  ASSERT_EQ(failures.size(), 1u);
  EXPECT_NE(failures[0].find("false path"), std::string::npos) << failures[0];

  // No path in OpenSTA is no failure here
  dc::TimedPath absent = timedPath(0, {});
  absent.found = false;
  EXPECT_TRUE(judged({absent}).empty());
}

TEST(JudgePaths, DelaysAndVectorsOfDifferentCountsFail) {
  dc::TimedPath path = timedPath(0.5, {0.5});
  path.vectors.resize(2);
  const auto failures = judged({path});
  ASSERT_EQ(failures.size(), 1u);
  EXPECT_NE(failures[0].find("1 ngspice delays for 2 vectors"), std::string::npos) << failures[0];
}

// SENSITISATION
TEST(SensitisingVectors, CarryChainPropagatesOnlyWhereEveryBitDiffers) {
  const dc::Netlist netlist = caseNetlist("carry.json", "carry");
  const auto found = dc::sensitisingVectors(netlist, caseLogic(), carryPath(true, true));
  ASSERT_EQ(found.size(), 16u);

  std::set<std::string> labels;
  for (const auto& vector : found) {
    ASSERT_EQ(vector.side.size(), 8u) << vector.label();
    EXPECT_EQ(vector.side.count("cin"), 0u);
    for (int i = 0; i < 4; ++i) EXPECT_NE(vector.side.at(bit("a", i)), vector.side.at(bit("b", i))) << vector.label();
    labels.insert(vector.label());
  }
  EXPECT_EQ(labels.size(), 16u);

  // Bit 1 generates, so the carry in never reaches cout
  dc::Sensitised blocked;
  for (int i = 0; i < 4; ++i) {
    blocked.side[bit("a", i)] = true;
    blocked.side[bit("b", i)] = i == 1;
  }
  EXPECT_EQ(labels.count(blocked.label()), 0u) << blocked.label();
}

TEST(SensitisingVectors, CarryChainNeverInvertsTheCarry) {
  const dc::Netlist netlist = caseNetlist("carry.json", "carry");
  EXPECT_TRUE(dc::sensitisingVectors(netlist, caseLogic(), carryPath(true, false)).empty());
  EXPECT_EQ(dc::sensitisingVectors(netlist, caseLogic(), carryPath(false, false)).size(), 16u);
}

TEST(SensitisingVectors, IrrelevantToggleOnMuxKeepsStageSensitised) {
  const dc::Netlist netlist = caseNetlist("mux.json", "mux_stage");
  const auto found = dc::sensitisingVectors(netlist, caseLogic(), muxPath(true));

  // A1 is the start itself and toggles with it, but S = 0 leaves it out
  ASSERT_EQ(found.size(), 1u);
  EXPECT_EQ(found[0].label(), "en=1 s=0");
}

TEST(SensitisingVectors, ControllingSideInputBlocksStage) {
  const dc::Netlist netlist = caseNetlist("mux.json", "mux_stage");

  // With S = 1 the end does fall as the start rises, but through A1, not along the path
  std::map<std::string, bool> inputs{{"start", false}, {"en", true}, {"s", true}};
  EXPECT_TRUE(dc::evaluate(netlist, caseLogic(), inputs).at(netlist.net("out")));
  inputs["start"] = true;
  EXPECT_FALSE(dc::evaluate(netlist, caseLogic(), inputs).at(netlist.net("out")));

  EXPECT_TRUE(dc::sensitisingVectors(netlist, caseLogic(), muxPath(false)).empty());
}

// ALIKE VECTORS
TEST(AlikeVectors, InputsReachingOnlyFarCellsAreMerged) {
  const dc::Netlist netlist = caseNetlist("alike.json", "alike");
  const dc::StaPath path = muxPath(true);
  const auto found = dc::sensitisingVectors(netlist, caseLogic(), path);
  ASSERT_EQ(found.size(), 8u);

  // far_a and far_b feed u_far alone, while load_b is a pin of u_load, which loads n1
  const auto kept = dc::alikeVectors(netlist, caseLogic(), path, found);
  ASSERT_EQ(kept.size(), 2u);
  EXPECT_NE(kept[0].side.at("load_b"), kept[1].side.at("load_b"));
  EXPECT_EQ(kept[0].alike, 4u);
  EXPECT_EQ(kept[1].alike, 4u);
}

TEST(AlikeVectors, AlikeCountsAddUp) {
  const dc::Netlist netlist = caseNetlist("alike.json", "alike");
  const dc::StaPath path = muxPath(true);
  auto found = dc::sensitisingVectors(netlist, caseLogic(), path);
  for (auto& vector : found) vector.alike = 3;

  const auto kept = dc::alikeVectors(netlist, caseLogic(), path, found);
  std::size_t total = 0;
  for (const auto& vector : kept) total += vector.alike;
  EXPECT_EQ(kept.size(), 2u);
  EXPECT_EQ(total, 24u);
}

TEST(AlikeVectors, VectorsDifferingOnPathCellPinsStayApart) {
  const dc::Netlist netlist = caseNetlist("carry.json", "carry");
  const dc::StaPath path = carryPath(true, true);
  const auto found = dc::sensitisingVectors(netlist, caseLogic(), path);
  const auto kept = dc::alikeVectors(netlist, caseLogic(), path, found);
  ASSERT_EQ(kept.size(), found.size());
  for (const auto& vector : kept) EXPECT_EQ(vector.alike, 1u);
}

// OPENSTA REPORTS
std::string replaced(std::string text, const std::string& from, const std::string& to) {
  const auto at = text.find(from);
  if (at == std::string::npos) throw std::runtime_error("the report lacks " + from);
  return text.replace(at, from.size(), to);
}

TEST(StaReports, GoodReportGivesEndsEdgesArrivalAndStages) {
  const auto reports = dc::parseStaReports(readCase("carry_sta.txt"), "carry_sta.txt");
  ASSERT_EQ(reports.size(), 4u);
  EXPECT_EQ(reports[0].name, "cin rise cout rise");
  EXPECT_EQ(reports[1].name, "cin rise cout fall");
  EXPECT_TRUE(reports[0].found);
  EXPECT_FALSE(reports[1].found);
  EXPECT_FALSE(reports[2].found);
  EXPECT_TRUE(reports[3].found);

  const dc::StaPath& path = reports[0].path;
  EXPECT_EQ(path.start, "cin");
  EXPECT_EQ(path.end, "cout");
  EXPECT_TRUE(path.startRises);
  EXPECT_TRUE(path.endRises);
  EXPECT_DOUBLE_EQ(path.arrivalNs, 0.510214);
  EXPECT_EQ(path.points.size(), 10u);
  ASSERT_EQ(path.stages.size(), 4u);

  const dc::StaStage& first = path.stages[0];
  EXPECT_EQ(first.instance, "u_fa0");
  EXPECT_EQ(first.cell, "sky130_fd_sc_hd__fa_1");
  EXPECT_EQ(first.inputPin, "CIN");
  EXPECT_EQ(first.outputPin, "COUT");
  EXPECT_TRUE(first.inputRises);
  EXPECT_TRUE(first.outputRises);
  EXPECT_DOUBLE_EQ(first.inputSlewNs, 0.1);
  EXPECT_DOUBLE_EQ(first.outputSlewNs, 0.042251);
  EXPECT_DOUBLE_EQ(first.loadPf, 0.002824);
  EXPECT_DOUBLE_EQ(first.delayNs, 0.128109);

  const dc::StaStage& last = path.stages[3];
  EXPECT_EQ(last.instance, "u_fa3");
  EXPECT_DOUBLE_EQ(last.inputSlewNs, 0.042688);
  EXPECT_DOUBLE_EQ(last.outputSlewNs, 0.115503);
  EXPECT_DOUBLE_EQ(last.loadPf, 0.01);
  EXPECT_DOUBLE_EQ(last.delayNs, 0.165665);

  const dc::StaPath& falling = reports[3].path;
  EXPECT_FALSE(falling.startRises);
  EXPECT_FALSE(falling.endRises);
  EXPECT_DOUBLE_EQ(falling.arrivalNs, 1.060608);
  ASSERT_EQ(falling.stages.size(), 4u);
  EXPECT_FALSE(falling.stages[2].outputRises);
  EXPECT_DOUBLE_EQ(falling.stages[2].loadPf, 0.002816);
  EXPECT_DOUBLE_EQ(falling.stages[2].delayNs, 0.248437);
}

TEST(StaReports, NoPathsFoundIsNotFound) {
  const auto reports = dc::parseStaReports("PATH cin rise cout fall\nNo paths found.\n", "no_paths");
  ASSERT_EQ(reports.size(), 1u);
  EXPECT_EQ(reports[0].name, "cin rise cout fall");
  EXPECT_FALSE(reports[0].found);
  EXPECT_TRUE(reports[0].path.stages.empty());
}

TEST(StaReports, GarbledLineFails) {
  const std::string text = replaced(readCase("carry_sta.txt"), "0.128109    0.128109 ^ u_fa0/COUT",
                                    "0.128109    0.12x109 ^ u_fa0/COUT");
  EXPECT_THROW(dc::parseStaReports(text, "garbled"), dc::StaReportError);
}

TEST(StaReports, TextBeforeFirstPathLineFails) {
  const std::string text = "Warning: a line that OpenSTA printed first\n" + readCase("carry_sta.txt");
  EXPECT_THROW(dc::parseStaReports(text, "preamble"), dc::StaReportError);
}

TEST(StaReports, IncrementsThatDoNotAddUpFail) {
  const std::string text =
      replaced(readCase("carry_sta.txt"), "0.108144    0.236253 ^", "0.108000    0.236253 ^");
  EXPECT_THROW(dc::parseStaReports(text, "increments"), dc::StaReportError);
}

TEST(StaReports, MissingArrivalFails) {
  const std::string arrival = "                                       0.510214   data arrival time\n";
  const std::string first = replaced(readCase("carry_sta.txt"), arrival, "");
  EXPECT_THROW(dc::parseStaReports(first, "no_arrival"), dc::StaReportError);

  // Without the slack section's copy as well
  const std::string both = replaced(first, "                                      -0.510214   data arrival time\n", "");
  EXPECT_THROW(dc::parseStaReports(both, "no_arrival"), dc::StaReportError);
}

// The input pin, then the output pin, printed as the bare instance name without a slash: the name equals
// the other pin's instance, and the stage must still fail
TEST(StaReports, StagePinWithoutTheInstanceSlashFails) {
  const std::string good = readCase("carry_sta.txt");
  EXPECT_NO_THROW(dc::parseStaReports(good, "carry_sta.txt"));
  const std::vector<std::pair<std::string, std::string>> cases{
      {"0.128109 ^ u_fa1/CIN (", "0.128109 ^ u_fa1 ("}, {"0.236253 ^ u_fa1/COUT (", "0.236253 ^ u_fa1 ("}};
  const std::vector<std::string> messages{"u_fa1 and u_fa1/COUT are not one stage",
                                          "u_fa1/CIN and u_fa1 are not one stage"};
  for (std::size_t k = 0; k < cases.size(); ++k) {
    const std::string text = replaced(good, cases[k].first, cases[k].second);
    try {
      dc::parseStaReports(text, "no_slash");
      ADD_FAILURE() << cases[k].second << " was read as a stage";
    } catch (const dc::StaReportError& error) {
      EXPECT_NE(std::string(error.what()).find(messages[k]), std::string::npos) << error.what();
    }
  }
}

TEST(StaReports, EmptyTextGivesNoReports) {
  EXPECT_TRUE(dc::parseStaReports("", "empty").empty());
  EXPECT_TRUE(dc::parseStaReports("\n  \n", "blank").empty());
}

// SETTLED DELAY
std::map<std::string, double> runValues(double start, double delaySeconds, double final) {
  return {{"v_2", start}, {"d_2", delaySeconds}, {"f_2", final}};
}

TEST(SettledDelay, SettledRunGivesNanoseconds) {
  const auto rising = dc::settledDelay(runValues(0.0, 0.35e-9, 1.8), 2, true, 1.8);
  ASSERT_TRUE(rising.has_value());
  EXPECT_NEAR(*rising, 0.35, 1e-12);
  const auto falling = dc::settledDelay(runValues(1.8, 0.41e-9, 0.0), 2, false, 1.8);
  ASSERT_TRUE(falling.has_value());
  EXPECT_NEAR(*falling, 0.41, 1e-12);
}

TEST(SettledDelay, MissingFigureGivesNothing) {
  for (const char* name : {"v_2", "d_2", "f_2"}) {
    auto values = runValues(0.0, 0.35e-9, 1.8);
    values.erase(name);
    EXPECT_FALSE(dc::settledDelay(values, 2, true, 1.8).has_value()) << name;
  }
  EXPECT_FALSE(dc::settledDelay(runValues(0.0, 0.35e-9, 1.8), 3, true, 1.8).has_value());
}

TEST(SettledDelay, EndOffItsRailByTenPercentGivesNothing) {
  // 10 % of 1.8 V is 0.18 V
  const double vdd = 1.8, inside = 0.179, outside = 0.181;
  for (bool endRises : {true, false}) {
    SCOPED_TRACE(endRises ? "end rises" : "end falls");
    const double first = endRises ? 0 : vdd, second = endRises ? vdd : 0;
    const double inward = endRises ? 1 : -1;   // from the first rail towards the second

    EXPECT_TRUE(dc::settledDelay(runValues(first + inward * inside, 0.3e-9, second), 2, endRises, vdd).has_value());
    EXPECT_FALSE(dc::settledDelay(runValues(first + inward * outside, 0.3e-9, second), 2, endRises, vdd).has_value());
    EXPECT_TRUE(dc::settledDelay(runValues(first, 0.3e-9, second - inward * inside), 2, endRises, vdd).has_value());
    EXPECT_FALSE(dc::settledDelay(runValues(first, 0.3e-9, second - inward * outside), 2, endRises, vdd).has_value());
  }
}

// YOSYS NETLISTS
std::string tinyNetlist(const std::string& cells) {
  return R"({"modules": {"tiny": {
    "ports": {"a": {"direction": "input", "bits": [2]}, "b": {"direction": "input", "bits": [3]},
              "y": {"direction": "output", "bits": [4]}},
    "cells": {)" +
         cells + R"(},
    "netnames": {"a": {"hide_name": 0, "bits": [2]}, "b": {"hide_name": 0, "bits": [3]},
                 "y": {"hide_name": 0, "bits": [4]}}}}})";
}

std::string nandCell(const std::string& name, int a, int b, int y, const std::string& type = "sky130_fd_sc_hd__nand2_1") {
  return "\"" + name + "\": {\"type\": \"" + type + "\", \"connections\": {\"A\": [" + std::to_string(a) +
         "], \"B\": [" + std::to_string(b) + "], \"Y\": [" + std::to_string(y) + "]}}";
}

dc::Netlist tiny(const std::string& cells) { return dc::parseYosysJson(tinyNetlist(cells), "tiny", "tiny"); }

std::string thrownBy(const dc::Netlist& netlist, const std::map<std::string, bool>& inputs) {
  try {
    dc::evaluate(netlist, caseLogic(), inputs);
  } catch (const dc::NetlistError& error) {
    return error.what();
  }
  return "";
}

TEST(YosysJson, BusBitsAreNamedInIndexOrder) {
  const dc::Netlist carry = caseNetlist("carry.json", "carry");
  const std::vector<std::string> bits{"a[0]", "a[1]", "a[2]", "a[3]"};
  const auto first = std::find(carry.inputs.begin(), carry.inputs.end(), "a[0]");
  ASSERT_LE(first + 4, carry.inputs.end());
  EXPECT_EQ(std::vector<std::string>(first, first + 4), bits);
  for (int i = 0; i < 4; ++i) {
    EXPECT_EQ(carry.net(bit("a", i)), 3 + i);
    EXPECT_EQ(carry.net(bit("b", i)), 7 + i);
  }
  EXPECT_EQ(carry.net("cin"), 2);
  EXPECT_EQ(carry.cellTypes(), std::vector<std::string>{"sky130_fd_sc_hd__fa_1"});
  EXPECT_EQ(carry.netNames.at(16), "c1");

  // d is [3:2], u is [0:1], whose first Yosys bit is u[1]
  const dc::Netlist buses = caseNetlist("buses.json", "buses");
  EXPECT_EQ(buses.net("d[2]"), 6);
  EXPECT_EQ(buses.net("d[3]"), 7);
  EXPECT_EQ(buses.net("u[1]"), 8);
  EXPECT_EQ(buses.net("u[0]"), 9);
  EXPECT_THROW(buses.net("d[0]"), dc::NetlistError);
}

TEST(YosysJson, ConstantBitsAndOpenPins) {
  const dc::Netlist netlist = caseNetlist("buses.json", "buses");
  EXPECT_EQ(netlist.net("tie"), dc::constZero);
  ASSERT_EQ(netlist.cells.size(), 2u);
  for (const auto& cell : netlist.cells) {
    if (cell.name == "u_nand") {
      EXPECT_EQ(cell.pins.at("B"), dc::constOne);
    }
    if (cell.name == "u_open") {
      EXPECT_EQ(cell.pins.size(), 2u);
      EXPECT_EQ(cell.pins.count("Y"), 0u);
    }
  }
}

TEST(YosysJson, GarbledJsonFails) {
  EXPECT_THROW(dc::parseYosysJson("{\"modules\": {\"carry\": ", "carry", "garbled"), dc::NetlistError);
}

TEST(YosysJson, MissingTopFails) {
  EXPECT_THROW(caseNetlist("carry.json", "alu4"), dc::NetlistError);
}

TEST(YosysJson, YosysInternalCellFailsByName) {
  const std::string cells = R"("u_not": {"type": "$_NOT_", "connections": {"A": [2], "Y": [4]}})";
  try {
    tiny(cells);
    FAIL() << "a $_NOT_ cell was read";
  } catch (const dc::NetlistError& error) {
    const std::string message = error.what();
    EXPECT_NE(message.find("u_not"), std::string::npos) << message;
    EXPECT_NE(message.find("$_NOT_"), std::string::npos) << message;
  }
}

// EVALUATION
TEST(Evaluate, NandGivesItsValue) {
  const dc::Netlist netlist = tiny(nandCell("u1", 2, 3, 4));
  EXPECT_FALSE(dc::evaluate(netlist, caseLogic(), {{"a", true}, {"b", true}}).at(4));
  EXPECT_TRUE(dc::evaluate(netlist, caseLogic(), {{"a", true}, {"b", false}}).at(4));
}

TEST(Evaluate, LoopFails) {
  const dc::Netlist netlist = tiny(nandCell("u1", 2, 6, 5) + ", " + nandCell("u2", 5, 3, 6) + ", " +
                                   nandCell("u3", 5, 6, 4));
  EXPECT_NE(thrownBy(netlist, {{"a", true}, {"b", true}}).find("loop"), std::string::npos);
}

TEST(Evaluate, UndrivenInputFails) {
  const dc::Netlist netlist = tiny(nandCell("u1", 2, 9, 4));
  EXPECT_NE(thrownBy(netlist, {{"a", true}, {"b", true}}).find("nothing drives"), std::string::npos);
}

TEST(Evaluate, NetDrivenTwiceFails) {
  const dc::Netlist netlist = tiny(nandCell("u1", 2, 3, 4) + ", " + nandCell("u2", 3, 2, 4));
  EXPECT_NE(thrownBy(netlist, {{"a", true}, {"b", true}}).find("driven twice"), std::string::npos);
}

TEST(Evaluate, MissingInputValueFails) {
  const dc::Netlist netlist = tiny(nandCell("u1", 2, 3, 4));
  EXPECT_NE(thrownBy(netlist, {{"a", true}}).find("input b has no value"), std::string::npos);
}

TEST(Evaluate, CellTypeWithoutLogicFails) {
  const dc::Netlist netlist = tiny(nandCell("u1", 2, 3, 4, "sky130_fd_sc_hd__nor2_1"));
  EXPECT_NE(thrownBy(netlist, {{"a", true}, {"b", true}}).find("no logic for sky130_fd_sc_hd__nor2_1"),
            std::string::npos);
}

// DESIGNS
TEST(PathDesigns, CommittedListHoldsSevenDesigns) {
  const auto designs = dc::readPathDesigns(sourcePath("tests/cases/designs/timed_paths.toml"));
  ASSERT_EQ(designs.size(), 7u);

  EXPECT_EQ(designs[0].name, "chain");
  EXPECT_EQ(designs[0].verilog, "tests/cases/designs/chain.v");
  EXPECT_FALSE(designs[0].worstToOutputs);
  ASSERT_EQ(designs[0].between.size(), 1u);
  EXPECT_EQ(designs[0].between[0], std::make_pair(std::string("start"), std::string("cout")));

  EXPECT_EQ(designs[1].name, "carry");
  EXPECT_EQ(designs[1].verilog, "tests/cases/designs/carry.v");
  ASSERT_EQ(designs[1].between.size(), 1u);
  EXPECT_EQ(designs[1].between[0], std::make_pair(std::string("cin"), std::string("cout")));

  EXPECT_EQ(designs[2].name, "nand_clkinv");
  EXPECT_EQ(designs[2].verilog, "tests/cases/designs/nand_clkinv.v");
  ASSERT_EQ(designs[2].between.size(), 1u);
  EXPECT_EQ(designs[2].between[0], std::make_pair(std::string("start"), std::string("y")));

  EXPECT_EQ(designs[3].name, "buf_clkinv");
  EXPECT_EQ(designs[3].verilog, "tests/cases/designs/buf_clkinv.v");
  ASSERT_EQ(designs[3].between.size(), 1u);
  EXPECT_EQ(designs[3].between[0], std::make_pair(std::string("start"), std::string("y")));

  for (std::size_t i = 0; i < 4; ++i) EXPECT_TRUE(designs[i].inputTransitionsNs.empty()) << designs[i].name;

  EXPECT_EQ(designs[4].name, "nand_nand4b");
  EXPECT_EQ(designs[4].verilog, "tests/cases/designs/nand_nand4b.v");
  ASSERT_EQ(designs[4].between.size(), 1u);
  EXPECT_EQ(designs[4].between[0], std::make_pair(std::string("start"), std::string("y")));
  EXPECT_EQ(designs[4].inputTransitionsNs, (std::vector<double>{0.1, 0.02}));

  EXPECT_EQ(designs[5].name, "clkinv_nand_nand4b");
  EXPECT_EQ(designs[5].verilog, "tests/cases/designs/clkinv_nand_nand4b.v");
  ASSERT_EQ(designs[5].between.size(), 1u);
  EXPECT_EQ(designs[5].between[0], std::make_pair(std::string("start"), std::string("y")));
  EXPECT_EQ(designs[5].inputTransitionsNs, (std::vector<double>{0.1, 0.02}));

  EXPECT_EQ(designs[6].name, "alu4");
  EXPECT_TRUE(designs[6].worstToOutputs);
  EXPECT_TRUE(designs[6].verilog.empty());
  EXPECT_TRUE(designs[6].between.empty());
  EXPECT_TRUE(designs[6].inputTransitionsNs.empty());
}

TEST(PathDesigns, MissingFileFails) {
  TempFolder folder;
  EXPECT_THROW(dc::readPathDesigns((folder.path / "absent.toml").string()), dc::NetlistError);
}

TEST(PathDesigns, BadEntriesFail) {
  TempFolder folder;
  const std::vector<std::pair<std::string, std::string>> cases{
      {"unknown key", "[[design]]\nname = \"carry\"\nverilog = \"carry.v\"\nbetween = [[\"cin\", \"cout\"]]\n"
                      "corner = \"tt_025C_1v80\"\n"},
      {"verilog and mapped", "[[design]]\nname = \"carry\"\nverilog = \"carry.v\"\nmapped = true\n"},
      {"neither", "[[design]]\nname = \"carry\"\nbetween = [[\"cin\", \"cout\"]]\n"},
      {"zero transition", "[[design]]\nname = \"carry\"\nverilog = \"carry.v\"\nbetween = [[\"cin\", \"cout\"]]\n"
                          "input_transitions_ns = [0.1, 0.0]\n"},
      {"transition twice", "[[design]]\nname = \"carry\"\nverilog = \"carry.v\"\nbetween = [[\"cin\", \"cout\"]]\n"
                           "input_transitions_ns = [0.02, 0.02]\n"},
      {"transition not a number", "[[design]]\nname = \"carry\"\nverilog = \"carry.v\"\n"
                                  "between = [[\"cin\", \"cout\"]]\ninput_transitions_ns = [\"0.02\"]\n"},
      {"empty transitions", "[[design]]\nname = \"carry\"\nverilog = \"carry.v\"\nbetween = [[\"cin\", \"cout\"]]\n"
                            "input_transitions_ns = []\n"},
      {"transitions not a list", "[[design]]\nname = \"carry\"\nverilog = \"carry.v\"\n"
                                 "between = [[\"cin\", \"cout\"]]\ninput_transitions_ns = 0.02\n"},
  };
  for (const auto& [what, text] : cases) {
    const fs::path path = folder.path / "designs.toml";
    writeFile(path, text);
    EXPECT_THROW(dc::readPathDesigns(path.string()), dc::NetlistError) << what;
  }
}

// STAGES AGAINST THE TABLES
dc::StaPath inverterPath(bool outputRises, double delayNs) {
  dc::StaStage entry = stage("u_inv", "inv_1", "A", "Y");
  entry.inputRises = !outputRises;
  entry.outputRises = outputRises;
  entry.inputSlewNs = 0.04;
  entry.loadPf = 0.004;
  entry.delayNs = delayNs;
  return staPath("a", !outputRises, "y", outputRises, {entry});
}

TEST(CheckStages, RisingOutputReadsCellRiseBetweenGridPoints) {
  const dc::LibertyGroup library = dc::parseLiberty(readCase("stage.lib"), casePath("stage.lib"));

  // 0.04 ns lies a third of the way from 0.01 to 0.1, 0.004 pF a third of the way from 0.001 to 0.01:
  // cell_rise (4 * 0.10 + 2 * 0.20 + 2 * 0.16 + 0.26) / 9 = 1.38 / 9, cell_fall 1.14 / 9
  const double rise = 1.38 / 9, fall = 1.14 / 9;

  const auto checks = dc::checkStages(library, "inv", "a fall y rise", inverterPath(true, 0.153333));
  ASSERT_EQ(checks.size(), 1u);
  EXPECT_NEAR(checks[0].tableNs, rise, 1e-12);
  EXPECT_TRUE(checks[0].agrees()) << checks[0].staNs << " against " << checks[0].tableNs;
  EXPECT_NE(checks[0].arc.find("cell_rise negative_unate"), std::string::npos) << checks[0].arc;

  const auto falling = dc::checkStages(library, "inv", "a rise y fall", inverterPath(false, 0.126667));
  ASSERT_EQ(falling.size(), 1u);
  EXPECT_NEAR(falling[0].tableNs, fall, 1e-12);
  EXPECT_TRUE(falling[0].agrees()) << falling[0].staNs << " against " << falling[0].tableNs;
}

TEST(CheckStages, DelayFromTheOtherEdgeDisagrees) {
  const dc::LibertyGroup library = dc::parseLiberty(readCase("stage.lib"), casePath("stage.lib"));
  const auto checks = dc::checkStages(library, "inv", "a fall y rise", inverterPath(true, 0.126667));
  ASSERT_EQ(checks.size(), 1u);
  EXPECT_FALSE(checks[0].agrees()) << checks[0].staNs << " against " << checks[0].tableNs;
}

// The report as sta/timed_paths.tcl prints it, with ten digits
TEST(CheckStages, RealCarryReportAgreesWithItsLibrary) {
  const dc::LibertyGroup library =
      dc::readLibertyFile(sourcePath("tests/cases/sdf/sky130_fd_sc_hd__tt_025C_1v80.lib"));
  const auto reports = dc::parseStaReports(readCase("carry_sta_digits10.txt"), "carry_sta_digits10.txt");
  ASSERT_EQ(reports.size(), 4u);
  for (const auto& report : reports) {
    if (!report.found) continue;
    for (const auto& check : dc::checkStages(library, "carry", report.name, report.path))
      EXPECT_TRUE(check.agrees()) << report.name << " " << check.instance << " " << check.arc << ": "
                                  << check.staNs << " against " << check.tableNs;
  }
}

// A WHOLE RUN WITH CELLS MISSING
const std::vector<std::string> chainMissing{"sky130_fd_sc_hd__a221oi_1", "sky130_fd_sc_hd__buf_1",
                                            "sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__nand4b_4"};

std::string requiredEnv(const char* name) {
  const char* value = std::getenv(name);
  if (!value || !*value) throw std::runtime_error(std::string(name) + " is not set: the run reads the kit from it");
  return value;
}

dc::TimedPathsOptions chainOptions(const TempFolder& folder) {
  dc::TimedPathsOptions options;
  options.mission = dc::readMission(sourcePath("missions/tt_025C_1v80.toml"));
  options.kit = dc::findKit("sky130_fd_sc_hd", requiredEnv("PDK_ROOT"), requiredEnv("PDK"));
  options.libraryPath = sourcePath("tests/cases/sdf/sky130_fd_sc_hd__tt_025C_1v80.lib");
  for (auto design : dc::readPathDesigns(sourcePath("tests/cases/designs/timed_paths.toml")))
    if (design.name == "chain") {
      design.verilog = sourcePath(design.verilog);
      options.designs.push_back(design);
    }
  options.netlistDir = (folder.path / "netlists").string();
  options.workDir = (folder.path / "work").string();
  options.runRoot = (folder.path / "runs").string();
  options.deckTemplate = sourcePath("decks/path.sp");
  options.staScript = sourcePath("sta/timed_paths.tcl");
  return options;
}

// Neither OpenSTA's settings nor a run folder may appear for a design that is not run
void expectNotReached(const TempFolder& folder, const dc::TimedPathsResult& result) {
  EXPECT_TRUE(result.paths.empty());
  EXPECT_FALSE(fs::exists(folder.path / "work" / "chain.sta.tcl"));
  EXPECT_FALSE(fs::exists(folder.path / "runs"));
  ASSERT_EQ(result.designs.size(), 1u);
  EXPECT_FALSE(result.designs[0].ran);
  EXPECT_EQ(result.designs[0].transients, 0u);
}

TEST(RunTimedPaths, CellsMissingFromTheLibraryFailByName) {
  TempFolder folder;
  const dc::TimedPathsOptions options = chainOptions(folder);
  ASSERT_EQ(options.designs.size(), 1u);
  std::ostringstream log;
  const dc::TimedPathsResult result = dc::runTimedPaths(options, log);

  expectNotReached(folder, result);
  EXPECT_FALSE(result.passed());
  ASSERT_EQ(result.failures.size(), chainMissing.size());
  for (const auto& cell : chainMissing) {
    std::size_t naming = 0;
    for (const auto& failure : result.failures) naming += failure.find(cell) != std::string::npos;
    EXPECT_EQ(naming, 1u) << cell;
  }
  for (const auto& failure : result.failures)
    for (const char* held : {"fa_1", "mux2i_2", "xor3_1", "nand2_1"})
      EXPECT_EQ(failure.find(std::string("sky130_fd_sc_hd__") + held), std::string::npos) << failure;
}

TEST(RunTimedPaths, CellsWithheldByPendingRowsLeaveDesignNotRun) {
  TempFolder folder;
  dc::TimedPathsOptions options = chainOptions(folder);
  std::vector<std::string> rows;
  for (const auto& cell : chainMissing) {
    rows.push_back("build:liberty:" + cell + "/tt_025C_1v80/present");
    options.pendingText += rows.back() + "  the corner's model of " + cell + " is not signed off\n";
  }
  std::ostringstream log;
  const dc::TimedPathsResult result = dc::runTimedPaths(options, log);

  expectNotReached(folder, result);
  EXPECT_TRUE(result.passed());
  for (const auto& failure : result.failures) ADD_FAILURE() << failure;
  for (const auto& row : rows)
    EXPECT_NE(result.designs[0].notRun.find(row), std::string::npos) << result.designs[0].notRun;
}

}  // namespace
