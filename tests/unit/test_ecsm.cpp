#include "checks/ecsm.h"
#include "checks/ecsm_check.h"
#include "deck/deck.h"
#include "measure/measure.h"
#include "test_paths.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <sstream>
#include <string>

namespace {

std::string caseFile(const std::string& name) { return std::string(DC_SOURCE_DIR) + "/tests/cases/ecsm/" + name; }

const dc::LibertyGroup& transition(const dc::LibertyGroup& library, const char* name) {
  return *library.child("cell", "case_inv")->child("pin", "Y")->children("timing").front()->children(name).front();
}

dc::KitHeader thresholds() {
  dc::KitHeader header;
  header.slewLowerRise = header.slewLowerFall = 0.2;
  header.slewUpperRise = header.slewUpperFall = 0.8;
  header.inputRise = header.inputFall = header.outputRise = header.outputFall = 0.5;
  header.slewDerate = 1.0;
  return header;
}

std::string caseText() { return dc::readText(caseFile("two_by_two.lib")); }

dc::LibertyGroup edited(const std::string& from, const std::string& to) {
  std::string text = caseText();
  auto at = text.find(from);
  EXPECT_NE(at, std::string::npos) << from;
  text.replace(at, from.size(), to);
  return dc::parseLiberty(text, "edited case");
}

std::vector<double> levels() { return dc::ecsmLevels(); }

std::vector<double> times(double base) {
  std::vector<double> out;
  for (std::size_t j = 0; j < dc::ecsmLevels().size(); ++j) out.push_back(base + 0.01 * j);
  return out;
}

}  // namespace

// PLAYBACK COMPARISON
TEST(CompareCrossings, FivePercentOfTheDirectTimeJustUnderAndJustPast) {
  std::vector<double> direct = times(1.0), ours = direct;
  ours[3] = direct[3] * 1.0499;
  auto errors = dc::compareCrossings(levels(), ours, levels(), direct, "case");
  EXPECT_TRUE(errors[3].met());
  EXPECT_NEAR(errors[3].share, 0.998, 1e-9);
  ours[3] = direct[3] * 1.0501;
  errors = dc::compareCrossings(levels(), ours, levels(), direct, "case");
  EXPECT_FALSE(errors[3].met());
  EXPECT_NEAR(errors[3].share, 1.002, 1e-9);
  // Early as well as late
  ours[3] = direct[3] * 0.9499;
  EXPECT_FALSE(dc::compareCrossings(levels(), ours, levels(), direct, "case")[3].met());
}

TEST(CompareCrossings, TwoPicosecondFloorJustPast) {
  std::vector<double> direct = times(0.01), ours = direct;   // 10 ps: 5 % is 0.5 ps, so 2 ps holds
  ours[0] = direct[0] + 0.00199;
  EXPECT_TRUE(dc::compareCrossings(levels(), ours, levels(), direct, "case")[0].met());
  ours[0] = direct[0] + 0.00201;
  auto errors = dc::compareCrossings(levels(), ours, levels(), direct, "case");
  EXPECT_FALSE(errors[0].met());
  EXPECT_NEAR(errors[0].share, 1.005, 1e-9);
  EXPECT_DOUBLE_EQ(dc::crossingBound(-0.1), 0.005);
}

TEST(CompareCrossings, SwappedMissingOrGarbledLevelsFail) {
  std::vector<double> direct = times(1.0), ours = direct;
  std::vector<double> swapped = levels();
  std::swap(swapped.front(), swapped.back());   // 0.95 where 0.05 belongs
  EXPECT_THROW(dc::compareCrossings(swapped, ours, levels(), direct, "case"), dc::EcsmError);
  EXPECT_THROW(dc::compareCrossings(levels(), ours, swapped, direct, "case"), dc::EcsmError);
  std::vector<double> fewer = levels();
  fewer.pop_back();
  EXPECT_THROW(dc::compareCrossings(fewer, {ours.begin(), ours.end() - 1}, levels(), direct, "case"), dc::EcsmError);
  EXPECT_THROW(dc::compareCrossings(levels(), {ours.begin(), ours.end() - 1}, levels(), direct, "case"),
               dc::EcsmError);
  ours[5] = std::nan("");
  EXPECT_THROW(dc::compareCrossings(levels(), ours, levels(), direct, "case"), dc::EcsmError);
}

// WAVEFORM INTERPOLATION
// Two levels on a 3 by 3 grid whose values all differ; the second level is the first plus 100
TEST(InterpolateWaveform, OffTheGridInBothAxesAndInTheLastInterval) {
  dc::WaveformTable table;
  table.index1 = {1, 2, 4};
  table.index2 = {10, 20, 50};
  table.levels = {0.05, 0.95};
  const double first[] = {1, 2, 5, 3, 7, 11, 13, 17, 31};
  for (double v : first) table.times.push_back({v, v + 100});
  // (1.5, 15): d1 = d2 = 1/2 of the first intervals, (1 + 3 + 2 + 7) / 4
  auto at = dc::interpolateWaveform(table, 1.5, 15);
  EXPECT_DOUBLE_EQ(at[0], 3.25);
  EXPECT_DOUBLE_EQ(at[1], 103.25);
  // (3, 40): the last interval of both, d1 = 1/2, d2 = 2/3: (7 + 17) / 6 + (11 + 31) / 3
  at = dc::interpolateWaveform(table, 3, 40);
  EXPECT_NEAR(at[0], 18, 1e-12);
  EXPECT_NEAR(at[1], 118, 1e-12);
  EXPECT_THROW(dc::interpolateWaveform(table, 40, 3), dc::EcsmError);
}

// On a square grid a swapped axis does not leave the grid, so the values must tell it
TEST(InterpolateWaveform, SwappedAxesGiveAnotherValue) {
  dc::WaveformTable table;
  table.index1 = {0, 1, 2};
  table.index2 = {0, 1, 2};
  table.levels = {0.5};
  for (double v : {1, 2, 4, 3, 5, 9, 6, 10, 20}) table.times.push_back({v});
  // (1.5, 0.5): corners 3, 6, 5, 10, so 6; (0.5, 1.5): corners 2, 5, 4, 9, so 5
  EXPECT_DOUBLE_EQ(dc::interpolateWaveform(table, 1.5, 0.5)[0], 6);
  EXPECT_DOUBLE_EQ(dc::interpolateWaveform(table, 0.5, 1.5)[0], 5);
}

// The case library's rise at slew 0.2 ns, load 0.03 pF, from its four stored neighbours:
// d1 = (0.2 - 0.01) / 0.49, d2 = (0.03 - 0.001) / 0.099, and at the 0.5 level the corners are the
// delays 0.02, 0.03 (second load), 0.25 (second slew) and 0.4, so
// (1-d1)(1-d2) 0.02 + d1 (1-d2) 0.25 + (1-d1) d2 0.03 + d1 d2 0.4 = 0.12801484 ns. At the 0.05 level
// each corner is its delay less 0.75 of its slew: 0.011, -0.015, 0.025 and 0.025, so 0.01176562 ns.
// With the axes swapped the 0.5 level would give 0.10715316 ns.
TEST(InterpolateWaveform, UnseenPointAgainstItsFourNeighbours) {
  auto library = dc::readLibertyFile(caseFile("two_by_two.lib"));
  auto table = dc::readWaveforms(transition(library, "rise_transition"), true, "case rise");
  auto at = dc::interpolateWaveform(table, 0.2, 0.03);
  EXPECT_NEAR(at[5], 0.1280148423, 1e-9);
  EXPECT_NEAR(at[0], 0.0117656153, 1e-9);
  EXPECT_GT(std::fabs(at[5] - 0.1071531643), 0.01);
}

// READING
TEST(ReadWaveforms, ReadsEveryPointInCrossingOrder) {
  auto library = dc::readLibertyFile(caseFile("two_by_two.lib"));
  auto rise = dc::readWaveforms(transition(library, "rise_transition"), true, "case rise");
  ASSERT_EQ(rise.times.size(), 4u);
  EXPECT_EQ(rise.levels.front(), 0.05);
  auto fall = dc::readWaveforms(transition(library, "fall_transition"), false, "case fall");
  EXPECT_EQ(fall.levels.front(), 0.95);
  EXPECT_LT(fall.times[0].front(), fall.times[0].back());
  // The fall's levels read as a rise are in the wrong order
  EXPECT_THROW(dc::readWaveforms(transition(library, "fall_transition"), true, "case"), dc::EcsmError);
}

TEST(ReadWaveforms, MissingTwiceGarbledOrFallingTimesFail) {
  auto check = [](const dc::LibertyGroup& library) {
    EXPECT_THROW(dc::readWaveforms(transition(library, "rise_transition"), true, "case"), dc::EcsmError);
  };
  check(edited("ecsm_waveform (3)", "ecsm_waveform (2)"));   // point 3 missing, point 2 twice
  check(edited("ecsm_waveform (3)", "ecsm_waveform (4)"));   // outside the grid
  check(edited("ecsm_waveform (3)", "ecsm_waveform (x3)"));  // not named by its point
  check(edited("0.025, 0.05, 0.1, 0.15", "0.025, 0.05, 0.1x, 0.15"));   // garbled number
  check(edited("0.025, 0.05, 0.1, 0.15", "0.025, 0.05, 0.15, 0.1"));    // times that fall
  check(edited("0.025, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.475",
               "0.025, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45"));   // a level without its time
}

// The 0.5 time is the delay, and the 20 to 80 % span the slew, at every stored point
TEST(WaveformMismatches, AgreeingTablesGiveNoneAndEachDisagreementOne) {
  EXPECT_TRUE(dc::waveformMismatches(dc::readLibertyFile(caseFile("two_by_two.lib")), "case_inv", thresholds())
                  .empty());
  // Rise point 2: delay 0.25 and slew 0.3; move its 0.5 level by 1 ps, then its 0.8 level by 1 ps
  auto moved = edited("0.025, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3", "0.025, 0.05, 0.1, 0.15, 0.2, 0.251, 0.3");
  auto lines = dc::waveformMismatches(moved, "case_inv", thresholds());
  ASSERT_EQ(lines.size(), 1u);
  EXPECT_NE(lines[0].find("rise point 2"), std::string::npos) << lines[0];
  EXPECT_NE(lines[0].find("output threshold"), std::string::npos) << lines[0];
  moved = edited("0.35, 0.4, 0.45, 0.475", "0.35, 0.401, 0.45, 0.475");
  lines = dc::waveformMismatches(moved, "case_inv", thresholds());
  ASSERT_EQ(lines.size(), 1u);
  EXPECT_NE(lines[0].find("slew thresholds"), std::string::npos) << lines[0];
  // A threshold that is not a stored level can't be checked
  auto header = thresholds();
  header.slewLowerRise = 0.25;
  EXPECT_THROW(dc::waveformMismatches(dc::readLibertyFile(caseFile("two_by_two.lib")), "case_inv", header),
               dc::EcsmError);
  EXPECT_THROW(dc::waveformMismatches(dc::readLibertyFile(caseFile("two_by_two.lib")), "no_cell", thresholds()),
               dc::EcsmError);
}

// PWL
TEST(WaveformPwl, EndsFollowTheirLastSegmentsAndHoldTheRails) {
  std::vector<double> rise = levels();
  std::vector<double> t;
  for (double level : rise) t.push_back(level);   // 1 ns per vdd
  auto pwl = dc::waveformPwl(rise, t, 2e-9, 1.8, true);
  ASSERT_EQ(pwl.size(), rise.size() + 3);
  EXPECT_DOUBLE_EQ(pwl[0].second, 0);
  EXPECT_NEAR(pwl[1].first, 2e-9, 1e-18);             // the 0 V end, 0.05 ns before the 0.05 level
  EXPECT_NEAR(pwl[2].first, 2.05e-9, 1e-18);
  EXPECT_NEAR(pwl[2].second, 0.09, 1e-12);
  EXPECT_NEAR(pwl.back().first, 3e-9, 1e-18);
  EXPECT_DOUBLE_EQ(pwl.back().second, 1.8);
  // A fall starts at vdd and ends at 0
  std::vector<double> fall = dc::crossingOrder(false);
  auto down = dc::waveformPwl(fall, t, 2e-9, 1.8, false);
  EXPECT_DOUBLE_EQ(down[0].second, 1.8);
  EXPECT_NEAR(down[2].second, 0.95 * 1.8, 1e-12);
  EXPECT_DOUBLE_EQ(down.back().second, 0);
  // Times that do not rise, or a start before zero, fail
  std::swap(t[3], t[4]);
  EXPECT_THROW(dc::waveformPwl(rise, t, 2e-9, 1.8, true), dc::EcsmError);
  std::swap(t[3], t[4]);
  EXPECT_THROW(dc::waveformPwl(rise, t, 0, 1.8, true), dc::EcsmError);
}

// LEFT-OUT TABLES AND THEIR ROWS
namespace {

// The case library with the waveforms of one transition table taken out
dc::LibertyGroup leftOutOf(const std::string& name) {
  std::string text = caseText();
  auto table = text.find(name);
  auto first = text.find("ecsm_waveform", table);
  // Drop the four groups: from the first ecsm_waveform of the table to the closing brace of the last one
  auto last = first;
  for (int n = 0; n < 4; ++n) last = text.find("}", text.find("ecsm_waveform", last)) + 1;
  text.erase(first, last - first);
  return dc::parseLiberty(text, name + " left out");
}

dc::LibertyGroup fallLeftOut() { return leftOutOf("fall_transition"); }

const std::string fallKey = "build:ecsm:corner_x/case_inv/A/Y/negative_unate/fall";
const std::string riseKey = "build:ecsm:corner_x/case_inv/A/Y/negative_unate/rise";

}  // namespace

TEST(CheckLeftOut, TableWithoutWaveformsNeedsItsRowAndARowNeedsItsTable) {
  auto library = fallLeftOut();
  EXPECT_EQ(dc::ecsmPendingKey("corner_x", "case_inv", "A", "Y", "negative_unate", false), fallKey);
  // Listed: no failure
  auto check = dc::checkLeftOut(library, {"case_inv"}, "corner_x", fallKey + "  left out in a test\n");
  ASSERT_EQ(check.listed.size(), 1u);
  EXPECT_EQ(check.listed[0].key, fallKey);
  EXPECT_FALSE(check.listed[0].outputRises);
  EXPECT_TRUE(check.failures.empty());
  // Not listed: a failure naming the key
  check = dc::checkLeftOut(library, {"case_inv"}, "corner_x", "");
  ASSERT_EQ(check.failures.size(), 1u);
  EXPECT_NE(check.failures[0].find("has no row"), std::string::npos);
  // A row where the waveforms are there, and a row that names no table, are stale
  auto whole = dc::readLibertyFile(caseFile("two_by_two.lib"));
  check = dc::checkLeftOut(whole, {"case_inv"}, "corner_x", fallKey + "  stale\n");
  ASSERT_EQ(check.failures.size(), 1u);
  EXPECT_NE(check.failures[0].find("has its waveforms"), std::string::npos);
  check = dc::checkLeftOut(whole, {"case_inv"}, "corner_x",
                           "build:ecsm:corner_x/case_inv/B/Y/negative_unate/fall  no such arc\n");
  ASSERT_EQ(check.failures.size(), 1u);
  EXPECT_NE(check.failures[0].find("names no table"), std::string::npos);
  // Rows of another corner or of a cell not checked are not this check's
  check = dc::checkLeftOut(whole, {"case_inv"}, "corner_x",
                           "build:ecsm:corner_y/case_inv/A/Y/negative_unate/fall  other corner\n"
                           "build:ecsm:corner_x/other_cell/A/Y/negative_unate/fall  other cell\n");
  EXPECT_TRUE(check.failures.empty());
}

// A table is left out only where it lacks its waveforms and has its row; either edge's table
TEST(CheckLeftOut, OnlyATableWithoutWaveformsAndWithItsRowIsLeftOut) {
  const auto whole = dc::readLibertyFile(caseFile("two_by_two.lib"));
  for (bool rises : {true, false}) {
    const std::string key = rises ? riseKey : fallKey;
    const std::string other = rises ? fallKey : riseKey;
    const auto library = leftOutOf(rises ? "rise_transition" : "fall_transition");

    // Without waveforms and listed
    auto check = dc::checkLeftOut(library, {"case_inv"}, "corner_x", key + "  left out in a test\n");
    ASSERT_EQ(check.listed.size(), 1u) << key;
    EXPECT_EQ(check.listed[0].key, key);
    EXPECT_EQ(check.listed[0].outputRises, rises);
    EXPECT_TRUE(check.failures.empty()) << key;

    // Without waveforms and not listed: a failure, and not left out
    check = dc::checkLeftOut(library, {"case_inv"}, "corner_x", "");
    EXPECT_TRUE(check.listed.empty()) << key;
    ASSERT_EQ(check.failures.size(), 1u) << key;
    EXPECT_NE(check.failures[0].find(key + ": the table has no waveforms and signoff/pending has no row"),
              std::string::npos) << check.failures[0];

    // With its waveforms and listed: a stale row, and not left out
    check = dc::checkLeftOut(whole, {"case_inv"}, "corner_x", key + "  stale\n");
    EXPECT_TRUE(check.listed.empty()) << key;
    ASSERT_EQ(check.failures.size(), 1u) << key;
    EXPECT_NE(check.failures[0].find(key + ": signoff/pending holds the row, but the table has its waveforms"),
              std::string::npos) << check.failures[0];

    // Both edges listed, in either order of the rows: only the table without waveforms is left out
    for (const std::string& rows :
         {key + "  left out\n" + other + "  stale\n", other + "  stale\n" + key + "  left out\n"}) {
      check = dc::checkLeftOut(library, {"case_inv"}, "corner_x", rows);
      ASSERT_EQ(check.listed.size(), 1u) << rows;
      EXPECT_EQ(check.listed[0].key, key);
      ASSERT_EQ(check.failures.size(), 1u) << rows;
      EXPECT_NE(check.failures[0].find(other + ": signoff/pending holds the row"), std::string::npos)
          << check.failures[0];
    }
  }
}

// PLAYBACK DECK
namespace {

// An inverter: one side state, the output falling as the input rises
dc::ArcGroup inverterGroup() {
  dc::ArcGroup group;
  group.output = "Y";
  group.related = "A";
  group.timingSense = "negative_unate";
  group.states = {dc::SideState{}};
  return group;
}

dc::KitSubckt inverterSubckt() {
  dc::KitSubckt subckt;
  subckt.name = "case_inv";
  subckt.ports = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};
  return subckt;
}

dc::EcsmCheckOptions deckOptions() {
  dc::EcsmCheckOptions options;
  options.mission.name = "corner_x";
  options.mission.operating.process = "tt";
  options.mission.operating.vdd = 1.8;
  options.mission.operating.tempC = 25;
  options.kit.models = std::string(DC_SOURCE_DIR) + "/tests/cases/decks/models/two_sections.lib.spice";
  options.deckTemplate = std::string(DC_SOURCE_DIR) + "/decks/ecsm.sp";
  options.spiceOptions = "klu";
  return options;
}

// A waveform that moves a share of 0.1 of vdd every step ns, so that its rail end lies 5 steps before
// the output threshold; load 0.01 pF, above the receiver's 0.002 pF
dc::EcsmPoint playbackPoint(const dc::ArcGroup& group, bool outputRises, double slewNs, double stepNs) {
  dc::EcsmPoint point;
  point.cell = "case_inv";
  point.group = &group;
  point.outputRises = outputRises;
  point.place = "first";
  point.slewNs = slewNs;
  point.loadPf = 0.01;
  point.levels = dc::crossingOrder(outputRises);
  for (double level : point.levels) point.played.push_back((outputRises ? level - 0.5 : 0.5 - level) * 10 * stepNs);
  point.receiverCapacitancePf = 0.002;
  point.receiver = true;
  return point;
}

std::string deckOf(const dc::EcsmPoint& point, std::vector<std::string>& expected) {
  const dc::EcsmCheckOptions options = deckOptions();
  return dc::playbackDeck(point, options, inverterSubckt(), thresholds(), {"/cells/case_inv.sp"},
                          dc::readText(options.deckTemplate), expected);
}

// The val= of every measure whose target is the node, in deck order
std::vector<double> targetValues(const std::string& deck, const std::string& node) {
  const std::string target = "targ v(" + node + ") val=";
  std::vector<double> values;
  for (auto at = deck.find(target); at != std::string::npos; at = deck.find(target, at + 1))
    values.push_back(std::strtod(deck.c_str() + at + target.size(), nullptr));
  return values;
}

// The breakpoints of the PWL source on the line that begins with start
std::vector<double> pwlOf(const std::string& deck, const std::string& start) {
  const auto at = deck.find("\n" + start);
  EXPECT_NE(at, std::string::npos) << start;
  if (at == std::string::npos) return {};
  const auto open = deck.find('(', at), close = deck.find(')', at);
  std::istringstream in(deck.substr(open + 1, close - open - 1));
  std::vector<double> values;
  for (double value; in >> value;) values.push_back(value);
  return values;
}

}  // namespace

// Every stored level is measured at its share of vdd, 1.8 V: 0.05 * 1.8 = 0.09 V and so on, on the direct
// run and on the played-back waveform, in the edge's crossing order
TEST(PlaybackDeck, MeasuresEveryLevelAtItsShareOfVdd) {
  const std::vector<double> rising{0.09, 0.18, 0.36, 0.54, 0.72, 0.9, 1.08, 1.26, 1.44, 1.62, 1.71};
  const std::vector<double> falling(rising.rbegin(), rising.rend());
  const dc::ArcGroup group = inverterGroup();
  for (bool rises : {true, false}) {
    std::vector<std::string> expected;
    const std::string deck = deckOf(playbackPoint(group, rises, 0.3, 0.1), expected);
    for (const char* node : {"yd0", "play"}) {
      const std::vector<double> values = targetValues(deck, node);
      const std::vector<double>& wanted = rises ? rising : falling;
      ASSERT_EQ(values.size(), wanted.size()) << node;
      for (std::size_t j = 0; j < wanted.size(); ++j) EXPECT_NEAR(values[j], wanted[j], 1e-9) << node << " " << j;
    }
    // The receivers at the output threshold, 0.5 * 1.8 V
    EXPECT_EQ(targetValues(deck, "zr0"), std::vector<double>{0.9});
    EXPECT_EQ(targetValues(deck, "zp"), std::vector<double>{0.9});
    EXPECT_EQ(expected.size(), 2 * rising.size() + 2);
  }
}

// The input edge starts where the waveform's rail end falls 0.05 ns after time zero. Steps of 0.1 ns put
// that end 0.5 ns before the threshold; slew 0.3 ns over thresholds 0.2 to 0.8 is a full edge of 0.5 ns.
// So the edge starts at 0.05 + 0.5 - 0.25 = 0.3 ns, reaches the threshold at 0.55 ns and ends at 0.8 ns.
// The deck first places the waveform about a threshold crossing at 1 s, which leaves errors of about 1e-16 s.
TEST(PlaybackDeck, InputEdgeFromTheWaveformsFirstTime) {
  const dc::ArcGroup group = inverterGroup();
  for (bool rises : {true, false}) {
    std::vector<std::string> expected;
    const std::string deck = deckOf(playbackPoint(group, rises, 0.3, 0.1), expected);
    const std::vector<double> reference = pwlOf(deck, "vinref inref 0 pwl(");
    ASSERT_EQ(reference.size(), 6u);
    EXPECT_NEAR(reference[2], 0.3e-9, 1e-15);
    EXPECT_NEAR(reference[4], 0.8e-9, 1e-15);
    EXPECT_DOUBLE_EQ(reference[5], 1.8);
    // The inverter's input moves against its output
    const std::vector<double> input = pwlOf(deck, "vin0 in0 0 pwl(");
    ASSERT_EQ(input.size(), 6u);
    EXPECT_NEAR(input[2], 0.3e-9, 1e-15);
    EXPECT_DOUBLE_EQ(input[1], rises ? 1.8 : 0.0);
    // The waveform leaves its rail at 0.05 ns and reaches its first level, 0.05 of vdd from the rail, half a
    // step later
    const std::vector<double> play = pwlOf(deck, "vplay play 0 pwl(");
    ASSERT_GE(play.size(), 6u);
    EXPECT_NEAR(play[2], 0.05e-9, 1e-15);
    EXPECT_NEAR(play[4], 0.1e-9, 1e-15);
  }
  // A waveform that starts 0.05 ns before the threshold would put the edge at 0.05 + 0.05 - 0.25 ns:
  // it starts at 0.1 ns instead, and the waveform leaves its rail at 0.35 - 0.05 = 0.3 ns
  std::vector<std::string> expected;
  const std::string deck = deckOf(playbackPoint(group, true, 0.3, 0.01), expected);
  const std::vector<double> reference = pwlOf(deck, "vinref inref 0 pwl("), play = pwlOf(deck, "vplay play 0 pwl(");
  ASSERT_EQ(reference.size(), 6u);
  ASSERT_GE(play.size(), 6u);
  EXPECT_NEAR(reference[2], 0.1e-9, 1e-15);
  EXPECT_NEAR(play[2], 0.3e-9, 1e-15);
}

TEST(PlaybackDeck, PointWithoutItsGroupFails) {
  const dc::ArcGroup group = inverterGroup();
  dc::EcsmPoint point = playbackPoint(group, true, 0.3, 0.1);
  point.group = nullptr;
  std::vector<std::string> expected;
  EXPECT_THROW(deckOf(point, expected), dc::EcsmError);
}

// ROWS THAT WITHHOLD WAVEFORMS
namespace {

dc::EcsmRow withheldRow(bool outputRises, double share, bool ran = true) {
  dc::EcsmRow row;
  row.cell = "case_inv";
  row.related = "A";
  row.output = "Y";
  row.sense = "negative_unate";
  row.outputRises = outputRises;
  row.withheld = true;
  row.ran = ran;
  row.error.share = share;
  return row;
}

}  // namespace

TEST(StaleWithheldRows, ARowStandsOnlyWhileOneOfItsFiguresMisses) {
  dc::EcsmCheckResult result;
  result.withheld = {fallKey, riseKey};
  // Just past the bound on the fall keeps its row; the rise just within it is stale
  result.rows = {withheldRow(false, 0.5), withheldRow(false, 1.001), withheldRow(true, 1.0), withheldRow(true, 0.2)};
  auto stale = dc::staleWithheldRows(result, "corner_x");
  ASSERT_EQ(stale.size(), 1u);
  EXPECT_NE(stale[0].find(riseKey + ": the row withholds waveforms that meet every"), std::string::npos) << stale[0];
  // The same figures in the other order
  result.rows = {withheldRow(true, 0.2), withheldRow(true, 1.0), withheldRow(false, 1.001), withheldRow(false, 0.5)};
  EXPECT_EQ(dc::staleWithheldRows(result, "corner_x"), stale);
  // A receiver that was not run is no figure, and a row with no figure fails as well
  result.rows = {withheldRow(false, 5.0, false), withheldRow(true, 2.0)};
  stale = dc::staleWithheldRows(result, "corner_x");
  ASSERT_EQ(stale.size(), 1u);
  EXPECT_NE(stale[0].find(fallKey + ": the row withholds waveforms, but none"), std::string::npos) << stale[0];
  // Withheld misses are not the library's
  EXPECT_EQ(result.misses(), 0u);
  result.rows.back().withheld = false;
  EXPECT_EQ(result.misses(), 1u);
}

TEST(WithholdWaveforms, TheRowTakesOutOneTableAndLeavesANote) {
  const std::string text = caseText();
  const std::string open = "cell (\"case_inv\")";
  const std::string fragment = text.substr(text.find(open), text.rfind("}") - text.find(open));
  dc::PendingRows rows = dc::readPendingRows(fallKey + "  the receiver misses in a test\n" +
                                             "build:ecsm:corner_y/case_inv/A/Y/negative_unate/rise  other corner\n");
  std::vector<std::string> withheld;
  const std::string out = dc::withholdWaveforms(fragment, "case_inv", "corner_x", rows, withheld);
  EXPECT_EQ(withheld, std::vector<std::string>{fallKey});
  const dc::LibertyGroup cell = dc::readFragment(out, "case_inv", "withheld case");
  const auto* timing = cell.child("pin", "Y")->children("timing").front();
  EXPECT_TRUE(timing->children("fall_transition").front()->children("ecsm_waveform").empty());
  EXPECT_EQ(timing->children("rise_transition").front()->children("ecsm_waveform").size(), 4u);
  EXPECT_NE(out.find("/* ECSM waveforms withheld by the row " + fallKey + " on signoff/pending */"),
            std::string::npos);
  // Without a row of this corner nothing changes
  withheld.clear();
  EXPECT_EQ(dc::withholdWaveforms(fragment, "case_inv", "corner_y", dc::readPendingRows(fallKey + "  x\n"), withheld),
            fragment);
  EXPECT_TRUE(withheld.empty());
}

TEST(WithholdWaveforms, GarbledFragmentFails) {
  const std::string text = caseText();
  const std::string open = "cell (\"case_inv\")";
  std::string fragment = text.substr(text.find(open), text.rfind("}") - text.find(open));
  std::vector<std::string> withheld;
  const auto rows = dc::readPendingRows(fallKey + "  x\n");
  // A waveform group on one line is not the writer's
  std::string joined = fragment;
  auto at = joined.find("ecsm_waveform", joined.find("fall_transition"));
  auto close = joined.find("}", at);
  for (auto k = joined.find('\n', at); k < close; k = joined.find('\n', k)) {
    joined.erase(k, 1);
    close = joined.find("}", at);
  }
  EXPECT_THROW(dc::withholdWaveforms(joined, "case_inv", "corner_x", rows, withheld), dc::LibertyError);
  EXPECT_THROW(dc::withholdWaveforms("cell (\"other\") {\n}\n", "case_inv", "corner_x", rows, withheld),
               dc::LibertyError);
  EXPECT_ANY_THROW(dc::withholdWaveforms(fragment.substr(0, fragment.size() / 2), "case_inv", "corner_x", rows,
                                         withheld));
}
