#include "kit/kit.h"
#include "logic/function.h"
#include "stress/stress.h"
#include "test_paths.h"

#include <gtest/gtest.h>

#include <cstdlib>
#include <map>

namespace {

std::string source(const std::string& name) { return std::string(DC_SOURCE_DIR) + "/" + name; }

dc::KitPaths kit() {
  const char* root = std::getenv("PDK_ROOT");
  const char* pdk = std::getenv("PDK");
  if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set: the stress tests read sky130_fd_sc_hd from $PDK_ROOT/$PDK");
  return dc::findKit("sky130_fd_sc_hd", root, pdk && *pdk ? pdk : "sky130A");
}

// The paper gives SP, the chance that a PMOS input is low; missions give P(pin = 1)
std::map<std::string, double> fromSp(double a, double b, double c) { return {{"a", 1 - a}, {"b", 1 - b}, {"c", 1 - c}}; }

dc::CellStress structure(const std::string& which, const std::map<std::string, double>& probabilities) {
  auto subckt = dc::readSubckt(source("tests/cases/aoi_structure_" + which + ".sp"), "aoi_structure_" + which);
  return dc::cellStress(subckt, {"a", "b", "c"}, probabilities);
}

double pdOf(const dc::CellStress& stress, const std::string& device, bool exact = false) {
  for (const auto& row : stress.devices)
    if (row.device == device) return exact ? row.exactPd : row.agingPd;
  throw std::runtime_error("no device " + device);
}

}  // namespace

TEST(StressConversion, StaticProbabilityToPmosOn) {
  EXPECT_DOUBLE_EQ(dc::pmosOnProbability(7.0 / 8), 1.0 / 8);   // P(pin = 1) = 7/8 leaves the pfet on 1/8 of the time
  EXPECT_DOUBLE_EQ(dc::pmosOnProbability(0.0), 1.0);
  EXPECT_THROW(dc::pmosOnProbability(1.01), dc::StressError);
  EXPECT_THROW(dc::pmosOnProbability(-0.01), dc::StressError);
}

TEST(StressPaperTables, Table1EqualProbabilities) {
  EXPECT_NEAR(structure("a", fromSp(0.5, 0.5, 0.5)).totalPaperPd, 1.25, 1e-12);
  EXPECT_NEAR(structure("b", fromSp(0.5, 0.5, 0.5)).totalPaperPd, 1.0, 1e-12);
}

constexpr const char* highestBranch = "the parallel branches above a device must give their highest value";

TEST(StressPaperTables, Table2UnequalProbabilities) {
  auto a = structure("a", fromSp(7.0 / 8, 1.0 / 8, 1.0 / 16));
  auto b = structure("b", fromSp(7.0 / 8, 1.0 / 8, 1.0 / 16));
  EXPECT_NEAR(a.totalPaperPd, 19.0 / 64, 1e-12) << highestBranch;
  EXPECT_NEAR(b.totalPaperPd, 133.0 / 128, 1e-12);
  EXPECT_NEAR(pdOf(a, "Xpa"), 7.0 / 64, 1e-12);    // 7/8 times the higher of b and c
  EXPECT_NEAR(pdOf(b, "Xpc"), 7.0 / 128, 1e-12);
}

TEST(StressPaperTables, Table2WithBAndCSwapped) {
  auto a = structure("a", fromSp(7.0 / 8, 1.0 / 16, 1.0 / 8));
  auto b = structure("b", fromSp(7.0 / 8, 1.0 / 16, 1.0 / 8));
  EXPECT_NEAR(a.totalPaperPd, 19.0 / 64, 1e-12) << highestBranch;
  EXPECT_NEAR(b.totalPaperPd, 133.0 / 128, 1e-12);
  EXPECT_NEAR(pdOf(a, "Xpa"), 7.0 / 64, 1e-12);
}

TEST(StressKitCells, Mux2i2A0BelowMostlyOffSelect) {
  auto paths = kit();
  auto subckt = dc::readSubckt(paths.spice, "sky130_fd_sc_hd__mux2i_2");
  auto stress = dc::cellStress(subckt, {"A0", "A1", "S"}, {{"A0", 0.5}, {"A1", 0.5}, {"S", 0.9}});
  EXPECT_NEAR(pdOf(stress, "X5"), 0.05, 1e-12);
  EXPECT_NEAR(pdOf(stress, "X11"), 0.05, 1e-12);
  EXPECT_GT(pdOf(stress, "X5", true), 0.05);   // Y is often held high by the A1 branch
}

TEST(StressKitCells, Xor3TransmissionGatesTakeTheExactFigure) {
  auto paths = kit();
  auto subckt = dc::readSubckt(paths.spice, "sky130_fd_sc_hd__xor3_1");
  auto half = dc::cellStress(subckt, {"A", "B", "C"}, {{"A", 0.5}, {"B", 0.5}, {"C", 0.5}});
  EXPECT_NEAR(pdOf(half, "X0"), 0.25, 1e-12);
  EXPECT_NEAR(pdOf(half, "X0"), pdOf(half, "X0", true), 1e-15);
  EXPECT_NEAR(pdOf(half, "X16"), pdOf(half, "X16", true), 1e-15);
  auto skewed = dc::cellStress(subckt, {"A", "B", "C"}, {{"A", 0.9}, {"B", 0.9}, {"C", 0.5}});
  EXPECT_NEAR(pdOf(skewed, "X16"), 0.010, 1e-12);
  EXPECT_NEAR(pdOf(skewed, "X0"), pdOf(skewed, "X0", true), 1e-15);
  for (const auto& row : half.devices) {
    if (row.device == "X0" || row.device == "X4" || row.device == "X9" || row.device == "X16") {
      EXPECT_TRUE(row.transmissionGate) << row.device;
    }
  }
}

TEST(StressKitCells, A221oi1TopAgreesAndLowerDiffers) {
  auto paths = kit();
  auto subckt = dc::readSubckt(paths.spice, "sky130_fd_sc_hd__a221oi_1");
  auto stress = dc::cellStress(subckt, {"A1", "A2", "B1", "B2", "C1"},
                               {{"A1", 0.5}, {"A2", 0.5}, {"B1", 0.5}, {"B2", 0.5}, {"C1", 0.5}});
  EXPECT_NEAR(pdOf(stress, "X2"), 0.5, 1e-12);          // A1 at the top of the stack
  EXPECT_NEAR(pdOf(stress, "X2", true), 0.5, 1e-12);
  EXPECT_NEAR(pdOf(stress, "X5"), 0.25, 1e-12);         // B1: the paper's maximum over A1 and A2
  EXPECT_NEAR(pdOf(stress, "X5", true), 0.375, 1e-12);  // both A pfets on together raise it
  EXPECT_GT(stress.nodes.floatingShare, 0);             // the stack node floats when A1 = A2 = 1, B1 = B2 = 1
}

TEST(StressKitCells, EvaluatorGivesTheShippedFunctionOfEveryCentralCell) {
  auto paths = kit();
  dc::KitLiberty liberty(paths.liberty("tt_025C_1v80"));
  for (const std::string cell : {"a221oi_1", "nand4b_4", "mux2i_2", "fa_1", "xor3_1", "clkinv_8"}) {
    const std::string name = "sky130_fd_sc_hd__" + cell;
    auto kitCell = liberty.cell(name);
    auto subckt = dc::readSubckt(paths.spice, name);
    std::vector<std::string> inputs;
    for (const auto& pin : kitCell.pins)
      if (pin.direction == "input") inputs.push_back(pin.name);
    dc::SwitchLevel evaluator(subckt, inputs);
    for (std::size_t vector = 0; vector < evaluator.vectorCount(); ++vector) {
      auto levels = evaluator.evaluate(vector);
      std::map<std::string, bool> values;
      for (std::size_t k = 0; k < inputs.size(); ++k) values[inputs[k]] = (vector >> (inputs.size() - 1 - k)) & 1;
      for (const auto& pin : kitCell.pins) {
        if (pin.direction != "output") continue;
        bool expected = dc::BoolFunction::parse(pin.function).eval(values);
        EXPECT_EQ(levels.at(pin.name), expected ? dc::Level::High : dc::Level::Low)
            << name << " " << pin.name << " vector " << vector;
      }
    }
  }
}

TEST(StressInputs, BadProbabilityOrNetlistFails) {
  auto subckt = dc::readSubckt(source("tests/cases/aoi_structure_a.sp"), "aoi_structure_a");
  EXPECT_THROW(dc::cellStress(subckt, {"a", "b", "c"}, {{"a", 1.01}, {"b", 0.5}, {"c", 0.5}}), dc::StressError);
  EXPECT_THROW(dc::cellStress(subckt, {"a", "b", "c"}, {{"a", -0.01}, {"b", 0.5}, {"c", 0.5}}), dc::StressError);
  EXPECT_THROW(dc::cellStress(subckt, {"a", "b", "c"}, {{"a", 0.5}, {"b", 0.5}}), dc::StressError);
  EXPECT_THROW(dc::readSubckt(source("tests/cases/kit/garbled.sp"), "garbled"), dc::KitError);
  EXPECT_THROW(dc::readSubckt(source("tests/cases/absent.sp"), "aoi_structure_a"), dc::KitError);
}

TEST(StressInputs, VectorPastTheLastFails) {
  auto subckt = dc::readSubckt(source("tests/cases/aoi_structure_a.sp"), "aoi_structure_a");
  dc::SwitchLevel evaluator(subckt, {"a", "b", "c"});
  ASSERT_EQ(evaluator.vectorCount(), 8u);
  try {
    evaluator.evaluate(evaluator.vectorCount());
    ADD_FAILURE() << "vector " << evaluator.vectorCount() << " was evaluated";
  } catch (const dc::StressError& error) {
    std::string message = error.what();
    EXPECT_NE(message.find("no such input vector"), std::string::npos) << message;
    EXPECT_NE(message.find("aoi_structure_a"), std::string::npos) << message;
  }
  // The last vector, a = b = c = 1, pulls Y low
  std::map<std::string, dc::Level> last;
  ASSERT_NO_THROW(last = evaluator.evaluate(evaluator.vectorCount() - 1));
  EXPECT_EQ(last.at("Y"), dc::Level::Low);
}

TEST(StressInputs, ShortedNodeOrFloatingGateFails) {
  // An nfet held on by VPWR fights the pfet whenever A is low
  dc::KitSubckt shorted;
  shorted.name = "shorted";
  shorted.ports = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};
  shorted.devices.push_back({"X0", "Y", "A", "VPWR", "VPB", "sky130_fd_pr__pfet_01v8_hvt", ""});
  shorted.devices.push_back({"X1", "Y", "VPWR", "VGND", "VNB", "sky130_fd_pr__nfet_01v8", ""});
  EXPECT_THROW(dc::cellStress(shorted, {"A"}, {{"A", 0.5}}), dc::StressError);

  dc::KitSubckt floatingGate;
  floatingGate.name = "floating_gate";
  floatingGate.ports = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};
  floatingGate.devices.push_back({"X0", "n1", "A", "VPWR", "VPB", "sky130_fd_pr__pfet_01v8_hvt", ""});
  floatingGate.devices.push_back({"X1", "Y", "n1", "VPWR", "VPB", "sky130_fd_pr__pfet_01v8_hvt", ""});
  floatingGate.devices.push_back({"X2", "Y", "A", "VGND", "VNB", "sky130_fd_pr__nfet_01v8", ""});
  EXPECT_THROW(dc::cellStress(floatingGate, {"A"}, {{"A", 0.5}}), dc::StressError);
}
