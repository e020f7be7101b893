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
  ASSERT_EQ(duty("age --mission missions/tt_025C_1v80.toml --cell " + cell + " --out " + netlist.string(),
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
