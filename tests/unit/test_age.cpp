#include "age/age.h"
#include "kit_inputs.h"
#include "kit/kit.h"
#include "mission/mission.h"
#include "test_paths.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>

using namespace dc;

namespace {

namespace fs = std::filesystem;

// SHARED INPUTS

using kit_inputs::shippedKit;
using kit_inputs::source;

std::string readAll(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error(path + ": cannot read");
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

// Runs the built duty-corner in a fresh folder and returns its exit status
struct AgeRun {
  int status = -1;
  std::string netlist, shifts, terminal;
};
AgeRun runAge(const std::string& mission, const std::string& cell, const std::string& folder,
              const std::string& options = "") {
  const fs::path work = fs::path(DC_BINARY_DIR) / "age_runs" / folder;
  fs::remove_all(work);
  fs::create_directories(work);
  const std::string netlist = (work / (cell + ".sp")).string();
  const std::string terminal = (work / "terminal.txt").string();
  std::string command = "cd " + std::string(DC_SOURCE_DIR) + " && " + std::string(DC_BINARY_DIR) +
                        "/duty-corner age --mission " + source(mission) + " --cell " + cell + " --out " + netlist +
                        (options.find("--netlist") == std::string::npos ? " --netlist plain" : "") + options +
                        " > " + terminal + " 2>&1";
  AgeRun run;
  run.status = std::system(command.c_str());
  run.terminal = readAll(terminal);
  if (run.status == 0) {
    run.netlist = readAll(netlist);
    run.shifts = readAll((work / (cell + ".shifts.md")).string());
  }
  return run;
}

// The DC value of one Vnbti source, in volts
double vnbti(const std::string& netlist, const std::string& device) {
  std::regex line("^Vnbti_" + device + " \\S+ \\S+ DC (\\S+)$");
  std::istringstream in(netlist);
  for (std::string text; std::getline(in, text);) {
    std::smatch match;
    if (std::regex_match(text, match, line)) return std::stod(match[1]);
  }
  throw std::runtime_error("no source Vnbti_" + device);
}

// One column of a device's row in the shift report: cells split at '|'
std::string shiftsCell(const std::string& report, const std::string& device, std::size_t column) {
  std::istringstream in(report);
  for (std::string text; std::getline(in, text);) {
    if (text.rfind("| " + device + " |", 0) != 0) continue;
    std::vector<std::string> cells;
    std::stringstream row(text.substr(1));
    for (std::string cell; std::getline(row, cell, '|');) {
      auto first = cell.find_first_not_of(' ');
      auto last = cell.find_last_not_of(' ');
      cells.push_back(first == std::string::npos ? "" : cell.substr(first, last - first + 1));
    }
    if (column >= cells.size()) throw std::runtime_error("row of " + device + " is short");
    return cells[column];
  }
  throw std::runtime_error("no row for " + device);
}
constexpr std::size_t pdColumn = 3, equivalentColumn = 4, shiftColumn = 7;

// Ea as the committed calibration states it, read with a pattern of its own
double committedEaEv() {
  std::smatch match;
  std::string text = readAll(source("models/nbti_calibrated.toml"));
  if (!std::regex_search(text, match, std::regex(R"(ea_ev\s*=\s*([0-9.eE+-]+))")))
    throw std::runtime_error("no ea_ev in the committed calibration");
  return std::stod(match[1]);
}

// HAND CALCULATION
//
// a221oi_1 pulls up through A1 || A2 (X2, X8) from VPWR, then B1 || B2 (X5, X9), then C1 (X7).
// With P(A1, A2, B1, B2, C1 = 1) = 0.3, 0.8, 0.6, 0.1, 0.4 the chances that each gate is low are
// 0.7, 0.2, 0.4, 0.9, 0.6. By the paper's rule:
//   X5 (B1): SP 0.4 times the higher of the branches above, max(0.7, 0.2) = 0.7, so PD 0.28
//   X7 (C1): SP 0.6 times max(0.4 x 0.7, 0.9 x 0.7) = 0.63, so PD 0.378
// Every stress time lies far past t3 = 1 s, so the shift is 22.56 mV x (PD t r / 1000 s)^(1/6).

constexpr double scaleMv = 22.56;
constexpr double boltzmann = 8.617333262e-5;
const double tenYearsS = 10 * 365.25 * 86400;

double handShiftMv(double pd, double equivalentS) { return scaleMv * std::pow(pd * equivalentS / 1000.0, 1.0 / 6); }

double arrhenius(double tempC, double eaEv) {
  return std::exp(eaEv / boltzmann * (1 / 298.15 - 1 / (tempC + 273.15)));
}

// One period of the sinusoid between 25 C and 125 C by the plain trapezoid rule
double trapezoidPeriod(double eaEv, double frequencyHz, int intervals) {
  const double period = 1 / frequencyHz;
  const double h = period / intervals;
  const double pi = std::acos(-1.0);
  auto ratio = [&](double t) { return arrhenius(75 + 50 * std::sin(2 * pi * frequencyHz * t), eaEv); };
  double sum = 0.5 * (ratio(0) + ratio(period));
  for (int i = 1; i < intervals; ++i) sum += ratio(i * h);
  return sum * h;
}

void expectWithinPct(double value, double expected, double pct) {
  EXPECT_LE(std::fabs(value - expected), std::fabs(expected) * pct / 100) << value << " against " << expected;
}

}  // namespace

TEST(AgeHandCalculation, ConstantProfileUnequalProbabilities) {
  AgeRun run = runAge("tests/cases/age/constant_85C_unequal.toml", "a221oi_1", "constant");
  ASSERT_EQ(run.status, 0) << run.terminal;
  const double equivalentS = tenYearsS * arrhenius(85, committedEaEv());

  for (auto [device, pd] : {std::pair<const char*, double>{"X5", 0.28}, {"X7", 0.378}}) {
    const double expected = handShiftMv(pd, equivalentS);
    expectWithinPct(vnbti(run.netlist, device) * 1e3, expected, 1);
    expectWithinPct(std::stod(shiftsCell(run.shifts, device, shiftColumn)), expected, 1);
    EXPECT_NEAR(std::stod(shiftsCell(run.shifts, device, pdColumn)), pd, 1e-6);
  }
  // A factor of 2 in stress time is 12 % in shift, so 1 % tells the two apart
  EXPECT_GT(std::fabs(handShiftMv(0.28, 2 * equivalentS) / handShiftMv(0.28, equivalentS) - 1), 0.1);
}

TEST(AgeHandCalculation, SinusoidFromAnIndependentIntegration) {
  AgeRun run = runAge("tests/cases/age/sine_unequal.toml", "a221oi_1", "sinusoid");
  ASSERT_EQ(run.status, 0) << run.terminal;

  // Ten years at 1 mHz are exactly 315576 periods
  const double ea = committedEaEv();
  const double equivalentS = 315576.0 * trapezoidPeriod(ea, 1e-3, 200000);
  expectWithinPct(std::stod(shiftsCell(run.shifts, "X5", equivalentColumn)), equivalentS, 1e-4);

  const double expected = handShiftMv(0.28, equivalentS);
  expectWithinPct(vnbti(run.netlist, "X5") * 1e3, expected, 1);
  expectWithinPct(std::stod(shiftsCell(run.shifts, "X5", shiftColumn)), expected, 1);

  // The sinusoid must age more than its low point alone and less than its high point alone
  EXPECT_GT(equivalentS, tenYearsS * arrhenius(25, ea) * 1.5);
  EXPECT_LT(equivalentS, tenYearsS * arrhenius(125, ea) * 0.9);
}

TEST(AgeFlags, HotTemperaturesAreFlaggedAndDoNotStopTheRun) {
  AgeRun run = runAge("tests/cases/age/hot_profile.toml", "clkinv_8", "hot");
  ASSERT_EQ(run.status, 0) << run.terminal;
  for (const char* flag : {"profile high temperature 130 C lies outside -40 to 125 C",
                           "operating temperature 125.01 C lies outside -40 to 125 C"}) {
    EXPECT_NE(run.terminal.find(flag), std::string::npos) << flag;
    EXPECT_NE(run.shifts.find(flag), std::string::npos) << flag;
    EXPECT_NE(run.netlist.find(flag), std::string::npos) << flag;
  }
}

TEST(AgeFlags, CalibratedRangeIsNotFlagged) {
  AgeRun run = runAge("tests/cases/age/sine_unequal.toml", "clkinv_8", "unflagged");
  ASSERT_EQ(run.status, 0) << run.terminal;
  EXPECT_EQ(run.terminal.find("extrapolation"), std::string::npos);
  EXPECT_NE(run.shifts.find("Extrapolation flags: none."), std::string::npos);
}

TEST(AgeRun, MissingCalibrationFails) {
  const fs::path work = fs::path(DC_BINARY_DIR) / "age_runs" / "no_calibration";
  fs::remove_all(work);
  fs::create_directories(work);
  std::string command = "cd " + std::string(DC_SOURCE_DIR) + " && " + std::string(DC_BINARY_DIR) +
                        "/duty-corner age --mission tests/cases/age/sine_unequal.toml --cell clkinv_8 --netlist plain --calibrated " +
                        (work / "absent.toml").string() + " --out " + (work / "x.sp").string() + " > /dev/null 2>&1";
  EXPECT_NE(std::system(command.c_str()), 0);
  EXPECT_FALSE(fs::exists(work / "x.sp"));
}

// The extraction is written by duty-corner extract into the run's own folder, so that the age
// command meets one that is there and one that is not
TEST(AgeRun, ExtractedNetlistPresentIsAgedAndMissingFails) {
  const fs::path work = fs::path(DC_BINARY_DIR) / "age_runs" / "extraction";
  fs::remove_all(work);
  fs::create_directories(work);
  const std::string extracted = (work / "clkinv_8_extracted.sp").string();
  const std::string extract = "cd " + std::string(DC_SOURCE_DIR) + " && " + std::string(DC_BINARY_DIR) +
                              "/duty-corner extract --cell clkinv_8 --out " + extracted + " --runs " +
                              (work / "runs").string() + " > " + (work / "extract.txt").string() + " 2>&1";
  ASSERT_EQ(std::system(extract.c_str()), 0) << readAll((work / "extract.txt").string());

  AgeRun present = runAge("missions/nbti_10y_sine25C125C_p50.toml", "clkinv_8", "extraction_present",
                          " --netlist extracted --extracted " + extracted);
  ASSERT_EQ(present.status, 0) << present.terminal;
  EXPECT_NE(present.netlist.find("--netlist extracted --extracted " + extracted), std::string::npos);
  EXPECT_NE(present.terminal.find("extracted netlist"), std::string::npos) << present.terminal;

  const std::string absent = (work / "absent.sp").string();
  AgeRun missing = runAge("missions/nbti_10y_sine25C125C_p50.toml", "clkinv_8", "extraction_missing",
                          " --netlist extracted --extracted " + absent);
  EXPECT_NE(missing.status, 0);
  EXPECT_NE(missing.terminal.find(absent + " does not exist; write it with duty-corner extract --cell clkinv_8"),
            std::string::npos)
      << missing.terminal;
}

TEST(AgeCell, UnstressedDeviceKeepsItsThreshold) {
  Mission mission = readMission(source("tests/cases/age/always_high.toml"));
  AgeingModel model = readAgeingModel(source("models/nbti_rd.toml"), source("models/nbti_calibrated.toml"));
  KitSubckt subckt = readSubckt(shippedKit().spice, "sky130_fd_sc_hd__clkinv_8");
  CellAgeing ageing = ageCell(mission, subckt, subcktInputs(subckt), &model);
  ASSERT_FALSE(ageing.devices.empty());
  for (const auto& device : ageing.devices) {
    EXPECT_EQ(device.pd, 0);
    EXPECT_EQ(device.stage, 0);
    EXPECT_EQ(device.shiftMv, 0);
  }
}

TEST(AgeCell, FreshAndWhatIfSetTheShiftDirectly) {
  KitSubckt subckt = readSubckt(shippedKit().spice, "sky130_fd_sc_hd__a221oi_1");
  CellAgeing fresh = ageCell(readMission(source("missions/tt_025C_1v80.toml")), subckt, subcktInputs(subckt), nullptr);
  CellAgeing whatIf =
      ageCell(readMission(source("missions/whatif_pfet_50mv.toml")), subckt, subcktInputs(subckt), nullptr);
  ASSERT_EQ(fresh.devices.size(), 5u);
  ASSERT_EQ(whatIf.devices.size(), 5u);
  for (std::size_t k = 0; k < 5; ++k) {
    EXPECT_EQ(fresh.devices[k].shiftMv, 0);
    EXPECT_DOUBLE_EQ(whatIf.devices[k].shiftMv, 50);
  }
  EXPECT_DOUBLE_EQ(deviceShiftV(whatIf, "X7"), 0.05);
  EXPECT_THROW(deviceShiftV(whatIf, "X1"), AgeingError);   // an nfet carries no source
}

TEST(AgeCell, NbtiMissionWithoutModelThrows) {
  KitSubckt subckt = readSubckt(shippedKit().spice, "sky130_fd_sc_hd__clkinv_8");
  Mission mission = readMission(source("tests/cases/age/sine_unequal.toml"));
  EXPECT_THROW(ageCell(mission, subckt, subcktInputs(subckt), nullptr), AgeingError);
}

TEST(AgeCell, InputsFromTheSubcircuitMatchTheShippedLiberty) {
  KitLiberty liberty(shippedKit().liberty("tt_025C_1v80"));
  for (const char* cell : {"a221oi_1", "nand4b_4", "mux2i_2", "fa_1", "xor3_1", "clkinv_8", "buf_1", "nand2_1"}) {
    const std::string name = std::string("sky130_fd_sc_hd__") + cell;
    std::vector<std::string> shipped;
    for (const auto& pin : liberty.cell(name).pins)
      if (pin.direction == "input") shipped.push_back(pin.name);
    std::vector<std::string> ours = subcktInputs(readSubckt(shippedKit().spice, name));
    std::sort(shipped.begin(), shipped.end());
    std::sort(ours.begin(), ours.end());
    EXPECT_EQ(ours, shipped) << cell;
  }
}

// SHIFT LIMIT

namespace {

// The what-if cases tests/cases/age/whatif_*_limit.toml are written around this value
constexpr double committedLimitMv = 800;

CellAgeing twoPfets(double firstMv, double secondMv) {
  CellAgeing ageing;
  ageing.cell = "sky130_fd_sc_hd__nand2_1";
  ageing.mission.name = "test";
  DeviceShift first, second;
  first.device = "X1";
  first.shiftMv = firstMv;
  second.device = "X2";
  second.shiftMv = secondMv;
  ageing.devices = {first, second};
  return ageing;
}

std::string limitError(const CellAgeing& ageing, double limitMv) {
  try {
    checkShiftLimit(ageing, {limitMv, "limits.toml"});
  } catch (const AgeingError& error) {
    return error.what();
  }
  return "";
}

}  // namespace

TEST(AgeLimit, CommittedLimitIsTheOneTheCasesAreWrittenFor) {
  RdModel model = readRdModel(source("models/nbti_rd.toml"));
  ASSERT_TRUE(model.maxShiftMv.has_value());
  EXPECT_EQ(*model.maxShiftMv, committedLimitMv)
      << "write tests/cases/age/whatif_*_limit.toml and committedLimitMv afresh for the new limit";
}

TEST(AgeLimit, WhatIfJustUnderAndAtTheLimitPass) {
  for (const char* name : {"whatif_under_limit", "whatif_at_limit"}) {
    AgeRun run = runAge(std::string("tests/cases/age/") + name + ".toml", "a221oi_1", name);
    ASSERT_EQ(run.status, 0) << run.terminal;
    Mission mission = readMission(source(std::string("tests/cases/age/") + name + ".toml"));
    EXPECT_DOUBLE_EQ(vnbti(run.netlist, "X7"), mission.pfetShiftV) << name;
  }
}

TEST(AgeLimit, WhatIfJustPastTheLimitFailsNamingTheDevice) {
  AgeRun run = runAge("tests/cases/age/whatif_past_limit.toml", "a221oi_1", "past_limit");
  EXPECT_NE(run.status, 0);
  EXPECT_FALSE(fs::exists(fs::path(DC_BINARY_DIR) / "age_runs" / "past_limit" / "a221oi_1.sp"));
  char expected[200];
  std::snprintf(expected, sizeof expected, "pfet X2 shifts by %.4f mV, past max_shift_mv = %g mV in models/nbti_rd.toml",
                committedLimitMv + 0.1, committedLimitMv);
  EXPECT_NE(run.terminal.find("sky130_fd_sc_hd__a221oi_1 at whatif_past_limit"), std::string::npos) << run.terminal;
  EXPECT_NE(run.terminal.find(expected), std::string::npos) << run.terminal;
  EXPECT_NE(run.terminal.find("(5 of 5 pfets past it)"), std::string::npos) << run.terminal;
}

TEST(AgeLimit, NbtiMissionPastTheLimitNamesItsLargestShift) {
  const std::string model = " --model " + source("tests/cases/age/limit_240mv_rd.toml");
  AgeRun unequal = runAge("tests/cases/age/constant_85C_unequal.toml", "a221oi_1", "limit_unequal", model);
  AgeRun swapped = runAge("tests/cases/age/constant_85C_swapped.toml", "a221oi_1", "limit_swapped", model);
  EXPECT_NE(unequal.status, 0);
  EXPECT_NE(swapped.status, 0);
  EXPECT_NE(unequal.terminal.find("pfet X2 shifts by 243.89"), std::string::npos) << unequal.terminal;
  EXPECT_NE(swapped.terminal.find("pfet X8 shifts by 243.89"), std::string::npos) << swapped.terminal;
  for (const auto* run : {&unequal, &swapped})
    EXPECT_NE(run->terminal.find("past max_shift_mv = 240 mV in " + source("tests/cases/age/limit_240mv_rd.toml") +
                                 " (1 of 5 pfets past it)"),
              std::string::npos)
        << run->terminal;
}

TEST(AgeLimit, ModelWithoutTheKeyFails) {
  const std::string model = " --model " + source("tests/cases/age/no_limit_rd.toml");
  for (const char* mission : {"missions/whatif_pfet_50mv.toml", "missions/tt_025C_1v80.toml",
                              "tests/cases/age/sine_unequal.toml"}) {
    AgeRun run = runAge(mission, "clkinv_8", "no_limit", model);
    EXPECT_NE(run.status, 0) << mission;
    EXPECT_NE(run.terminal.find("[limits] max_shift_mv is missing"), std::string::npos) << run.terminal;
    EXPECT_FALSE(fs::exists(fs::path(DC_BINARY_DIR) / "age_runs" / "no_limit" / "clkinv_8.sp")) << mission;
  }
  EXPECT_THROW(shiftLimit(readRdModel(source("tests/cases/age/no_limit_rd.toml")), "no_limit_rd.toml"), AgeingError);
}

TEST(AgeLimit, GarbledLimitFails) {
  AgeRun run = runAge("missions/whatif_pfet_50mv.toml", "clkinv_8", "garbled_limit",
                      " --model " + source("tests/cases/age/garbled_limit_rd.toml"));
  EXPECT_NE(run.status, 0);
  EXPECT_NE(run.terminal.find("max_shift_mv is not a number"), std::string::npos) << run.terminal;
}

TEST(AgeLimit, LargestShiftIsNamedInEitherOrder) {
  EXPECT_NE(limitError(twoPfets(30, 10), 20).find("pfet X1 shifts by 30.0000 mV"), std::string::npos);
  EXPECT_NE(limitError(twoPfets(10, 30), 20).find("pfet X2 shifts by 30.0000 mV"), std::string::npos);
  EXPECT_NE(limitError(twoPfets(25, 30), 20).find("pfet X2 shifts by 30.0000 mV"), std::string::npos);
  EXPECT_NE(limitError(twoPfets(25, 30), 20).find("(2 of 2 pfets past it)"), std::string::npos);
  EXPECT_NE(limitError(twoPfets(10, 30), 20).find("sky130_fd_sc_hd__nand2_1 at test"), std::string::npos);
  EXPECT_NE(limitError(twoPfets(10, 30), 20).find("max_shift_mv = 20 mV in limits.toml"), std::string::npos);
}

TEST(AgeLimit, ExactlyAtTheLimitPassesAndJustPastFails) {
  EXPECT_EQ(limitError(twoPfets(20, 10), 20), "");
  EXPECT_EQ(limitError(twoPfets(19.999, 20), 20), "");
  EXPECT_NE(limitError(twoPfets(20.001, 10), 20), "");
  EXPECT_NE(limitError(twoPfets(10, 20.001), 20), "");
  EXPECT_NE(limitError(twoPfets(std::nan(""), 10), 20), "");
  // Every half millivolt up to the mission reader's ceiling, through volts and back as a what-if shift goes
  for (int halves = 1; halves <= 2000; ++halves) {
    const double millivolts = halves * 0.5;
    EXPECT_EQ(limitError(twoPfets(millivolts * 1e-3 * 1e3, 0), millivolts), "") << millivolts;
  }
}
