#include "checks/cell_checks.h"
#include "kit/kit.h"
#include "mission/mission.h"
#include "stress/stress.h"
#include "test_paths.h"

#include <gtest/gtest.h>

#include <sys/wait.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <limits>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace fs = std::filesystem;

namespace {

// SMALL KIT

const std::string library = "sky130_fd_sc_hd";
const std::string libertyName = "sky130_fd_sc_hd__tt_025C_1v80.lib";
const std::string spiceName = "sky130_fd_sc_hd.spice";
const std::vector<std::string> fixtureCells{"inv_1", "nand2_1", "a21oi_1", "nand2b_1", "mux2i_1"};

std::string source(const std::string& relative) { return std::string(DC_SOURCE_DIR) + "/" + relative; }
std::string fullName(const std::string& cell) { return library + "__" + cell; }

std::string readAll(const fs::path& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error("cannot read " + path.string());
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

void writeAll(const fs::path& path, const std::string& text) {
  std::ofstream out(path, std::ios::binary);
  out << text;
  if (!out) throw std::runtime_error("cannot write " + path.string());
}

// A copy of tests/fixtures/small_kit in its own folder, to break on purpose
struct KitCopy {
  fs::path folder;
  fs::path liberty() const { return folder / libertyName; }
  fs::path spice() const { return folder / spiceName; }
};

KitCopy copyKit(const std::string& name) {
  KitCopy copy{fs::path(DC_BINARY_DIR) / "cell_check_runs" / name};
  fs::remove_all(copy.folder);
  fs::create_directories(copy.folder);
  for (const auto& file : {libertyName, spiceName})
    fs::copy_file(source("tests/fixtures/small_kit/" + file), copy.folder / file);
  return copy;
}

// Replaces the one occurrence of before in text[begin, end)
void replaceOnce(std::string& text, const std::string& before, const std::string& after, std::size_t begin = 0,
                 std::size_t end = std::string::npos) {
  const std::size_t at = text.find(before, begin);
  if (at == std::string::npos || (end != std::string::npos && at + before.size() > end))
    throw std::runtime_error("\"" + before + "\" not found");
  const std::size_t again = text.find(before, at + 1);
  if (again != std::string::npos && (end == std::string::npos || again + before.size() <= end))
    throw std::runtime_error("\"" + before + "\" occurs more than once");
  text.replace(at, before.size(), after);
}

void editFile(const fs::path& path, const std::function<void(std::string&)>& edit) {
  std::string text = readAll(path);
  edit(text);
  writeAll(path, text);
}

// Where one cell group of the Liberty lies
std::pair<std::size_t, std::size_t> cellSpan(const std::string& text, const std::string& cell) {
  const std::size_t begin = text.find("    cell (\"" + fullName(cell) + "\") {");
  if (begin == std::string::npos) throw std::runtime_error("no cell " + cell);
  const std::size_t end = text.find("\n    }\n", begin);
  if (end == std::string::npos) throw std::runtime_error("cell " + cell + " is not closed");
  return {begin, end + 7};
}

// Where the timing group of one related pin lies inside a cell
std::pair<std::size_t, std::size_t> timingSpan(const std::string& text, const std::string& cell,
                                               const std::string& related) {
  const auto [cellBegin, cellEnd] = cellSpan(text, cell);
  const std::string opening = "            timing () {";
  const std::string closing = "\n            }\n";
  for (std::size_t at = text.find(opening, cellBegin); at != std::string::npos && at < cellEnd;
       at = text.find(opening, at + 1)) {
    const std::size_t end = text.find(closing, at) + closing.size();
    if (text.substr(at, end - at).find("related_pin : \"" + related + "\";") != std::string::npos) return {at, end};
  }
  throw std::runtime_error("no timing group of " + related + " in " + cell);
}

// Removes a subcircuit from a SPICE text
void removeSubckt(std::string& text, const std::string& cell) {
  const std::size_t begin = text.find(".subckt " + fullName(cell) + " ");
  if (begin == std::string::npos) throw std::runtime_error("no subcircuit " + cell);
  const std::size_t end = text.find(".ends\n", begin);
  text.erase(begin, end + 6 - begin);
}

// A fresh mission at tt_025C_1v80; extra holds probability tables
dc::Mission freshMission(const std::string& extra = "") {
  return dc::parseMission("[stress]\nlifetime_years = 0\nvdd = 1.8\n\n[operating]\nprocess = \"tt\"\nvdd = 1.8\n"
                          "temp_c = 25\n\n[probability]\ndefault = 0.5\n" + extra,
                          "cell_checks_fresh.toml");
}

std::vector<dc::CellChecks> checkKit(const KitCopy& copy, const std::vector<std::string>& cells = fixtureCells,
                                     const dc::Mission& mission = freshMission()) {
  const dc::KitLiberty liberty(copy.liberty().string());
  const dc::KitSpice spice(copy.spice().string());
  std::vector<dc::CellChecks> results;
  for (const auto& cell : cells) results.push_back(dc::checkCell(liberty, spice, mission, cell, fullName(cell)));
  return results;
}

// Every check of every cell passes except the named checks of the one named cell
void expectOnly(const std::vector<dc::CellChecks>& results, const std::string& brokenCell,
                const std::set<std::string>& failing) {
  for (const auto& result : results) {
    const bool broken = result.cell == brokenCell;
    EXPECT_EQ(result.arcs.ok, !(broken && failing.count("arcs"))) << result.cell << " arcs: " << result.arcs.message;
    EXPECT_EQ(result.stress.ok, !(broken && failing.count("stress")))
        << result.cell << " stress: " << result.stress.message;
    EXPECT_EQ(result.function.ok, !(broken && failing.count("function")))
        << result.cell << " function: " << result.function.message;
  }
}

const dc::CellChecks& resultOf(const std::vector<dc::CellChecks>& results, const std::string& cell) {
  for (const auto& result : results)
    if (result.cell == cell) return result;
  throw std::runtime_error("no result for " + cell);
}

std::string kitErrorOf(const std::function<void()>& action) {
  try {
    action();
  } catch (const dc::KitError& error) {
    return error.what();
  }
  return "no KitError";
}

// Exchanges the gate nets A2 and B1 of a21oi_1, which then computes !((A1&B1) | A2)
void swapA21oiGates(const KitCopy& copy) {
  editFile(copy.spice(), [](std::string& text) {
    replaceOnce(text, "X0 a_199_47# A2 VGND", "X0 a_199_47# B1 VGND");
    replaceOnce(text, "X2 Y B1 a_113_297#", "X2 Y A2 a_113_297#");
    replaceOnce(text, "X3 VGND B1 Y VNB", "X3 VGND A2 Y VNB");
    replaceOnce(text, "X4 VPWR A2 a_113_297#", "X4 VPWR B1 a_113_297#");
  });
}

// COMMAND LINE

struct CommandRun {
  int status = -1;
  std::string out, err, report;
};

CommandRun runCellChecks(const std::string& folder, const std::string& options) {
  const fs::path work = fs::path(DC_BINARY_DIR) / "cell_check_runs" / (folder + "_command");
  fs::remove_all(work);
  fs::create_directories(work);
  const fs::path binary = fs::path(DC_BINARY_DIR) / "duty-corner";
  if (!fs::exists(binary)) throw std::runtime_error(binary.string() + " is not built");
  const fs::path report = work / "cell_checks.md";
  const std::string command = "cd " + std::string(DC_SOURCE_DIR) + " && " + binary.string() + " cell-checks " +
                              options + " --out " + report.string() + " > " + (work / "out.txt").string() + " 2> " +
                              (work / "err.txt").string();
  CommandRun run;
  const int raw = std::system(command.c_str());
  run.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
  run.out = readAll(work / "out.txt");
  run.err = readAll(work / "err.txt");
  if (fs::exists(report)) run.report = readAll(report);
  return run;
}

std::string kitOptions(const KitCopy& copy, const std::string& cells) {
  return "--mission missions/nbti_10y_sine25C125C_p50.toml --cells \"" + cells + "\" --liberty " +
         copy.liberty().string() + " --spice " + copy.spice().string();
}

}  // namespace

// INTACT KIT

TEST(CellChecksIntact, EveryFixtureCellPassesWithItsFigures) {
  const auto results = checkKit(copyKit("intact"));
  expectOnly(results, "", {});

  const auto& a21oi = resultOf(results, "a21oi_1");
  EXPECT_EQ(a21oi.arcs.arcs, 3u);
  EXPECT_EQ(a21oi.arcs.sideStates, 5u);   // A1 and A2 one each, B1 three
  EXPECT_EQ(a21oi.stress.pfets, 3u);
  EXPECT_DOUBLE_EQ(a21oi.stress.leastPd, 0.25);   // B1 under the A1, A2 pair
  EXPECT_DOUBLE_EQ(a21oi.stress.greatestPd, 0.5);
  EXPECT_EQ(a21oi.function.vectors, 8u);

  const auto& mux2i = resultOf(results, "mux2i_1");
  EXPECT_EQ(mux2i.arcs.arcs, 4u);   // S has a rising and a falling group
  EXPECT_EQ(mux2i.arcs.sideStates, 6u);
  EXPECT_EQ(mux2i.stress.pfets, 5u);
  EXPECT_EQ(mux2i.function.vectors, 8u);

  const auto& nand2b = resultOf(results, "nand2b_1");
  EXPECT_EQ(nand2b.arcs.arcs, 2u);
  EXPECT_EQ(nand2b.stress.pfets, 3u);
  EXPECT_EQ(nand2b.function.vectors, 4u);

  const auto& inverter = resultOf(results, "inv_1");
  EXPECT_EQ(inverter.arcs.arcs, 1u);
  EXPECT_EQ(inverter.arcs.sideStates, 1u);
  EXPECT_EQ(inverter.function.vectors, 2u);
  EXPECT_TRUE(inverter.failures().empty());
}

// ARCS

TEST(CellChecksArcs, MissingTimingGroupFailsOnlyThatCell) {
  const KitCopy copy = copyKit("arcs_missing_group");
  editFile(copy.liberty(), [](std::string& text) {
    const auto [begin, end] = timingSpan(text, "nand2_1", "B");
    text.erase(begin, end - begin);
  });
  const auto results = checkKit(copy);
  expectOnly(results, "nand2_1", {"arcs"});
  const std::string message = resultOf(results, "nand2_1").arcs.message;
  EXPECT_NE(message.find("depends on B but the kit has no timing group for it"), std::string::npos) << message;
}

TEST(CellChecksArcs, ChangedTimingSenseFailsOnlyThatCell) {
  const KitCopy copy = copyKit("arcs_sense");
  editFile(copy.liberty(), [](std::string& text) {
    const auto [begin, end] = timingSpan(text, "nand2_1", "A");
    replaceOnce(text, "timing_sense : \"negative_unate\";", "timing_sense : \"positive_unate\";", begin, end);
  });
  const auto results = checkKit(copy);
  expectOnly(results, "nand2_1", {"arcs"});
  const std::string message = resultOf(results, "nand2_1").arcs.message;
  EXPECT_NE(message.find("related pin A is positive_unate but the function makes it negative_unate"),
            std::string::npos)
      << message;
}

// STRESS

TEST(CellChecksStress, FloatingPfetGateFailsThatCell) {
  // The evaluator refuses the floating gate, so the function check of the cell fails with it
  const KitCopy copy = copyKit("stress_floating_gate");
  editFile(copy.spice(), [](std::string& text) {
    replaceOnce(text, "X5 Y a_27_93# VPWR VPB", "X5 Y a_float# VPWR VPB");
  });
  const auto results = checkKit(copy);
  expectOnly(results, "nand2b_1", {"stress", "function"});
  const std::string message = resultOf(results, "nand2b_1").stress.message;
  EXPECT_NE(message.find("leaves the gate of X5 floating"), std::string::npos) << message;
}

TEST(CellChecksStress, PfetWithoutUpperTerminalFailsOnlyTheStressCheck) {
  // A pfet with both channel ends on VPWR conducts nothing but has no stack place
  const KitCopy copy = copyKit("stress_rail_pfet");
  editFile(copy.spice(), [](std::string& text) {
    const std::string last = "X3 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n";
    replaceOnce(text, last, last + "X4 VPWR A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n");
  });
  const auto results = checkKit(copy);
  expectOnly(results, "nand2_1", {"stress"});
  const std::string message = resultOf(results, "nand2_1").stress.message;
  EXPECT_NE(message.find("pfet X4 has no terminal nearer VPWR"), std::string::npos) << message;
}

TEST(CellChecksStress, LeastAndGreatestPdInBothOrders) {
  const KitCopy copy = copyKit("stress_orders");
  // nand2_1 lists X0 (gate A) before X1 (gate B); both hang from VPWR, so PD = 1 - P(pin = 1)
  const auto firstHigh = checkKit(copy, {"nand2_1"}, freshMission("[probability.sky130_fd_sc_hd__nand2_1]\nA = 0.2\nB = 0.7\n"));
  const auto secondHigh = checkKit(copy, {"nand2_1"}, freshMission("[probability.sky130_fd_sc_hd__nand2_1]\nA = 0.7\nB = 0.2\n"));
  for (const auto* results : {&firstHigh, &secondHigh}) {
    const auto& stress = results->at(0).stress;
    ASSERT_TRUE(stress.ok) << stress.message;
    EXPECT_NEAR(stress.leastPd, 0.3, 1e-12);
    EXPECT_NEAR(stress.greatestPd, 0.8, 1e-12);
  }
}

TEST(CellChecksStress, PdExactlyAtZeroAndOnePasses) {
  const KitCopy copy = copyKit("stress_bounds");
  const auto alwaysLow = checkKit(copy, {"inv_1"}, freshMission("[probability.sky130_fd_sc_hd__inv_1]\nA = 0\n"));
  ASSERT_TRUE(alwaysLow.at(0).stress.ok) << alwaysLow.at(0).stress.message;
  EXPECT_EQ(alwaysLow.at(0).stress.greatestPd, 1.0);
  const auto alwaysHigh = checkKit(copy, {"inv_1"}, freshMission("[probability.sky130_fd_sc_hd__inv_1]\nA = 1\n"));
  ASSERT_TRUE(alwaysHigh.at(0).stress.ok) << alwaysHigh.at(0).stress.message;
  EXPECT_EQ(alwaysHigh.at(0).stress.leastPd, 0.0);
}

TEST(CellChecksStress, RowsJudgedAgainstTheSubcircuit) {
  const dc::KitSubckt subckt = dc::readSubckt(source("tests/fixtures/small_kit/" + spiceName), fullName("nand2_1"));
  const dc::CellStress good = dc::cellStress(subckt, {"A", "B"}, {{"A", 0.5}, {"B", 0.5}});
  ASSERT_TRUE(dc::judgeStress(subckt, good).ok) << dc::judgeStress(subckt, good).message;

  auto withPd = [&](double pd) {
    dc::CellStress changed = good;
    changed.devices.at(1).agingPd = pd;
    return dc::judgeStress(subckt, changed);
  };
  EXPECT_TRUE(withPd(1.0).ok);
  EXPECT_TRUE(withPd(0.0).ok);
  EXPECT_FALSE(withPd(std::nextafter(1.0, 2.0)).ok);
  EXPECT_FALSE(withPd(std::nextafter(0.0, -1.0)).ok);
  EXPECT_FALSE(withPd(std::numeric_limits<double>::quiet_NaN()).ok);
  EXPECT_FALSE(withPd(std::numeric_limits<double>::infinity()).ok);
  EXPECT_NE(withPd(1.5).message.find("pfet X1 has PD 1.5, outside 0 to 1"), std::string::npos) << withPd(1.5).message;

  dc::CellStress missing = good;
  missing.devices.pop_back();
  EXPECT_NE(dc::judgeStress(subckt, missing).message.find("pfet X1 has no stress row"), std::string::npos);

  dc::CellStress doubled = good;
  doubled.devices.push_back(good.devices.at(0));
  EXPECT_NE(dc::judgeStress(subckt, doubled).message.find("more than one row for pfet X0"), std::string::npos);

  dc::CellStress nfetRow = good;
  nfetRow.devices.at(1).device = "X2";
  EXPECT_NE(dc::judgeStress(subckt, nfetRow).message.find("a row for X2, which is no pfet"), std::string::npos);

  dc::KitSubckt nfetsOnly = subckt;
  nfetsOnly.devices.erase(nfetsOnly.devices.begin(), nfetsOnly.devices.begin() + 2);
  const dc::StressCheck none = dc::judgeStress(nfetsOnly, dc::CellStress{});
  EXPECT_FALSE(none.ok);
  EXPECT_NE(none.message.find("no pfet"), std::string::npos) << none.message;
}

// FUNCTION

TEST(CellChecksFunction, SwappedGateNetsFailOnlyTheFunctionCheck) {
  const KitCopy copy = copyKit("function_swapped_gates");
  swapA21oiGates(copy);
  const auto results = checkKit(copy);
  expectOnly(results, "a21oi_1", {"function"});
  // Inputs count up in pin order with A1 the most significant bit; vector 1 is the first that differs
  EXPECT_EQ(resultOf(results, "a21oi_1").function.message,
            "sky130_fd_sc_hd__a21oi_1: vector 1 (A1=0 A2=0 B1=1) drives Y high where the function "
            "\"(!A1&!B1) | (!A2&!B1)\" gives low");
}

TEST(CellChecksFunction, ChangedFunctionStringFailsOnlyTheFunctionCheck) {
  // Every input stays negative unate, so the arcs still match
  const KitCopy copy = copyKit("function_string");
  editFile(copy.liberty(), [](std::string& text) {
    const auto [begin, end] = cellSpan(text, "a21oi_1");
    replaceOnce(text, "function : \"(!A1&!B1) | (!A2&!B1)\";", "function : \"(!A1&!A2) | (!B1)\";", begin, end);
  });
  const auto results = checkKit(copy);
  expectOnly(results, "a21oi_1", {"function"});
  EXPECT_EQ(resultOf(results, "a21oi_1").function.message,
            "sky130_fd_sc_hd__a21oi_1: vector 1 (A1=0 A2=0 B1=1) drives Y low where the function "
            "\"(!A1&!A2) | (!B1)\" gives high");
}

TEST(CellChecksFunction, FloatingOutputFails) {
  // Without the B pfet nothing pulls Y up when A = 1 and B = 0
  const KitCopy copy = copyKit("function_floating_output");
  editFile(copy.spice(), [](std::string& text) {
    replaceOnce(text, "X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n", "");
  });
  const auto results = checkKit(copy);
  expectOnly(results, "nand2_1", {"function"});
  EXPECT_EQ(resultOf(results, "nand2_1").function.message,
            "sky130_fd_sc_hd__nand2_1: vector 2 (A=1 B=0) leaves output Y floating");
}

TEST(CellChecksFunction, NandWithInvertedInputAgreesInBothPinRoles) {
  // nand2b_1 gives Y = A_N | !B: the netlist must agree, and the function with A_N and B's roles
  // exchanged must not
  const KitCopy copy = copyKit("function_nand2b");
  const auto intact = checkKit(copy, {"nand2b_1"});
  ASSERT_TRUE(intact.at(0).function.ok) << intact.at(0).function.message;
  editFile(copy.liberty(), [](std::string& text) {
    const auto [begin, end] = cellSpan(text, "nand2b_1");
    replaceOnce(text, "function : \"(A_N) | (!B)\";", "function : \"(B) | (!A_N)\";", begin, end);
  });
  const auto exchanged = checkKit(copy, {"nand2b_1"});
  EXPECT_FALSE(exchanged.at(0).function.ok);
}

// MISSING AND GARBLED INPUTS

TEST(CellChecksInputs, MissingAndGarbledLibertyFailNamingTheFile) {
  const KitCopy copy = copyKit("inputs_liberty");
  const std::string absent = (copy.folder / "absent.lib").string();
  EXPECT_NE(kitErrorOf([&] { dc::KitLiberty liberty(absent); }).find(absent), std::string::npos);

  const std::string text = readAll(copy.liberty());
  writeAll(copy.liberty(), text.substr(0, text.size() / 2));
  const std::string message = kitErrorOf([&] { dc::KitLiberty liberty(copy.liberty().string()); });
  EXPECT_NE(message.find(copy.liberty().string()), std::string::npos) << message;
}

TEST(CellChecksInputs, MissingAndGarbledSpiceFailNamingTheFile) {
  const KitCopy copy = copyKit("inputs_spice");
  const std::string absent = (copy.folder / "absent.spice").string();
  EXPECT_NE(kitErrorOf([&] { dc::KitSpice spice(absent); }).find(absent), std::string::npos);

  const std::string path = copy.spice().string();
  writeAll(copy.spice(), readAll(copy.spice()) + "this line is no SPICE\n");
  std::string message = kitErrorOf([&] { dc::KitSpice spice(path); });
  EXPECT_NE(message.find(path + ":"), std::string::npos) << message;
  EXPECT_NE(message.find("outside every subcircuit"), std::string::npos) << message;

  writeAll(copy.spice(), "* comments only\n\n");
  message = kitErrorOf([&] { dc::KitSpice spice(path); });
  EXPECT_EQ(message, "SPICE file " + path + " holds no .subckt");

  writeAll(copy.spice(), ".subckt\n.ends\n");
  message = kitErrorOf([&] { dc::KitSpice spice(path); });
  EXPECT_NE(message.find(".subckt without a name"), std::string::npos) << message;
}

TEST(CellChecksInputs, SpiceReadOnceGivesWhatReadSubcktGives) {
  // Unreadable subcircuits throw the same message from either reader, line numbers included
  for (const auto& [file, cells] : std::vector<std::pair<std::string, std::vector<std::string>>>{
           {"tests/cases/kit/garbled.sp", {"short_line", "no_ends", "readable", "tail_no_ends", "absent"}},
           {"tests/cases/kit/stray_directive.sp", {"stray_param"}},
           {"tests/cases/kit/bare_directive.sp", {"bare_option"}},
           {"tests/fixtures/small_kit/" + spiceName, {fullName("mux2i_1"), fullName("a21oi_1"), fullName("nor2_1")}}}) {
    const dc::KitSpice spice(source(file));
    for (const auto& cell : cells) {
      std::string once, each;
      dc::KitSubckt fromOnce, fromEach;
      try {
        fromOnce = spice.subckt(cell);
      } catch (const dc::KitError& error) {
        once = error.what();
      }
      try {
        fromEach = dc::readSubckt(source(file), cell);
      } catch (const dc::KitError& error) {
        each = error.what();
      }
      EXPECT_EQ(once, each) << file << " " << cell;
      EXPECT_EQ(fromOnce.name, fromEach.name);
      EXPECT_EQ(fromOnce.ports, fromEach.ports);
      ASSERT_EQ(fromOnce.devices.size(), fromEach.devices.size()) << cell;
      for (std::size_t k = 0; k < fromOnce.devices.size(); ++k) {
        const auto& a = fromOnce.devices[k];
        const auto& b = fromEach.devices[k];
        EXPECT_EQ(a.name + a.drain + a.gate + a.source + a.bulk + a.model + a.parameters,
                  b.name + b.drain + b.gate + b.source + b.bulk + b.model + b.parameters);
      }
    }
  }
}

TEST(CellChecksInputs, CellAbsentFromOneViewFailsByName) {
  const KitCopy copy = copyKit("inputs_absent_cell");
  editFile(copy.spice(), [](std::string& text) { removeSubckt(text, "mux2i_1"); });
  editFile(copy.liberty(), [](std::string& text) {
    const auto [begin, end] = cellSpan(text, "inv_1");
    text.erase(begin, end - begin);
  });
  const auto results = checkKit(copy, {"inv_1", "nand2_1", "mux2i_1", "nor2_1"});

  const auto& mux2i = resultOf(results, "mux2i_1");   // in the Liberty only
  EXPECT_TRUE(mux2i.arcs.ok) << mux2i.arcs.message;
  EXPECT_FALSE(mux2i.stress.ok);
  EXPECT_FALSE(mux2i.function.ok);
  EXPECT_EQ(mux2i.stress.message, "subcircuit sky130_fd_sc_hd__mux2i_1 not found in " + copy.spice().string());
  EXPECT_EQ(mux2i.function.message, mux2i.stress.message);

  const auto& inverter = resultOf(results, "inv_1");   // in the SPICE only
  EXPECT_FALSE(inverter.arcs.ok);
  EXPECT_TRUE(inverter.stress.ok) << inverter.stress.message;
  EXPECT_FALSE(inverter.function.ok);
  EXPECT_EQ(inverter.arcs.message, "cell sky130_fd_sc_hd__inv_1 not found in " + copy.liberty().string());
  EXPECT_EQ(inverter.function.message, inverter.arcs.message);

  const auto& unknown = resultOf(results, "nor2_1");   // in neither
  EXPECT_FALSE(unknown.arcs.ok || unknown.stress.ok || unknown.function.ok);
  EXPECT_NE(unknown.failures().find("sky130_fd_sc_hd__nor2_1"), std::string::npos) << unknown.failures();

  EXPECT_TRUE(resultOf(results, "nand2_1").ok()) << resultOf(results, "nand2_1").failures();
}

// REPORT

TEST(CellChecksReport, CommandRowsAndPassCounts) {
  const KitCopy copy = copyKit("report");
  swapA21oiGates(copy);
  const std::string report = dc::cellChecksReport(checkKit(copy), "duty-corner cell-checks --cells \"...\"");
  EXPECT_EQ(report.rfind("Made by `duty-corner cell-checks --cells \"...\"`.\n", 0), 0u) << report;
  EXPECT_NE(report.find("| inv_1 | 1 (1) | 1, 0.5000 to 0.5000 | 2 | pass |\n"), std::string::npos) << report;
  // The function string's bar is escaped inside the table
  EXPECT_NE(report.find("| a21oi_1 | 3 (5) | 3, 0.2500 to 0.5000 | fails | **function** sky130_fd_sc_hd__a21oi_1: "
                        "vector 1 (A1=0 A2=0 B1=1) drives Y high where the function \"(!A1&!B1) \\| (!A2&!B1)\" "
                        "gives low |\n"),
            std::string::npos)
      << report;
  EXPECT_NE(report.find("| arcs | 5 of 5 |\n| stress | 5 of 5 |\n| function | 4 of 5 |\n| every check | 4 of 5 |\n"),
            std::string::npos)
      << report;
}

// COMMAND LINE

TEST(CellChecksCommand, IntactKitExitsZero) {
  const KitCopy copy = copyKit("command_intact");
  const CommandRun run = runCellChecks("intact", kitOptions(copy, "inv_1 nand2_1 a21oi_1 nand2b_1 mux2i_1"));
  EXPECT_EQ(run.status, 0) << run.out << run.err;
  EXPECT_EQ(run.out, "cell-checks: 5 of 5 cells pass every check\n");
  EXPECT_EQ(run.report.rfind("Made by `duty-corner cell-checks --mission missions/nbti_10y_sine25C125C_p50.toml "
                             "--cells \"inv_1 nand2_1 a21oi_1 nand2b_1 mux2i_1\" --liberty " +
                                 copy.liberty().string(),
                             0),
            0u)
      << run.report;
}

TEST(CellChecksCommand, BrokenCellExitsOneAndIsNamed) {
  const KitCopy copy = copyKit("command_broken");
  swapA21oiGates(copy);
  const CommandRun run = runCellChecks("broken", kitOptions(copy, "inv_1 nand2_1 a21oi_1 nand2b_1 mux2i_1"));
  EXPECT_EQ(run.status, 1) << run.out << run.err;
  EXPECT_EQ(run.out.rfind("a21oi_1 fails function (sky130_fd_sc_hd__a21oi_1: vector 1", 0), 0u) << run.out;
  EXPECT_NE(run.out.find("\ncell-checks: 4 of 5 cells pass every check\n"), std::string::npos) << run.out;
  EXPECT_NE(run.report.find("| function | 4 of 5 |"), std::string::npos) << run.report;
}

TEST(CellChecksCommand, UnknownCellFailsThatCellOnly) {
  const KitCopy copy = copyKit("command_unknown");
  const CommandRun run = runCellChecks("unknown", kitOptions(copy, "inv_1 nor2_1"));
  EXPECT_EQ(run.status, 1) << run.out << run.err;
  EXPECT_EQ(run.out.rfind("nor2_1 fails arcs (cell sky130_fd_sc_hd__nor2_1 not found", 0), 0u) << run.out;
  EXPECT_NE(run.out.find("cell-checks: 1 of 2 cells pass every check\n"), std::string::npos) << run.out;
}

TEST(CellChecksCommand, MissingOrGarbledFileFailsTheRunNamingIt) {
  const KitCopy copy = copyKit("command_files");
  const std::string absentLiberty = (copy.folder / "absent.lib").string();
  CommandRun run = runCellChecks("absent_liberty", "--mission missions/nbti_10y_sine25C125C_p50.toml --cells inv_1 "
                                            "--liberty " + absentLiberty + " --spice " + copy.spice().string());
  EXPECT_EQ(run.status, 1);
  EXPECT_NE(run.err.find(absentLiberty), std::string::npos) << run.err;
  EXPECT_TRUE(run.report.empty());

  writeAll(copy.spice(), "garbled\n");
  run = runCellChecks("garbled_spice", kitOptions(copy, "inv_1"));
  EXPECT_EQ(run.status, 1);
  EXPECT_NE(run.err.find(copy.spice().string()), std::string::npos) << run.err;

  run = runCellChecks("absent_mission", "--mission tests/cases/missions/absent.toml --cells inv_1");
  EXPECT_EQ(run.status, 1);
  EXPECT_NE(run.err.find("tests/cases/missions/absent.toml"), std::string::npos) << run.err;

  run = runCellChecks("garbled_mission", "--mission tests/cases/missions/garbled.toml --cells inv_1");
  EXPECT_EQ(run.status, 1);
  EXPECT_NE(run.err.find("tests/cases/missions/garbled.toml"), std::string::npos) << run.err;

  run = runCellChecks("no_cells", "--mission missions/nbti_10y_sine25C125C_p50.toml --cells \" \"");
  EXPECT_EQ(run.status, 1);
  EXPECT_NE(run.err.find("--cells names no cell"), std::string::npos) << run.err;
}
