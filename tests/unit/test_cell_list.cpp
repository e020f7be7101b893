#include "kit/cell_list.h"
#include "test_paths.h"

#include <gtest/gtest.h>
#include <sys/wait.h>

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

using namespace dc;

namespace {

namespace fs = std::filesystem;

// SHARED INPUTS

const std::string library = "sky130_fd_sc_hd";

std::string fixturePath() {
  return std::string(DC_SOURCE_DIR) + "/tests/fixtures/cell_list/sky130_fd_sc_hd__tt_025C_1v80.excerpt.lib";
}

std::string readAll(const fs::path& path) {
  std::ifstream in(path, std::ios::binary);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

fs::path workFolder(const std::string& name) {
  const fs::path folder = fs::path(DC_BINARY_DIR) / "cell_list" / name;
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

const std::vector<ListedCell>& fixtureCells() {
  static const std::vector<ListedCell> cells = listCells(readLibertyFile(fixturePath()), library, fixturePath());
  return cells;
}

const ListedCell& cellNamed(const std::vector<ListedCell>& cells, const std::string& shortName) {
  for (const auto& cell : cells)
    if (cell.shortName == shortName) return cell;
  throw std::out_of_range("no cell " + shortName + " in the list");
}

// One cell of library sky130_fd_sc_hd from its body, inside a library group
std::vector<ListedCell> listOne(const std::string& shortName, const std::string& body) {
  const std::string text = "library (\"test\") {\n  cell (\"" + library + "__" + shortName + "\") {\n" + body + "\n  }\n}\n";
  return listCells(parseLiberty(text, "inline"), library, "inline");
}

const std::string ordinarySupplies =
    "pg_pin (\"VGND\") { pg_type : \"primary_ground\"; }\n"
    "pg_pin (\"VNB\") { pg_type : \"nwell\"; }\n"
    "pg_pin (\"VPB\") { pg_type : \"pwell\"; }\n"
    "pg_pin (\"VPWR\") { pg_type : \"primary_power\"; }\n";
const std::string inputA = "pin (\"A\") { direction : \"input\"; }\n";
const std::string timedOutput =
    "pin (\"Y\") { direction : \"output\"; timing () { related_pin : \"A\"; timing_type : \"combinational\"; } }\n";

// The message of the KitError that ACTION throws; a failure when it throws none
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

// Runs the built duty-corner from the source folder; the exit code, or -1 when it did not exit
int duty(const std::string& arguments, const fs::path& output) {
  const std::string command = "cd " + std::string(DC_SOURCE_DIR) + " && " + std::string(DC_BINARY_DIR) +
                              "/duty-corner " + arguments + " > " + output.string() + " 2>&1";
  const int status = std::system(command.c_str());
  return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

std::vector<std::string> lines(const std::string& text) {
  std::vector<std::string> out;
  std::istringstream in(text);
  for (std::string line; std::getline(in, line);) out.push_back(line);
  return out;
}

}  // namespace

// CLASSIFICATION ON THE KIT EXCERPT

TEST(CellListFixture, LeavesOutEachKindWithItsReasons) {
  const auto& cells = fixtureCells();
  EXPECT_EQ(cellNamed(cells, "lpflow_clkbufkapwr_1").reasons, std::vector<std::string>{"other supplies (KAPWR)"});
  EXPECT_EQ(cellNamed(cells, "lpflow_lsbuf_lh_isowell_tap_1").reasons,
            std::vector<std::string>{"other supplies (LOWLVPWR)"});
  EXPECT_EQ(cellNamed(cells, "dlclkp_1").reasons, std::vector<std::string>{"sequential (statetable)"});
  EXPECT_EQ(cellNamed(cells, "ebufn_1").reasons, std::vector<std::string>{"three-state (Z)"});
  EXPECT_EQ(cellNamed(cells, "conb_1").reasons, std::vector<std::string>{"no timing"});
  for (const char* name : {"lpflow_clkbufkapwr_1", "lpflow_lsbuf_lh_isowell_tap_1", "dlclkp_1", "ebufn_1", "conb_1"})
    EXPECT_FALSE(cellNamed(cells, name).qualifies()) << name;
}

TEST(CellListFixture, CellMeetingTwoReasonsNamesBoth) {
  const auto& cells = fixtureCells();
  EXPECT_EQ(cellNamed(cells, "dfxtp_1").reason(), "sequential (ff); no timing");
  EXPECT_EQ(cellNamed(cells, "lpflow_decapkapwr_3").reason(), "other supplies (KAPWR); no timing");
}

TEST(CellListFixture, KeepsCombinationalCellsWithTheirFamiliesInFileOrder) {
  std::vector<std::string> kept;
  for (const auto& cell : fixtureCells())
    if (cell.qualifies()) kept.push_back(cell.shortName + " " + cell.family);
  EXPECT_EQ(kept, (std::vector<std::string>{"clkdlybuf4s15_2 clkdlybuf4s15", "inv_1 inv",
                                            "lpflow_inputiso0n_1 lpflow_inputiso0n", "nand2_1 nand2",
                                            "probe_p_8 probe_p"}));
  EXPECT_EQ(cellNamed(fixtureCells(), "inv_1").name, "sky130_fd_sc_hd__inv_1");
  EXPECT_EQ(fixtureCells().size(), 12u);
}

// CLASSIFICATION RULES ON SMALL CELLS

TEST(CellListRules, OrdinaryCellWithoutVnbQualifies) {
  const std::string supplies = "pg_pin (\"VGND\") { }\npg_pin (\"VPB\") { }\npg_pin (\"VPWR\") { }\n";
  EXPECT_TRUE(listOne("inv_1", supplies + inputA + timedOutput).at(0).qualifies());
}

TEST(CellListRules, EveryOtherSupplyIsNamedInFileOrder) {
  const std::string supplies = ordinarySupplies + "pg_pin (\"VPWRIN\") { }\npg_pin (\"KAPWR\") { }\n";
  EXPECT_EQ(listOne("inv_1", supplies + inputA + timedOutput).at(0).reason(), "other supplies (VPWRIN, KAPWR)");
}

TEST(CellListRules, EachStorageGroupIsSequential) {
  for (const std::string group : {"ff", "latch", "ff_bank", "latch_bank", "statetable"}) {
    const auto cells = listOne("inv_1", ordinarySupplies + inputA + group + " (\"IQ\",\"IQ_N\") { }\n" + timedOutput);
    EXPECT_EQ(cells.at(0).reason(), "sequential (" + group + ")") << group;
  }
}

TEST(CellListRules, StorageGroupsAreNamedInFileOrder) {
  const std::string body = ordinarySupplies + inputA + "latch (\"IQ\") { }\nff (\"IQ\") { }\n" + timedOutput;
  EXPECT_EQ(listOne("inv_1", body).at(0).reason(), "sequential (latch, ff)");
}

TEST(CellListRules, ThreeStatePinsAreNamed) {
  const std::string body = ordinarySupplies + inputA +
                           "pin (\"Z\") { direction : \"output\"; three_state : \"(TE_B)\";"
                           " timing () { related_pin : \"A\"; } }\n"
                           "pin (\"Y\") { direction : \"output\"; three_state : \"(TE)\"; }\n";
  EXPECT_EQ(listOne("ebufn_1", body).at(0).reason(), "three-state (Z, Y)");
}

TEST(CellListRules, TimingTypeAbsentCountsAsCombinational) {
  const std::string output = "pin (\"Y\") { direction : \"output\"; timing () { related_pin : \"A\"; } }\n";
  EXPECT_TRUE(listOne("inv_1", ordinarySupplies + inputA + output).at(0).qualifies());
}

TEST(CellListRules, OnlyEdgeOrCheckTimingIsNoTiming) {
  const std::string output = "pin (\"Q\") { direction : \"output\"; timing () { related_pin : \"CLK\";"
                             " timing_type : \"rising_edge\"; } }\n";
  EXPECT_EQ(listOne("buf_1", ordinarySupplies + inputA + output).at(0).reason(), "no timing");
}

TEST(CellListRules, TimingOnAnInputPinIsNoTiming) {
  const std::string input = "pin (\"A\") { direction : \"input\"; timing () { related_pin : \"B\"; } }\n";
  const std::string output = "pin (\"Y\") { direction : \"output\"; }\n";
  EXPECT_EQ(listOne("buf_1", ordinarySupplies + input + output).at(0).reason(), "no timing");
}

TEST(CellListRules, AllFourReasonsInTheirFixedOrder) {
  const std::string body = "pg_pin (\"KAPWR\") { }\n" + ordinarySupplies + "pin (\"Z\") { direction : \"output\";"
                           " three_state : \"(TE_B)\"; }\nstatetable (\"A\",\"M0\") { }\n";
  EXPECT_EQ(listOne("odd_1", body).at(0).reason(),
            "other supplies (KAPWR); sequential (statetable); three-state (Z); no timing");
}

// FAMILIES

TEST(CellListFamily, TrailingDriveSuffixIsRemoved) {
  EXPECT_EQ(cellFamily("inv_1"), "inv");
  EXPECT_EQ(cellFamily("inv_16"), "inv");
  EXPECT_EQ(cellFamily("a2111oi_0"), "a2111oi");
  EXPECT_EQ(cellFamily("clkdlybuf4s15_2"), "clkdlybuf4s15");
  EXPECT_EQ(cellFamily("probe_p_8"), "probe_p");
  EXPECT_EQ(cellFamily("lpflow_inputiso0n_1"), "lpflow_inputiso0n");
  EXPECT_EQ(cellFamily("lpflow_lsbuf_lh_isowell_tap_1"), "lpflow_lsbuf_lh_isowell_tap");
}

TEST(CellListFamily, NameWithoutDriveSuffixIsItsOwnFamily) {
  EXPECT_EQ(cellFamily("macro_sparecell"), "macro_sparecell");
  EXPECT_EQ(cellFamily("probe_p"), "probe_p");
  EXPECT_EQ(cellFamily("buf_1x"), "buf_1x");
  EXPECT_EQ(cellFamily("inv_"), "inv_");
  EXPECT_EQ(cellFamily("_1"), "_1");
  EXPECT_EQ(cellFamily("clkdlybuf4s15"), "clkdlybuf4s15");
}

TEST(CellListFamily, SelectionKeepsFileOrderAndQualifyingCellsOnly) {
  const auto chosen = cellsOfFamilies(fixtureCells(), {"nand2", "inv", "probe_p"});
  std::vector<std::string> names;
  for (const auto& cell : chosen) names.push_back(cell.shortName);
  EXPECT_EQ(names, (std::vector<std::string>{"inv_1", "nand2_1", "probe_p_8"}));
}

TEST(CellListFamily, UnknownFamilyFailsNamingIt) {
  const std::string message = kitErrorOf([] { cellsOfFamilies(fixtureCells(), {"inv", "nokitfam"}); });
  EXPECT_NE(message.find("nokitfam"), std::string::npos) << message;
  EXPECT_EQ(message.find("inv"), std::string::npos) << message;
}

TEST(CellListFamily, FamilyOfLeftOutCellsOnlyFails) {
  const std::string message = kitErrorOf([] { cellsOfFamilies(fixtureCells(), {"dfxtp", "ebufn"}); });
  EXPECT_NE(message.find("families dfxtp, ebufn"), std::string::npos) << message;
}

// BAD LIBERTY FILES

TEST(CellListErrors, MissingFileFails) {
  const std::string path = std::string(DC_SOURCE_DIR) + "/tests/fixtures/cell_list/absent.lib";
  const std::string message = kitErrorOf([&] { listCells(readLibertyFile(path), library, path); });
  EXPECT_NE(message.find(path), std::string::npos) << message;
}

TEST(CellListErrors, TruncatedFileFails) {
  const std::string text = readAll(fixturePath());
  ASSERT_GT(text.size(), 1000u);
  const fs::path path = workFolder("truncated") / "half.lib";
  std::ofstream(path) << text.substr(0, text.size() / 2);
  const std::string message = kitErrorOf([&] { listCells(readLibertyFile(path.string()), library, path.string()); });
  EXPECT_NE(message.find(path.string()), std::string::npos) << message;
}

TEST(CellListErrors, LibraryWithoutCellsFails) {
  const LibertyGroup empty = parseLiberty("library (\"test\") {\n  time_unit : \"1ns\";\n}\n", "nocells.lib");
  const std::string message = kitErrorOf([&] { listCells(empty, library, "nocells.lib"); });
  EXPECT_NE(message.find("nocells.lib"), std::string::npos) << message;
}

TEST(CellListErrors, CellOfAnotherLibraryFails) {
  const LibertyGroup other =
      parseLiberty("library (\"test\") {\n  cell (\"nokit__inv_1\") { }\n}\n", "other.lib");
  EXPECT_NE(kitErrorOf([&] { listCells(other, library, "other.lib"); }).find("nokit__inv_1"), std::string::npos);
  const LibertyGroup bare = parseLiberty("library (\"test\") {\n  cell (\"sky130_fd_sc_hd__\") { }\n}\n", "bare.lib");
  EXPECT_NE(kitErrorOf([&] { listCells(bare, library, "bare.lib"); }).find("bare.lib:2"), std::string::npos);
}

TEST(CellListErrors, CellWithoutOneNameFails) {
  const LibertyGroup unnamed = parseLiberty("library (\"test\") {\n  cell () { }\n}\n", "unnamed.lib");
  EXPECT_NE(kitErrorOf([&] { listCells(unnamed, library, "unnamed.lib"); }).find("unnamed.lib:2"), std::string::npos);
  const LibertyGroup twoNames =
      parseLiberty("library (\"test\") {\n  cell (\"sky130_fd_sc_hd__inv_1\", \"x\") { }\n}\n", "two.lib");
  EXPECT_NE(kitErrorOf([&] { listCells(twoNames, library, "two.lib"); }).find("two.lib:2"), std::string::npos);
}

TEST(CellListErrors, RepeatedCellFails) {
  const LibertyGroup twice = parseLiberty(
      "library (\"test\") {\n  cell (\"sky130_fd_sc_hd__inv_1\") { }\n  cell (\"sky130_fd_sc_hd__inv_1\") { }\n}\n",
      "twice.lib");
  const std::string message = kitErrorOf([&] { listCells(twice, library, "twice.lib"); });
  EXPECT_NE(message.find("twice.lib:3"), std::string::npos) << message;
}

// TOML

TEST(CellListToml, CommentsThenThreeNamesALine) {
  const auto chosen = cellsOfFamilies(fixtureCells(), {"inv", "nand2", "probe_p", "clkdlybuf4s15"});
  const std::string text = cellsToml(chosen, {"Generated by duty-corner cells", "from x.lib."});
  EXPECT_EQ(text,
            "# Generated by duty-corner cells\n"
            "# from x.lib.\n"
            "\n"
            "[library]\n"
            "cells = [\n"
            "  \"sky130_fd_sc_hd__clkdlybuf4s15_2\", \"sky130_fd_sc_hd__inv_1\", \"sky130_fd_sc_hd__nand2_1\",\n"
            "  \"sky130_fd_sc_hd__probe_p_8\",\n"
            "]\n");
}

TEST(CellListToml, EmptyListAndUnquotableNamesFail) {
  EXPECT_THROW(cellsToml({}, {"Generated by duty-corner cells"}), KitError);
  ListedCell quoted;
  quoted.name = "sky130_fd_sc_hd__inv\"_1";
  EXPECT_THROW(cellsToml({quoted}, {}), KitError);
  quoted.name = "sky130_fd_sc_hd__inv\\_1";
  EXPECT_THROW(cellsToml({quoted}, {}), KitError);
  EXPECT_THROW(cellsToml({cellNamed(fixtureCells(), "inv_1")}, {"two\nlines"}), KitError);
}

// THE COMMAND LINE

// The whole kit Liberty: 314 qualifying cells in 110 families, and every other cell with its reasons
TEST(CellsCommand, KitLibertyTotals) {
  const fs::path work = workFolder("kit");
  ASSERT_EQ(duty("cells", work / "out.txt"), 0) << readAll(work / "out.txt");

  std::vector<std::string> kept, leftOutOnlyUntimed;
  std::set<std::string> families;
  std::map<std::string, int> reasons;
  bool leftOutStarted = false;
  for (const auto& line : lines(readAll(work / "out.txt"))) {
    if (line.rfind("# ", 0) == 0) {
      leftOutStarted = true;
      const auto mark = line.find(" left out: ");
      ASSERT_NE(mark, std::string::npos) << line;
      const std::string reason = line.substr(mark + 11);
      ++reasons[reason];
      if (reason == "no timing") leftOutOnlyUntimed.push_back(line.substr(2, mark - 2));
      continue;
    }
    ASSERT_FALSE(leftOutStarted) << "qualifying line after a left-out line: " << line;
    const auto space = line.find(' ');
    ASSERT_NE(space, std::string::npos) << line;
    kept.push_back(line.substr(0, space));
    families.insert(line.substr(space + 1));
  }

  EXPECT_EQ(kept.size(), 314u);
  EXPECT_EQ(families.size(), 110u);
  EXPECT_EQ(kept.front(), "a2111o_1");
  EXPECT_EQ(kept.back(), "xor3_4");
  const std::map<std::string, int> expected{
      {"three-state (Z)", 13},
      {"sequential (ff); no timing", 45},
      {"sequential (latch)", 18},
      {"sequential (statetable)", 6},
      {"other supplies (KAPWR)", 11},
      {"other supplies (LOWLVPWR)", 4},
      {"other supplies (VPWRIN)", 3},
      {"other supplies (KAPWR); no timing", 5},
      {"no timing", 9}};
  EXPECT_EQ(reasons, expected);
  EXPECT_EQ(leftOutOnlyUntimed, (std::vector<std::string>{"conb_1", "decap_12", "decap_3", "decap_4", "decap_6",
                                                          "decap_8", "diode_2", "lpflow_bleeder_1",
                                                          "macro_sparecell"}));
}

TEST(CellsCommand, FamiliesAndTomlOnTheExcerpt) {
  const fs::path work = workFolder("families");
  const fs::path toml = work / "cells.toml";
  ASSERT_EQ(duty("cells --liberty " + fixturePath() + " --families 'probe_p inv' --toml " + toml.string(),
                 work / "out.txt"), 0)
      << readAll(work / "out.txt");
  EXPECT_EQ(readAll(work / "out.txt"), "inv_1 inv\nprobe_p_8 probe_p\n");
  const std::string text = readAll(toml);
  EXPECT_NE(text.find("# Generated by duty-corner cells --liberty " + fixturePath() +
                      " --families 'probe_p inv' --toml FILE, FILE being this file,\n"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("sky130_fd_sc_hd__tt_025C_1v80.excerpt.lib"), std::string::npos) << text;
  EXPECT_NE(text.find("[library]\ncells = [\n  \"sky130_fd_sc_hd__inv_1\", \"sky130_fd_sc_hd__probe_p_8\",\n]\n"),
            std::string::npos)
      << text;
}

TEST(CellsCommand, UnknownOrNoFamilyFails) {
  const fs::path work = workFolder("unknown");
  EXPECT_EQ(duty("cells --liberty " + fixturePath() + " --families 'inv nokitfam'", work / "out.txt"), 1);
  EXPECT_NE(readAll(work / "out.txt").find("nokitfam"), std::string::npos) << readAll(work / "out.txt");
  EXPECT_EQ(duty("cells --liberty " + fixturePath() + " --families ' '", work / "blank.txt"), 1);
  EXPECT_NE(readAll(work / "blank.txt").find("--families names no family"), std::string::npos)
      << readAll(work / "blank.txt");
}

TEST(CellsCommand, LibraryWithoutQualifyingCellFails) {
  const fs::path work = workFolder("none");
  const fs::path path = work / "untimed.lib";
  std::ofstream(path) << "library (\"test\") {\n  cell (\"sky130_fd_sc_hd__conb_1\") { }\n}\n";
  EXPECT_EQ(duty("cells --liberty " + path.string(), work / "out.txt"), 1);
  EXPECT_NE(readAll(work / "out.txt").find(path.string() + ": no cell qualifies"), std::string::npos)
      << readAll(work / "out.txt");
}

TEST(CellsCommand, TomlNamesAGivenLibraryOption) {
  const fs::path work = workFolder("library");
  const fs::path toml = work / "cells.toml";
  ASSERT_EQ(duty("--library sky130_fd_sc_hd cells --liberty " + fixturePath() + " --toml " + toml.string(),
                 work / "out.txt"), 0)
      << readAll(work / "out.txt");
  EXPECT_EQ(readAll(toml).rfind("# Generated by duty-corner --library sky130_fd_sc_hd cells --liberty ", 0), 0u)
      << readAll(toml);
}

TEST(CellsCommand, MissingGarbledAndEmptyLibertyFail) {
  const fs::path work = workFolder("bad");
  const fs::path garbled = work / "garbled.lib", empty = work / "empty.lib";
  std::ofstream(garbled) << "library (\"test\") {\n  cell (\"sky130_fd_sc_hd__inv_1\") {\n";
  std::ofstream(empty) << "library (\"test\") {\n  time_unit : \"1ns\";\n}\n";
  for (const fs::path& path : {work / "absent.lib", garbled, empty}) {
    EXPECT_EQ(duty("cells --liberty " + path.string(), work / "out.txt"), 1) << path;
    EXPECT_NE(readAll(work / "out.txt").find(path.string()), std::string::npos) << readAll(work / "out.txt");
  }
}
