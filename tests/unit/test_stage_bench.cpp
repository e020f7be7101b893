#include "deck/deck.h"
#include "kit/kit.h"
#include "kit_inputs.h"
#include "liberty/liberty.h"
#include "test_paths.h"
#include "timing/sta_report.h"
#include "timing/stage_bench.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

namespace fs = std::filesystem;
using kit_inputs::shippedKit;

// CASES AND FOLDERS
std::string sourcePath(const std::string& relative) { return std::string(DC_SOURCE_DIR) + "/" + relative; }

std::string casePath(const std::string& name) { return sourcePath("tests/cases/stages/" + name); }

std::string readCase(const std::string& name) { return dc::readText(casePath(name)); }

struct TempFolder {
  fs::path path;
  TempFolder() {
    std::string pattern = (fs::temp_directory_path() / "stage-bench-XXXXXX").string();
    if (!mkdtemp(pattern.data())) throw std::runtime_error("cannot make a folder from " + pattern);
    path = pattern;
  }
  ~TempFolder() {
    std::error_code ignored;
    fs::remove_all(path, ignored);
  }
};

const dc::KitLiberty& shippedLiberty() {
  static const dc::KitLiberty liberty(shippedKit().liberty("tt_025C_1v80"));
  return liberty;
}

std::vector<std::string> kitInputs(const std::string& cell) {
  std::vector<std::string> inputs;
  for (const auto& pin : shippedLiberty().cell(cell).pins)
    if (pin.direction == "input") inputs.push_back(pin.name);
  return inputs;
}

dc::CellLogic kitLogic(const std::string& cell) {
  dc::CellLogic logic;
  for (const auto& pin : shippedLiberty().cell("sky130_fd_sc_hd__" + cell).pins) {
    if (pin.direction == "input") logic.inputs.push_back(pin.name);
    if (pin.direction == "output") logic.outputs.emplace(pin.name, dc::BoolFunction::parse(pin.function));
  }
  return logic;
}

dc::StageList readList(const std::string& path) { return dc::readStageList(path, "sky130_fd_sc_hd", kitInputs); }

// A list of one stage, fa_1 receiving, with one line replaced
const char* const oneStage = R"(slews_ns = [0.02, 0.1]
receiver_load_pf = 0.005
[[stage]]
driver = "nand2_1"
input = "A"
receiver = "fa_1"
pin = "A"
held = { B = true, CIN = false }
load_pf = 0
delay_bound_pct = 10
slew_bound_pct = 15
)";

std::string replaced(std::string text, const std::string& from, const std::string& to) {
  const auto at = text.find(from);
  if (at == std::string::npos) throw std::runtime_error("the case has no " + from);
  return text.replace(at, from.size(), to);
}

// The list with FROM replaced by TO must fail, naming the file and saying WHY
void expectRefused(const std::string& from, const std::string& to, const std::string& why) {
  TempFolder folder;
  const std::string path = (folder.path / "stages.toml").string();
  std::ofstream(path) << replaced(oneStage, from, to);
  try {
    readList(path);
    ADD_FAILURE() << "read without a complaint after replacing '" << from << "' by '" << to << "'";
  } catch (const dc::StageError& error) {
    EXPECT_NE(std::string(error.what()).find(path), std::string::npos) << error.what();
    EXPECT_NE(std::string(error.what()).find(why), std::string::npos) << error.what();
  }
}

// THE STAGE LIST
TEST(StageList, CommittedListReadsNineStages) {
  const dc::StageList list = readList(sourcePath("tests/cases/stages/stages.toml"));
  EXPECT_EQ(list.slewsNs, (std::vector<double>{0.02, 0.1, 0.4}));
  EXPECT_DOUBLE_EQ(list.receiverLoadPf, 0.005);
  ASSERT_EQ(list.stages.size(), 9u);
  EXPECT_EQ(list.stages[0].driver, "sky130_fd_sc_hd__nand2_1");
  EXPECT_EQ(list.stages[0].receiver, "sky130_fd_sc_hd__clkinv_8");
  EXPECT_TRUE(list.stages[0].held.empty());
  EXPECT_DOUBLE_EQ(list.stages[3].loadPf, 0.01);
  EXPECT_EQ(list.stages[4].label(), "nand2_1 A > fa_1 A (B=1 CIN=0)");
  EXPECT_EQ(list.stages[7].held, (std::map<std::string, bool>{{"A0", false}, {"A1", true}}));
  EXPECT_EQ(list.stages[8].pin, "B");
}

TEST(StageList, OneStageCaseReads) {
  TempFolder folder;
  const std::string path = (folder.path / "stages.toml").string();
  std::ofstream(path) << oneStage;
  EXPECT_EQ(readList(path).stages.size(), 1u);
}

TEST(StageList, UnknownKeysFail) {
  expectRefused("receiver_load_pf = 0.005", "receiver_load_pf = 0.005\nslew_ns = [0.1]", "unknown key slew_ns");
  expectRefused("\nload_pf = 0\n", "\nload_pf = 0\nloads_pf = 0\n", "unknown key loads_pf");
}

TEST(StageList, EachMissingKeyFails) {
  expectRefused("slews_ns = [0.02, 0.1]", "", "no slews_ns");
  expectRefused("receiver_load_pf = 0.005", "", "no receiver_load_pf");
  expectRefused("driver = \"nand2_1\"", "", "no driver");
  expectRefused("input = \"A\"", "", "no input");
  expectRefused("receiver = \"fa_1\"", "", "no receiver");
  expectRefused("pin = \"A\"", "", "no pin");
  expectRefused("held = { B = true, CIN = false }", "", "no held");
  expectRefused("\nload_pf = 0\n", "\n", "no load_pf");
  expectRefused("delay_bound_pct = 10\n", "", "no delay_bound_pct");
  expectRefused("slew_bound_pct = 15\n", "", "no slew_bound_pct");
}

TEST(StageList, HeldMapThatLeavesOutAnInputFails) {
  expectRefused("B = true, CIN = false", "B = true", "held does not name sky130_fd_sc_hd__fa_1 input CIN");
}

TEST(StageList, HeldMapNamingAPinTheReceiverLacksFails) {
  expectRefused("B = true, CIN = false", "B = true, CIN = false, D = true", "held D is not another input");
}

TEST(StageList, HeldMapNamingTheReceiverPinFails) {
  expectRefused("B = true, CIN = false", "A = true, B = true, CIN = false", "held A is not another input");
}

TEST(StageList, HeldValueThatIsNotTrueOrFalseFails) {
  expectRefused("CIN = false", "CIN = 0", "held CIN is not true or false");
}

TEST(StageList, PinsTheCellsLackFail) {
  expectRefused("input = \"A\"", "input = \"C\"", "has no input C");
  expectRefused("pin = \"A\"", "pin = \"SUM\"", "has no input SUM");
  expectRefused("driver = \"nand2_1\"", "driver = \"nand9_1\"", "nand9_1");
}

TEST(StageList, SlewNotAboveZeroFails) {
  expectRefused("[0.02, 0.1]", "[0.0, 0.1]", "not above zero");
  expectRefused("[0.02, 0.1]", "[0.02, -0.1]", "not above zero");
  expectRefused("[0.02, 0.1]", "[]", "no slews_ns");
}

TEST(StageList, NegativeLoadsFail) {
  expectRefused("\nload_pf = 0\n", "\nload_pf = -0.001\n", "load_pf is negative");
  expectRefused("delay_bound_pct = 10", "delay_bound_pct = 0", "delay_bound_pct is not above zero");
  expectRefused("slew_bound_pct = 15", "slew_bound_pct = -1", "slew_bound_pct is not above zero");
  expectRefused("receiver_load_pf = 0.005", "receiver_load_pf = -0.001", "receiver_load_pf is negative");
}

TEST(StageList, ZeroLoadsRead) {
  TempFolder folder;
  const std::string path = (folder.path / "stages.toml").string();
  std::ofstream(path) << replaced(oneStage, "receiver_load_pf = 0.005", "receiver_load_pf = 0");
  EXPECT_DOUBLE_EQ(readList(path).receiverLoadPf, 0);
}

TEST(StageList, MissingFileFails) { EXPECT_THROW(readList(casePath("no_such_list.toml")), dc::StageError); }

TEST(StageList, GarbledFileFails) {
  expectRefused("\nload_pf = 0\n", "\nload_pf = = 0\n", "");
  expectRefused("[[stage]]", "[[stage]", "");
}

// THE DRIVER'S SIDE STATES
TEST(DriverArc, Nand2AHasOneStateWithBHigh) {
  const dc::DriverArc arc = dc::driverArc(kitLogic("nand2_1"), "nand2_1", "A");
  EXPECT_EQ(arc.output, "Y");
  EXPECT_FALSE(arc.positive);
  ASSERT_EQ(arc.states.size(), 1u);
  EXPECT_EQ(arc.states[0].label(), "B=1");
}

TEST(DriverArc, Buf1HasOneEmptyState) {
  const dc::DriverArc arc = dc::driverArc(kitLogic("buf_1"), "buf_1", "A");
  EXPECT_EQ(arc.output, "X");
  EXPECT_TRUE(arc.positive);
  ASSERT_EQ(arc.states.size(), 1u);
  EXPECT_TRUE(arc.states[0].inputs.empty());
}

TEST(DriverArc, A221oi1A1HasThreeStates) {
  const dc::DriverArc arc = dc::driverArc(kitLogic("a221oi_1"), "a221oi_1", "A1");
  EXPECT_FALSE(arc.positive);
  ASSERT_EQ(arc.states.size(), 3u);
  EXPECT_EQ(arc.states[0].label(), "A2=1 B1=0 B2=0 C1=0");
  EXPECT_EQ(arc.states[1].label(), "A2=1 B1=0 B2=1 C1=0");
  EXPECT_EQ(arc.states[2].label(), "A2=1 B1=1 B2=0 C1=0");
}

TEST(DriverArc, DriverWithTwoOutputsFollowingTheInputFails) {
  EXPECT_THROW(dc::driverArc(kitLogic("fa_1"), "fa_1", "A"), dc::StageError);
}

// THE BOUNDS
TEST(StageBound, DelayJustInsidePassesAndJustPastFailsBothSigns) {
  EXPECT_TRUE(dc::judgeStagePoint(1.0999, 1.0, 0.5, 0.5, 0.10, 0.15).delayWithin);
  EXPECT_TRUE(dc::judgeStagePoint(0.9001, 1.0, 0.5, 0.5, 0.10, 0.15).delayWithin);
  EXPECT_FALSE(dc::judgeStagePoint(1.1001, 1.0, 0.5, 0.5, 0.10, 0.15).delayWithin);
  EXPECT_FALSE(dc::judgeStagePoint(0.8999, 1.0, 0.5, 0.5, 0.10, 0.15).delayWithin);
  EXPECT_FALSE(dc::judgeStagePoint(1.1001, 1.0, 0.5, 0.5, 0.10, 0.15).passes());
  EXPECT_TRUE(dc::judgeStagePoint(1.1001, 1.0, 0.5, 0.5, 0.10, 0.15).slewWithin);
}

TEST(StageBound, SlewJustInsidePassesAndJustPastFailsBothSigns) {
  EXPECT_TRUE(dc::judgeStagePoint(1.0, 1.0, 1.1499, 1.0, 0.10, 0.15).slewWithin);
  EXPECT_TRUE(dc::judgeStagePoint(1.0, 1.0, 0.8501, 1.0, 0.10, 0.15).slewWithin);
  EXPECT_FALSE(dc::judgeStagePoint(1.0, 1.0, 1.1501, 1.0, 0.10, 0.15).slewWithin);
  EXPECT_FALSE(dc::judgeStagePoint(1.0, 1.0, 0.8499, 1.0, 0.10, 0.15).slewWithin);
  EXPECT_FALSE(dc::judgeStagePoint(1.0, 1.0, 0.8499, 1.0, 0.10, 0.15).passes());
  EXPECT_TRUE(dc::judgeStagePoint(1.0, 1.0, 0.8499, 1.0, 0.10, 0.15).delayWithin);
}

TEST(StageBound, ErrorsAreSignedSharesOfNgspice) {
  const dc::StageVerdict verdict = dc::judgeStagePoint(0.15, 0.12, 0.18, 0.2, 0.10, 0.15);
  EXPECT_NEAR(verdict.delayError, 0.25, 1e-12);
  EXPECT_NEAR(verdict.slewError, -0.1, 1e-12);
}

TEST(StageBound, NgspiceFigureNotAboveZeroOrNotFiniteFails) {
  EXPECT_THROW(dc::judgeStagePoint(0.1, 0.0, 0.1, 0.1, 0.10, 0.15), dc::StageError);
  EXPECT_THROW(dc::judgeStagePoint(0.1, -0.01, 0.1, 0.1, 0.10, 0.15), dc::StageError);
  EXPECT_THROW(dc::judgeStagePoint(0.1, 0.1, 0.1, 0.0, 0.10, 0.15), dc::StageError);
  EXPECT_THROW(dc::judgeStagePoint(std::nan(""), 0.1, 0.1, 0.1, 0.10, 0.15), dc::StageError);
  EXPECT_THROW(dc::judgeStagePoint(0.1, 0.1, 0.1, std::nan(""), 0.10, 0.15), dc::StageError);
}

// THE SLOWEST STATE
dc::StagePoint pointWithDelays(const std::vector<double>& delays) {
  dc::StagePoint point;
  for (double delay : delays) {
    point.states.emplace_back();
    point.spice.push_back({delay, 0.1});
  }
  return point;
}

TEST(SlowestState, PicksTheGreatestDelayInEitherOrder) {
  dc::StagePoint first = pointWithDelays({0.12, 0.125});
  dc::pickSlowestState(first);
  EXPECT_EQ(first.slowest, 1u);
  dc::StagePoint second = pointWithDelays({0.125, 0.12});
  dc::pickSlowestState(second);
  EXPECT_EQ(second.slowest, 0u);
}

TEST(SlowestState, MissingOrGarbledFiguresFail) {
  dc::StagePoint empty;
  EXPECT_THROW(dc::pickSlowestState(empty), dc::StageError);
  dc::StagePoint fewer = pointWithDelays({0.1, 0.2});
  fewer.spice.pop_back();
  EXPECT_THROW(dc::pickSlowestState(fewer), dc::StageError);
  dc::StagePoint notFinite = pointWithDelays({0.1, std::nan("")});
  EXPECT_THROW(dc::pickSlowestState(notFinite), dc::StageError);
}

// THE DECK OF ONE STAGE POINT
dc::KitHeader unequalThresholds() {
  dc::KitHeader header;
  header.vdd = 1.8;
  header.slewLowerRise = 0.1;
  header.slewUpperRise = 0.9;
  header.slewLowerFall = 0.2;
  header.slewUpperFall = 0.8;
  header.inputRise = 0.4;
  header.inputFall = 0.6;
  header.outputRise = 0.45;
  header.outputFall = 0.55;
  header.slewDerate = 1;
  return header;
}

// nand2_1 A into fa_1 B, A = 1 and CIN = 0 held, 4 fF on the net and 2 fF on each fa_1 output
dc::StageCircuit caseCircuit() {
  dc::StageCircuit circuit;
  circuit.title = "stage deck case";
  circuit.modelsPath = casePath("models.spice");
  circuit.process = "tt";
  circuit.options = "klu";
  circuit.driverNetlist = "/netlists/sky130_fd_sc_hd__nand2_1.sp";
  circuit.receiverNetlist = "/netlists/sky130_fd_sc_hd__fa_1.sp";
  circuit.driver.name = "sky130_fd_sc_hd__nand2_1";
  circuit.driver.ports = {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"};
  circuit.receiver.name = "sky130_fd_sc_hd__fa_1";
  circuit.receiver.ports = {"A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"};
  circuit.spec.driver = circuit.driver.name;
  circuit.spec.input = "A";
  circuit.spec.receiver = circuit.receiver.name;
  circuit.spec.pin = "B";
  circuit.spec.held = {{"A", true}, {"CIN", false}};
  circuit.spec.loadPf = 0.004;
  circuit.driverInputs = {"A", "B"};
  circuit.output = "Y";
  circuit.receiverOutputs = {"COUT", "SUM"};
  circuit.receiverLoadPf = 0.002;
  circuit.thresholds = unequalThresholds();
  return circuit;
}

dc::StageRun caseRun() {
  dc::StageRun run;
  run.inputRises = true;
  run.outputRises = false;
  run.slewNs = 0.04;
  run.state.inputs = {{"B", true}};
  run.label = "A rise at 0.04 ns, B=1";
  return run;
}

std::string stageTemplate() { return dc::readText(sourcePath("decks/stage.sp")); }

bool hasLine(const std::string& text, const std::string& line) {
  std::istringstream in(text);
  for (std::string each; std::getline(in, each);)
    if (each == line) return true;
  return false;
}

TEST(StageDeck, RampBreakpointsFollowTheRisingThresholds) {
  const std::string deck = dc::stageDeck(stageTemplate(), caseCircuit(), {caseRun()}, "decks/stage.sp");
  // 0.04 ns over 10 to 90 % is a 0.05 ns ramp from 0.1 ns; the window to 0.65 ns makes 5.5 ps steps, so 10 pieces
  EXPECT_TRUE(hasLine(deck, "alter @v_drv_a[pwl] = [ 0 0 1e-10 0 1.05e-10 0.18 1.1e-10 0.36 1.15e-10 0.54 1.2e-10 0.72 "
                            "1.25e-10 0.9 1.3e-10 1.08 1.35e-10 1.26 1.4e-10 1.44 1.45e-10 1.62 1.5e-10 1.8 ]"))
      << deck;
  EXPECT_TRUE(hasLine(deck, "tran 5.5e-13 6.5e-10 0 5.5e-12")) << deck;
  EXPECT_TRUE(hasLine(deck, "meas tran d_0 trig v(drv_a) val=0.72 td=1e-10 rise=1 targ v(stage_out) val=0.99 "
                            "td=1e-10 fall=1"))
      << deck;
  EXPECT_TRUE(hasLine(deck, "meas tran s_0 trig v(stage_out) val=1.44 td=1e-10 fall=1 targ v(stage_out) val=0.36 "
                            "td=1e-10 fall=1"))
      << deck;
  EXPECT_TRUE(hasLine(deck, "meas tran f_0 find v(stage_out) at=6.4945e-10")) << deck;
}

TEST(StageDeck, SideInputAndHeldLevels) {
  const std::string deck = dc::stageDeck(stageTemplate(), caseCircuit(), {caseRun()}, "decks/stage.sp");
  EXPECT_TRUE(hasLine(deck, "alter @v_drv_b[pwl] = [ 0 1.8 1 1.8 ]")) << deck;
  EXPECT_TRUE(hasLine(deck, "v_rcv_a rcv_a 0 1.8")) << deck;
  EXPECT_TRUE(hasLine(deck, "v_rcv_cin rcv_cin 0 0")) << deck;
  EXPECT_TRUE(hasLine(deck, "xdrv drv_a drv_b vgnd vnb vpb vpwr stage_out sky130_fd_sc_hd__nand2_1")) << deck;
  EXPECT_TRUE(hasLine(deck, "xrcv rcv_a stage_out rcv_cin vgnd vnb vpb vpwr rcv_cout rcv_sum sky130_fd_sc_hd__fa_1"))
      << deck;
  EXPECT_TRUE(hasLine(deck, ".include \"/netlists/sky130_fd_sc_hd__fa_1.sp\"")) << deck;
  EXPECT_TRUE(hasLine(deck, ".param stage_deck_case = 1")) << deck;
}

TEST(StageDeck, NetLoadAndReceiverOutputLoads) {
  const std::string deck = dc::stageDeck(stageTemplate(), caseCircuit(), {caseRun()}, "decks/stage.sp");
  EXPECT_TRUE(hasLine(deck, "cload_stage stage_out 0 4e-15")) << deck;
  EXPECT_TRUE(hasLine(deck, "cload_rcv_cout rcv_cout 0 2e-15")) << deck;
  EXPECT_TRUE(hasLine(deck, "cload_rcv_sum rcv_sum 0 2e-15")) << deck;

  dc::StageCircuit bare = caseCircuit();
  bare.spec.loadPf = 0;
  const std::string without = dc::stageDeck(stageTemplate(), bare, {caseRun()}, "decks/stage.sp");
  EXPECT_EQ(without.find("cload_stage"), std::string::npos) << without;
}

TEST(StageDeck, RunThatDoesNotSetTheSideInputsFails) {
  dc::StageRun run = caseRun();
  run.state.inputs.clear();
  EXPECT_THROW(dc::stageDeck(stageTemplate(), caseCircuit(), {run}, "decks/stage.sp"), dc::StageError);
}

TEST(StageDeck, ReceiverWithoutAHeldPinFails) {
  dc::StageCircuit circuit = caseCircuit();
  circuit.receiver.ports = {"A", "B", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"};
  EXPECT_THROW(dc::stageDeck(stageTemplate(), circuit, {caseRun()}, "decks/stage.sp"), dc::StageError);
}

// FIGURES FROM OPENSTA AND NGSPICE
dc::StagePoint nandPoint() {
  dc::StagePoint point;
  point.stage = 0;
  point.inputRises = true;
  point.outputRises = false;
  point.slewNs = 0.1;
  point.output = "Y";
  point.states.resize(2);
  return point;
}

dc::StaReport onlyReport(const std::string& name) {
  const auto reports = dc::parseStaReports(readCase(name), casePath(name));
  if (reports.size() != 1) throw std::runtime_error(name + " does not hold one report");
  return reports.front();
}

TEST(StageFigures, ErrorsFromAReportAndNgspiceValuesMatchHandFigures) {
  const dc::StaReport report = onlyReport("driver_first_sta.txt");
  EXPECT_EQ(report.name, dc::stageReportName(1, true, 0.1));
  dc::StagePoint point = nandPoint();
  const dc::StaStage sta = dc::driverStage(report, "s1_drv", "sky130_fd_sc_hd__nand2_1", point, "A");
  point.staDelayNs = sta.delayNs;
  point.staSlewNs = sta.outputSlewNs;
  point.staLoadPf = sta.loadPf;
  EXPECT_DOUBLE_EQ(point.staLoadPf, 0.0221);

  // Two side states, the second slower; the output falls from vdd to ground
  const std::map<std::string, double> values{{"v_0", 1.79}, {"d_0", 1.2e-10}, {"s_0", 2.0e-10}, {"f_0", 0.002},
                                             {"v_1", 1.8},  {"d_1", 1.25e-10}, {"s_1", 1.9e-10}, {"f_1", 0.0}};
  for (std::size_t k = 0; k < 2; ++k) {
    const auto figures = dc::settledStage(values, k, false, 1.8, 1.0);
    ASSERT_TRUE(figures.has_value());
    point.spice.push_back(*figures);
  }
  dc::StageBenchResult result;
  result.points = {point};
  dc::StageList list;
  list.stages.push_back(dc::StageSpec{"sky130_fd_sc_hd__nand2_1", "A", "sky130_fd_sc_hd__clkinv_8", "A", {}, 0, 0.10, 0.15});
  dc::judgeStagePoints(result, list);

  const dc::StagePoint& judged = result.points.front();
  EXPECT_EQ(judged.slowest, 1u);
  EXPECT_NEAR(judged.verdict.delayError, (0.15 - 0.125) / 0.125, 1e-9);   // +20 %
  EXPECT_NEAR(judged.verdict.slewError, (0.18 - 0.19) / 0.19, 1e-9);     // -5.3 %
  ASSERT_EQ(result.failures.size(), 1u);
  EXPECT_NE(result.failures[0].find("stage 1 nand2_1 A > clkinv_8 A: A rise at 0.1 ns: delay"), std::string::npos)
      << result.failures[0];
  EXPECT_EQ(result.failures[0].find("slew"), std::string::npos) << result.failures[0];

  // The same +20 % delay lies within a stage whose own delay bound is 25 %
  dc::StageBenchResult wider;
  wider.points = {point};
  list.stages.front().delayBound = 0.25;
  dc::judgeStagePoints(wider, list);
  EXPECT_TRUE(wider.failures.empty());
  list.stages.front().delayBound = 0.1999;
  dc::judgeStagePoints(wider, list);
  EXPECT_EQ(wider.failures.size(), 1u);
}

TEST(StageFigures, DriverThatIsNotTheFirstStageFails) {
  EXPECT_THROW(dc::driverStage(onlyReport("driver_second_sta.txt"), "s1_drv", "sky130_fd_sc_hd__nand2_1", nandPoint(),
                               "A"),
               dc::StageError);
}

TEST(StageFigures, ReportWithoutTheDriverFails) {
  EXPECT_THROW(dc::driverStage(onlyReport("driver_absent_sta.txt"), "s1_drv", "sky130_fd_sc_hd__nand2_1", nandPoint(),
                               "A"),
               dc::StageError);
}

TEST(StageFigures, WrongEdgeOrSlewFails) {
  const dc::StaReport report = onlyReport("driver_first_sta.txt");
  dc::StagePoint falling = nandPoint();
  falling.inputRises = false;
  falling.outputRises = true;
  EXPECT_THROW(dc::driverStage(report, "s1_drv", "sky130_fd_sc_hd__nand2_1", falling, "A"), dc::StageError);
  dc::StagePoint inputFalls = nandPoint();
  inputFalls.inputRises = false;
  EXPECT_THROW(dc::driverStage(report, "s1_drv", "sky130_fd_sc_hd__nand2_1", inputFalls, "A"), dc::StageError);
  dc::StagePoint outputRises = nandPoint();
  outputRises.outputRises = true;
  EXPECT_THROW(dc::driverStage(report, "s1_drv", "sky130_fd_sc_hd__nand2_1", outputRises, "A"), dc::StageError);
  dc::StagePoint slower = nandPoint();
  slower.slewNs = 0.4;
  EXPECT_THROW(dc::driverStage(report, "s1_drv", "sky130_fd_sc_hd__nand2_1", slower, "A"), dc::StageError);
}

TEST(StageFigures, NoPathFails) {
  dc::StaReport report;
  report.name = "1 rise 0.1";
  EXPECT_THROW(dc::driverStage(report, "s1_drv", "sky130_fd_sc_hd__nand2_1", nandPoint(), "A"), dc::StageError);
}

TEST(SettledStage, SlewIsDividedByTheDerate) {
  const std::map<std::string, double> values{{"v_0", 0.0}, {"d_0", 1e-10}, {"s_0", 1e-10}, {"f_0", 1.8}};
  const auto figures = dc::settledStage(values, 0, true, 1.8, 0.5);
  ASSERT_TRUE(figures.has_value());
  EXPECT_NEAR(figures->delayNs, 0.1, 1e-12);
  EXPECT_NEAR(figures->slewNs, 0.2, 1e-12);
}

TEST(SettledStage, OutputOffItsRailOrMissingFigureGivesNothing) {
  const std::map<std::string, double> settled{{"v_0", 0.17}, {"d_0", 1e-10}, {"s_0", 1e-10}, {"f_0", 1.63}};
  EXPECT_TRUE(dc::settledStage(settled, 0, true, 1.8, 1).has_value());
  std::map<std::string, double> early = settled;
  early["v_0"] = 0.19;
  EXPECT_FALSE(dc::settledStage(early, 0, true, 1.8, 1).has_value());
  std::map<std::string, double> late = settled;
  late["f_0"] = 1.61;
  EXPECT_FALSE(dc::settledStage(late, 0, true, 1.8, 1).has_value());
  std::map<std::string, double> noSlew = settled;
  noSlew.erase("s_0");
  EXPECT_FALSE(dc::settledStage(noSlew, 0, true, 1.8, 1).has_value());
  EXPECT_FALSE(dc::settledStage(settled, 1, true, 1.8, 1).has_value());
}

// CELLS THAT A LIBRARY LACKS
const char* const faRow =
    "build:liberty:sky130_fd_sc_hd__fa_1/ss_100C_1v60/present  withheld from this corner for the test\n";

dc::StageSpec nandIntoFa() {
  return dc::StageSpec{"sky130_fd_sc_hd__nand2_1", "A", "sky130_fd_sc_hd__fa_1", "A", {{"B", true}, {"CIN", false}}, 0};
}

TEST(WithheldCells, CellWithItsRowIsNotRunAndNamesTheRow) {
  const dc::LibertyGroup library = dc::readLibertyFile(casePath("two_cells.lib"));
  const dc::StageCells cells = dc::withheldCells(nandIntoFa(), library, dc::readPendingRows(faRow), "ss_100C_1v60");
  EXPECT_TRUE(cells.missing.empty());
  ASSERT_EQ(cells.notRun.size(), 1u);
  EXPECT_EQ(cells.notRun[0], "fa_1 (build:liberty:sky130_fd_sc_hd__fa_1/ss_100C_1v60/present)");
}

TEST(WithheldCells, CellWithoutARowIsMissing) {
  const dc::LibertyGroup library = dc::readLibertyFile(casePath("two_cells.lib"));
  const dc::StageCells none = dc::withheldCells(nandIntoFa(), library, dc::readPendingRows(""), "ss_100C_1v60");
  EXPECT_EQ(none.missing, std::vector<std::string>{"sky130_fd_sc_hd__fa_1"});
  const dc::StageCells otherCorner =
      dc::withheldCells(nandIntoFa(), library, dc::readPendingRows(faRow), "tt_025C_1v80");
  EXPECT_EQ(otherCorner.missing, std::vector<std::string>{"sky130_fd_sc_hd__fa_1"});
}

TEST(WithheldCells, PresentCellsRun) {
  const dc::LibertyGroup library = dc::readLibertyFile(casePath("two_cells.lib"));
  const dc::StageSpec stage{"sky130_fd_sc_hd__nand2_1", "A", "sky130_fd_sc_hd__clkinv_8", "A", {}, 0};
  const dc::StageCells cells = dc::withheldCells(stage, library, dc::readPendingRows(faRow), "ss_100C_1v60");
  EXPECT_TRUE(cells.missing.empty());
  EXPECT_TRUE(cells.notRun.empty());
}

dc::StageBenchOptions withheldOptions(const std::string& pendingText) {
  dc::StageBenchOptions options;
  options.mission.name = "ss_100C_1v60";
  options.mission.operating = {"ss", 1.6, 100};
  options.libraryPath = casePath("two_cells.lib");
  options.list.slewsNs.push_back(0.1);
  options.list.receiverLoadPf = 0.005;
  options.list.stages = {nandIntoFa()};
  options.pendingText = pendingText;
  options.sta = "false";   // never reached: no stage runs
  return options;
}

TEST(WithheldCells, BenchLeavesAWithheldStageOutWithItsRow) {
  std::ostringstream log;
  const dc::StageBenchResult result = dc::runStageBench(withheldOptions(faRow), log);
  EXPECT_TRUE(result.passed());
  ASSERT_EQ(result.stages.size(), 1u);
  EXPECT_FALSE(result.stages[0].ran);
  EXPECT_NE(result.stages[0].notRun.find("build:liberty:sky130_fd_sc_hd__fa_1/ss_100C_1v60/present"),
            std::string::npos);
  EXPECT_TRUE(result.points.empty());
}

TEST(WithheldCells, BenchFailsNamingACellThatNoRowWithholds) {
  std::ostringstream log;
  const dc::StageBenchResult result = dc::runStageBench(withheldOptions(""), log);
  ASSERT_EQ(result.failures.size(), 1u);
  EXPECT_NE(result.failures[0].find("sky130_fd_sc_hd__fa_1"), std::string::npos) << result.failures[0];
  EXPECT_FALSE(result.stages.at(0).ran);
}

}  // namespace
