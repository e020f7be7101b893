#include "test_paths.h"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <string>

namespace {

namespace fs = std::filesystem;

std::string readAll(const fs::path& path) {
  std::ifstream in(path);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

// Runs the built duty-corner from the source folder; the exit status
int duty(const std::string& arguments, const fs::path& terminal) {
  const std::string command = "cd " + std::string(DC_SOURCE_DIR) + " && " + std::string(DC_BINARY_DIR) +
                              "/duty-corner " + arguments + " > " + terminal.string() + " 2>&1";
  return std::system(command.c_str());
}

// Values of every index_1 of a fragment, one string per table
std::vector<std::string> firstIndices(const std::string& fragment) {
  std::vector<std::string> out;
  std::regex index("index_1\\(\"([^\"]*)\"\\)");
  for (auto it = std::sregex_iterator(fragment.begin(), fragment.end(), index); it != std::sregex_iterator(); ++it)
    out.push_back((*it)[1]);
  return out;
}

}  // namespace

// buf_1 at the fresh corner on its shipped grid: 98 arc and 2 capacitance transients
TEST(CharacteriseShippedGrid, StopsAfterTheShippedGridWithANote) {
  const fs::path work = fs::path(DC_BINARY_DIR) / "characterise_runs" / "shipped_grid";
  fs::remove_all(work);
  fs::create_directories(work);
  const std::string cell = "sky130_fd_sc_hd__buf_1";
  const fs::path netlist = work / (cell + ".sp"), fragment = work / (cell + ".lib");
  ASSERT_EQ(duty("age --mission missions/tt_025C_1v80.toml --cell " + cell + " --netlist plain --out " + netlist.string(),
                 work / "age.txt"), 0)
      << readAll(work / "age.txt");
  ASSERT_EQ(duty("characterise --mission missions/tt_025C_1v80.toml --cell " + cell + " --netlist " +
                     netlist.string() + " --shipped-grid --cache '' --runs " + (work / "runs").string() +
                     " --out " + fragment.string(),
                 work / "characterise.txt"), 0)
      << readAll(work / "characterise.txt");

  const std::string text = readAll(fragment);
  EXPECT_NE(text.find("shipped grid alone: no centre was checked"), std::string::npos);
  EXPECT_EQ(readAll(work / "characterise.txt").find("grid-cell centres"), std::string::npos);
  // Four tables of the shipped 7 by 7 grid and one ecsm_waveform group per point of each transition table
  const auto indices = firstIndices(text);
  std::size_t tables = 0;
  for (const auto& index : indices)
    if (index == "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5") ++tables;
  EXPECT_EQ(tables, 4u) << text.substr(0, 2000);
  std::size_t waveforms = 0;
  for (auto at = text.find("ecsm_waveform ("); at != std::string::npos; at = text.find("ecsm_waveform (", at + 1))
    ++waveforms;
  EXPECT_EQ(waveforms, 2u * 49u);
  EXPECT_FALSE(fs::exists(work / (cell + ".unseen.tsv")));
  EXPECT_FALSE(fs::exists(work / (cell + ".centres.tsv")));
}

TEST(CharacteriseShippedGrid, MissingNetlistFails) {
  const fs::path work = fs::path(DC_BINARY_DIR) / "characterise_runs" / "missing_netlist";
  fs::remove_all(work);
  fs::create_directories(work);
  EXPECT_NE(duty("characterise --mission missions/tt_025C_1v80.toml --cell sky130_fd_sc_hd__buf_1 --netlist " +
                     (work / "absent.sp").string() + " --shipped-grid --cache '' --runs " + (work / "runs").string() +
                     " --out " + (work / "buf_1.lib").string(),
                 work / "characterise.txt"),
            0);
  EXPECT_FALSE(fs::exists(work / "buf_1.lib"));
}

// CELLS OF A DESIGN
// A library of fa_1, mux2i_2, nand2_1 and xor3_1, cut from a build for the SDF check's tests
TEST(DesignCells, PresentWithheldAndMissing) {
  const fs::path work = fs::path(DC_BINARY_DIR) / "characterise_runs" / "design_cells";
  fs::remove_all(work);
  fs::create_directories(work);
  const std::string lib = "tests/cases/sdf/sky130_fd_sc_hd__tt_025C_1v80.lib";
  {
    std::ofstream pending(work / "pending");
    pending << "build:liberty:sky130_fd_sc_hd__buf_1/tt_025C_1v80/present  withheld for this test\n";
  }
  const std::string common = "design-cells --lib " + lib + " --corner tt_025C_1v80 --pending " +
                             (work / "pending").string() + " --cells ";

  EXPECT_EQ(duty(common + "'fa_1 nand2_1'", work / "present.txt"), 0);
  EXPECT_EQ(readAll(work / "present.txt"), "present sky130_fd_sc_hd__fa_1\npresent sky130_fd_sc_hd__nand2_1\n");

  EXPECT_EQ(duty(common + "'buf_1 fa_1'", work / "withheld.txt"), 0);
  EXPECT_EQ(readAll(work / "withheld.txt"),
            "withheld sky130_fd_sc_hd__buf_1 build:liberty:sky130_fd_sc_hd__buf_1/tt_025C_1v80/present\n"
            "present sky130_fd_sc_hd__fa_1\n");

  // clkinv_8 is neither in the library nor withheld
  EXPECT_NE(duty(common + "'fa_1 clkinv_8'", work / "missing.txt"), 0);
  const std::string missing = readAll(work / "missing.txt");
  EXPECT_NE(missing.find("missing sky130_fd_sc_hd__clkinv_8"), std::string::npos) << missing;
  EXPECT_NE(missing.find("lacks sky130_fd_sc_hd__clkinv_8"), std::string::npos) << missing;
}

TEST(DesignCells, MissingLibraryOrNoCellsFails) {
  const fs::path work = fs::path(DC_BINARY_DIR) / "characterise_runs" / "design_cells_broken";
  fs::remove_all(work);
  fs::create_directories(work);
  EXPECT_NE(duty("design-cells --lib " + (work / "absent.lib").string() + " --corner tt_025C_1v80 --cells fa_1",
                 work / "absent.txt"), 0);
  EXPECT_NE(duty("design-cells --lib tests/cases/sdf/sky130_fd_sc_hd__tt_025C_1v80.lib --corner tt_025C_1v80 "
                 "--cells ''", work / "empty.txt"), 0);
}
