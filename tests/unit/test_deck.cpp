#include "deck/deck.h"
#include "test_paths.h"

#include <gtest/gtest.h>

#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace {

dc::KitSubckt twoDevices() {
  dc::KitSubckt subckt;
  subckt.name = "sky130_fd_sc_hd__inv_1";
  subckt.ports = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};
  subckt.devices.push_back({"X0", "VGND", "A", "Y", "VNB", "sky130_fd_pr__nfet_01v8", "w=650000u l=150000u"});
  subckt.devices.push_back({"X1", "VPWR", "A", "Y", "VPB", "sky130_fd_pr__pfet_01v8_hvt", "w=1e+06u l=150000u"});
  return subckt;
}

dc::KitHeader thresholds() {
  dc::KitHeader header;
  header.vdd = 1.8;
  header.slewLowerRise = header.slewLowerFall = 0.2;
  header.slewUpperRise = header.slewUpperFall = 0.8;
  header.inputRise = header.inputFall = header.outputRise = header.outputFall = 0.5;
  header.slewDerate = 1.0;
  return header;
}

std::string source(const std::string& name) { return std::string(DC_SOURCE_DIR) + "/" + name; }

// Levels of the first "alter @SOURCE[pwl] = [ t v t v ... ]" line, in order
std::vector<double> pwlLevels(const std::string& deck, const std::string& sourceName) {
  const std::string head = "alter @" + sourceName + "[pwl] = [ ";
  auto at = deck.find(head);
  if (at == std::string::npos) return {};
  std::istringstream pairs(deck.substr(at + head.size(), deck.find(" ]", at) - at - head.size()));
  std::vector<double> levels;
  double time = 0, level = 0;
  while (pairs >> time >> level) levels.push_back(level);
  return levels;
}

// Edges of a PWL: runs of moves in one direction, however many breakpoints each has
int levelChanges(const std::vector<double>& levels) {
  int edges = 0, direction = 0;
  for (std::size_t k = 1; k < levels.size(); ++k) {
    int now = levels[k] > levels[k - 1] ? 1 : levels[k] < levels[k - 1] ? -1 : 0;
    if (now != 0 && now != direction) ++edges;
    if (now != 0) direction = now;
  }
  return edges;
}

dc::BenchSetup inverterSetup(const dc::KitSubckt& subckt) {
  dc::BenchSetup setup;
  setup.title = "test bench";
  setup.modelsPath = source("tests/cases/decks/models/two_sections.lib.spice");
  setup.process = "tt";
  setup.options = "klu";
  setup.netlistPath = "cell.sp";
  setup.subckt = &subckt;
  setup.inputs = {"A"};
  setup.outputs = {"Y"};
  setup.thresholds = thresholds();
  return setup;
}

// A falling output after a rising input, at one small slew and load
dc::BenchPoint plainPoint() {
  dc::BenchPoint point;
  point.input = "A";
  point.output = "Y";
  point.slewNs = 0.1;
  point.loadPf = 0.001;
  point.settleNs = 2.1;
  point.label = "p";
  return point;
}

// A bench with every deck placeholder around the given run block
std::string smallTemplate(const std::string& runBlock) {
  return "* {{TITLE}}\n* {{PROCESS}} of {{MODEL_LIBRARY}}\n{{MODELS}}.include \"{{NETLIST}}\"\n.temp {{TEMP}}\n"
         ".option {{OPTIONS}}\nvvpwr vpwr 0 {{VDD}}\n{{INSTANCE}}\n{{SOURCES}}{{LOADS}}.control\n* FOR EACH POINT\n" +
         runBlock + "* END EACH POINT\nquit\n.endc\n.end\n";
}

}  // namespace

TEST(AgedNetlist, SourceInSeriesWithEveryPfetGateDeviceSidePositive) {
  std::string text =
      dc::agedSubckt(twoDevices(), dc::NetlistKind::Plain, [](const dc::KitDevice&) { return 0.05; }, {"note"});
  EXPECT_EQ(text.rfind("* netlist kind: plain\n* note\n", 0), 0u);
  EXPECT_NE(text.find(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n"), std::string::npos);
  EXPECT_NE(text.find("Vnbti_X1 X1_nbti A DC 0.05\n"), std::string::npos);
  EXPECT_NE(text.find("X1 VPWR X1_nbti Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"), std::string::npos);
  EXPECT_NE(text.find("X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"), std::string::npos);
  EXPECT_EQ(text.find("Vnbti_X0"), std::string::npos);
  EXPECT_NE(text.find(".ends\n"), std::string::npos);
}

TEST(AgedNetlist, FreshCornerGetsZeroVoltSources) {
  std::string text = dc::agedSubckt(twoDevices(), dc::NetlistKind::Plain, [](const dc::KitDevice&) { return 0.0; }, {});
  EXPECT_NE(text.find("Vnbti_X1 X1_nbti A DC 0\n"), std::string::npos);
}

// A pfet gate moves to its own node, and the capacitors stay on the nets the extraction gave them
TEST(AgedNetlist, ExtractedCapacitorsStayOnTheirNets) {
  dc::KitSubckt subckt = twoDevices();
  subckt.capacitors.push_back({"C0", "A", "VPWR", "0.01682f", 1.682e-17});
  subckt.capacitors.push_back({"C1", "Y", "VNB", "0", 0});
  std::string text =
      dc::agedSubckt(subckt, dc::NetlistKind::Extracted, [](const dc::KitDevice&) { return 0.2; }, {});
  EXPECT_EQ(text.rfind("* netlist kind: extracted\n", 0), 0u);
  EXPECT_NE(text.find("Vnbti_X1 X1_nbti A DC 0.2\n"), std::string::npos);
  EXPECT_NE(text.find("\nC0 A VPWR 0.01682f\nC1 Y VNB 0\n.ends\n"), std::string::npos);
  EXPECT_EQ(text.find("C0 X1_nbti"), std::string::npos);
  EXPECT_EQ(dc::netlistKindOf(text, "t"), dc::NetlistKind::Extracted);
}

TEST(AgedNetlist, KindIsReadBackAndAMissingOrGarbledKindFails) {
  EXPECT_EQ(dc::netlistKindOf("* netlist kind: plain\n.subckt a\n.ends\n", "t"), dc::NetlistKind::Plain);
  EXPECT_THROW(dc::netlistKindOf(".subckt a\n.ends\n", "t"), dc::DeckError);
  EXPECT_THROW(dc::netlistKindOf("* netlist kind: rc\n", "t"), dc::DeckError);
  EXPECT_THROW(dc::netlistKindOf("* netlist kind: plain\n* netlist kind: extracted\n", "t"), dc::DeckError);
  EXPECT_THROW(dc::parseNetlistKind("Extracted", "t"), dc::DeckError);
}

TEST(DeckTemplate, FillsEveryPlaceholder) {
  EXPECT_EQ(dc::fillTemplate("a {{X}} b {{Y_1}} {{X}}", {{"X", "1"}, {"Y_1", "2"}}, "t"), "a 1 b 2 1");
}

TEST(DeckTemplate, MissingOrUnusedKeyFails) {
  EXPECT_THROW(dc::fillTemplate("a {{X}} {{Z}}", {{"X", "1"}}, "t"), dc::DeckError);
  EXPECT_THROW(dc::fillTemplate("a {{X}}", {{"X", "1"}, {"Y", "2"}}, "t"), dc::DeckError);
}

TEST(EdgeTimes, RampSpansTheThresholdsAndStopGrowsWithLoadAndSlew) {
  dc::BenchPoint point;
  point.label = "p";
  point.slewNs = 0.6;
  point.loadPf = 0.01;
  point.settleNs = 2.1;
  auto times = dc::edgeTimes(point, thresholds());
  EXPECT_NEAR(times.edgeFull, 1.0e-9, 1e-18);     // 20 to 80 % in 0.6 ns is 0 to 100 % in 1 ns
  EXPECT_GT(times.edgeStart, 0);
  EXPECT_NEAR(times.maxStep, (times.stop - times.edgeStart) / 100, 1e-18);

  dc::BenchPoint longer = point;
  longer.settleNs = 3;
  EXPECT_GT(dc::edgeTimes(longer, thresholds()).stop, times.stop);
  dc::BenchPoint slower = point;
  slower.slewNs = 1.5;
  EXPECT_GT(dc::edgeTimes(slower, thresholds()).stop, times.stop);
}

TEST(EdgeTimes, WiderWindowScalesTheSettleTimeOnly) {
  dc::BenchPoint point;
  point.label = "p";
  point.slewNs = 0.6;
  point.loadPf = 0.01;
  point.settleNs = 2.1;
  auto usual = dc::edgeTimes(point, thresholds());
  point.windowScale = 4;
  auto wider = dc::edgeTimes(point, thresholds());
  // settle is 2.1 ns, so four times that is 8.4 ns
  EXPECT_NEAR(usual.stop - usual.edgeStart - usual.edgeFull, 2.1e-9, 1e-18);
  EXPECT_NEAR(wider.stop - wider.edgeStart - wider.edgeFull, 8.4e-9, 1e-18);
  EXPECT_DOUBLE_EQ(wider.edgeStart, usual.edgeStart);
  EXPECT_DOUBLE_EQ(wider.edgeFull, usual.edgeFull);
  point.windowScale = 0.5;
  EXPECT_THROW(dc::edgeTimes(point, thresholds()), dc::DeckError);
}

TEST(EdgeTimes, ZeroSlewLoadOrSettleFails) {
  dc::BenchPoint point;
  point.label = "p";
  point.slewNs = 0.1;
  point.loadPf = 0.01;
  point.settleNs = 0;
  EXPECT_THROW(dc::edgeTimes(point, thresholds()), dc::DeckError);
  point.settleNs = 1;
  point.slewNs = 0;
  EXPECT_THROW(dc::edgeTimes(point, thresholds()), dc::DeckError);
  point.slewNs = 0.1;
  point.loadPf = 0;
  EXPECT_THROW(dc::edgeTimes(point, thresholds()), dc::DeckError);
}

TEST(BenchDeck, ArcTemplateGivesOneRunBlockPerPoint) {
  auto subckt = twoDevices();
  dc::BenchSetup setup = inverterSetup(subckt);
  dc::BenchPoint point;
  point.input = "A";
  point.output = "Y";
  point.inputRises = true;
  point.outputRises = false;
  point.slewNs = 0.1;
  point.loadPf = 0.001;
  point.settleNs = 2.1;
  point.label = "A rise";
  std::string deck = dc::benchDeck(dc::readText(source("decks/arc.sp")), setup, {point, point}, "arc.sp");
  EXPECT_NE(deck.find("* CACHE_KEY\n"), std::string::npos);
  EXPECT_NE(deck.find("xdut a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_1"), std::string::npos);
  EXPECT_NE(deck.find("print d_0\n"), std::string::npos);
  EXPECT_NE(deck.find("print s_1\n"), std::string::npos);
  EXPECT_EQ(deck.find("print d_2\n"), std::string::npos);
  EXPECT_NE(deck.find("val=0.9 td="), std::string::npos);
  EXPECT_NE(deck.find(" rise=1 targ v(y) val=0.9 "), std::string::npos);
  EXPECT_NE(deck.find("trig v(y) val=1.44 "), std::string::npos);   // falling output: 80 % first
  EXPECT_EQ(deck.find("{{"), std::string::npos);
  EXPECT_THROW(dc::benchDeck("* no run block\n", setup, {point}, "bad.sp"), dc::DeckError);
}

// The line after a run block starts on a line of its own, whether or not the block ends in a newline
TEST(BenchDeck, RunBlockWithOrWithoutFinalNewlineGivesSeparateBlocks) {
  auto subckt = twoDevices();
  dc::BenchSetup setup = inverterSetup(subckt);
  const std::vector<dc::BenchPoint> points(3, plainPoint());
  const std::string closed =
      dc::benchDeck(smallTemplate("* run {{K}} {{LABEL}}\nprint d_{{K}}\n"), setup, points, "closed.sp");
  const std::string open = dc::benchDeck(smallTemplate("* run {{K}} {{LABEL}}\nprint d_{{K}}"), setup, points, "open.sp");
  EXPECT_NE(closed.find(".control\n* run 0 p\nprint d_0\n* run 1 p\nprint d_1\n* run 2 p\nprint d_2\nquit\n"),
            std::string::npos)
      << closed;
  EXPECT_EQ(open, closed);
}

TEST(BenchDeck, EmptyRunBlockFails) {
  auto subckt = twoDevices();
  dc::BenchSetup setup = inverterSetup(subckt);
  for (const std::string block : {"", "\n", " \t\r\n"}) {
    SCOPED_TRACE(block);
    try {
      dc::benchDeck(smallTemplate(block), setup, {plainPoint()}, "empty.sp");
      ADD_FAILURE() << "an empty run block was accepted";
    } catch (const dc::DeckError& error) {
      EXPECT_NE(std::string(error.what()).find("empty.sp: the run block"), std::string::npos) << error.what();
    }
  }
}

// An earlier edge would leave stack nodes with a history that follows the settle time
TEST(BenchDeck, InputStartsAtItsStartingLevelWithOneEdge) {
  auto subckt = twoDevices();
  dc::BenchSetup setup = inverterSetup(subckt);
  dc::BenchPoint point = plainPoint();
  point.label = "A edge";
  for (bool rises : {true, false}) {
    point.inputRises = rises;
    point.outputRises = !rises;
    std::string deck = dc::benchDeck(dc::readText(source("decks/arc.sp")), setup, {point}, "arc.sp");
    auto levels = pwlLevels(deck, "v_a");
    ASSERT_GE(levels.size(), 2u) << deck;
    EXPECT_EQ(levels.front(), rises ? 0.0 : 1.8);
    EXPECT_EQ(levels.back(), rises ? 1.8 : 0.0);
    EXPECT_EQ(levelChanges(levels), 1) << "the input must make exactly one edge";
  }
}

TEST(BenchDeck, LevelReaderSeesAnEarlierEdge) {
  std::string withEarlierEdge = "alter @v_a[pwl] = [ 0 1.8 1e-10 1.8 1.8e-10 0 1e-09 0 1.1e-09 1.8 ]\n";
  EXPECT_EQ(levelChanges(pwlLevels(withEarlierEdge, "v_a")), 2);
  // One ramp in several pieces is one edge
  EXPECT_EQ(levelChanges({0, 0, 0.6, 1.2, 1.8}), 1);
  EXPECT_EQ(levelChanges({1.8, 1.2, 1.2, 0.6, 0}), 1);
  EXPECT_EQ(pwlLevels(withEarlierEdge, "v_b").size(), 0u);
  EXPECT_EQ(pwlLevels("alter @v_a[pwl] = [ 0 ]\n", "v_a").size(), 0u);
}

TEST(ModelSection, WritesOneSectionWithAbsolutePaths) {
  const std::string lib = source("tests/cases/decks/models/two_sections.lib.spice");
  const std::string folder = source("tests/cases/decks/models");
  const std::string text = dc::modelSection(lib, "tt");
  EXPECT_EQ(text, ".param corner_factor=1\n"
                  ".include \"" + folder + "/continuous/parameters_fet_tt.spice\"\n"
                  ".include \"" + folder + "/continuous/models_fet.spice\"\n"
                  ".lib \"" + source("tests/cases/decks") + "/shared.lib.spice\" common\n");
  EXPECT_EQ(dc::modelSection(lib, "SS"), ".include \"" + folder + "/continuous/parameters_fet_ss.spice\"\n");
}

TEST(ModelSection, MissingSectionUnclosedSectionOrFileFails) {
  const std::string lib = source("tests/cases/decks/models/two_sections.lib.spice");
  EXPECT_THROW(dc::modelSection(lib, "ff"), dc::DeckError);
  EXPECT_THROW(dc::modelSection(lib, "open"), dc::DeckError);
  EXPECT_THROW(dc::modelSection(source("tests/cases/decks/models/absent.lib.spice"), "tt"), dc::DeckError);
}

TEST(SpiceOptions, ReadFromTheSharedTable) {
  EXPECT_NE(dc::readSpiceOptions(source("decks/spice.toml")).find("method=gear"), std::string::npos);
  EXPECT_THROW(dc::readSpiceOptions(source("tests/cases/missions/garbled.toml")), dc::DeckError);
  EXPECT_THROW(dc::readSpiceOptions(source("decks/absent.toml")), dc::DeckError);
}

TEST(RampPieces, NoPieceLongerThanTheStepCeilingUpToFifty) {
  dc::EdgeTimes t{};
  t.maxStep = 0.1e-9;
  t.edgeFull = 0.01e-9;
  EXPECT_EQ(dc::rampPieces(t), 1);
  t.edgeFull = 0.1e-9;
  EXPECT_EQ(dc::rampPieces(t), 1);
  t.edgeFull = 0.10001e-9;
  EXPECT_EQ(dc::rampPieces(t), 2);
  t.edgeFull = 1e-9;
  EXPECT_EQ(dc::rampPieces(t), 10);
  t.edgeFull = 10e-9;
  EXPECT_EQ(dc::rampPieces(t), 50);
}

// CAPACITANCE WINDOW
namespace {

// The meas line of the capacitance bench as it read before the window, so that a whole-swing deck
// can be held to the same bytes
std::string wholeSwingTemplate() {
  std::string text = dc::readText(source("decks/capacitance.sp"));
  const std::string window = "from={{Q_FROM}} to={{Q_TO}}";
  const auto at = text.find(window);
  if (at == std::string::npos) throw std::runtime_error("decks/capacitance.sp has no charge window");
  return text.replace(at, window.size(), "from={{TEDGE}} to={{TSTOP}}");
}

}  // namespace

TEST(CapacitanceDeck, WholeSwingRunsFromTheEdgeToTheStopTimeAsBefore) {
  auto subckt = twoDevices();
  dc::BenchSetup setup = inverterSetup(subckt);
  dc::BenchPoint rising = plainPoint();
  dc::BenchPoint falling = plainPoint();
  falling.inputRises = false;
  falling.outputRises = true;
  const std::vector<dc::BenchPoint> points{rising, falling};
  const std::string deck = dc::benchDeck(dc::readText(source("decks/capacitance.sp")), setup, points, "capacitance.sp");
  EXPECT_EQ(deck, dc::benchDeck(wholeSwingTemplate(), setup, points, "capacitance.sp"));
  // 20 to 80 % in 0.1 ns is a ramp of 0.1667 ns from 0.1 ns, and the stop is 2.1 ns after it
  EXPECT_NE(deck.find("meas tran q_0 integ i(v_a) from=1e-10 to=2.36666667e-09\n"), std::string::npos) << deck;
  EXPECT_NE(deck.find("meas tran q_1 integ i(v_a) from=1e-10 to=2.36666667e-09\n"), std::string::npos) << deck;
}

TEST(CapacitanceDeck, WindowIsItsShareOfTheRampTime) {
  auto subckt = twoDevices();
  dc::BenchSetup setup = inverterSetup(subckt);
  dc::BenchPoint rising = plainPoint();
  rising.slewNs = 0.6;   // 20 to 80 % in 0.6 ns: the ramp runs 1 ns from 0.1 ns
  rising.chargeFrom = 0.25;
  rising.chargeTo = 0.75;
  dc::BenchPoint falling = rising;
  falling.inputRises = false;
  falling.outputRises = true;
  falling.chargeFrom = 0;
  falling.chargeTo = 0.4;
  dc::BenchPoint almostWhole = rising;   // just short of the whole swing ends on the ramp, not at the stop
  almostWhole.chargeFrom = 0;
  almostWhole.chargeTo = 0.999;
  const std::string deck = dc::benchDeck(dc::readText(source("decks/capacitance.sp")), setup,
                                         {rising, falling, almostWhole}, "capacitance.sp");
  // 0.1 + 0.25 x 1 = 0.35 ns and 0.1 + 0.75 x 1 = 0.85 ns
  EXPECT_NE(deck.find("q_0 integ i(v_a) from=3.5e-10 to=8.5e-10\n"), std::string::npos) << deck;
  // 0.1 + 0 = 0.1 ns and 0.1 + 0.4 x 1 = 0.5 ns
  EXPECT_NE(deck.find("q_1 integ i(v_a) from=1e-10 to=5e-10\n"), std::string::npos) << deck;
  // 0.1 + 0.999 x 1 = 1.099 ns
  EXPECT_NE(deck.find("q_2 integ i(v_a) from=1e-10 to=1.099e-09\n"), std::string::npos) << deck;

  // The arc bench names no window, so a point's window leaves its deck as it was
  dc::BenchPoint plain = rising;
  plain.chargeFrom = 0;
  plain.chargeTo = 1;
  EXPECT_EQ(dc::benchDeck(dc::readText(source("decks/arc.sp")), setup, {rising}, "arc.sp"),
            dc::benchDeck(dc::readText(source("decks/arc.sp")), setup, {plain}, "arc.sp"));
}

TEST(CapacitanceDeck, WindowOutsideTheRampOrOfNoWidthFails) {
  auto subckt = twoDevices();
  dc::BenchSetup setup = inverterSetup(subckt);
  const std::string text = dc::readText(source("decks/capacitance.sp"));
  for (auto [from, to] : {std::pair{-0.001, 0.5}, {0.5, 1.001}, {0.5, 0.5}, {0.6, 0.4}}) {
    dc::BenchPoint point = plainPoint();
    point.chargeFrom = from;
    point.chargeTo = to;
    EXPECT_THROW(dc::benchDeck(text, setup, {point}, "capacitance.sp"), dc::DeckError) << from << " to " << to;
  }
}

TEST(CapacitanceDeck, WindowToTheOutputsCrossingMeasuresItsTimeAndTheInputsLevel) {
  auto subckt = twoDevices();
  dc::BenchSetup setup = inverterSetup(subckt);
  dc::BenchPoint rising = plainPoint();
  rising.chargeToOutput = true;
  dc::BenchPoint falling = rising;
  falling.inputRises = false;
  falling.outputRises = true;
  const std::string deck =
      dc::benchDeck(dc::readText(source("decks/capacitance.sp")), setup, {rising, falling}, "capacitance.sp");
  // A rising input's output falls through its threshold after the edge's start at 0.1 ns
  const double half = setup.thresholds.outputFall * setup.vdd;
  EXPECT_NE(deck.find("meas tran t_0 when v(y)=" + dc::spiceNumber(half) + " td=1e-10 fall=1\n"), std::string::npos)
      << deck;
  EXPECT_NE(deck.find("meas tran e_0 find v(a) at=$&t_0\nprint e_0\n"), std::string::npos) << deck;
  EXPECT_NE(deck.find("meas tran q_0 integ i(v_a) from=1e-10 to=$&t_0\n"), std::string::npos) << deck;
  EXPECT_NE(deck.find("meas tran t_1 when v(y)=" + dc::spiceNumber(setup.thresholds.outputRise * setup.vdd) +
                      " td=1e-10 rise=1\n"),
            std::string::npos)
      << deck;
  EXPECT_NE(deck.find("meas tran q_1 integ i(v_a) from=1e-10 to=$&t_1\n"), std::string::npos) << deck;
  EXPECT_EQ(dc::benchMeasurements(false, 1, true), (std::vector<std::string>{"q_1", "e_1"}));
  EXPECT_EQ(dc::benchMeasurements(false, 1), (std::vector<std::string>{"q_1"}));
}

TEST(CapacitanceDeck, WindowToTheOutputsCrossingFailsOffTheEdgesStartOrWithoutItsLines) {
  auto subckt = twoDevices();
  dc::BenchSetup setup = inverterSetup(subckt);
  dc::BenchPoint late = plainPoint();
  late.chargeToOutput = true;
  late.chargeFrom = 0.2;
  EXPECT_THROW(dc::benchDeck(dc::readText(source("decks/capacitance.sp")), setup, {late}, "capacitance.sp"),
               dc::DeckError);
  dc::BenchPoint point = plainPoint();
  point.chargeToOutput = true;
  std::string text = dc::readText(source("decks/capacitance.sp"));
  text.replace(text.find("{{Q_END}}"), 9, "");
  EXPECT_THROW(dc::benchDeck(text, setup, {point}, "capacitance.sp"), dc::DeckError);
}
