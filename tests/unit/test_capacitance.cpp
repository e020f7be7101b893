#include "deck/deck.h"
#include "measure/plan.h"
#include "measure/run.h"
#include "measure/tables.h"
#include "test_paths.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace fs = std::filesystem;

namespace {

std::string source(const std::string& name) { return std::string(DC_SOURCE_DIR) + "/" + name; }

// A definition file of the given text in a folder of its own
std::string definitionFile(const std::string& name, const std::string& text) {
  const fs::path dir = fs::path(DC_BINARY_DIR) / "test-capacitance" / "definitions";
  fs::create_directories(dir);
  const fs::path path = dir / (name + ".toml");
  std::ofstream out(path, std::ios::binary | std::ios::trunc);
  out << text;
  if (!out) throw std::runtime_error("cannot write " + path.string());
  return path.string();
}

// The reader's error for the text, or an empty string when it was accepted
std::string refusal(const std::string& name, const std::string& text) {
  const std::string path = definitionFile(name, text);
  try {
    dc::readCapacitanceDefinition(path);
  } catch (const dc::DeckError& error) {
    const std::string message = error.what();
    return message.find(path) == std::string::npos ? "the error does not name the file: " + message : message;
  }
  return "";
}

// Rise and fall thresholds that differ, and slew thresholds that are not mirror images, so that a
// window taken from the other edge, or not mirrored for a falling input, lands elsewhere
dc::KitHeader unevenThresholds() {
  dc::KitHeader header;
  header.vdd = 1.8;
  header.inputRise = 0.4;
  header.inputFall = 0.7;
  header.outputRise = header.outputFall = 0.5;
  header.slewLowerRise = 0.1;
  header.slewUpperRise = 0.7;
  header.slewLowerFall = 0.2;
  header.slewUpperFall = 0.6;
  header.slewDerate = 1;
  return header;
}

// One inverting group from A to Y whose first index point is 0.6 ns, the slew of the window runs,
// so that the whole swing is taken on the same ramp. Its tables are small, so every settle time
// is the 0.5 ns floor.
std::vector<dc::ArcGroup> probeGroups() {
  dc::ArcGroup group;
  group.output = "Y";
  group.related = "A";
  group.timingSense = "negative_unate";
  group.states = {dc::SideState{}};
  group.timing.relatedPin = "A";
  group.timing.timingSense = group.timingSense;
  group.timing.index1 = {0.6, 1.2};
  group.timing.index2 = {0.001, 0.1};
  group.timing.riseDelay = group.timing.fallDelay = {0.01, 0.02, 0.02, 0.03};
  group.timing.riseSlew = group.timing.fallSlew = {0.01, 0.02, 0.02, 0.03};
  return {group};
}

struct EdgeFigures {
  double risePf = 0, fallPf = 0;
};

// Plans the probe cell's capacitance points by the definition, runs their deck in ngspice and
// takes the spreads, as characterise does
EdgeFigures probeCapacitance(const dc::CapacitanceDefinition& definition, const std::string& name) {
  static const dc::KitSubckt subckt{"window_probe", {"A", "VGND", "VNB", "VPB", "VPWR", "Y"}, {}, {}};
  const auto groups = probeGroups();
  dc::BenchSetup setup;
  setup.modelsPath = source("tests/cases/capacitance_window/models.lib.spice");
  setup.process = "tt";
  setup.vdd = 1.8;
  setup.options = dc::readSpiceOptions(source("decks/spice.toml"));
  setup.netlistPath = source("tests/cases/capacitance_window/window_probe.sp");
  setup.subckt = &subckt;
  setup.inputs = {"A"};
  setup.outputs = {"Y"};
  setup.thresholds = unevenThresholds();

  dc::BenchPlan plan = dc::planBench(groups, setup.inputs, definition, setup.thresholds, 1, "window_probe");
  plan.arcDecks.assign(1, {});
  plan.arcSlots.clear();

  dc::BenchRun run;
  run.capacitanceTemplate = dc::readText(source("decks/capacitance.sp"));
  run.capacitanceSource = "decks/capacitance.sp";
  run.what = "window_probe by " + name;
  const fs::path runRoot = fs::path(DC_BINARY_DIR) / "test-capacitance" / name;
  fs::remove_all(runRoot);
  run.pool.runRoot = runRoot.string();
  run.pool.workers = 1;
  std::ostringstream log;
  const dc::BenchValues values = dc::runBench(plan, setup, run, log);

  EdgeFigures figures;
  for (const auto& spread : dc::capacitanceSpreads(groups, plan, values, setup.vdd, "window_probe"))
    (spread.inputRises ? figures.risePf : figures.fallPf) = spread.greatestPf;
  return figures;
}

}  // namespace

// DEFINITION FILE
TEST(CapacitanceDefinition, CommittedFileIsTheOutputWindowAtTheStudysPoint) {
  const auto definition = dc::readCapacitanceDefinition(source("decks/capacitance.toml"));
  EXPECT_EQ(definition.kind, dc::CapacitanceKind::Output);
  EXPECT_DOUBLE_EQ(definition.slewNs, 0.1);
  EXPECT_DOUBLE_EQ(definition.loadPf, 0.005);
}

TEST(CapacitanceDefinition, EachDefinitionIsRead) {
  auto swing = dc::readCapacitanceDefinition(definitionFile("swing", "[capacitance]\ndefinition = \"swing\"\n"));
  EXPECT_EQ(swing.kind, dc::CapacitanceKind::Swing);

  auto delay = dc::readCapacitanceDefinition(
      definitionFile("delay", "[capacitance]\ndefinition = \"delay\"\nslew_ns = 0.1\nload_pf = 0.005\n"));
  EXPECT_EQ(delay.kind, dc::CapacitanceKind::Delay);
  EXPECT_DOUBLE_EQ(delay.slewNs, 0.1);
  EXPECT_DOUBLE_EQ(delay.loadPf, 0.005);

  // An integer slew is a number too; a slew and a load just above zero pass
  auto slew = dc::readCapacitanceDefinition(
      definitionFile("slew", "[capacitance]\ndefinition = \"slew\"\nslew_ns = 1\nload_pf = 1e-9\n"));
  EXPECT_EQ(slew.kind, dc::CapacitanceKind::Slew);
  EXPECT_DOUBLE_EQ(slew.slewNs, 1.0);
  EXPECT_DOUBLE_EQ(slew.loadPf, 1e-9);
  auto fast = dc::readCapacitanceDefinition(
      definitionFile("fast", "[capacitance]\ndefinition = \"slew\"\nslew_ns = 1e-9\nload_pf = 0.005\n"));
  EXPECT_DOUBLE_EQ(fast.slewNs, 1e-9);

  auto output = dc::readCapacitanceDefinition(
      definitionFile("output", "[capacitance]\ndefinition = \"output\"\nslew_ns = 0.05\nload_pf = 0.005\n"));
  EXPECT_EQ(output.kind, dc::CapacitanceKind::Output);
  EXPECT_DOUBLE_EQ(output.slewNs, 0.05);
  EXPECT_DOUBLE_EQ(output.loadPf, 0.005);
}

TEST(CapacitanceDefinition, RefusalsNameTheFile) {
  const std::string window = "[capacitance]\ndefinition = \"delay\"\n";
  const std::vector<std::pair<std::string, std::string>> cases{
      {"unknown_key", window + "slew_ns = 0.1\nload_pf = 0.005\nstep_ns = 0.01\n"},
      {"unknown_table", "[capacitance]\ndefinition = \"swing\"\n[spice]\noptions = \"klu\"\n"},
      {"unknown_definition", "[capacitance]\ndefinition = \"miller\"\n"},
      {"no_definition", "[capacitance]\nslew_ns = 0.1\nload_pf = 0.005\n"},
      {"no_table", "definition = \"swing\"\n"},
      {"not_a_table", "capacitance = \"swing\"\n"},
      {"window_without_slew", window + "load_pf = 0.005\n"},
      {"output_without_load", "[capacitance]\ndefinition = \"output\"\nslew_ns = 0.05\n"},
      {"window_without_load", window + "slew_ns = 0.1\n"},
      {"zero_slew", window + "slew_ns = 0\nload_pf = 0.005\n"},
      {"negative_slew", window + "slew_ns = -0.1\nload_pf = 0.005\n"},
      {"negative_load", window + "slew_ns = 0.1\nload_pf = -1e-9\n"},
      {"zero_load", window + "slew_ns = 0.1\nload_pf = 0\n"},
      {"slew_as_text", window + "slew_ns = \"0.1\"\nload_pf = 0.005\n"},
      {"swing_with_slew", "[capacitance]\ndefinition = \"swing\"\nslew_ns = 0.1\n"},
      {"swing_with_load", "[capacitance]\ndefinition = \"swing\"\nload_pf = 0.005\n"},
      {"garbled", "[capacitance\ndefinition = \"swing\"\n"},
  };
  for (const auto& [name, text] : cases) {
    const std::string why = refusal(name, text);
    EXPECT_NE(why, "") << name << " was accepted";
    EXPECT_EQ(why.find("does not name the file"), std::string::npos) << name << ": " << why;
  }
  const std::string absent = (fs::path(DC_BINARY_DIR) / "test-capacitance" / "absent.toml").string();
  try {
    dc::readCapacitanceDefinition(absent);
    ADD_FAILURE() << "a missing file was accepted";
  } catch (const dc::DeckError& error) {
    EXPECT_NE(std::string(error.what()).find(absent), std::string::npos) << error.what();
  }
}

// WINDOW FROM A HAND-MADE CURRENT
// The probe cell's input is 2 fF to ground with a current source pulling a triangle of 1 uA peak
// over 0.1 to 0.5 ns and one of 3 uA peak over 0.9 to 1.3 ns (0.2 fC and 0.6 fC). Every run is at
// 0.6 ns thresholds to thresholds from 0.1 ns: a rising ramp (10 to 70 %) lasts 1.0 ns, a falling
// one (60 to 20 %) 1.5 ns. The driver supplies the pulled charge on a rising input and takes the
// capacitor's charge less the pulled one on a falling input, so each figure is 2 fF plus or minus
// the pulled charge over the voltage swept.
TEST(CapacitanceWindow, NgspiceChargeOfAHandMadeCurrentMatchesTheHandCalculation) {
  const dc::CapacitanceDefinition delay{dc::CapacitanceKind::Delay, 0.6, 0.005};
  const dc::CapacitanceDefinition slew{dc::CapacitanceKind::Slew, 0.6, 0.005};
  const auto byDelay = probeCapacitance(delay, "delay");
  const auto bySlew = probeCapacitance(slew, "slew");
  const auto bySwing = probeCapacitance(dc::CapacitanceDefinition{}, "swing");

  // Delay, rising: 0.1 to 0.5 ns up to 40 %, the first triangle, 0.72 V swept:
  // (2 fF x 0.72 V + 0.2 fC) / 0.72 V = 1.64 / 0.72 = 2.27778 fF
  EXPECT_NEAR(byDelay.risePf * 1e3, 2.27778, 0.005 * 2.27778);
  // Delay, falling: 0.1 to 0.55 ns down to 70 %, 0.3 of the ramp, the first triangle, 0.54 V swept:
  // (2 fF x 0.54 V - 0.2 fC) / 0.54 V = 0.88 / 0.54 = 1.62963 fF
  EXPECT_NEAR(byDelay.fallPf * 1e3, 1.62963, 0.005 * 1.62963);
  // Slew, rising: 10 to 70 % is 0.2 to 0.8 ns, the first triangle less its 0.025 fC before 0.2 ns,
  // 1.08 V swept: (2 fF x 1.08 V + 0.175 fC) / 1.08 V = 2.335 / 1.08 = 2.16204 fF
  EXPECT_NEAR(bySlew.risePf * 1e3, 2.16204, 0.005 * 2.16204);
  // Slew, falling: 60 to 20 % is ramp shares 0.4 to 0.8, 0.7 to 1.3 ns, the second triangle,
  // 0.72 V swept: (2 fF x 0.72 V - 0.6 fC) / 0.72 V = 0.84 / 0.72 = 1.16667 fF
  EXPECT_NEAR(bySlew.fallPf * 1e3, 1.16667, 0.005 * 1.16667);
  // Swing: both triangles up to the stop time over 1.8 V:
  // rising (3.6 + 0.8) / 1.8 = 2.44444 fF, falling (3.6 - 0.8) / 1.8 = 1.55556 fF
  EXPECT_NEAR(bySwing.risePf * 1e3, 2.44444, 0.005 * 2.44444);
  EXPECT_NEAR(bySwing.fallPf * 1e3, 1.55556, 0.005 * 1.55556);
}

// The probe's output crosses its 50 % threshold where A is at 0.6 V, a third of the way up a rising
// ramp and two thirds of the way down a falling one, away from the input's own thresholds
TEST(CapacitanceWindow, NgspiceChargeUpToTheOutputsCrossingMatchesTheHandCalculation) {
  const dc::CapacitanceDefinition output{dc::CapacitanceKind::Output, 0.6, 0.005};
  const auto byOutput = probeCapacitance(output, "output");

  // Rising: A reaches 0.6 V at 0.1 + 1.0 / 3 = 0.43333 ns. The first triangle has pulled 0.1 fC by
  // 0.3 ns and 0.13333 ns x (1 + 0.33333) / 2 uA = 0.08889 fC after, 0.6 V swept:
  // (2 fF x 0.6 V + 0.18889 fC) / 0.6 V = 1.38889 / 0.6 = 2.31481 fF
  EXPECT_NEAR(byOutput.risePf * 1e3, 2.31481, 0.005 * 2.31481);
  // Falling: A reaches 0.6 V at 0.1 + 1.5 x 2 / 3 = 1.1 ns, after the first triangle (0.2 fC) and the
  // rising half of the second (0.3 fC), 1.2 V swept: (2 fF x 1.2 V - 0.5 fC) / 1.2 V = 1.9 / 1.2 = 1.58333 fF
  EXPECT_NEAR(byOutput.fallPf * 1e3, 1.58333, 0.005 * 1.58333);
}
