#include "measure/measure.h"
#include "measure/plan.h"
#include "measure/tables.h"

#include <gtest/gtest.h>

#include <cmath>

namespace {

// Y = A ^ B on a 2 by 2 grid: A and B each reach Y through one group of each sense
std::vector<dc::ArcGroup> xorGroups() {
  std::vector<dc::ArcGroup> groups;
  for (const char* related : {"A", "B"}) {
    const std::string other = related == std::string("A") ? "B" : "A";
    for (bool positive : {true, false}) {
      dc::ArcGroup group;
      group.output = "Y";
      group.related = related;
      group.timingSense = positive ? "positive_unate" : "negative_unate";
      dc::SideState state;
      state.inputs = {{other, !positive}};
      state.positive = positive;
      group.states = {state};
      group.timing.relatedPin = related;
      group.timing.timingSense = group.timingSense;
      group.timing.index1 = {0.01, 0.5};
      group.timing.index2 = {0.001, 0.1};
      group.timing.riseDelay = group.timing.fallDelay = {0.02, 0.3, 0.2, 0.5};
      group.timing.riseSlew = group.timing.fallSlew = {0.01, 0.4, 0.3, 0.8};
      groups.push_back(group);
    }
  }
  return groups;
}

// Charge of each capacitance slot, in coulombs as ngspice prints it: rising inputs negative
dc::BenchValues charges(const dc::BenchPlan& plan, const std::vector<double>& femtofarads, double vdd) {
  dc::BenchValues values;
  values.arcDecks.resize(plan.arcDecks.size());
  values.capacitanceDecks.resize(plan.capacitanceDecks.size());
  for (std::size_t n = 0; n < plan.capacitanceSlots.size(); ++n) {
    const auto& slot = plan.capacitanceSlots[n];
    double charge = femtofarads.at(n) * 1e-15 * vdd;
    values.capacitanceDecks[slot.deck]["q_" + std::to_string(slot.k)] = slot.inputRises ? -charge : charge;
  }
  return values;
}

// Rise and fall thresholds that differ, with slew thresholds that are no mirror images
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
  return header;
}

// The whole-swing definition needs no thresholds
dc::BenchPlan swingPlan(const std::vector<dc::ArcGroup>& groups, const std::vector<std::string>& inputs, int workers) {
  return dc::planBench(groups, inputs, dc::CapacitanceDefinition{}, dc::KitHeader{}, workers, "cell_x");
}

}  // namespace

// Three times the kit's delay plus slew, bilinear between its grid points, and never under 0.5 ns
TEST(BenchSettle, ThreeTimesTheKitsDelayAndSlewWithAFloor) {
  const auto timing = xorGroups().front().timing;
  // At the last grid point: 3 x (0.5 + 0.8) = 3.9 ns
  EXPECT_NEAR(dc::benchSettleNs(timing, true, 0.5, 0.1), 3.9, 1e-12);
  // Halfway in both axes: delay (0.02 + 0.3 + 0.2 + 0.5) / 4 = 0.255, slew 0.3775, so 1.8975 ns
  EXPECT_NEAR(dc::benchSettleNs(timing, false, 0.255, 0.0505), 1.8975, 1e-12);
  // At the first point 3 x 0.03 = 0.09 ns, so the floor
  EXPECT_DOUBLE_EQ(dc::benchSettleNs(timing, true, 0.01, 0.001), 0.5);
  auto bare = timing;
  bare.fallSlew.clear();
  EXPECT_THROW(dc::benchSettleNs(bare, false, 0.01, 0.001), dc::MeasureError);
  EXPECT_THROW(dc::benchSettleNs(timing, true, 0.6, 0.001), dc::MeasureError);
}

TEST(PlanBench, EveryInputIsMeasuredInEveryStateOfEveryGroupOnBothEdges) {
  auto plan = swingPlan(xorGroups(), {"A", "B"}, 3);
  ASSERT_EQ(plan.capacitanceSlots.size(), 8u);   // 2 pins x 2 groups x 1 state x 2 edges
  std::size_t aRise = 0, aFall = 0;
  for (const auto& slot : plan.capacitanceSlots) {
    const auto& point = plan.capacitanceDecks.at(slot.deck).at(slot.k);
    EXPECT_EQ(point.input, slot.pin);
    EXPECT_EQ(point.inputRises, slot.inputRises);
    EXPECT_DOUBLE_EQ(point.slewNs, 0.01);
    EXPECT_DOUBLE_EQ(point.loadPf, 0.001);
    EXPECT_EQ(point.chargeFrom, 0.0);   // the whole swing
    EXPECT_EQ(point.chargeTo, 1.0);
    if (slot.pin == "A") (slot.inputRises ? aRise : aFall) += 1;
    // the output moves with the input in the positive group only
    EXPECT_EQ(point.outputRises, slot.group % 2 == 0 ? point.inputRises : !point.inputRises);
  }
  EXPECT_EQ(aRise, 2u);
  EXPECT_EQ(aFall, 2u);
  EXPECT_EQ(plan.arcSlots.size(), 32u);   // 4 groups x 1 state x 2 edges x 4 points
  EXPECT_EQ(plan.transients(), 40u);
  std::size_t inDecks = 0;
  for (const auto& deck : plan.arcDecks) inDecks += deck.size();
  EXPECT_EQ(inDecks, 32u);
}

TEST(PlanBench, InputWithNoGroupFails) {
  EXPECT_THROW(swingPlan(xorGroups(), {"A", "B", "C"}, 2), dc::DeckError);
}

// Rise and fall thresholds differ and the slew thresholds are no mirror images, so a window taken
// from the other edge, or one not mirrored for a falling input, lands elsewhere
TEST(PlanBench, WindowDefinitionTakesItsSlewLoadAndThresholdSharesOnBothEdges) {
  const dc::KitHeader header = unevenThresholds();
  struct Expected {
    dc::CapacitanceKind kind;
    double riseFrom, riseTo, fallFrom, fallTo;
  };
  // delay: rising 0 to 0.4; falling from 100 % down to 70 % is shares 0 to 1 - 0.7 = 0.3
  // slew: rising 0.1 to 0.7; falling from 60 % down to 20 % is shares 1 - 0.6 = 0.4 to 1 - 0.2 = 0.8
  for (const Expected& expected : {Expected{dc::CapacitanceKind::Delay, 0, 0.4, 0, 0.3},
                                   Expected{dc::CapacitanceKind::Slew, 0.1, 0.7, 0.4, 0.8}}) {
    SCOPED_TRACE(dc::capacitanceKindName(expected.kind));
    const dc::CapacitanceDefinition definition{expected.kind, 0.2, 0.05};
    auto plan = dc::planBench(xorGroups(), {"A", "B"}, definition, header, 3, "cell_x");
    ASSERT_EQ(plan.capacitanceSlots.size(), 8u);
    std::size_t rises = 0, falls = 0;
    for (const auto& slot : plan.capacitanceSlots) {
      const auto& point = plan.capacitanceDecks.at(slot.deck).at(slot.k);
      EXPECT_DOUBLE_EQ(point.slewNs, 0.2);
      EXPECT_DOUBLE_EQ(point.loadPf, 0.05);
      EXPECT_NEAR(point.chargeFrom, point.inputRises ? expected.riseFrom : expected.fallFrom, 1e-12);
      EXPECT_NEAR(point.chargeTo, point.inputRises ? expected.riseTo : expected.fallTo, 1e-12);
      ++(point.inputRises ? rises : falls);
    }
    EXPECT_EQ(rises, 4u);
    EXPECT_EQ(falls, 4u);
    // Arc points keep the index grid and the whole ramp
    for (const auto& deck : plan.arcDecks)
      for (const auto& point : deck) {
        EXPECT_TRUE(point.slewNs == 0.01 || point.slewNs == 0.5) << point.slewNs;
        EXPECT_EQ(point.chargeFrom, 0.0);
        EXPECT_EQ(point.chargeTo, 1.0);
      }
  }
}

TEST(PlanBench, WindowWithoutSlewLoadOrWidthFails) {
  const dc::KitHeader header = unevenThresholds();
  EXPECT_THROW(dc::planBench(xorGroups(), {"A", "B"}, {dc::CapacitanceKind::Delay, 0, 0.05}, header, 2, "cell_x"),
               dc::DeckError);
  EXPECT_THROW(dc::planBench(xorGroups(), {"A", "B"}, {dc::CapacitanceKind::Slew, 0.2, 0}, header, 2, "cell_x"),
               dc::DeckError);
  // Thresholds that leave no window: a delay threshold at 0 on a rise, at 100 % on a fall, and slew
  // thresholds that meet
  const dc::CapacitanceDefinition delay{dc::CapacitanceKind::Delay, 0.2, 0.05};
  const dc::CapacitanceDefinition slew{dc::CapacitanceKind::Slew, 0.2, 0.05};
  dc::KitHeader atZero = header;
  atZero.inputRise = 0;
  EXPECT_THROW(dc::planBench(xorGroups(), {"A", "B"}, delay, atZero, 2, "cell_x"), dc::DeckError);
  dc::KitHeader atFull = header;
  atFull.inputFall = 1;
  EXPECT_THROW(dc::planBench(xorGroups(), {"A", "B"}, delay, atFull, 2, "cell_x"), dc::DeckError);
  dc::KitHeader meeting = header;
  meeting.slewLowerFall = meeting.slewUpperFall;
  EXPECT_THROW(dc::planBench(xorGroups(), {"A", "B"}, slew, meeting, 2, "cell_x"), dc::DeckError);
  // The swing definition reads no thresholds
  EXPECT_NO_THROW(dc::planBench(xorGroups(), {"A", "B"}, dc::CapacitanceDefinition{}, meeting, 2, "cell_x"));
}

TEST(CapacitanceSpreads, GreatestStateIsKeptInBothOrders) {
  auto groups = xorGroups();
  auto plan = swingPlan(groups, {"A", "B"}, 2);
  // slots in order: A pos rise, A pos fall, A neg rise, A neg fall, then B alike
  auto spreads = dc::capacitanceSpreads(groups, plan, charges(plan, {2.0, 1.5, 3.0, 1.0, 4.0, 4.5, 3.5, 5.0}, 1.8),
                                        1.8, "cell_x");
  ASSERT_EQ(spreads.size(), 4u);
  EXPECT_EQ(spreads[0].pin, "A");
  EXPECT_TRUE(spreads[0].inputRises);
  EXPECT_EQ(spreads[0].states, 2u);
  EXPECT_NEAR(spreads[0].greatestPf, 0.003, 1e-12);   // the later state is larger
  EXPECT_NEAR(spreads[0].leastPf, 0.002, 1e-12);
  EXPECT_EQ(spreads[0].greatestState, "to Y [B=1]");
  EXPECT_NEAR(spreads[1].greatestPf, 0.0015, 1e-12);  // the earlier state is larger
  EXPECT_NEAR(spreads[1].leastPf, 0.001, 1e-12);
  EXPECT_EQ(spreads[1].greatestState, "to Y [B=0]");
  EXPECT_NEAR(spreads[2].greatestPf, 0.004, 1e-12);
  EXPECT_NEAR(spreads[3].greatestPf, 0.005, 1e-12);

  // The model takes the greatest, rise and fall apart
  dc::ModelInputs inputs;
  inputs.cell = "cell_x";
  dc::KitPin a{"A", "input", "", "", {}}, b{"B", "input", "", "", {}};
  inputs.pins = {a, b};
  auto model = dc::buildModel(inputs, groups, dc::ArcResults{}, spreads);
  EXPECT_NEAR(model.pins[0].riseCapacitancePf, 0.003, 1e-12);
  EXPECT_NEAR(model.pins[0].fallCapacitancePf, 0.0015, 1e-12);
  EXPECT_NEAR(model.pins[1].riseCapacitancePf, 0.004, 1e-12);
  EXPECT_NEAR(model.pins[1].fallCapacitancePf, 0.005, 1e-12);
  EXPECT_DOUBLE_EQ(model.pins[0].maxTransitionNs, 0.5);

  // An input with one edge unmeasured fails
  spreads.erase(spreads.begin());
  EXPECT_THROW(dc::buildModel(inputs, groups, dc::ArcResults{}, spreads), dc::MeasureError);
}

TEST(CapacitanceSpreads, HandCalculationOfChargeOverSwing) {
  auto groups = xorGroups();
  auto plan = swingPlan(groups, {"A", "B"}, 1);
  dc::BenchValues values = charges(plan, std::vector<double>(8, 1.0), 1.8);
  values.capacitanceDecks[0]["q_0"] = -4.5e-15;   // 4.5 fC drawn on a rising 1.8 V edge is 2.5 fF
  auto spreads = dc::capacitanceSpreads(groups, plan, values, 1.8, "cell_x");
  EXPECT_NEAR(spreads[0].greatestPf, 0.0025, 1e-12);
}

// Windows of half the ramp on both edges
TEST(CapacitanceSpreads, WindowChargeIsOverTheVoltageItSweeps) {
  auto groups = xorGroups();
  dc::KitHeader half = unevenThresholds();
  half.inputRise = half.inputFall = 0.5;
  auto plan = dc::planBench(groups, {"A", "B"}, {dc::CapacitanceKind::Delay, 0.2, 0.05}, half, 1, "cell_x");
  ASSERT_TRUE(plan.capacitanceSlots[0].inputRises);
  ASSERT_FALSE(plan.capacitanceSlots[1].inputRises);
  dc::BenchValues values = charges(plan, std::vector<double>(8, 1.0), 1.8);
  values.capacitanceDecks[0]["q_0"] = -1.8e-15;   // 1.8 fC drawn over 0.5 x 1.8 V = 0.9 V is 2 fF
  values.capacitanceDecks[0]["q_1"] = 0.45e-15;   // 0.45 fC given back over 0.9 V is 0.5 fF
  auto spreads = dc::capacitanceSpreads(groups, plan, values, 1.8, "cell_x");
  EXPECT_NEAR(spreads[0].leastPf, 0.002, 1e-12);
  EXPECT_NEAR(spreads[1].leastPf, 0.0005, 1e-12);

  // Just past: a zero charge, a charge of the wrong sign on either edge, and a window of no width
  for (std::size_t n : {0, 1}) {
    auto zero = values;
    zero.capacitanceDecks[0]["q_" + std::to_string(n)] = 0;
    EXPECT_THROW(dc::capacitanceSpreads(groups, plan, zero, 1.8, "cell_x"), dc::MeasureError) << n;
    auto wrongSign = values;
    wrongSign.capacitanceDecks[0]["q_" + std::to_string(n)] *= -1;
    EXPECT_THROW(dc::capacitanceSpreads(groups, plan, wrongSign, 1.8, "cell_x"), dc::MeasureError) << n;
  }
  auto closed = plan;
  closed.capacitanceDecks[0][0].chargeTo = closed.capacitanceDecks[0][0].chargeFrom;
  EXPECT_THROW(dc::capacitanceSpreads(groups, closed, values, 1.8, "cell_x"), dc::MeasureError);
}

// A window to the output's crossing: the plan marks every point and starts it with the edge, and the
// charge is over the voltage the input swept by then, from its starting rail on either edge
TEST(CapacitanceSpreads, OutputWindowChargeIsOverTheVoltageTheInputSweptByTheCrossing) {
  auto groups = xorGroups();
  auto plan = dc::planBench(groups, {"A", "B"}, {dc::CapacitanceKind::Output, 0.2, 0.05}, unevenThresholds(), 1,
                            "cell_x");
  for (const auto& point : plan.capacitanceDecks[0]) {
    EXPECT_TRUE(point.chargeToOutput);
    EXPECT_EQ(point.chargeFrom, 0.0);
  }
  for (const auto& point : plan.arcDecks[0]) EXPECT_FALSE(point.chargeToOutput);
  ASSERT_TRUE(plan.capacitanceSlots[0].inputRises);
  ASSERT_FALSE(plan.capacitanceSlots[1].inputRises);
  dc::BenchValues values = charges(plan, std::vector<double>(8, 1.0), 1.8);
  for (std::size_t k = 0; k < 8; ++k) values.capacitanceDecks[0]["e_" + std::to_string(k)] = 0.9;
  values.capacitanceDecks[0]["q_0"] = -1.2e-15;   // rising, at 0.6 V: 1.2 fC over 0.6 V is 2 fF
  values.capacitanceDecks[0]["e_0"] = 0.6;
  values.capacitanceDecks[0]["q_1"] = 1.2e-15;    // falling, at 0.6 V: 1.2 fC over 1.8 - 0.6 = 1.2 V is 1 fF
  values.capacitanceDecks[0]["e_1"] = 0.6;
  auto spreads = dc::capacitanceSpreads(groups, plan, values, 1.8, "cell_x");
  EXPECT_NEAR(spreads[0].leastPf, 0.002, 1e-12);
  EXPECT_NEAR(spreads[1].leastPf, 0.001, 1e-12);

  // A missing or garbled level fails, and a level at the starting rail sweeps nothing
  auto missing = values;
  missing.capacitanceDecks[0].erase("e_1");
  EXPECT_THROW(dc::capacitanceSpreads(groups, plan, missing, 1.8, "cell_x"), dc::MeasureError);
  auto garbled = values;
  garbled.capacitanceDecks[0]["e_0"] = std::nan("");
  EXPECT_THROW(dc::capacitanceSpreads(groups, plan, garbled, 1.8, "cell_x"), dc::MeasureError);
  auto atRail = values;
  atRail.capacitanceDecks[0]["e_1"] = 1.8;
  EXPECT_THROW(dc::capacitanceSpreads(groups, plan, atRail, 1.8, "cell_x"), dc::MeasureError);
}

TEST(CapacitanceReport, FirstLineNamesTheDefinitionWithItsSlewAndLoad) {
  const std::vector<dc::CapacitanceSpread> spreads{{"A", true, 2, 0.002, 0.0025, "to Y [B=0]", "to Y [B=1]"}};
  auto firstLine = [&](const dc::CapacitanceDefinition& definition) {
    const std::string report = dc::capacitanceReport(spreads, "cell_x at corner", definition);
    return report.substr(0, report.find('\n'));
  };
  const std::string swing = firstLine(dc::CapacitanceDefinition{});
  EXPECT_NE(swing.find("by the swing definition"), std::string::npos) << swing;
  EXPECT_NE(swing.find("first index slew and load"), std::string::npos) << swing;
  const std::string delay = firstLine({dc::CapacitanceKind::Delay, 0.1, 0.005});
  EXPECT_NE(delay.find("by the delay definition"), std::string::npos) << delay;
  EXPECT_NE(delay.find("at a slew of 0.1 ns and 0.005 pF on every output"), std::string::npos) << delay;
  const std::string slew = firstLine({dc::CapacitanceKind::Slew, 0.25, 0.01});
  EXPECT_NE(slew.find("by the slew definition"), std::string::npos) << slew;
  EXPECT_NE(slew.find("at a slew of 0.25 ns and 0.01 pF on every output"), std::string::npos) << slew;
  const std::string output = firstLine({dc::CapacitanceKind::Output, 0.05, 0.005});
  EXPECT_NE(output.find("by the output definition"), std::string::npos) << output;
  EXPECT_NE(output.find("until the output crosses its delay threshold"), std::string::npos) << output;
  EXPECT_NE(output.find("at a slew of 0.05 ns and 0.005 pF on every output"), std::string::npos) << output;
}

TEST(CapacitanceSpreads, MissingOrWrongSignChargeFails) {
  auto groups = xorGroups();
  auto plan = swingPlan(groups, {"A", "B"}, 2);
  auto values = charges(plan, std::vector<double>(8, 1.0), 1.8);
  auto missing = values;
  missing.capacitanceDecks[plan.capacitanceSlots[5].deck].erase("q_" + std::to_string(plan.capacitanceSlots[5].k));
  EXPECT_THROW(dc::capacitanceSpreads(groups, plan, missing, 1.8, "cell_x"), dc::MeasureError);
  auto wrongSign = values;
  auto& charge = wrongSign.capacitanceDecks[plan.capacitanceSlots[0].deck]["q_" + std::to_string(plan.capacitanceSlots[0].k)];
  charge = -charge;
  EXPECT_THROW(dc::capacitanceSpreads(groups, plan, wrongSign, 1.8, "cell_x"), dc::MeasureError);
  auto zero = values;
  zero.capacitanceDecks[plan.capacitanceSlots[1].deck]["q_" + std::to_string(plan.capacitanceSlots[1].k)] = 0;
  EXPECT_THROW(dc::capacitanceSpreads(groups, plan, zero, 1.8, "cell_x"), dc::MeasureError);
}

TEST(ArcResults, OutputOffItsRailOrMissingCarriesTheReason) {
  auto groups = xorGroups();
  auto plan = swingPlan(groups, {"A", "B"}, 1);
  dc::BenchValues values;
  values.arcDecks.resize(1);
  values.capacitanceDecks.resize(1);
  for (const auto& slot : plan.arcSlots) {
    const std::string k = std::to_string(slot.k);
    values.arcDecks[0]["v_" + k] = values.arcDecks[0]["u_" + k] = slot.outputRises ? 0.0 : 1.8;
    values.arcDecks[0]["d_" + k] = 1e-10;
    values.arcDecks[0]["s_" + k] = 2e-10;
    for (std::size_t j = 0; j < dc::ecsmLevels().size(); ++j) values.arcDecks[0]["w" + std::to_string(j) + "_" + k] = 1e-10;
  }
  // slot 0 rises: 0.181 V is just past 10 % of 1.8 V, 0.179 V just under, both steady
  const auto& first = plan.arcSlots[0];
  const auto& second = plan.arcSlots[1];
  ASSERT_TRUE(first.outputRises);
  values.arcDecks[0]["v_" + std::to_string(first.k)] = values.arcDecks[0]["u_" + std::to_string(first.k)] = 0.181;
  values.arcDecks[0]["v_" + std::to_string(second.k)] = values.arcDecks[0]["u_" + std::to_string(second.k)] = 0.179;
  values.arcDecks[0].erase("d_" + std::to_string(plan.arcSlots[2].k));
  auto slots = dc::slotResults(plan, values, 1.8);
  auto results = dc::arcResults(groups, plan, slots);
  const auto& a = results.rise[first.group].states[first.state][first.point];
  EXPECT_FALSE(a.present);
  EXPECT_NE(a.why.find("not at its rail"), std::string::npos);
  EXPECT_TRUE(results.rise[second.group].states[second.state][second.point].present);
  const auto& c = plan.arcSlots[2];
  EXPECT_FALSE(results.rise[c.group].states[c.state][c.point].present);
  EXPECT_EQ(results.rise[c.group].states[c.state][c.point].why, "a measurement did not cross");
  const auto& d = plan.arcSlots[3];
  EXPECT_DOUBLE_EQ(results.rise[d.group].states[d.state][d.point].delay, 1e-10);
  // Only the missed crossing runs again with a wider window, not the output off its rail
  EXPECT_EQ(dc::missedSlots(slots), std::vector<std::size_t>({2}));
  EXPECT_EQ(results.rise[0].index1, groups[0].timing.index1);
  EXPECT_THROW(dc::arcResults(groups, plan, {slots[0]}), dc::MeasureError);
}

// A falling output's level when the edge begins, at 1.6 V: the leakage case of a221oi_1 at ss_100C_1v60
// (1.5763 V, 24 mV under its rail and steady) now passes; a level just past 10 % of the rail, or one
// still moving by more than 0.1 % of vdd, fails
TEST(ArcResults, SteadyLevelWithinTenPercentOfItsRailPasses) {
  auto groups = xorGroups();
  auto plan = swingPlan(groups, {"A", "B"}, 1);
  std::size_t fall = 0;
  while (plan.arcSlots[fall].outputRises) ++fall;
  const std::string k = std::to_string(plan.arcSlots[fall].k);
  auto run = [&](double early, double level) {
    dc::BenchValues values;
    values.arcDecks.resize(1);
    values.capacitanceDecks.resize(1);
    auto& v = values.arcDecks[0];
    v["u_" + k] = early;
    v["v_" + k] = level;
    v["d_" + k] = 1e-10;
    v["s_" + k] = 2e-10;
    for (std::size_t j = 0; j < dc::ecsmLevels().size(); ++j) v["w" + std::to_string(j) + "_" + k] = 1e-10 * (j + 1);
    return dc::slotResults(plan, values, 1.6)[fall];
  };
  EXPECT_TRUE(run(1.5763, 1.5763).present);
  EXPECT_TRUE(run(1.4401, 1.4401).present);          // 159.9 mV under the rail
  auto far = run(1.4399, 1.4399);                     // 160.1 mV under
  EXPECT_FALSE(far.present);
  EXPECT_NE(far.why.find("not at its rail"), std::string::npos) << far.why;
  EXPECT_TRUE(run(1.5763, 1.5778).present);          // moved 1.5 mV, under 1.6 mV
  auto moving = run(1.5763, 1.5780);                  // moved 1.7 mV
  EXPECT_FALSE(moving.present);
  EXPECT_NE(moving.why.find("had not settled"), std::string::npos) << moving.why;
  EXPECT_TRUE(dc::missedSlots({moving}).empty());     // a wider window does not help a level
}

TEST(WidenedPlan, MissedPointsRunAgainWithTheirSlotsAndAWiderWindow) {
  auto groups = xorGroups();
  auto plan = swingPlan(groups, {"A", "B"}, 2);
  dc::BenchValues values;
  values.arcDecks.resize(2);
  values.capacitanceDecks.resize(2);
  for (const auto& slot : plan.arcSlots) {
    const std::string k = std::to_string(slot.k);
    values.arcDecks[slot.deck]["v_" + k] = values.arcDecks[slot.deck]["u_" + k] = slot.outputRises ? 0.0 : 1.8;
    values.arcDecks[slot.deck]["d_" + k] = 1e-10;
    values.arcDecks[slot.deck]["s_" + k] = 2e-10;
    for (std::size_t j = 0; j < dc::ecsmLevels().size(); ++j)
      values.arcDecks[slot.deck]["w" + std::to_string(j) + "_" + k] = 1e-10;
  }
  // slot 5 lacks its slew, slot 9 its delay
  values.arcDecks[plan.arcSlots[5].deck].erase("s_" + std::to_string(plan.arcSlots[5].k));
  values.arcDecks[plan.arcSlots[9].deck].erase("d_" + std::to_string(plan.arcSlots[9].k));
  auto slots = dc::slotResults(plan, values, 1.8);
  auto missed = dc::missedSlots(slots);
  ASSERT_EQ(missed, std::vector<std::size_t>({5, 9}));

  auto wider = dc::widenedPlan(plan, missed, 4, 2);
  ASSERT_EQ(wider.arcSlots.size(), 2u);
  EXPECT_TRUE(wider.capacitanceSlots.empty());
  for (std::size_t n = 0; n < 2; ++n) {
    const auto& was = plan.arcSlots[missed[n]];
    const auto& now = wider.arcSlots[n];
    EXPECT_EQ(now.group, was.group);
    EXPECT_EQ(now.state, was.state);
    EXPECT_EQ(now.point, was.point);
    EXPECT_EQ(now.outputRises, was.outputRises);
    const auto& point = wider.arcDecks.at(now.deck).at(now.k);
    EXPECT_EQ(point.label, plan.arcDecks.at(was.deck).at(was.k).label);
    EXPECT_DOUBLE_EQ(point.windowScale, 4);
  }
  EXPECT_DOUBLE_EQ(dc::widenedPlan(wider, {0}, 4, 2).arcDecks[0][0].windowScale, 16);
  EXPECT_THROW(dc::widenedPlan(plan, missed, 1, 2), dc::DeckError);

  // The wider run fills one point and misses the other again, with the reason
  dc::BenchValues widerValues;
  widerValues.arcDecks.resize(2);
  widerValues.capacitanceDecks.resize(2);
  const auto& a = wider.arcSlots[0];
  widerValues.arcDecks[a.deck]["v_" + std::to_string(a.k)] = widerValues.arcDecks[a.deck]["u_" + std::to_string(a.k)] =
      a.outputRises ? 0.0 : 1.8;
  widerValues.arcDecks[a.deck]["d_" + std::to_string(a.k)] = 3e-10;
  widerValues.arcDecks[a.deck]["s_" + std::to_string(a.k)] = 4e-10;
  for (std::size_t j = 0; j < dc::ecsmLevels().size(); ++j)
    widerValues.arcDecks[a.deck]["w" + std::to_string(j) + "_" + std::to_string(a.k)] = 3e-10;
  auto widerSlots = dc::slotResults(wider, widerValues, 1.8);
  ASSERT_TRUE(widerSlots[0].present);
  EXPECT_DOUBLE_EQ(widerSlots[0].delay, 3e-10);
  EXPECT_FALSE(widerSlots[1].present);
  EXPECT_NE(widerSlots[1].why.find("widened 4 times"), std::string::npos) << widerSlots[1].why;
  EXPECT_EQ(dc::missedSlots(widerSlots), std::vector<std::size_t>({1}));
}
