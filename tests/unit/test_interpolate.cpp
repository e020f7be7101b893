#include "measure/interpolate.h"

#include <gtest/gtest.h>

#include <cmath>

namespace {

// A 3 by 3 table whose values all differ, on unevenly spaced axes
dc::Table table() {
  dc::Table t;
  t.index1 = {1, 2, 4};
  t.index2 = {10, 20, 50};
  t.values = {1, 2, 5,
              3, 7, 11,
              13, 17, 31};
  return t;
}

}  // namespace

// Expected values worked out from the four corners around each point:
// v = (1-d1)(1-d2) v00 + d1 (1-d2) v10 + (1-d1) d2 v01 + d1 d2 v11
TEST(Interpolate, OffTheGridInBothAxes) {
  // First interval of both: d1 = d2 = 1/2, (1 + 3 + 2 + 7) / 4
  EXPECT_DOUBLE_EQ(dc::interpolate(table(), 1.5, 15), 3.25);
  // First slew interval, last load interval: d1 = 1/2, d2 = 2/3, (2 + 7) / 6 + (5 + 11) / 3
  EXPECT_NEAR(dc::interpolate(table(), 1.5, 40), 9.0 / 6 + 16.0 / 3, 1e-12);
  // Last slew interval, first load interval: d1 = d2 = 1/2, (3 + 13 + 7 + 17) / 4
  EXPECT_DOUBLE_EQ(dc::interpolate(table(), 3, 15), 10.0);
}

TEST(Interpolate, LastIntervalOfBothAxes) {
  // d1 = 1/2 of 2..4, d2 = 2/3 of 20..50: (7 + 17) / 6 + (11 + 31) / 3
  EXPECT_NEAR(dc::interpolate(table(), 3, 40), 18.0, 1e-12);
  // Three quarters of the way in both: d1 = 3/4 (3.5), d2 = 3/4 (42.5)
  double d1 = 0.75, d2 = 0.75;
  double expected = (1 - d1) * (1 - d2) * 7 + d1 * (1 - d2) * 17 + (1 - d1) * d2 * 11 + d1 * d2 * 31;
  EXPECT_NEAR(dc::interpolate(table(), 3.5, 42.5), expected, 1e-12);
}

TEST(Interpolate, GridPointsAndEdgesGiveTheirOwnValues) {
  EXPECT_DOUBLE_EQ(dc::interpolate(table(), 1, 10), 1);
  EXPECT_DOUBLE_EQ(dc::interpolate(table(), 2, 20), 7);
  EXPECT_DOUBLE_EQ(dc::interpolate(table(), 4, 50), 31);
  EXPECT_DOUBLE_EQ(dc::interpolate(table(), 4, 10), 13);
  EXPECT_DOUBLE_EQ(dc::interpolate(table(), 1, 50), 5);
  // On the last slew row, halfway in load between 20 and 50
  EXPECT_DOUBLE_EQ(dc::interpolate(table(), 4, 35), 24);
}

TEST(Interpolate, PointOutsideTheGridFails) {
  EXPECT_THROW(dc::interpolate(table(), 0.999, 15), dc::MeasureError);
  EXPECT_THROW(dc::interpolate(table(), 4.001, 15), dc::MeasureError);
  EXPECT_THROW(dc::interpolate(table(), 1.5, 9.99), dc::MeasureError);
  EXPECT_THROW(dc::interpolate(table(), 1.5, 50.01), dc::MeasureError);
  EXPECT_THROW(dc::interpolate(table(), std::nan(""), 15), dc::MeasureError);
}

TEST(Interpolate, GarbledTableFails) {
  auto t = table();
  t.index1 = {1, 1, 4};
  EXPECT_THROW(dc::interpolate(t, 1.5, 15), dc::MeasureError);
  t = table();
  t.index2 = {10, 50, 20};
  EXPECT_THROW(dc::interpolate(t, 1.5, 15), dc::MeasureError);
  t = table();
  t.values.pop_back();
  EXPECT_THROW(dc::interpolate(t, 1.5, 15), dc::MeasureError);
  t = table();
  t.values[4] = std::nan("");
  EXPECT_THROW(dc::interpolate(t, 1.5, 15), dc::MeasureError);
  t = table();
  t.index1 = {1};
  t.values = {1, 2, 5};
  EXPECT_THROW(dc::interpolate(t, 1, 15), dc::MeasureError);
}

// Outside the grid the first or last interval's line carries on, as OpenSTA reads a table there
TEST(InterpolateOrExtend, BelowTheFirstIndexInBothAxes) {
  // d1 = (0.5 - 1) / 1 = -1/2, d2 = (5 - 10) / 10 = -1/2 on the corners 1, 2 (index_2) and 3, 7 (index_1):
  // 2.25 * 1 - 0.75 * 3 - 0.75 * 2 + 0.25 * 7 = 0.25
  const double d1 = -0.5, d2 = -0.5;
  const double expected = (1 - d1) * (1 - d2) * 1 + d1 * (1 - d2) * 3 + (1 - d1) * d2 * 2 + d1 * d2 * 7;
  EXPECT_NEAR(dc::interpolateOrExtend(table(), 0.5, 5), expected, 1e-12);
  EXPECT_NEAR(expected, 0.25, 1e-12);
}

TEST(InterpolateOrExtend, PastTheLastIndexInBothAxes) {
  // d1 = (5 - 2) / 2 = 3/2 of 2..4, d2 = (65 - 20) / 30 = 3/2 of 20..50, on 7, 11, 17 and 31:
  // 0.25 * 7 - 0.75 * 17 - 0.75 * 11 + 2.25 * 31 = 50.5
  const double d1 = 1.5, d2 = 1.5;
  const double expected = (1 - d1) * (1 - d2) * 7 + d1 * (1 - d2) * 17 + (1 - d1) * d2 * 11 + d1 * d2 * 31;
  EXPECT_NEAR(dc::interpolateOrExtend(table(), 5, 65), expected, 1e-12);
  EXPECT_NEAR(expected, 50.5, 1e-12);
}

TEST(InterpolateOrExtend, OutsideOneAxisAndInsideTheOther) {
  // Below index_1 by a quarter of its first interval, halfway along index_2's last interval:
  // d1 = -1/4 on 1..2, d2 = 1/2 on 20..50: (1.25)(0.5)(2) + (-0.25)(0.5)(7) + (1.25)(0.5)(5) + (-0.25)(0.5)(11)
  EXPECT_NEAR(dc::interpolateOrExtend(table(), 0.75, 35), 1.25 * 0.5 * 2 - 0.25 * 0.5 * 7 + 1.25 * 0.5 * 5 -
                                                               0.25 * 0.5 * 11, 1e-12);
}

TEST(InterpolateOrExtend, InsideTheGridAgreesWithInterpolate) {
  for (const auto& [x1, x2] : {std::pair{1.5, 15.0}, {3.0, 40.0}, {3.5, 42.5}, {4.0, 50.0}, {1.0, 10.0}})
    EXPECT_DOUBLE_EQ(dc::interpolateOrExtend(table(), x1, x2), dc::interpolate(table(), x1, x2)) << x1 << " " << x2;
}

TEST(InterpolateOrExtend, NonNumberAndGarbledTableFail) {
  EXPECT_THROW(dc::interpolateOrExtend(table(), std::nan(""), 15), dc::MeasureError);
  EXPECT_THROW(dc::interpolateOrExtend(table(), 1.5, INFINITY), dc::MeasureError);
  auto t = table();
  t.values.pop_back();
  EXPECT_THROW(dc::interpolateOrExtend(t, 0.5, 15), dc::MeasureError);
}
