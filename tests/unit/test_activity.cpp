#include "activity/activity.h"
#include "age/age.h"
#include "jobs/tool.h"
#include "kit/kit.h"
#include "mission/mission.h"
#include "test_paths.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace {

namespace fs = std::filesystem;

// CASES AND FOLDERS
std::string sourcePath(const std::string& relative) { return std::string(DC_SOURCE_DIR) + "/" + relative; }

std::string casePath(const std::string& name) { return sourcePath("tests/cases/activity/" + name); }

std::string readText(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error("cannot read " + path);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

void writeText(const fs::path& path, const std::string& text) { std::ofstream(path, std::ios::binary) << text; }

struct TempFolder {
  fs::path path;
  TempFolder() {
    std::string pattern = (fs::temp_directory_path() / "activity-XXXXXX").string();
    if (!mkdtemp(pattern.data())) throw std::runtime_error("cannot make a folder from " + pattern);
    path = pattern;
  }
  ~TempFolder() {
    std::error_code ignored;
    fs::remove_all(path, ignored);
  }
};

std::string requiredEnv(const char* name) {
  const char* value = std::getenv(name);
  if (!value || !*value) throw std::runtime_error(std::string(name) + " is not set: the run reads the kit from it");
  return value;
}

dc::Mission baseMission(const std::string& name) { return dc::readMission(sourcePath("missions/" + name + ".toml")); }

const std::string nand2 = "sky130_fd_sc_hd__nand2_1";
const std::string xor3 = "sky130_fd_sc_hd__xor3_1";
const std::string fa = "sky130_fd_sc_hd__fa_1";

// The message of the ActivityError that a call throws, empty when it throws none
std::string activityErrorOf(const std::function<void()>& call) {
  try {
    call();
  } catch (const dc::ActivityError& error) {
    return error.what();
  }
  ADD_FAILURE() << "no ActivityError";
  return "";
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// DUTIES WORKED OUT IN THE TEST
dc::PinDuty duty(const std::string& instance, const std::string& pin, double value,
                 const std::string& cell = nand2) {
  return dc::PinDuty{instance, cell, pin, value};
}

dc::PinSummary summary(const std::string& cell, const std::string& pin, double mean) {
  dc::PinSummary entry;
  entry.cell = cell;
  entry.pin = pin;
  entry.instances = 1;
  entry.mean = entry.lowest = entry.highest = mean;
  entry.lowestInstance = entry.highestInstance = "u_only";
  return entry;
}

const dc::PinSummary& summaryOf(const std::vector<dc::PinSummary>& summaries, const std::string& cell,
                                const std::string& pin) {
  for (const auto& entry : summaries)
    if (entry.cell == cell && entry.pin == pin) return entry;
  throw std::runtime_error("no summary of " + cell + " pin " + pin);
}

const std::string annotated = "Annotated 80 pin activities.\n";

// SUMMARY OVER INSTANCES
TEST(SummarisePins, MeanLowestAndHighestAgreeInBothOrders) {
  std::vector<dc::PinDuty> duties{duty("u_first", "A", 0.2), duty("u_second", "A", 0.6), duty("u_third", "A", 0.4)};
  const auto forward = dc::summarisePins(duties);
  std::reverse(duties.begin(), duties.end());
  const auto backward = dc::summarisePins(duties);

  for (const auto& summaries : {forward, backward}) {
    ASSERT_EQ(summaries.size(), 1u);
    const auto& entry = summaries[0];
    EXPECT_EQ(entry.cell, nand2);
    EXPECT_EQ(entry.pin, "A");
    EXPECT_EQ(entry.instances, 3u);
    EXPECT_NEAR(entry.mean, 0.4, 1e-12);
    EXPECT_EQ(entry.lowest, 0.2);
    EXPECT_EQ(entry.lowestInstance, "u_first");
    EXPECT_EQ(entry.highest, 0.6);
    EXPECT_EQ(entry.highestInstance, "u_second");
  }
}

TEST(SummarisePins, PinsAndCellsAreSummarisedApart) {
  const auto summaries = dc::summarisePins({duty("u_first", "A", 0.2), duty("u_first", "B", 0.9),
                                            duty("u_adder", "A", 0.7, fa), duty("u_second", "A", 0.4)});
  ASSERT_EQ(summaries.size(), 3u);
  EXPECT_NEAR(summaryOf(summaries, nand2, "A").mean, 0.3, 1e-12);
  EXPECT_EQ(summaryOf(summaries, nand2, "A").instances, 2u);
  EXPECT_EQ(summaryOf(summaries, nand2, "B").mean, 0.9);
  EXPECT_EQ(summaryOf(summaries, fa, "A").lowestInstance, "u_adder");
}

TEST(SummarisePins, TiesPickTheNameThatSortsFirstInBothOrders) {
  std::vector<dc::PinDuty> duties{duty("u_delta", "A", 0.3), duty("u_alpha", "A", 0.3), duty("u_charlie", "A", 0.7),
                                  duty("u_bravo", "A", 0.7)};
  for (int order = 0; order < 2; ++order) {
    const auto summaries = dc::summarisePins(duties);
    ASSERT_EQ(summaries.size(), 1u);
    EXPECT_EQ(summaries[0].lowestInstance, "u_alpha") << "order " << order;
    EXPECT_EQ(summaries[0].highestInstance, "u_bravo") << "order " << order;
    std::reverse(duties.begin(), duties.end());
  }
}

// A PIN THAT NEVER TOGGLES
const std::string stuckReport = annotated +
                                "DUTY u_low sky130_fd_sc_hd__nand2_1 A 0.00000e+00 0.000 vcd\n"
                                "DUTY u_low sky130_fd_sc_hd__nand2_1 B 0.00000e+00 1.000 vcd\n"
                                "DUTY u_high sky130_fd_sc_hd__nand2_1 A 0.00000e+00 0.000 vcd\n"
                                "DUTY u_high sky130_fd_sc_hd__nand2_1 B 0.00000e+00 1.000 vcd\n";

TEST(NeverToggling, DutiesReadAsExactlyZeroAndOne) {
  const auto duties = dc::parsePinDuties(stuckReport, "stuck.log");
  ASSERT_EQ(duties.size(), 4u);
  for (const auto& entry : duties) EXPECT_EQ(entry.duty, entry.pin == "A" ? 0.0 : 1.0) << entry.instance;
}

TEST(NeverToggling, SummaryKeepsExactlyZeroAndOne) {
  const auto summaries = dc::summarisePins(dc::parsePinDuties(stuckReport, "stuck.log"));
  const auto& low = summaryOf(summaries, nand2, "A");
  const auto& high = summaryOf(summaries, nand2, "B");
  EXPECT_EQ(low.mean, 0.0);
  EXPECT_EQ(low.lowest, 0.0);
  EXPECT_EQ(low.highest, 0.0);
  EXPECT_EQ(high.mean, 1.0);
  EXPECT_EQ(high.lowest, 1.0);
  EXPECT_EQ(high.highest, 1.0);
}

TEST(NeverToggling, MissionWritesAndReadsZeroAndOne) {
  const auto summaries = dc::summarisePins(dc::parsePinDuties(stuckReport, "stuck.log"));
  const std::string text =
      dc::activityMissionText(baseMission("nbti_10y_sine25C125C_p50"), "act_alu4_stuck_10y_sine25C125C", summaries,
                              {{nand2, {"A", "B"}}}, {}, "duty-corner activity", "alu4", "stuck");
  EXPECT_TRUE(contains(text, nand2 + " = { A = 0.000, B = 1.000 }")) << text;

  const dc::Mission mission = dc::parseMission(text, "act_alu4_stuck_10y_sine25C125C.toml");
  EXPECT_EQ(mission.cellProbabilities.at(nand2).at("A"), 0.0);
  EXPECT_EQ(mission.cellProbabilities.at(nand2).at("B"), 1.0);
}

// OPENSTA'S REPORT
TEST(ParsePinDuties, ReadsGoodLines) {
  const auto duties = dc::parsePinDuties(annotated +
                                             "DUTY bit_slice[0].u_fa sky130_fd_sc_hd__fa_1 CIN 0.00000e+00 0.000 vcd\n"
                                             "DUTY _13_ sky130_fd_sc_hd__nand2_1 A 5.06123e+07 0.501 vcd\n"
                                             "\n"
                                             "DUTY _13_ sky130_fd_sc_hd__nand2_1 B 4.95126e+07 0.504 vcd\n",
                                         "good.log");
  ASSERT_EQ(duties.size(), 3u);
  EXPECT_EQ(duties[0].instance, "bit_slice[0].u_fa");
  EXPECT_EQ(duties[0].cell, fa);
  EXPECT_EQ(duties[0].pin, "CIN");
  EXPECT_EQ(duties[0].duty, 0.0);
  EXPECT_EQ(duties[1].instance, "_13_");
  EXPECT_EQ(duties[1].cell, nand2);
  EXPECT_EQ(duties[1].pin, "A");
  EXPECT_DOUBLE_EQ(duties[1].duty, 0.501);
  EXPECT_EQ(duties[2].pin, "B");
  EXPECT_DOUBLE_EQ(duties[2].duty, 0.504);
}

TEST(ParsePinDuties, NoAnnotatedPinFailsNamingTheScope) {
  const std::string message =
      activityErrorOf([] { dc::parsePinDuties("Annotated 0 pin activities.\n", "empty.log"); });
  EXPECT_TRUE(contains(message, "scope")) << message;
  EXPECT_TRUE(contains(message, "empty.log")) << message;
}

// OpenSTA's output when the scope misses the design, with no pin annotated and every pin from elsewhere
TEST(ParsePinDuties, WrongScopeReportFailsNamingTheScope) {
  const std::string message = activityErrorOf([] {
    dc::parsePinDuties("Annotated 0 pin activities.\n"
                       "DUTY u_held sky130_fd_sc_hd__nand2_1 A 1.00000e+07 0.500 propagated\n"
                       "DUTY u_held sky130_fd_sc_hd__nand2_1 B 1.00000e+07 0.750 propagated\n"
                       "DUTY u_right sky130_fd_sc_hd__nand2_1 B 1.00000e+07 0.500 input\n",
                       "nodut.log");
  });
  EXPECT_TRUE(contains(message, "scope")) << message;
}

TEST(ParsePinDuties, MissingAnnotatedLineFails) {
  const std::string message = activityErrorOf(
      [] { dc::parsePinDuties("DUTY _13_ sky130_fd_sc_hd__nand2_1 A 5.06123e+07 0.501 vcd\n", "silent.log"); });
  EXPECT_TRUE(contains(message, "how many pins")) << message;
}

TEST(ParsePinDuties, OriginOtherThanVcdFailsNamingThePin) {
  const std::string message = activityErrorOf([] {
    dc::parsePinDuties(annotated +
                           "DUTY _13_ sky130_fd_sc_hd__nand2_1 A 5.06123e+07 0.501 vcd\n"
                           "DUTY _14_ sky130_fd_sc_hd__nand2_1 B 1.00000e+07 0.500 propagated\n",
                       "origin.log");
  });
  EXPECT_TRUE(contains(message, "_14_/B")) << message;
  EXPECT_TRUE(contains(message, "propagated")) << message;
  EXPECT_TRUE(contains(message, "origin.log:3")) << message;
}

TEST(ParsePinDuties, DutyOutsideZeroToOneFails) {
  for (const char* value : {"1.001", "-0.001"}) {
    const std::string line = std::string("DUTY _13_ sky130_fd_sc_hd__nand2_1 A 5.06123e+07 ") + value + " vcd\n";
    const std::string message = activityErrorOf([&] { dc::parsePinDuties(annotated + line, "range.log"); });
    EXPECT_TRUE(contains(message, value)) << message;
  }
}

TEST(ParsePinDuties, WarningOrErrorLineFails) {
  const std::string good = "DUTY _13_ sky130_fd_sc_hd__nand2_1 A 5.06123e+07 0.501 vcd\n";
  for (const char* complaint : {"Warning 1450: VCD max time is zero.", "Error: cannot read file alu4.vcd."}) {
    const std::string message =
        activityErrorOf([&] { dc::parsePinDuties(annotated + complaint + "\n" + good, "complaint.log"); });
    EXPECT_TRUE(contains(message, complaint)) << message;
  }
}

TEST(ParsePinDuties, GarbledLineFails) {
  for (const char* line : {"DUTY _13_ sky130_fd_sc_hd__nand2_1 A 0.501 vcd",
                           "DUTY _13_ sky130_fd_sc_hd__nand2_1 A 5.06123e+07 half vcd",
                           "DUTY _13_ sky130_fd_sc_hd__nand2_1 A 5.06123e+07 0.501 vcd extra",
                           "Annotated many pin activities.", "%%&& 0.5"}) {
    const std::string message = activityErrorOf([&] { dc::parsePinDuties(annotated + line + "\n", "garbled.log"); });
    EXPECT_TRUE(contains(message, "garbled.log:2")) << line << ": " << message;
  }
}

// MISSION NAMES
TEST(ActivityMissionName, SinusoidProfile) {
  EXPECT_EQ(dc::activityMissionName(baseMission("nbti_10y_sine25C125C_p50"), "alu4", "rand4k"),
            "act_alu4_rand4k_10y_sine25C125C");
}

TEST(ActivityMissionName, ConstantProfile) {
  EXPECT_EQ(dc::activityMissionName(baseMission("nbti_10y_const25C_p50"), "alu4", "rand4k"),
            "act_alu4_rand4k_10y_const25C");
}

TEST(ActivityMissionName, FreshMissionFails) {
  const std::string message =
      activityErrorOf([] { dc::activityMissionName(baseMission("tt_025C_1v80"), "alu4", "rand4k"); });
  EXPECT_TRUE(contains(message, "tt_025C_1v80")) << message;
}

// MISSION TEXT
const std::vector<std::pair<std::string, std::vector<std::string>>> threeCells{
    {nand2, {"A", "B"}}, {xor3, {"A", "B", "C"}}, {fa, {"A", "B", "CIN"}}};

const std::vector<dc::PinSummary> nandOnly{summary(nand2, "A", 0.12345), summary(nand2, "B", 0.98765)};

std::string nandText(const dc::Mission& base, const std::set<std::string>& keepDefault) {
  return dc::activityMissionText(base, "act_pair_rand_10y", nandOnly, threeCells, keepDefault,
                                 "duty-corner activity --base missions/" + base.name + ".toml", "pair", "rand");
}

TEST(ActivityMissionText, AbsentCellsFailNamingEach) {
  const dc::Mission base = baseMission("nbti_10y_sine25C125C_p50");
  const std::string both = activityErrorOf([&] { nandText(base, {}); });
  EXPECT_TRUE(contains(both, xor3)) << both;
  EXPECT_TRUE(contains(both, fa)) << both;
  EXPECT_FALSE(contains(both, nand2)) << both;

  const std::string one = activityErrorOf([&] { nandText(base, {fa}); });
  EXPECT_TRUE(contains(one, xor3)) << one;
  EXPECT_FALSE(contains(one, fa)) << one;
}

TEST(ActivityMissionText, KeptCellsPassAndSaySo) {
  const std::string text = nandText(baseMission("nbti_10y_sine25C125C_p50"), {xor3, fa});
  for (const auto& cell : {xor3, fa}) {
    bool said = false;
    std::istringstream lines(text);
    for (std::string line; std::getline(lines, line);)
      said = said || (line.rfind("#", 0) == 0 && contains(line, cell) && contains(line, "keeps the default"));
    EXPECT_TRUE(said) << cell << "\n" << text;
    EXPECT_FALSE(contains(text, cell + " = {")) << text;
  }
  const dc::Mission mission = dc::parseMission(text, "act_pair_rand_10y.toml");
  EXPECT_EQ(mission.cellProbabilities.size(), 1u);
  EXPECT_EQ(mission.cellProbabilities.count(nand2), 1u);
}

TEST(ActivityMissionText, CellMissingAPinFails) {
  const std::string message = activityErrorOf([] {
    dc::activityMissionText(baseMission("nbti_10y_sine25C125C_p50"), "act_pair_rand_10y",
                            {summary(nand2, "A", 0.5)}, {{nand2, {"A", "B"}}}, {}, "duty-corner activity", "pair",
                            "rand");
  });
  EXPECT_TRUE(contains(message, nand2 + " pin B")) << message;
}

TEST(ActivityMissionText, FirstLineNamesTheCommand) {
  const std::string command = "duty-corner activity --base missions/nbti_10y_sine25C125C_p50.toml --workload "
                              "rand=tests/cases/activity/pair_rand.v";
  const std::string text = dc::activityMissionText(baseMission("nbti_10y_sine25C125C_p50"), "act_pair_rand_10y",
                                                   nandOnly, {{nand2, {"A", "B"}}}, {}, command, "pair", "rand");
  EXPECT_EQ(text.substr(0, text.find('\n')), "# Generated by " + command);
}

TEST(ActivityMissionText, ReadsBackWithTheBaseMissionAndRoundedProbabilities) {
  for (const char* name : {"nbti_10y_sine25C125C_p50", "nbti_10y_const25C_p50"}) {
    const dc::Mission base = baseMission(name);
    const std::string text = nandText(base, {xor3, fa});
    const dc::Mission mission = dc::parseMission(text, "act_pair_rand.toml");

    EXPECT_EQ(mission.kind, dc::MissionKind::Nbti) << name;
    EXPECT_EQ(mission.lifetimeYears, base.lifetimeYears) << name;
    EXPECT_EQ(mission.stressVdd, base.stressVdd) << name;
    EXPECT_EQ(mission.profile.kind, base.profile.kind) << name;
    EXPECT_EQ(mission.profile.tempC, base.profile.tempC) << name;
    EXPECT_EQ(mission.profile.trefC, base.profile.trefC) << name;
    EXPECT_EQ(mission.profile.tmaxC, base.profile.tmaxC) << name;
    EXPECT_EQ(mission.profile.frequencyHz, base.profile.frequencyHz) << name;
    EXPECT_EQ(mission.operating.process, base.operating.process) << name;
    EXPECT_EQ(mission.operating.vdd, base.operating.vdd) << name;
    EXPECT_EQ(mission.operating.tempC, base.operating.tempC) << name;
    EXPECT_EQ(mission.defaultProbability, base.defaultProbability) << name;
    EXPECT_DOUBLE_EQ(mission.cellProbabilities.at(nand2).at("A"), 0.123) << name;
    EXPECT_DOUBLE_EQ(mission.cellProbabilities.at(nand2).at("B"), 0.988) << name;
  }
}

// A SECOND READING OF THE VCD
// Share of the run, from time 0 to the last timestamp, that one net of one scope spends at 1
double shareAtOne(const std::string& vcdPath, const std::string& scope, const std::string& net) {
  std::istringstream in(readText(vcdPath));
  std::vector<std::string> scopes;
  std::string code;
  std::string word;

  // DECLARATIONS
  while (in >> word && word != "$enddefinitions") {
    if (word == "$scope") {
      std::string kind, name;
      in >> kind >> name >> word;
      scopes.push_back(name);
    } else if (word == "$upscope") {
      scopes.pop_back();
      in >> word;
    } else if (word == "$var") {
      std::string kind, width, id, name;
      in >> kind >> width >> id >> name;
      std::string path;
      for (const auto& part : scopes) path += (path.empty() ? "" : ".") + part;
      if (path == scope && name == net) code = id;
      while (in >> word && word != "$end") {}
    } else if (word[0] == '$') {
      while (word != "$end" && in >> word) {}
    }
  }
  if (code.empty()) throw std::runtime_error(vcdPath + " has no net " + scope + "." + net);
  in >> word;

  // VALUE CHANGES
  long long now = 0, high = 0;
  char value = 'x';
  while (in >> word) {
    if (word[0] == '#') {
      const long long next = std::stoll(word.substr(1));
      if (value == '1') high += next - now;
      now = next;
    } else if (word == "$comment") {
      while (in >> word && word != "$end") {}
    } else if (word[0] == 'b' || word[0] == 'B' || word[0] == 'r' || word[0] == 'R') {
      in >> word;
    } else if (word[0] != '$' && word.substr(1) == code) {
      value = word[0];
    }
  }
  if (now <= 0) throw std::runtime_error(vcdPath + " spans no time");
  return static_cast<double>(high) / static_cast<double>(now);
}

// RUNS WITH THE REAL TOOLS
dc::ActivityOptions pairOptions(const fs::path& folder, const std::string& testbench) {
  static const dc::KitPaths kit = dc::findKit("sky130_fd_sc_hd", requiredEnv("PDK_ROOT"), requiredEnv("PDK"));
  static const dc::AgeingModel ageing =
      dc::readAgeingModel(sourcePath("models/nbti_rd.toml"), sourcePath("models/nbti_calibrated.toml"));
  dc::ActivityOptions options;
  options.base = baseMission("nbti_10y_sine25C125C_p50");
  options.design = "pair";
  options.netlist = casePath("pair.v");
  options.libraryPath = sourcePath("tests/cases/sdf/sky130_fd_sc_hd__tt_025C_1v80.lib");
  options.workloads = {{"rand", casePath(testbench)}};
  options.kit = kit;
  options.kitVerilog = requiredEnv("PDK_ROOT") + "/" + requiredEnv("PDK") + "/libs.ref/sky130_fd_sc_hd/verilog";
  options.cells = {nand2};
  options.ageing = ageing;
  options.workDir = (folder / "work").string();
  options.missionDir = (folder / "missions").string();
  options.staScript = sourcePath("sta/pin_activity.tcl");
  options.commandHead = "duty-corner activity --base missions/nbti_10y_sine25C125C_p50.toml --design pair";
  options.commandTail = " --cells nand2_1";
  return options;
}

// One good run, shared by the tests that only read it
struct GoodRun {
  TempFolder folder;
  std::vector<dc::WorkloadResult> results;
  GoodRun() {
    std::ostringstream log;
    results = dc::runActivity(pairOptions(folder.path, "pair_rand.v"), log);
  }
  std::string vcd() const { return (folder.path / "work" / "rand" / "pair_rand.vcd").string(); }
};

const GoodRun& goodRun() {
  static const GoodRun run;
  return run;
}

double dutyOf(const dc::WorkloadResult& result, const std::string& instance, const std::string& pin) {
  for (const auto& entry : result.duties)
    if (entry.instance == instance && entry.pin == pin) return entry.duty;
  throw std::runtime_error("OpenSTA gave no duty for " + instance + "/" + pin);
}

TEST(RunActivity, DutiesAgreeWithASecondReadingOfTheVcd) {
  const GoodRun& run = goodRun();
  ASSERT_EQ(run.results.size(), 1u);
  const std::vector<std::pair<std::string, std::pair<std::string, std::string>>> nets{
      {"a", {"u_left", "A"}}, {"y", {"u_held", "B"}}};
  for (const auto& [net, pin] : nets) {
    const double share = shareAtOne(run.vcd(), "pair_rand.dut", net);
    EXPECT_GT(share, 0.1) << net;
    EXPECT_LT(share, 0.9) << net;
    EXPECT_NEAR(dutyOf(run.results[0], pin.first, pin.second), share, 1e-3) << net;
  }
}

TEST(RunActivity, PinsHeldLowHaveDutyExactlyZero) {
  const GoodRun& run = goodRun();
  ASSERT_EQ(run.results.size(), 1u);
  EXPECT_EQ(dutyOf(run.results[0], "u_right", "B"), 0.0);   // tied low in the netlist
  EXPECT_EQ(dutyOf(run.results[0], "u_held", "A"), 0.0);    // held low by the testbench
}

TEST(RunActivity, WritesTheMissionOfTheMeanDuties) {
  const GoodRun& run = goodRun();
  ASSERT_EQ(run.results.size(), 1u);
  const dc::WorkloadResult& result = run.results[0];
  EXPECT_EQ(result.missionName, "act_pair_rand_10y_sine25C125C");
  EXPECT_EQ(result.duties.size(), 6u);
  EXPECT_TRUE(result.kept.empty());

  const dc::Mission mission = dc::readMission(result.missionPath);
  for (const char* pin : {"A", "B"}) {
    const double mean = summaryOf(result.pins, nand2, pin).mean;
    EXPECT_DOUBLE_EQ(mission.cellProbabilities.at(nand2).at(pin), std::round(mean * 1000) / 1000) << pin;
  }
}

TEST(RunActivity, MissingTestbenchFails) {
  TempFolder folder;
  std::ostringstream log;
  const std::string message =
      activityErrorOf([&] { dc::runActivity(pairOptions(folder.path, "pair_absent.v"), log); });
  EXPECT_TRUE(contains(message, "pair_absent.v")) << message;
}

TEST(RunActivity, TestbenchWithoutDutFailsNamingTheScope) {
  TempFolder folder;
  std::ostringstream log;
  const std::string message = activityErrorOf([&] { dc::runActivity(pairOptions(folder.path, "pair_core.v"), log); });
  EXPECT_TRUE(contains(message, "scope")) << message;
  EXPECT_FALSE(fs::exists(folder.path / "missions"));
}

TEST(RunActivity, MissingVcdFails) {
  TempFolder folder;
  std::ostringstream log;
  const std::string message =
      activityErrorOf([&] { dc::runActivity(pairOptions(folder.path, "pair_nodump.v"), log); });
  EXPECT_TRUE(contains(message, "pair_nodump.vcd")) << message;
}

TEST(RunActivity, AbsentCellFailsByNameUnlessKept) {
  TempFolder folder;
  dc::ActivityOptions options = pairOptions(folder.path, "pair_rand.v");
  options.cells = {nand2, xor3};
  std::ostringstream log;
  const std::string message = activityErrorOf([&] { dc::runActivity(options, log); });
  EXPECT_TRUE(contains(message, xor3)) << message;
  EXPECT_FALSE(contains(message, nand2)) << message;

  options.keepDefault = {xor3};
  const auto results = dc::runActivity(options, log);
  ASSERT_EQ(results.size(), 1u);
  EXPECT_EQ(results[0].kept, std::vector<std::string>{xor3});
  const dc::Mission mission = dc::readMission(results[0].missionPath);
  EXPECT_EQ(mission.cellProbabilities.count(nand2), 1u);
  EXPECT_EQ(mission.cellProbabilities.count(xor3), 0u);
}

// OPENSTA ON A DAMAGED VCD
// OpenSTA and the parse on a VCD, with the settings that runActivity writes
std::vector<dc::PinDuty> staDuties(const fs::path& folder, const fs::path& vcd, const std::string& scope) {
  const fs::path settings = folder / "pin_activity.sta.tcl";
  writeText(settings, "set lib_file " + sourcePath("tests/cases/sdf/sky130_fd_sc_hd__tt_025C_1v80.lib") +
                          "\nset netlist_file " + casePath("pair.v") + "\nset top pair\nset vcd_file " +
                          vcd.string() + "\nset scope " + scope + "\nsource " + sourcePath("sta/pin_activity.tcl") +
                          "\n");
  const fs::path log = folder / "pin_activity.sta.log";
  const std::string report = dc::runTool("sta -no_init -no_splash -exit " + dc::shellQuoted(settings.string()),
                                         log.string(), "OpenSTA reading " + vcd.string());
  return dc::parsePinDuties(report, log.string());
}

// The message of the ToolError or ActivityError that reading a VCD throws, empty when it throws none
std::string vcdErrorOf(const fs::path& folder, const fs::path& vcd, const std::string& scope) {
  try {
    staDuties(folder, vcd, scope);
  } catch (const dc::ToolError& error) {
    return error.what();
  } catch (const dc::ActivityError& error) {
    return error.what();
  }
  ADD_FAILURE() << "OpenSTA and the parse took " << vcd;
  return "";
}

TEST(DamagedVcd, GoodVcdReadsAgain) {
  TempFolder folder;
  const auto duties = staDuties(folder.path, goodRun().vcd(), "pair_rand/dut");
  EXPECT_EQ(duties.size(), 6u);
}

TEST(DamagedVcd, WrongScopeFailsNamingTheScope) {
  TempFolder folder;
  const std::string message = vcdErrorOf(folder.path, goodRun().vcd(), "pair_rand/nodut");
  EXPECT_TRUE(contains(message, "scope")) << message;
}

TEST(DamagedVcd, CutAmongItsDeclarationsFails) {
  TempFolder folder;
  const std::string text = readText(goodRun().vcd());
  const auto declarations = text.find("$enddefinitions");
  ASSERT_NE(declarations, std::string::npos);
  const fs::path cut = folder.path / "cut.vcd";
  writeText(cut, text.substr(0, declarations / 2));
  EXPECT_FALSE(vcdErrorOf(folder.path, cut, "pair_rand/dut").empty());
}

// OpenSTA reads a VCD cut among its changes without a word, so the step checks its end against vvp's
TEST(DamagedVcd, CutAmongItsChangesFails) {
  const std::string text = readText(goodRun().vcd());
  const std::string log = readText((fs::path(goodRun().vcd()).parent_path() / "vvp.log").string());
  EXPECT_NO_THROW(dc::checkVcdWhole(text, log, "whole"));
  try {
    dc::checkVcdWhole(text.substr(0, text.size() / 2), log, "cut");
    ADD_FAILURE() << "a VCD cut at half its size passed";
  } catch (const dc::ActivityError& error) {
    EXPECT_TRUE(contains(error.what(), "cut short")) << error.what();
  }
}

TEST(DamagedVcd, LogWithoutFinishTimeFails) {
  const std::string text = readText(goodRun().vcd());
  EXPECT_THROW(dc::checkVcdWhole(text, "VCD info: dumpfile opened\n", "no finish"), dc::ActivityError);
  EXPECT_THROW(dc::checkVcdWhole("$enddefinitions $end\n", "t.v:2: $finish(1) called at 10 (1ps)\n", "no stamps"),
               dc::ActivityError);
}

TEST(DamagedVcd, MissingVcdFails) {
  TempFolder folder;
  const std::string message = vcdErrorOf(folder.path, folder.path / "absent.vcd", "pair_rand/dut");
  EXPECT_TRUE(contains(message, "absent.vcd")) << message;
}

}  // namespace
