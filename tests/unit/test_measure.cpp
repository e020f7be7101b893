#include "measure/measure.h"

#include <gtest/gtest.h>

#include <cmath>
#include <limits>

namespace {

dc::StateResult result(double delayPs, double slewPs) {
  dc::StateResult r;
  r.present = true;
  r.delay = delayPs * 1e-12;
  r.slew = slewPs * 1e-12;
  for (double level : dc::ecsmLevels()) r.crossings.push_back((delayPs + (level - 0.5) * slewPs / 0.6) * 1e-12);
  return r;
}

}  // namespace

TEST(SlowestState, GreatestDelayInBothOrders) {
  EXPECT_EQ(dc::slowestState({617.6, 751.0}), 1u);
  EXPECT_EQ(dc::slowestState({751.0, 617.6}), 0u);
  EXPECT_EQ(dc::slowestState({1.0, 3.0, 2.0}), 1u);
}

TEST(SlowestState, TiesGoToTheFirst) {
  EXPECT_EQ(dc::slowestState({5.0, 5.0}), 0u);
  EXPECT_EQ(dc::slowestState({4.0, 5.0, 5.0}), 1u);
}

TEST(SlowestState, EmptyOrNotFiniteFails) {
  EXPECT_THROW(dc::slowestState({}), dc::MeasureError);
  EXPECT_THROW(dc::slowestState({1.0, std::numeric_limits<double>::quiet_NaN()}), dc::MeasureError);
}

TEST(PickSlowest, SlowestStateSuppliesDelayAndSlew) {
  // Two states on a 1 by 2 grid; each is slowest at one point
  std::vector<std::vector<dc::StateResult>> results{{result(100, 10), result(300, 30)},
                                                   {result(200, 25), result(250, 40)}};
  auto tables = dc::pickSlowest(results, {"B1=0", "B1=1"}, {0.01}, {0.001, 0.002}, 1.0, "arc");
  EXPECT_NEAR(tables.delay.values[0], 0.200, 1e-12);
  EXPECT_NEAR(tables.slew.values[0], 0.025, 1e-12);  // slew of the slow state, though not the largest slew
  EXPECT_NEAR(tables.delay.values[1], 0.300, 1e-12);
  EXPECT_NEAR(tables.slew.values[1], 0.030, 1e-12);
  EXPECT_EQ(tables.slowest, (std::vector<std::size_t>{1, 0}));

  // The same states in the other order
  std::swap(results[0], results[1]);
  tables = dc::pickSlowest(results, {"B1=1", "B1=0"}, {0.01}, {0.001, 0.002}, 1.0, "arc");
  EXPECT_NEAR(tables.delay.values[0], 0.200, 1e-12);
  EXPECT_NEAR(tables.delay.values[1], 0.300, 1e-12);
  EXPECT_EQ(tables.slowest, (std::vector<std::size_t>{0, 1}));
}

TEST(PickSlowest, SlewIsDividedByTheDerate) {
  std::vector<std::vector<dc::StateResult>> results{{result(100, 60)}};
  auto tables = dc::pickSlowest(results, {"A=1"}, {0.01}, {0.001}, 0.6, "arc");
  EXPECT_NEAR(tables.slew.values[0], 0.100, 1e-12);
}

TEST(PickSlowest, MeasurementThatDidNotCrossFailsTheCell) {
  dc::StateResult missing;
  missing.why = "a measurement did not cross";
  std::vector<std::vector<dc::StateResult>> results{{result(100, 10), missing}, {result(90, 10), result(80, 9)}};
  try {
    dc::pickSlowest(results, {"B1=0", "B1=1"}, {0.01}, {0.001, 0.002}, 1.0, "a221oi_1 A1 to Y rise");
    FAIL() << "a missing measurement must fail the cell";
  } catch (const dc::MeasureError& error) {
    EXPECT_NE(std::string(error.what()).find("did not cross"), std::string::npos);
    EXPECT_NE(std::string(error.what()).find("B1=0"), std::string::npos);
  }
}

TEST(PickSlowest, SlewOfZeroFails) {
  std::vector<std::vector<dc::StateResult>> results{{result(100, 0)}};
  EXPECT_THROW(dc::pickSlowest(results, {"A=1"}, {0.01}, {0.001}, 1.0, "arc"), dc::MeasureError);
}

TEST(PickSlowest, SkippedStatesArePassedOverAndAPointWithNoneFails) {
  dc::StateResult skipped;
  skipped.skipped = true;
  // The skipped state would be slowest if it counted; in both orders
  std::vector<std::vector<dc::StateResult>> results{{result(100, 10)}, {skipped}};
  auto tables = dc::pickSlowest(results, {"B1=0", "B1=1"}, {0.01}, {0.001}, 1.0, "arc");
  EXPECT_NEAR(tables.delay.values[0], 0.100, 1e-12);
  EXPECT_EQ(tables.slowest, (std::vector<std::size_t>{0}));
  std::swap(results[0], results[1]);
  tables = dc::pickSlowest(results, {"B1=1", "B1=0"}, {0.01}, {0.001}, 1.0, "arc");
  EXPECT_EQ(tables.slowest, (std::vector<std::size_t>{1}));
  results[1][0] = skipped;
  EXPECT_THROW(dc::pickSlowest(results, {"B1=1", "B1=0"}, {0.01}, {0.001}, 1.0, "arc"), dc::MeasureError);
}
