#include "measure/refine.h"

#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <limits>
#include <map>
#include <optional>
#include <tuple>
#include <sstream>

namespace {

// A fake bench: each side state's delay and slew in ns as functions of slew (ns) and load (pF)
using Surface = std::function<double(double, double)>;
struct FakeState {
  Surface delay;
  Surface slew;
};

// One group, A to Y, with one side state per entry, on the given shipped grid
dc::ArcGroup group(std::size_t states, const std::vector<double>& index1, const std::vector<double>& index2) {
  dc::ArcGroup g;
  g.output = "Y";
  g.related = "A";
  g.timingSense = "negative_unate";
  for (std::size_t s = 0; s < states; ++s) {
    dc::SideState state;
    state.inputs = {{"B", s == 1}};
    g.states.push_back(state);
  }
  g.timing.index1 = index1;
  g.timing.index2 = index2;
  g.timing.tableTemplate = "del_1_test";
  return g;
}

dc::StateResult simulate(const FakeState& state, double slewNs, double loadPf) {
  dc::StateResult r;
  r.present = true;
  r.delay = state.delay(slewNs, loadPf) * 1e-9;
  r.slew = state.slew(slewNs, loadPf) * 1e-9;
  for (double level : dc::ecsmLevels()) r.crossings.push_back(r.delay + (level - 0.5) * r.slew / 0.6);
  return r;
}

// Results on the shipped grid of both edges, the same surfaces for rise and fall
dc::ArcResults shipped(const dc::ArcGroup& g, const std::vector<FakeState>& states) {
  dc::ArcResults arcs;
  dc::EdgeGrid grid;
  grid.index1 = g.timing.index1;
  grid.index2 = g.timing.index2;
  grid.states.resize(states.size());
  for (std::size_t s = 0; s < states.size(); ++s)
    for (double x1 : grid.index1)
      for (double x2 : grid.index2) grid.states[s].push_back(simulate(states[s], x1, x2));
  arcs.rise.push_back(grid);
  arcs.fall.push_back(grid);
  return arcs;
}

struct FakeBench {
  explicit FakeBench(std::vector<FakeState> s) : states(std::move(s)) {}
  std::vector<FakeState> states;
  std::size_t transients = 0;
  std::vector<std::string> rounds;
  std::vector<dc::ArcRequest> all;
  dc::ArcRunner runner() {
    return [this](const std::vector<dc::ArcRequest>& requests, const std::string& round) {
      rounds.push_back(round);
      std::vector<dc::StateResult> out;
      for (const auto& r : requests) {
        all.push_back(r);
        ++transients;
        out.push_back(simulate(states.at(r.state), r.slewNs, r.loadPf));
      }
      return out;
    };
  }
};

Surface constant(double v) {
  return [v](double, double) { return v; };
}

}  // namespace

TEST(CentreBound, FivePercentOrTwoPicosecondsWhicheverIsLarger) {
  EXPECT_DOUBLE_EQ(dc::centreBound(0.1), 0.005);
  EXPECT_DOUBLE_EQ(dc::centreBound(0.04), 0.002);    // where the two meet
  EXPECT_DOUBLE_EQ(dc::centreBound(0.039), 0.002);
  EXPECT_DOUBLE_EQ(dc::centreBound(0.041), 0.05 * 0.041);
  EXPECT_DOUBLE_EQ(dc::centreBound(-0.1), 0.005);    // a negative delay has the same bound
}

// f = 1 + slew^2 ns on a 2 by 2 grid over 0..1: the table gives 1.5 ns at the centre,
// ngspice 1.25 ns, so the error is 0.25 ns against a bound of 5 % of 1.25 = 0.0625 ns: share 4
TEST(RefineGrids, CentreShareMatchesAHandCalculation) {
  auto g = group(1, {0, 1}, {0, 1});
  FakeBench bench({{[](double x, double) { return 1 + x * x; }, constant(0.2)}});
  auto arcs = shipped(g, bench.states);
  std::ostringstream log;
  auto edges = dc::refineGrids({g}, arcs, 1.0, bench.runner(), log, "cell_x");
  ASSERT_EQ(edges.size(), 2u);
  ASSERT_EQ(edges[0].before.size(), 1u);
  const auto& c = edges[0].before[0];
  EXPECT_DOUBLE_EQ(c.slewNs, 0.5);
  EXPECT_DOUBLE_EQ(c.loadPf, 0.5);
  EXPECT_NEAR(c.delayTableNs, 1.5, 1e-12);
  EXPECT_NEAR(c.delaySpiceNs, 1.25, 1e-12);
  EXPECT_NEAR(c.delayShare, 4.0, 1e-9);
  EXPECT_NEAR(c.slewShare, 0.0, 1e-9);
  // The slew derate divides the ngspice slew as it divides the table's
  auto arcs2 = shipped(g, bench.states);
  auto halved = dc::refineGrids({g}, arcs2, 0.5, bench.runner(), log, "cell_x");
  EXPECT_NEAR(halved[0].before[0].slewSpiceNs, 0.4, 1e-12);
  EXPECT_NEAR(halved[0].before[0].slewTableNs, 0.4, 1e-12);
}

TEST(RefineGrids, BilinearSurfaceAddsNoPoints) {
  auto g = group(1, {0.01, 0.1, 0.5}, {0.001, 0.01, 0.1});
  FakeBench bench({{[](double x, double y) { return 0.05 + x + 3 * y + 2 * x * y; }, constant(0.2)}});
  auto arcs = shipped(g, bench.states);
  std::ostringstream log;
  auto edges = dc::refineGrids({g}, arcs, 1.0, bench.runner(), log, "cell_x");
  for (const auto& e : edges) {
    EXPECT_EQ(e.rows, 3u);
    EXPECT_EQ(e.columns, 3u);
    EXPECT_EQ(e.passes, 0);
    EXPECT_EQ(e.addedTransients, 0u);
    EXPECT_EQ(e.centreTransients, 4u);
    EXPECT_EQ(e.before.size(), 4u);
    EXPECT_EQ(e.after.size(), 4u);
    for (const auto& c : e.after) EXPECT_LT(c.worstShare(), 1e-9);
  }
  EXPECT_EQ(arcs.rise[0].index1, g.timing.index1);
  EXPECT_EQ(bench.rounds, std::vector<std::string>({"centres-0"}));
}

// Curved in slew only near the slow end: one pass splits the last slew interval, and the
// shipped index stays a subset of the grown one
TEST(RefineGrids, MissedCentreAddsBothMidpointsAndKeepsTheShippedIndex) {
  auto g = group(1, {0.0, 1.0, 2.0}, {0.0, 1.0});
  FakeBench bench({{[](double x, double y) { return 1 + y + (x > 1 ? 0.4 * (x - 1) * (x - 1) : 0.0); },
                    constant(0.2)}});
  auto arcs = shipped(g, bench.states);
  std::ostringstream log;
  auto edges = dc::refineGrids({g}, arcs, 1.0, bench.runner(), log, "cell_x");
  const auto& rise = edges[0];
  EXPECT_GE(rise.passes, 1);
  const auto& index1 = arcs.rise[0].index1;
  const auto& index2 = arcs.rise[0].index2;
  for (double x : g.timing.index1) EXPECT_NE(std::find(index1.begin(), index1.end(), x), index1.end());
  for (double y : g.timing.index2) EXPECT_NE(std::find(index2.begin(), index2.end(), y), index2.end());
  EXPECT_NE(std::find(index1.begin(), index1.end(), 1.5), index1.end());
  EXPECT_NE(std::find(index2.begin(), index2.end(), 0.5), index2.end());
  // The first slew interval was straight and is not split
  EXPECT_EQ(std::find(index1.begin(), index1.end(), 0.5), index1.end());
  EXPECT_EQ(rise.rows, index1.size());
  EXPECT_EQ(rise.columns, index2.size());
  // Every final centre is within the bound, the worst before was past it
  EXPECT_GT(dc::worstCentre(edges, false).centre->worstShare(), 1.0);
  EXPECT_LE(dc::worstCentre(edges, true).centre->worstShare(), 1.0);
  EXPECT_EQ(rise.after.size(), (index1.size() - 1) * (index2.size() - 1));
}

// Two states; state 1 is slower everywhere, so added points run for it alone and state 0
// is skipped there; centres run only the corner-slowest state
TEST(RefineGrids, AddedPointsRunOnlyTheStatesThatWereSlowestSomewhere) {
  auto g = group(2, {0.0, 1.0}, {0.0, 1.0});
  Surface curved = [](double x, double y) { return 1 + y + 2 * x * x; };
  FakeBench bench({{[](double x, double y) { return 0.5 + y + x; }, constant(0.1)}, {curved, constant(0.2)}});
  auto arcs = shipped(g, bench.states);
  std::ostringstream log;
  auto edges = dc::refineGrids({g}, arcs, 1.0, bench.runner(), log, "cell_x");
  for (const auto& r : bench.all) EXPECT_EQ(r.state, 1u);
  const auto& grid = arcs.rise[0];
  std::size_t skipped = 0;
  for (const auto& r : grid.states[0]) skipped += r.skipped;
  EXPECT_EQ(skipped, grid.index1.size() * grid.index2.size() - 4);
  for (const auto& r : grid.states[1]) EXPECT_TRUE(r.present);
  EXPECT_EQ(edges[0].before[0].state, "B=1");
  // The same with the states in the other order
  FakeBench swapped({bench.states[1], bench.states[0]});
  auto arcs2 = shipped(g, swapped.states);
  dc::refineGrids({g}, arcs2, 1.0, swapped.runner(), log, "cell_x");
  for (const auto& r : swapped.all) EXPECT_EQ(r.state, 0u);
}

// A point on an added row and an added column is the centre of an old grid cell, already
// simulated for the states slowest at its corners: it takes that result and runs no transient. Points
// on one added line run, and so does a state slowest somewhere that the centre did not simulate.
TEST(RefineGrids, AddedPointAtAnOldCentreTakesItsResult) {
  auto g = group(2, {0.0, 1.0, 2.0}, {0.0, 1.0});
  // State 1 is the slower one at slews 0 and 1, state 0 at slew 2
  Surface low = [](double x, double y) { return 1 + y + (x > 1 ? 3 * (x - 1) * (x - 1) + 0.6 : 0.0); };
  Surface high = [](double x, double y) { return 1.3 + y + (x < 1 ? 3 * x * x - 3 * x : -0.01 * x); };
  FakeBench bench({{low, constant(0.2)}, {high, constant(0.2)}});
  auto arcs = shipped(g, bench.states);
  std::ostringstream log;
  dc::refineGrids({g}, arcs, 1.0, bench.runner(), log, "cell_x");
  EXPECT_NE(log.str().find("cell_x: 6 points of added rows and columns taken from the centres, pass 1"),
            std::string::npos) << log.str();

  // No point runs twice in one state and edge
  std::map<std::tuple<bool, std::size_t, double, double>, int> runs;
  for (const auto& r : bench.all) ++runs[{r.outputRises, r.state, r.slewNs, r.loadPf}];
  for (const auto& [key, count] : runs)
    EXPECT_EQ(count, 1) << "state " << std::get<1>(key) << " at " << std::get<2>(key) << ", " << std::get<3>(key);
  // The centre (0.5, 0.5) ran state 1 alone, so state 0 ran there as an added point; the edge
  // point (1.5, 0) lies on one added line and ran in both states
  for (bool rises : {true, false}) {
    EXPECT_EQ(runs.count({rises, 0, 0.5, 0.5}), 1u);
    EXPECT_EQ(runs.count({rises, 1, 0.5, 0.5}), 1u);
    EXPECT_EQ(runs.count({rises, 0, 1.5, 0.0}), 1u);
    EXPECT_EQ(runs.count({rises, 1, 1.5, 0.0}), 1u);
  }
  // The grown grid holds the centre's own result at (1.5, 0.5)
  const auto& grid = arcs.rise[0];
  const std::size_t i = std::find(grid.index1.begin(), grid.index1.end(), 1.5) - grid.index1.begin();
  const std::size_t j = std::find(grid.index2.begin(), grid.index2.end(), 0.5) - grid.index2.begin();
  ASSERT_LT(i, grid.index1.size());
  ASSERT_LT(j, grid.index2.size());
  for (std::size_t state : {0u, 1u}) {
    const auto& point = grid.states[state][i * grid.index2.size() + j];
    ASSERT_TRUE(point.present);
    EXPECT_DOUBLE_EQ(point.delay, (state ? high : low)(1.5, 0.5) * 1e-9);
  }
}

// A surface too curved for two passes: the grid grows twice, the final check still misses,
// and a grid cell that no pass split keeps its centre, so it is simulated once
TEST(RefineGrids, WaveformPassesEndAMissThatOneStateRules) {
  // Two ordinary passes leave the waveform of this bend past the bound
  auto g = group(1, {0.0, 1.0, 2.0}, {0.0, 1.0});
  FakeBench bench({{[](double x, double) { return x < 1 ? 1.0 : 1.0 + 10 * std::pow(x - 1, 6); }, constant(0.2)}});
  auto arcs = shipped(g, bench.states);
  std::ostringstream log;
  auto edges = dc::refineGrids({g}, arcs, 1.0, bench.runner(), log, "cell_x");
  EXPECT_EQ(edges[0].passes, 4);
  EXPECT_EQ(edges[0].waveformPasses, 2);
  EXPECT_EQ(bench.rounds, std::vector<std::string>({"centres-0", "points-1", "centres-1", "points-2", "centres-2",
                                                    "points-3", "centres-3", "points-4", "centres-4"}));
  for (const auto& check : edges[0].after) EXPECT_TRUE(check.met() && check.waveformMet());
  EXPECT_TRUE(dc::ecsmLeftOut(edges, "cell_x").empty());
  EXPECT_NE(log.str().find("A to Y (negative_unate) rise: waveform pass 3 grows the grid"), std::string::npos);
}

TEST(RefineGrids, AtMostTwoWaveformPassesThenTheFinalCheckReportsTheMiss) {
  auto g = group(1, {0.0, 1.0, 2.0}, {0.0, 1.0});
  FakeBench bench({{[](double x, double) { return x < 1 ? 1.0 : 1.0 + 10 * std::pow(x - 1, 12); }, constant(0.2)}});
  auto arcs = shipped(g, bench.states);
  std::ostringstream log;
  auto edges = dc::refineGrids({g}, arcs, 1.0, bench.runner(), log, "cell_x");
  EXPECT_EQ(edges[0].passes, 4);
  EXPECT_EQ(edges[0].waveformPasses, 2);
  auto worst = dc::worstCentre(edges, true);
  ASSERT_NE(worst.centre, nullptr);
  EXPECT_GT(worst.centre->worstShare(), 1.0);
  // The fake's waveform follows its delay, so the 0.05 level, timed earlier, has the smaller bound
  EXPECT_EQ(worst.figure, dc::Figure::Waveform);
  EXPECT_EQ(bench.rounds, std::vector<std::string>({"centres-0", "points-1", "centres-1", "points-2", "centres-2",
                                                    "points-3", "centres-3", "points-4", "centres-4"}));
  // The centre of the first slew interval, at load 0..0.5, is checked once and kept
  std::size_t flatChecks = 0;
  for (const auto& r : bench.all)
    if (r.outputRises && r.slewNs == 0.5 && r.loadPf == 0.25) ++flatChecks;
  EXPECT_EQ(flatChecks, 1u);
  auto leftOut = dc::ecsmLeftOut(edges, "cell_x at corner");
  ASSERT_FALSE(leftOut.empty());
  EXPECT_NE(leftOut[0].find("A to Y (negative_unate) rise_transition ECSM waveform at"), std::string::npos) << leftOut[0];
  EXPECT_NE(leftOut[0].find("after 2 waveform passes; same state: [B=0] is slowest at the centre and its four corners"),
            std::string::npos) << leftOut[0];
  std::string message = dc::centreMiss(worst, "cell_x at corner");
  EXPECT_NE(message.find("rise_transition ECSM waveform at 0.05 of vdd"), std::string::npos) << message;
  EXPECT_NE(message.find("of the bound"), std::string::npos) << message;
}

TEST(RefineGrids, MissedCentreFailsTheCell) {
  auto g = group(1, {0.0, 1.0}, {0.0, 1.0});
  FakeBench bench({{constant(1.0), constant(0.2)}});
  auto arcs = shipped(g, bench.states);
  dc::ArcRunner failing = [](const std::vector<dc::ArcRequest>& requests, const std::string&) {
    std::vector<dc::StateResult> out(requests.size());
    for (auto& r : out) r.why = "a measurement did not cross";
    return out;
  };
  std::ostringstream log;
  EXPECT_THROW(dc::refineGrids({g}, arcs, 1.0, failing, log, "cell_x"), dc::MeasureError);
  dc::ArcRunner short_ = [](const std::vector<dc::ArcRequest>&, const std::string&) {
    return std::vector<dc::StateResult>{};
  };
  EXPECT_THROW(dc::refineGrids({g}, arcs, 1.0, short_, log, "cell_x"), dc::MeasureError);
  dc::ArcResults garbled;
  EXPECT_THROW(dc::refineGrids({g}, garbled, 1.0, bench.runner(), log, "cell_x"), dc::MeasureError);
}

// A grid with one value on either axis has no grid cell and so no centre
TEST(RefineGrids, GridWithOneValueOnAnAxisFails) {
  FakeBench bench({{constant(1.0), constant(0.2)}});
  std::ostringstream log;
  for (const auto& [index1, index2] : std::vector<std::pair<std::vector<double>, std::vector<double>>>{
           {{0.5}, {0.0, 0.5, 1.0}}, {{0.0, 0.5, 1.0}, {0.5}}}) {
    auto g = group(1, index1, index2);
    auto arcs = shipped(g, bench.states);
    try {
      dc::refineGrids({g}, arcs, 1.0, bench.runner(), log, "cell_x");
      ADD_FAILURE() << index1.size() << " by " << index2.size() << " grid was refined";
    } catch (const dc::MeasureError& error) {
      EXPECT_NE(std::string(error.what()).find("cell_x: a grid needs two values on each axis"), std::string::npos)
          << error.what();
    }
  }
  EXPECT_EQ(bench.transients, 0u);
}

// AXIS-SELECTIVE SPLITS
namespace {

dc::EdgeTables bentTables() {
  dc::EdgeTables t;
  t.delay.index1 = t.slew.index1 = {0.0, 0.1, 0.3};
  t.delay.index2 = t.slew.index2 = {0.0, 0.01, 0.03};
  for (double x : t.delay.index1)
    for (double y : t.delay.index2) {
      t.delay.values.push_back(0.1 + 2 * x * x + 100 * y * y);
      t.slew.values.push_back(0.05);
    }
  return t;
}

}  // namespace

// delay = 0.1 + 2 x^2 + 100 y^2 ns: the second divided differences are 2 and 100, so the slew axis
// of cell (0, 0) misses 0.1^2 * 2 / 4 = 0.005 ns at the centre, against 5 % of 0.1 ns at the corner
// (0, 0): share 1; the load axis misses 0.01^2 * 100 / 4 = 0.0025 ns against the same bound: share 0.5
TEST(AxisShares, MatchAHandCalculation) {
  auto shares = dc::axisShares(bentTables(), 0, 0);
  EXPECT_NEAR(shares.slew, 1.0, 1e-9);
  EXPECT_NEAR(shares.load, 0.5, 1e-9);
  // The last cell: the slew step is 0.2 and the corner (1, 1) holds 0.13 ns; load step 0.02 and
  // corner (1, 1) again: 0.04 * 2 / 4 / 0.0065 and 0.0004 * 100 / 4 / 0.0065
  shares = dc::axisShares(bentTables(), 1, 1);
  EXPECT_NEAR(shares.slew, 0.02 / 0.0065, 1e-9);
  EXPECT_NEAR(shares.load, 0.01 / 0.0065, 1e-9);
  // Two values on an axis give no estimate there
  dc::EdgeTables narrow = bentTables();
  narrow.delay.index2 = narrow.slew.index2 = {0.0, 0.01};
  narrow.delay.values = {0.1, 0.11, 0.12, 0.13, 0.28, 0.29};
  narrow.slew.values.assign(6, 0.05);
  EXPECT_TRUE(std::isinf(dc::axisShares(narrow, 0, 0).load));
  EXPECT_THROW(dc::axisShares(bentTables(), 2, 0), dc::MeasureError);
  EXPECT_THROW(dc::axisShares(bentTables(), 0, 2), dc::MeasureError);
}

TEST(SplitAxes, AQuarterOfTheOtherAxisOrOfTheCentre) {
  auto split = [](double slew, double load, double centre) { return dc::splitAxes({slew, load}, centre); };
  EXPECT_TRUE(split(1.0, 0.5, 2).slew && split(1.0, 0.5, 2).load);
  // Just under a quarter of the other axis, in both orders, and exactly a quarter
  EXPECT_TRUE(split(1.0, 0.2499, 2).slew);
  EXPECT_FALSE(split(1.0, 0.2499, 2).load);
  EXPECT_FALSE(split(0.2499, 1.0, 2).slew);
  EXPECT_TRUE(split(0.2499, 1.0, 2).load);
  EXPECT_TRUE(split(1.0, 0.25, 2).load);
  // Bends that explain less than a quarter of the centre's share: both; exactly a quarter: explained
  EXPECT_TRUE(split(0.2, 0.2, 2).slew && split(0.2, 0.2, 2).load);
  EXPECT_TRUE(split(0.25, 0.0, 1).slew);
  EXPECT_FALSE(split(0.25, 0.0, 1).load);
  // An axis without an estimate splits; the other then needs a quarter of the centre's share
  const double none = std::numeric_limits<double>::infinity();
  EXPECT_TRUE(split(none, 0.2499, 1).slew);
  EXPECT_FALSE(split(none, 0.2499, 1).load);
  EXPECT_TRUE(split(0.25, none, 1).slew && split(0.25, none, 1).load);
}

// A surface bent along the load axis alone gains load midpoints and no slew midpoint, and the
// other way round
TEST(RefineGrids, OnlyTheBentAxisGainsMidpoints) {
  const std::vector<double> index{0.0, 1.0, 2.0, 3.0};
  for (bool alongLoad : {true, false}) {
    auto g = group(1, index, index);
    Surface bent = [alongLoad](double x, double y) {
      double t = alongLoad ? y : x;
      return 1 + 0.1 * (alongLoad ? x : y) + 0.3 * t * t;
    };
    FakeBench bench({{bent, constant(0.2)}});
    auto arcs = shipped(g, bench.states);
    std::ostringstream log;
    auto edges = dc::refineGrids({g}, arcs, 1.0, bench.runner(), log, "cell_x");
    EXPECT_GE(edges[0].passes, 1);
    const auto& grid = arcs.rise[0];
    EXPECT_EQ((alongLoad ? grid.index1 : grid.index2).size(), index.size()) << alongLoad;
    EXPECT_GT((alongLoad ? grid.index2 : grid.index1).size(), index.size()) << alongLoad;
    EXPECT_LE(dc::worstCentre(edges, true).centre->worstShare(), 1.0);
  }
}

TEST(WorstCentre, PicksTheLargestShareInEitherOrder) {
  dc::EdgeRefinement a, b;
  dc::CentreCheck small, large;
  small.delayShare = 0.3;
  large.slewShare = 0.9;
  a.after = {small};
  b.after = {large};
  auto worst = dc::worstCentre({a, b}, true);
  EXPECT_DOUBLE_EQ(worst.centre->slewShare, 0.9);
  EXPECT_EQ(worst.figure, dc::Figure::Slew);
  worst = dc::worstCentre({b, a}, true);
  EXPECT_DOUBLE_EQ(worst.centre->slewShare, 0.9);
  a.after = {large, small};
  worst = dc::worstCentre({a}, true);
  EXPECT_DOUBLE_EQ(worst.centre->slewShare, 0.9);
  a.after = {small, large};
  worst = dc::worstCentre({a}, true);
  EXPECT_DOUBLE_EQ(worst.centre->slewShare, 0.9);
  EXPECT_EQ(dc::worstCentre({}, true).centre, nullptr);
}

// A cell is withheld on its worst centre without the waveforms: one centre misses most in its waveform,
// the other in its delay or slew, so the two choices differ
TEST(WorstCentre, WithoutWaveformsTakesTheDelayOrSlewCentreInEitherOrder) {
  dc::EdgeRefinement a, b;
  dc::CentreCheck waveform, slew;
  waveform.delayShare = 0.8;
  waveform.waveformShare = 3.0;
  slew.slewShare = 1.2;
  slew.waveformShare = 0.1;
  a.after = {waveform};
  b.after = {slew};
  for (const auto& edges : {std::vector<dc::EdgeRefinement>{a, b}, std::vector<dc::EdgeRefinement>{b, a}}) {
    auto worst = dc::worstCentre(edges, true, false);
    ASSERT_NE(worst.centre, nullptr);
    EXPECT_EQ(worst.figure, dc::Figure::Slew);
    EXPECT_DOUBLE_EQ(worst.centre->slewShare, 1.2);
    worst = dc::worstCentre(edges, true, true);
    ASSERT_NE(worst.centre, nullptr);
    EXPECT_EQ(worst.figure, dc::Figure::Waveform);
    EXPECT_DOUBLE_EQ(worst.centre->waveformShare, 3.0);
  }
  // Two centres of one edge, the larger share without waveforms first and second
  for (const auto& checks :
       {std::vector<dc::CentreCheck>{waveform, slew}, std::vector<dc::CentreCheck>{slew, waveform}}) {
    a.after = checks;
    EXPECT_EQ(dc::worstCentre({a}, true, false).figure, dc::Figure::Slew);
    EXPECT_EQ(dc::worstCentre({a}, true, true).figure, dc::Figure::Waveform);
  }
  // One centre: its delay, although its waveform lies further off
  a.after = {waveform};
  auto worst = dc::worstCentre({a}, true, false);
  EXPECT_EQ(worst.figure, dc::Figure::Delay);
  EXPECT_DOUBLE_EQ(dc::shareOf(*worst.centre, worst.figure), 0.8);
  // The shipped centres are not the final ones
  a.before = {slew};
  EXPECT_EQ(dc::worstCentre({a}, false, false).figure, dc::Figure::Slew);
}

TEST(MidpointCell, OnlyAMidpointInsideTheIndex) {
  const std::vector<double> index{0.0, 1.0, 3.0};
  EXPECT_EQ(dc::midpointCell(index, 0.5), std::optional<std::size_t>(0));
  EXPECT_EQ(dc::midpointCell(index, 2.0), std::optional<std::size_t>(1));   // the last interval
  // Below the first value and above the last
  EXPECT_EQ(dc::midpointCell(index, -0.5), std::nullopt);
  EXPECT_EQ(dc::midpointCell(index, 4.0), std::nullopt);
  EXPECT_EQ(dc::midpointCell(index, 3.5), std::nullopt);
  // An index value, and a value inside an interval off its midpoint
  EXPECT_EQ(dc::midpointCell(index, 1.0), std::nullopt);
  EXPECT_EQ(dc::midpointCell(index, 3.0), std::nullopt);
  EXPECT_EQ(dc::midpointCell(index, 1.9), std::nullopt);
  EXPECT_EQ(dc::midpointCell({}, 0.5), std::nullopt);
  EXPECT_EQ(dc::midpointCell({1.0}, 0.5), std::nullopt);
}

TEST(SlewShare, DistanceFromTheStatesRangeOverTheBoundAtItsNearerEnd) {
  EXPECT_DOUBLE_EQ(dc::slewShare(0.25, 0.2, 0.3), 0.0);
  EXPECT_DOUBLE_EQ(dc::slewShare(0.2, 0.2, 0.3), 0.0);
  // Below the range: 5 % of 0.1 ns is 5 ps
  EXPECT_NEAR(dc::slewShare(0.0949, 0.1, 0.3), 1.02, 1e-9);
  EXPECT_NEAR(dc::slewShare(0.0951, 0.1, 0.3), 0.98, 1e-9);
  // Above the range: 5 % of 0.3 ns is 15 ps
  EXPECT_NEAR(dc::slewShare(0.3153, 0.1, 0.3), 1.02, 1e-9);
  EXPECT_NEAR(dc::slewShare(0.3147, 0.1, 0.3), 0.98, 1e-9);
  // The 2 ps floor below 40 ps
  EXPECT_NEAR(dc::slewShare(0.0221, 0.01, 0.02), 1.05, 1e-9);
  // One state: the plain comparison
  EXPECT_NEAR(dc::slewShare(0.105, 0.1, 0.1), 1.0, 1e-9);
  EXPECT_THROW(dc::slewShare(0.2, 0.3, 0.2), dc::MeasureError);
}

// Two states whose delays cross inside the grid cell, with different slews: the table's
// slew jumps from one state's to the other's across the cell, and its centre lies inside
// the two states' range, so the slew is met
TEST(RefineGrids, SlewAtAStateSwitchIsJudgedAgainstTheStatesRange) {
  auto g = group(2, {0.0, 1.0}, {0.0, 1.0});
  FakeBench bench({{[](double x, double) { return 1 + 0.01 * x; }, constant(0.2)},
                   {[](double x, double) { return 1.01 - 0.01 * x; }, constant(0.3)}});
  auto arcs = shipped(g, bench.states);
  std::ostringstream log;
  auto edges = dc::refineGrids({g}, arcs, 1.0, bench.runner(), log, "cell_x");
  const auto& c = edges[0].before.at(0);
  EXPECT_NEAR(c.slewTableNs, 0.25, 1e-12);
  EXPECT_NEAR(c.slewLeastNs, 0.2, 1e-12);
  EXPECT_NEAR(c.slewGreatestNs, 0.3, 1e-12);
  EXPECT_DOUBLE_EQ(c.slewShare, 0.0);
  // The waveform follows the slowest state's slew, so its early and late levels jump with it and, held to the
  // slowest state, miss at the centre. The switch lies on the slew midpoint, so the added row ends the miss.
  EXPECT_GT(c.waveformShare, 1.0);
  EXPECT_GE(edges[0].passes, 1);
  for (const auto& check : edges[0].after) EXPECT_TRUE(check.waveformMet());
  EXPECT_TRUE(dc::ecsmLeftOut(edges, "cell_x").empty());
  for (const auto& check : edges[0].after) EXPECT_TRUE(check.met());
  // The delay still answers to the slowest state: 1.01 from the table, 1.005 from both states
  EXPECT_NEAR(c.delayShare, 0.005 / (0.05 * 1.005), 1e-9);
}

TEST(CentreCheck, SplitsPastHalfTheBoundAndMeetsUpToTheBound) {
  dc::CentreCheck check;
  check.delayShare = 0.5;
  EXPECT_FALSE(check.splits());
  check.delayShare = 0.5001;
  EXPECT_TRUE(check.splits());
  check.delayShare = 0;
  check.slewShare = 0.5001;
  EXPECT_TRUE(check.splits());
  check.slewShare = 1.0;
  EXPECT_TRUE(check.met());
  check.slewShare = 1.0001;
  EXPECT_FALSE(check.met());
  check.slewShare = 0;
  check.delayShare = 1.0001;
  EXPECT_FALSE(check.met());
  // A waveform past the bound leaves the tables met and the waveform not
  check.delayShare = 0;
  check.waveformShare = 1.0;
  EXPECT_TRUE(check.waveformMet());
  check.waveformShare = 1.0001;
  EXPECT_FALSE(check.waveformMet());
  EXPECT_TRUE(check.met());
  EXPECT_TRUE(check.splits());
}

// WAVEFORM PASSES AND THE KIND OF A MISS

TEST(CentreCheck, SameStateNeedsTheCentresStateAtEveryCorner) {
  dc::CentreCheck check;
  check.state = "B=1";
  EXPECT_FALSE(check.sameState());   // no corners known
  check.cornerStates = {"B=1", "B=1", "B=1", "B=1"};
  EXPECT_TRUE(check.sameState());
  check.cornerStates = {"B=1", "B=1", "B=1", "B=0"};
  EXPECT_FALSE(check.sameState());
  check.cornerStates = {"B=0", "B=1", "B=1", "B=1"};
  EXPECT_FALSE(check.sameState());
}

TEST(CentreCheck, WaveformPassJustPastTheBoundAndOnlyForOneState) {
  dc::CentreCheck check;
  check.state = "B=1";
  check.cornerStates = {"B=1", "B=1", "B=1", "B=1"};
  check.waveformShare = 1.0;
  EXPECT_FALSE(check.wantsWaveformPass());
  check.waveformShare = 1.0001;
  EXPECT_TRUE(check.wantsWaveformPass());
  check.cornerStates.back() = "B=0";
  EXPECT_FALSE(check.wantsWaveformPass());
}

// Two states whose delays cross at slew 0.165 ns, which no midpoint of the grid reaches, with slews far apart,
// so the slowest state's early waveform level jumps there and no grid interpolates it
std::vector<FakeState> crossingStates(bool swapped) {
  std::vector<FakeState> states{{[](double x, double) { return 1 + 0.01 * x; }, constant(0.2)},
                                {[](double x, double) { return 1.0033 - 0.01 * x; }, constant(0.5)}};
  if (swapped) std::swap(states[0], states[1]);
  return states;
}

TEST(RefineGrids, AMissAtAStateSwitchTakesNoWaveformPassInEitherOrder) {
  for (bool swapped : {false, true}) {
    auto g = group(2, {0.0, 1.0}, {0.0, 1.0});
    FakeBench bench(crossingStates(swapped));
    auto arcs = shipped(g, bench.states);
    std::ostringstream log;
    auto edges = dc::refineGrids({g}, arcs, 1.0, bench.runner(), log, "cell_x");
    EXPECT_EQ(edges[0].waveformPasses, 0) << swapped;
    EXPECT_LE(edges[0].passes, dc::refinePasses) << swapped;
    auto leftOut = dc::ecsmLeftOut(edges, "cell_x");
    ASSERT_EQ(leftOut.size(), 2u) << swapped;   // rise and fall alike
    EXPECT_NE(leftOut[0].find("; state switch: the slowest states at the four corners are ["), std::string::npos)
        << leftOut[0];
    EXPECT_EQ(leftOut[0].find("waveform passes"), std::string::npos) << leftOut[0];

    // The worst centre lies across the switch: its corners name both states, and both states' crossings are given
    const dc::CentreCheck* worst = nullptr;
    for (const auto& check : edges[0].after)
      if (!worst || check.waveformShare > worst->waveformShare) worst = &check;
    ASSERT_NE(worst, nullptr);
    EXPECT_FALSE(worst->sameState());
    ASSERT_EQ(worst->levelCrossings.size(), 2u);
    // The delay of 1.0033 - 0.01 x is the slower below 0.165 ns: its state is B=1 unswapped and B=0 swapped
    const std::string slowLow = swapped ? "B=0" : "B=1";
    const std::string slowHigh = swapped ? "B=1" : "B=0";
    EXPECT_EQ(worst->state, worst->slewNs < 0.165 ? slowLow : slowHigh);
    // Each state's crossing at the worst level is its own delay less its slew share, whatever its place in the group
    for (const auto& [label, ns] : worst->levelCrossings) {
      const bool falling = label == slowLow;
      const double delay = falling ? 1.0033 - 0.01 * worst->slewNs : 1 + 0.01 * worst->slewNs;
      const double slew = falling ? 0.5 : 0.2;
      EXPECT_NEAR(ns, delay + (worst->waveformLevel - 0.5) * slew / 0.6, 1e-9) << label;
    }
    EXPECT_NE(dc::missKind(*worst).find("[" + slowLow + "]"), std::string::npos);
    EXPECT_NE(dc::missKind(*worst).find("[" + slowHigh + "]"), std::string::npos);
  }
}

TEST(RefineGrids, WaveformPassesSplitOnlyTheEdgeThatOneStateRules) {
  // Group 0 misses at a state switch, group 1 has one state with a bend that two ordinary passes do not flatten
  auto switching = group(2, {0.0, 1.0}, {0.0, 1.0});
  auto bent = group(1, {0.0, 1.0, 2.0}, {0.0, 1.0});
  bent.related = "C";
  std::vector<FakeState> switchingStates = crossingStates(false);
  std::vector<FakeState> bentStates{
      {[](double x, double) { return x < 1 ? 1.0 : 1.0 + 10 * std::pow(x - 1, 6); }, constant(0.2)}};
  dc::ArcResults arcs = shipped(switching, switchingStates);
  dc::ArcResults second = shipped(bent, bentStates);
  arcs.rise.push_back(second.rise[0]);
  arcs.fall.push_back(second.fall[0]);
  std::vector<dc::StateResult> results;
  std::vector<std::size_t> waveformRequests(2, 0);
  std::vector<std::string> rounds;
  dc::ArcRunner runner = [&](const std::vector<dc::ArcRequest>& requests, const std::string& round) {
    rounds.push_back(round);
    std::vector<dc::StateResult> out;
    for (const auto& r : requests) {
      const auto& states = r.group == 0 ? switchingStates : bentStates;
      if (round == "points-3" || round == "points-4") ++waveformRequests.at(r.group);
      out.push_back(simulate(states.at(r.state), r.slewNs, r.loadPf));
    }
    return out;
  };
  std::ostringstream log;
  auto edges = dc::refineGrids({switching, bent}, arcs, 1.0, runner, log, "cell_x");
  ASSERT_EQ(edges.size(), 4u);
  for (std::size_t e = 0; e < 2; ++e) EXPECT_EQ(edges[e].waveformPasses, 0) << edges[e].what();
  for (std::size_t e = 2; e < 4; ++e) EXPECT_EQ(edges[e].waveformPasses, 2) << edges[e].what();
  EXPECT_EQ(waveformRequests[0], 0u);
  EXPECT_GT(waveformRequests[1], 0u);
  EXPECT_NE(log.str().find("C to Y (negative_unate) rise: waveform pass 3 grows the grid"), std::string::npos) << log.str();
}
