#include "age/age.h"
#include "kit/kit.h"
#include "kit_inputs.h"
#include "logic/function.h"
#include "mission/mission.h"
#include "stress/pin_orders.h"
#include "stress/stress.h"
#include "test_paths.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

namespace {

// SHARED INPUTS

using kit_inputs::shippedKit;
using kit_inputs::source;

const dc::KitLiberty& typicalLiberty() {
  static const dc::KitLiberty liberty(shippedKit().liberty("tt_025C_1v80"));
  return liberty;
}

const dc::AgeingModel& committedModel() {
  static const dc::AgeingModel model =
      dc::readAgeingModel(source("models/nbti_rd.toml"), source("models/nbti_calibrated.toml"));
  return model;
}

struct KitCellView {
  dc::KitSubckt subckt;
  dc::KitCell cell;
  std::vector<std::string> inputs;                    // ports as drawn
  std::map<std::string, dc::BoolFunction> outputs;
};

KitCellView kitCell(const std::string& shortName) {
  const std::string name = "sky130_fd_sc_hd__" + shortName;
  KitCellView view;
  view.subckt = dc::readSubckt(shippedKit().spice, name);
  view.cell = typicalLiberty().cell(name);
  view.inputs = dc::subcktInputs(view.subckt);
  for (const auto& pin : view.cell.pins)
    if (pin.direction == "output") view.outputs.emplace(pin.name, dc::BoolFunction::parse(pin.function));
  return view;
}

// The stress and temperature of nbti_10y_sine25C125C_p50, with one cell's own probabilities
std::string sineMissionText(const std::string& cellTable) {
  return "[stress]\nlifetime_years = 10\nvdd = 1.8\n\n"
         "[temperature]\nprofile = \"sinusoid\"\ntref_c = 25\ntmax_c = 125\nfrequency_hz = 0.001\n\n"
         "[operating]\nprocess = \"tt\"\nvdd = 1.8\ntemp_c = 25\n\n"
         "[probability]\ndefault = 0.5\n" +
         cellTable + "\n";
}

dc::Mission sineMission(const std::string& cellTable, const std::string& name) {
  return dc::parseMission(sineMissionText(cellTable), name + ".toml");
}

// The pin that carries one input's signal under an order
std::string pinOf(const dc::PinOrder& order, const std::vector<std::string>& inputs, const std::string& signal) {
  const auto at = std::find(inputs.begin(), inputs.end(), signal);
  return order.pins.at(static_cast<std::size_t>(at - inputs.begin()));
}

dc::CellStress structure(const std::string& which) {
  // Table 2 gives SP(a) = 7/8, SP(b) = 1/8, SP(c) = 1/16, so P(pin = 1) is one less each
  const std::map<std::string, double> table2{{"a", 1.0 / 8}, {"b", 7.0 / 8}, {"c", 15.0 / 16}};
  auto subckt = dc::readSubckt(source("tests/cases/aoi_structure_" + which + ".sp"), "aoi_structure_" + which);
  return dc::cellStress(subckt, {"a", "b", "c"}, table2);
}

dc::OrderStress entry(const std::string& label, double totalPd, double largestShiftMv = 0, double meanShiftMv = 0) {
  dc::OrderStress order;
  order.label = label;
  order.totalPd = totalPd;
  order.largestShiftMv = largestShiftMv;
  order.meanShiftMv = meanShiftMv;
  return order;
}

}  // namespace

// THE PAPER'S AOI STRUCTURES

TEST(PinOrderPaper, Table2TotalsAndStructureAFirstEitherWay) {
  const dc::CellStress a = structure("a");
  const dc::CellStress b = structure("b");
  EXPECT_NEAR(a.totalPaperPd, 19.0 / 64, 1e-12);
  EXPECT_NEAR(b.totalPaperPd, 133.0 / 128, 1e-12);

  std::vector<dc::OrderStress> bFirst{entry("structure (b)", b.totalPaperPd), entry("structure (a)", a.totalPaperPd)};
  dc::rankOrders(bFirst);
  EXPECT_EQ(bFirst.front().label, "structure (a)");
  EXPECT_NEAR(bFirst.front().totalPd, 19.0 / 64, 1e-12);

  std::vector<dc::OrderStress> aFirst{entry("structure (a)", a.totalPaperPd), entry("structure (b)", b.totalPaperPd)};
  dc::rankOrders(aFirst);
  EXPECT_EQ(aFirst.front().label, "structure (a)");
  EXPECT_EQ(aFirst.back().label, "structure (b)");
}

TEST(PinOrderPaper, TiesKeepTheOrderAsGiven) {
  std::vector<dc::OrderStress> orders{entry("first", 1.0), entry("low", 0.5), entry("second", 1.0)};
  dc::rankOrders(orders);
  ASSERT_EQ(orders.size(), 3u);
  EXPECT_EQ(orders[0].label, "low");
  EXPECT_EQ(orders[1].label, "first");
  EXPECT_EQ(orders[2].label, "second");
}

// RANKING FOLLOWS THE MISSION

TEST(PinOrderRanking, A221oi1SwappedPairProbabilitiesMirrorTheFavouredOrder) {
  const KitCellView view = kitCell("a221oi_1");
  const dc::Mission lowA = sineMission(
      "sky130_fd_sc_hd__a221oi_1 = { A1 = 0.1, A2 = 0.2, B1 = 0.8, B2 = 0.9, C1 = 0.5 }", "nbti_10y_sine25C125C_low_a");
  const dc::Mission highA = sineMission(
      "sky130_fd_sc_hd__a221oi_1 = { A1 = 0.8, A2 = 0.9, B1 = 0.1, B2 = 0.2, C1 = 0.5 }", "nbti_10y_sine25C125C_high_a");
  const auto lowOrders = dc::cellPinOrders(lowA, view.subckt, view.cell, committedModel());
  const auto highOrders = dc::cellPinOrders(highA, view.subckt, view.cell, committedModel());
  ASSERT_EQ(lowOrders.size(), 8u);
  ASSERT_EQ(highOrders.size(), 8u);

  // A pair mostly low: its pfets stay on, so the signals belong below the B pair
  const dc::OrderStress& lowBest = lowOrders.front();
  EXPECT_EQ(pinOf(lowBest.order, view.inputs, "A1").substr(0, 1), "B") << lowBest.label;
  EXPECT_EQ(pinOf(lowBest.order, view.inputs, "A2").substr(0, 1), "B") << lowBest.label;
  EXPECT_EQ(pinOf(lowOrders.back().order, view.inputs, "A1").substr(0, 1), "A") << lowOrders.back().label;

  // The mirrored mission keeps the A signals on the A pins
  const dc::OrderStress& highBest = highOrders.front();
  EXPECT_EQ(pinOf(highBest.order, view.inputs, "A1").substr(0, 1), "A") << highBest.label;
  EXPECT_EQ(pinOf(highBest.order, view.inputs, "A2").substr(0, 1), "A") << highBest.label;
  EXPECT_EQ(pinOf(highOrders.back().order, view.inputs, "A1").substr(0, 1), "B") << highOrders.back().label;

  // Both favoured orders put the same probabilities on the same pins
  for (const auto* best : {&lowBest, &highBest}) {
    const std::set<double> topPair{best->probabilities.at("A1"), best->probabilities.at("A2")};
    EXPECT_EQ(topPair, (std::set<double>{0.8, 0.9})) << best->label;
  }
  EXPECT_NEAR(lowBest.totalPd, 0.73, 1e-12);
  EXPECT_NEAR(highBest.totalPd, 0.73, 1e-12);
  EXPECT_NEAR(lowOrders.back().totalPd, 2.06, 1e-12);
  EXPECT_LT(lowBest.largestShiftMv, lowOrders.back().largestShiftMv);
}

// Every order of B, C and D wires the same multiset of PD onto nand4b_4's parallel pfets, so
// the sums tie and the ranking must keep the legal orders as enumerated.
TEST(PinOrderRanking, Nand4b4TiedOrdersKeepTheOrderAsGiven) {
  const KitCellView view = kitCell("nand4b_4");
  const dc::Mission mission = sineMission("sky130_fd_sc_hd__nand4b_4 = { A_N = 0.5, B = 0.2, C = 0.5, D = 0.9 }",
                                          "nbti_10y_sine25C125C_nand4b");
  const auto ranked = dc::cellPinOrders(mission, view.subckt, view.cell, committedModel());
  const auto legal = dc::legalPinOrders(view.inputs, view.outputs);
  ASSERT_EQ(ranked.size(), legal.size());
  for (std::size_t k = 0; k < ranked.size(); ++k) {
    EXPECT_NEAR(ranked[k].totalPd, 8.1, 1e-12) << ranked[k].label;
    EXPECT_EQ(ranked[k].label, legal[k].label(view.inputs)) << "rank " << k + 1;
  }
}

// LEGAL ORDERS FROM THE FUNCTION STRINGS

TEST(LegalPinOrders, Clkinv8HasOneOrder) {
  const KitCellView view = kitCell("clkinv_8");
  const auto orders = dc::legalPinOrders(view.inputs, view.outputs);
  ASSERT_EQ(orders.size(), 1u);
  EXPECT_EQ(orders[0].pins, std::vector<std::string>{"A"});
}

TEST(LegalPinOrders, Nand4b4KeepsAnOnItsPinAndPermutesBcd) {
  const KitCellView view = kitCell("nand4b_4");
  ASSERT_EQ(view.inputs, (std::vector<std::string>{"A_N", "B", "C", "D"}));
  const auto orders = dc::legalPinOrders(view.inputs, view.outputs);
  ASSERT_EQ(orders.size(), 6u);
  std::set<std::vector<std::string>> distinct;
  for (const auto& order : orders) {
    EXPECT_EQ(pinOf(order, view.inputs, "A_N"), "A_N") << order.label(view.inputs);
    std::vector<std::string> rest(order.pins.begin() + 1, order.pins.end());
    std::sort(rest.begin(), rest.end());
    EXPECT_EQ(rest, (std::vector<std::string>{"B", "C", "D"}));
    distinct.insert(order.pins);
  }
  EXPECT_EQ(distinct.size(), 6u);
}

TEST(LegalPinOrders, A221oi1HasEightOrdersAndC1StaysPut) {
  const KitCellView view = kitCell("a221oi_1");
  ASSERT_EQ(view.inputs, (std::vector<std::string>{"A1", "A2", "B1", "B2", "C1"}));
  const auto orders = dc::legalPinOrders(view.inputs, view.outputs);
  ASSERT_EQ(orders.size(), 8u);
  const std::set<std::string> aPins{"A1", "A2"}, bPins{"B1", "B2"};
  std::set<std::vector<std::string>> distinct;
  for (const auto& order : orders) {
    EXPECT_EQ(pinOf(order, view.inputs, "C1"), "C1") << order.label(view.inputs);

    // The pairs move as wholes
    const std::set<std::string> aSignals{order.pins[0], order.pins[1]};
    const std::set<std::string> bSignals{order.pins[2], order.pins[3]};
    EXPECT_TRUE((aSignals == aPins && bSignals == bPins) || (aSignals == bPins && bSignals == aPins))
        << order.label(view.inputs);
    distinct.insert(order.pins);
  }
  EXPECT_EQ(distinct.size(), 8u);
}

TEST(LegalPinOrders, Fa1HasSixOrders) {
  const KitCellView view = kitCell("fa_1");
  ASSERT_EQ(view.outputs.size(), 2u);   // COUT and SUM
  EXPECT_EQ(dc::legalPinOrders(view.inputs, view.outputs).size(), 6u);
}

TEST(LegalPinOrders, Mux2i2HasOneOrder) {
  const KitCellView view = kitCell("mux2i_2");
  EXPECT_EQ(dc::legalPinOrders(view.inputs, view.outputs).size(), 1u);
}

TEST(LegalPinOrders, Nand21HasTwoOrders) {
  const KitCellView view = kitCell("nand2_1");
  const auto orders = dc::legalPinOrders(view.inputs, view.outputs);
  ASSERT_EQ(orders.size(), 2u);
  EXPECT_EQ(orders[1].label(view.inputs), "A on B, B on A");
}

TEST(LegalPinOrders, AsDrawnComesFirst) {
  for (const std::string cell : {"clkinv_8", "nand2_1", "nand4b_4", "a221oi_1", "fa_1", "mux2i_2"}) {
    const KitCellView view = kitCell(cell);
    const auto orders = dc::legalPinOrders(view.inputs, view.outputs);
    ASSERT_FALSE(orders.empty()) << cell;
    EXPECT_EQ(orders[0].pins, view.inputs) << cell;
    EXPECT_EQ(orders[0].label(view.inputs), "as drawn") << cell;
  }
}

TEST(LegalPinOrders, OutputNamingAPinOutsideTheInputsFails) {
  const std::map<std::string, dc::BoolFunction> outputs{{"Y", dc::BoolFunction::parse("!(A&C)")}};
  EXPECT_THROW(dc::legalPinOrders({"A", "B"}, outputs), dc::StressError);
}

TEST(LegalPinOrders, MoreThanEightInputsFail) {
  const std::vector<std::string> nine{"A1", "A2", "A3", "A4", "A5", "A6", "A7", "A8", "A9"};
  const std::map<std::string, dc::BoolFunction> outputs{
      {"Y", dc::BoolFunction::parse("!(A1&A2&A3&A4&A5&A6&A7&A8&A9)")}};
  EXPECT_THROW(dc::legalPinOrders(nine, outputs), dc::StressError);
}

// BAD MISSIONS

TEST(CellPinOrdersInputs, MissingMissionFileFails) {
  EXPECT_THROW(dc::readMission(source("tests/cases/pin_orders/absent.toml")), dc::MissionError);
}

TEST(CellPinOrdersInputs, GarbledProbabilityFailsWhenParsed) {
  EXPECT_THROW(sineMission("sky130_fd_sc_hd__a221oi_1 = { A1 = 1.5 }", "over"), dc::MissionError);
  EXPECT_THROW(sineMission("sky130_fd_sc_hd__a221oi_1 = { A1 = \"half\" }", "text"), dc::MissionError);
  EXPECT_THROW(sineMission("sky130_fd_sc_hd__a221oi_1 = { A1 = 0.5, A2 = }", "broken"), dc::MissionError);
}

TEST(CellPinOrdersInputs, FreshOrWhatIfMissionFails) {
  const KitCellView view = kitCell("a221oi_1");
  const dc::Mission fresh = dc::readMission(source("missions/tt_025C_1v80.toml"));
  ASSERT_EQ(fresh.kind, dc::MissionKind::Fresh);
  EXPECT_THROW(dc::cellPinOrders(fresh, view.subckt, view.cell, committedModel()), dc::StressError);
  const dc::Mission whatIf = dc::readMission(source("missions/whatif_pfet_50mv.toml"));
  EXPECT_THROW(dc::cellPinOrders(whatIf, view.subckt, view.cell, committedModel()), dc::StressError);
}

TEST(CellPinOrdersInputs, ProbabilityOfAPinTheCellLacksFails) {
  const KitCellView view = kitCell("a221oi_1");
  const dc::Mission mission = sineMission("sky130_fd_sc_hd__a221oi_1 = { D1 = 0.3 }", "nbti_10y_sine25C125C_d1");
  EXPECT_THROW(dc::cellPinOrders(mission, view.subckt, view.cell, committedModel()), dc::MissionError);
}

// SUM OF PD FROM THE PAPER'S RULE

// a221oi_1 pulls Y up through A1 (X2) || A2 (X8) from VPWR to a_193_297#, then B1 (X5) || B2 (X9)
// down to a_109_297#, then C1 (X7) to Y. Every pfet is a stack device and none shares both
// channel nodes with an nfet.
TEST(PinOrderHandPd, A221oi1CrossedPairExchange) {
  const KitCellView view = kitCell("a221oi_1");
  using Channel = std::set<std::string>;
  const std::map<std::string, std::pair<std::string, Channel>> pullUp{
      {"X2", {"A1", {"VPWR", "a_193_297#"}}},      {"X8", {"A2", {"VPWR", "a_193_297#"}}},
      {"X5", {"B1", {"a_193_297#", "a_109_297#"}}}, {"X9", {"B2", {"a_193_297#", "a_109_297#"}}},
      {"X7", {"C1", {"a_109_297#", "Y"}}}};
  std::size_t pfets = 0;
  for (const auto& device : view.subckt.devices) {
    if (!device.isPfet()) continue;
    ++pfets;
    ASSERT_TRUE(pullUp.count(device.name)) << device.name;
    EXPECT_EQ(device.gate, pullUp.at(device.name).first) << device.name;
    EXPECT_EQ((Channel{device.drain, device.source}), pullUp.at(device.name).second) << device.name;
  }
  ASSERT_EQ(pfets, pullUp.size());

  const dc::Mission mission =
      sineMission("sky130_fd_sc_hd__a221oi_1 = { A1 = 0.3, A2 = 0.6, B1 = 0.15, B2 = 0.8, C1 = 0.45 }",
                  "nbti_10y_sine25C125C_hand");
  const auto orders = dc::cellPinOrders(mission, view.subckt, view.cell, committedModel());
  const std::vector<std::string> crossed{"B2", "B1", "A1", "A2", "C1"};
  const auto found = std::find_if(orders.begin(), orders.end(),
                                  [&](const dc::OrderStress& order) { return order.order.pins == crossed; });
  ASSERT_NE(found, orders.end());
  EXPECT_EQ(found->label, "A1 on B2, A2 on B1, B1 on A1, B2 on A2");

  // Signals carried onto their new pins
  const std::map<std::string, double> onPins{{"A1", 0.15}, {"A2", 0.8}, {"B1", 0.6}, {"B2", 0.3}, {"C1", 0.45}};
  for (const auto& [pin, probability] : onPins) EXPECT_DOUBLE_EQ(found->probabilities.at(pin), probability) << pin;

  // The paper's rule, from VPWR down
  auto sp = [&](const std::string& pin) { return 1 - onPins.at(pin); };
  const double aLevel = std::max(sp("A1"), sp("A2"));
  const double bLevel = std::max(sp("B1"), sp("B2"));
  const std::map<std::string, double> handPd{{"X2", sp("A1")},
                                             {"X8", sp("A2")},
                                             {"X5", sp("B1") * aLevel},
                                             {"X9", sp("B2") * aLevel},
                                             {"X7", sp("C1") * bLevel * aLevel}};
  double handTotal = 0;
  for (const auto& [device, pd] : handPd) handTotal += pd;
  EXPECT_NEAR(handTotal, 0.85 + 0.2 + 0.34 + 0.595 + 0.32725, 1e-12);
  EXPECT_NEAR(found->totalPd, handTotal, 1e-12);

  // Device by device, to name the culprit when the sums part
  const dc::CellStress stress = dc::cellStress(view.subckt, view.inputs, found->probabilities);
  for (const auto& row : stress.devices) {
    EXPECT_FALSE(row.transmissionGate) << row.device;
    EXPECT_NEAR(row.paperPd, handPd.at(row.device), 1e-12) << row.device;
  }
}

// THE REPORT SECTION

TEST(PinOrderSection, NamesTheFavouredOrderAndTheSaving) {
  dc::Mission mission;
  mission.name = "nbti_10y_sine25C125C_p50";
  const std::vector<std::string> inputs{"A", "B"};
  auto best = entry("A on B, B on A", 0.75, 12.0, 9.0);
  best.probabilities = {{"A", 0.9}, {"B", 0.25}};
  auto worst = entry("as drawn", 1.25, 20.0, 11.5);
  worst.probabilities = {{"A", 0.25}, {"B", 0.9}};
  const std::string text = dc::pinOrderSection("sky130_fd_sc_hd__nand2_1", mission, {best, worst}, inputs);
  EXPECT_NE(text.find("### nand2_1 at nbti_10y_sine25C125C_p50"), std::string::npos) << text;
  EXPECT_NE(text.find("The mission favours A on B, B on A. Against as drawn it saves 0.5000 of the sum of PD (40.0 %), "
                      "8.0 mV of the largest shift and 2.5 mV of the mean."),
            std::string::npos)
      << text;
}

TEST(PinOrderSection, SingleOrderSaysOneOrderOnly) {
  dc::Mission mission;
  mission.name = "nbti_10y_sine25C125C_p50";
  auto only = entry("as drawn", 0.5, 14.2, 14.2);
  only.probabilities = {{"A", 0.5}};
  const std::string text = dc::pinOrderSection("sky130_fd_sc_hd__clkinv_8", mission, {only}, {"A"});
  EXPECT_NE(text.find("One order only, as drawn: sum of PD 0.5000"), std::string::npos) << text;
  EXPECT_EQ(text.find("favours"), std::string::npos) << text;
}

TEST(PinOrderSection, EqualSumsStressTheCellAlike) {
  dc::Mission mission;
  mission.name = "nbti_10y_sine25C125C_p50";
  auto drawn = entry("as drawn", 1.0, 15.0, 15.0);
  drawn.probabilities = {{"A", 0.5}, {"B", 0.5}};
  auto swapped = entry("A on B, B on A", 1.0, 15.0, 15.0);
  swapped.probabilities = {{"A", 0.5}, {"B", 0.5}};
  const std::string text = dc::pinOrderSection("sky130_fd_sc_hd__nand2_1", mission, {drawn, swapped}, {"A", "B"});
  EXPECT_NE(text.find("Every order stresses the cell alike"), std::string::npos) << text;
  EXPECT_EQ(text.find("favours"), std::string::npos) << text;
}

// B, C and D of nand4b_4 each drive four pfets on VPWR, so every order wires the same multiset of
// PD and the cell ages alike under any order, whatever the probabilities.
TEST(PinOrderSection, Nand4b4ParallelInputsStressTheCellAlike) {
  const KitCellView view = kitCell("nand4b_4");
  const dc::Mission mission = sineMission("sky130_fd_sc_hd__nand4b_4 = { A_N = 0.5, B = 0.2, C = 0.5, D = 0.9 }",
                                          "nbti_10y_sine25C125C_nand4b");
  const auto orders = dc::cellPinOrders(mission, view.subckt, view.cell, committedModel());
  ASSERT_EQ(orders.size(), 6u);
  const std::string text = dc::pinOrderSection(view.cell.name, mission, orders, view.inputs);
  EXPECT_NE(text.find("Every order stresses the cell alike"), std::string::npos) << text;
}

// THE COMMAND LINE

namespace {

// The "Made by" line of a report that duty-corner pin-orders writes in its own folder
std::string pinOrdersCommand(const std::string& folder, const std::string& options) {
  namespace fs = std::filesystem;
  const fs::path work = fs::path(DC_BINARY_DIR) / "pin_order_runs" / folder;
  fs::remove_all(work);
  fs::create_directories(work);
  const std::string report = (work / "pin_orders.md").string();
  const std::string command = "cd " + std::string(DC_SOURCE_DIR) + " && " + std::string(DC_BINARY_DIR) +
                              "/duty-corner pin-orders --mission missions/nbti_10y_sine25C125C_p50.toml --cells nand2_1" +
                              options + " --work " + (work / "orders").string() + " --out " + report + " > " +
                              (work / "terminal.txt").string() + " 2>&1";
  if (std::system(command.c_str()) != 0) return "failed";
  std::ifstream in(report);
  for (std::string line; std::getline(in, line);)
    if (line.rfind("Made by `", 0) == 0) return line;
  return "no Made by line";
}

}  // namespace

TEST(PinOrderCommand, CharacterisedPairsAreNamedOnlyWhenGiven) {
  const std::string none = pinOrdersCommand("none", "");
  EXPECT_EQ(none, "Made by `duty-corner pin-orders --mission missions/nbti_10y_sine25C125C_p50.toml "
                  "--cells \"nand2_1\"`.");
  // The Makefile passes an empty list where no pair is among its missions
  EXPECT_EQ(pinOrdersCommand("empty", " --characterise \"\""), none);
  // A pair at a mission that is not ranked is named and characterises nothing
  EXPECT_EQ(pinOrdersCommand("other_mission", " --characterise nand2_1@tt_025C_1v80"),
            "Made by `duty-corner pin-orders --mission missions/nbti_10y_sine25C125C_p50.toml "
            "--cells \"nand2_1\" --characterise \"nand2_1@tt_025C_1v80\"`.");
}

TEST(PinOrderCommand, GarbledPairFails) {
  EXPECT_EQ(pinOrdersCommand("garbled", " --characterise nand2_1"), "failed");
  EXPECT_EQ(pinOrdersCommand("no_mission", " --characterise nand2_1@"), "failed");
}
