#include "age/age.h"
#include "kit/extract.h"
#include "kit/kit.h"
#include "ageing_inputs.h"
#include "kit_inputs.h"
#include "mission/mission.h"
#include "test_paths.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <tuple>
#include <vector>

using namespace dc;
namespace fs = std::filesystem;

namespace {

using kit_inputs::shippedKit;
using kit_inputs::source;

// The Makefile's ALL_CELLS, which a test below holds to the Makefile
const std::vector<std::string> allCells{"clkinv_8", "a221oi_1", "nand4b_4", "mux2i_2",
                                        "fa_1",     "xor3_1",   "buf_1",    "nand2_1"};

using ageing_inputs::committedModel;
using ageing_inputs::sineMission;

struct AgedNetlist {
  KitSubckt subckt;
  CellAgeing ageing;
};

AgedNetlist aged(const KitSubckt& subckt) {
  return {subckt, ageCell(sineMission(), subckt, subcktInputs(subckt), &committedModel())};
}

AgedNetlist agedPlain(const std::string& cell) {
  return aged(readSubckt(shippedKit().spice, "sky130_fd_sc_hd__" + cell));
}

// Each cell extracts into its own folder, since ctest may run the cases side by side
AgedNetlist agedExtracted(const std::string& cell, const std::string& folder) {
  const fs::path runs = fs::path(DC_BINARY_DIR) / "extract_runs" / "age_kinds" / folder;
  return aged(extractCell(shippedKit(), "sky130_fd_sc_hd__" + cell, runs.string(), {}).subckt);
}

// COMPARISON BY GROUP

// Model, gate, channel nets in a fixed order, w and l. The kit writes w=1e+06u and magic w=1,
// which need not give the same double, so w and l are keyed in tenths of a nanometre.
using PfetKey = std::tuple<std::string, std::string, std::string, std::string, long long, long long>;

struct PfetGroup {
  std::vector<double> pds, shiftsMv;
};

std::string keyText(const PfetKey& key) {
  const auto& [model, gate, low, high, w, l] = key;
  return model + " gate " + gate + " channel " + low + " " + high + " w " + std::to_string(w) + " l " +
         std::to_string(l) + " (0.1 nm)";
}

std::map<PfetKey, PfetGroup> pfetGroups(const AgedNetlist& netlist, const std::string& kind,
                                        std::vector<std::string>& mismatches) {
  std::map<std::string, const DeviceShift*> shifts;
  for (const auto& shift : netlist.ageing.devices) shifts[shift.device] = &shift;

  std::map<PfetKey, PfetGroup> groups;
  std::size_t pfets = 0;
  for (const auto& device : netlist.subckt.devices) {
    if (!device.isPfet()) continue;
    ++pfets;
    auto found = shifts.find(device.name);
    if (found == shifts.end()) {
      mismatches.push_back(kind + ": pfet " + device.name + " has no shift");
      continue;
    }
    auto [low, high] = std::minmax(device.drain, device.source);
    auto tenths = [&](const char* key) { return std::llround(device.parameter(key) * 1e4); };
    PfetGroup& group = groups[{device.model, device.gate, low, high, tenths("w"), tenths("l")}];
    group.pds.push_back(found->second->pd);
    group.shiftsMv.push_back(found->second->shiftMv);
  }
  if (pfets != netlist.ageing.devices.size())
    mismatches.push_back(kind + ": " + std::to_string(netlist.ageing.devices.size()) + " shifts for " +
                         std::to_string(pfets) + " pfets");
  for (auto& [key, group] : groups) {
    std::sort(group.pds.begin(), group.pds.end());
    std::sort(group.shiftsMv.begin(), group.shiftsMv.end());
  }
  return groups;
}

// Every difference between the kinds, empty when the pfets age alike
std::vector<std::string> kindMismatches(const AgedNetlist& plain, const AgedNetlist& extracted) {
  std::vector<std::string> mismatches;
  const auto plainGroups = pfetGroups(plain, "plain", mismatches);
  const auto extractedGroups = pfetGroups(extracted, "extracted", mismatches);

  for (const auto& [key, group] : extractedGroups)
    if (!plainGroups.count(key)) mismatches.push_back("only in the extraction: " + keyText(key));
  for (const auto& [key, group] : plainGroups) {
    auto found = extractedGroups.find(key);
    if (found == extractedGroups.end()) {
      mismatches.push_back("only in the kit's netlist: " + keyText(key));
      continue;
    }
    const PfetGroup& other = found->second;
    if (group.pds.size() != other.pds.size()) {
      mismatches.push_back(keyText(key) + ": " + std::to_string(group.pds.size()) + " pfets against " +
                           std::to_string(other.pds.size()));
      continue;
    }
    for (std::size_t index = 0; index < group.pds.size(); ++index) {
      if (std::abs(group.pds[index] - other.pds[index]) > 1e-12)
        mismatches.push_back(keyText(key) + ": PD " + std::to_string(group.pds[index]) + " against " +
                             std::to_string(other.pds[index]));
      if (std::abs(group.shiftsMv[index] - other.shiftsMv[index]) > 1e-9)
        mismatches.push_back(keyText(key) + ": shift " + std::to_string(group.shiftsMv[index]) + " mV against " +
                             std::to_string(other.shiftsMv[index]));
    }
  }
  return mismatches;
}

std::string listed(const std::vector<std::string>& mismatches) {
  std::string out;
  for (const auto& mismatch : mismatches) out += mismatch + "\n";
  return out;
}

class AgeKinds : public ::testing::TestWithParam<std::string> {};

}  // namespace

// BOTH KINDS AGE ALIKE

TEST_P(AgeKinds, PfetGroupsAgree) {
  const AgedNetlist plain = agedPlain(GetParam());
  const AgedNetlist extracted = agedExtracted(GetParam(), GetParam());
  ASSERT_FALSE(plain.ageing.devices.empty());
  const std::vector<std::string> mismatches = kindMismatches(plain, extracted);
  EXPECT_TRUE(mismatches.empty()) << listed(mismatches);
}

INSTANTIATE_TEST_SUITE_P(EveryCell, AgeKinds, ::testing::ValuesIn(allCells),
                         [](const ::testing::TestParamInfo<std::string>& info) { return info.param; });

TEST(AgeKindsCells, ListIsTheMakefiles) {
  std::ifstream makefile(source("Makefile"));
  ASSERT_TRUE(makefile) << source("Makefile");
  for (std::string line; std::getline(makefile, line);) {
    std::istringstream words(line);
    std::string name, assign, cell;
    words >> name >> assign;
    if (name != "ALL_CELLS" || assign != ":=") continue;
    std::vector<std::string> cells;
    while (words >> cell) cells.push_back(cell);
    EXPECT_EQ(cells, allCells);
    return;
  }
  FAIL() << "no ALL_CELLS := line in " << source("Makefile");
}

// A MOVED GATE IS FOUND

TEST(AgeKindsCells, MovedGateIsFound) {
  const AgedNetlist plain = agedPlain("a221oi_1");
  AgedNetlist extracted = agedExtracted("a221oi_1", "moved_gate");
  ASSERT_TRUE(kindMismatches(plain, extracted).empty());

  // B1's pfet goes over to B2, its partner in the parallel pair. A gate moved across the stack
  // can drive Y to both rails, which the ageing rejects before any comparison.
  auto pfet = std::find_if(extracted.subckt.devices.begin(), extracted.subckt.devices.end(),
                           [](const KitDevice& device) { return device.isPfet() && device.gate == "B1"; });
  ASSERT_NE(pfet, extracted.subckt.devices.end());
  pfet->gate = "B2";

  const AgedNetlist moved = aged(extracted.subckt);
  const std::vector<std::string> mismatches = kindMismatches(plain, moved);
  ASSERT_FALSE(mismatches.empty()) << pfet->name << " moved from B1 to B2";
  EXPECT_NE(listed(mismatches).find("only in the kit's netlist: sky130_fd_pr__pfet_01v8_hvt gate B1"), std::string::npos)
      << listed(mismatches);
}
