#include "nbti/nbti.h"
#include "test_paths.h"

#include <boost/math/quadrature/gauss_kronrod.hpp>
#include <gtest/gtest.h>

#include <array>
#include <cmath>
#include <limits>
#include <string>
#include <vector>

namespace {

std::string source(const std::string& name) { return std::string(DC_SOURCE_DIR) + "/" + name; }

constexpr double eaEv = 0.303;

dc::TemperatureProfile sinusoid() {
  dc::TemperatureProfile profile;
  profile.kind = dc::TemperatureProfile::Kind::Sinusoid;
  profile.trefC = 25;
  profile.tmaxC = 125;
  profile.frequencyHz = 1e-3;
  return profile;
}

double kronrod(const dc::TemperatureProfile& profile, double from, double to) {
  auto ratio = [&](double t) { return dc::arrheniusRatio(profile.at(t), eaEv, 25.0); };
  return boost::math::quadrature::gauss_kronrod<double, 61>::integrate(ratio, from, to, 15, 1e-14);
}

}  // namespace

TEST(Arrhenius, HandCalculationAt125C) {
  // exp(0.303 / 8.617333262e-5 * (1 / 298.15 - 1 / 398.15)) = 19.337, worked out separately
  EXPECT_NEAR(dc::arrheniusRatio(125.0, eaEv, 25.0), 19.3370, 1e-3);
  EXPECT_DOUBLE_EQ(dc::arrheniusRatio(25.0, eaEv, 25.0), 1.0);
  EXPECT_LT(dc::arrheniusRatio(-40.0, eaEv, 25.0), 1.0);
}

TEST(EquivalentTime, ConstantProfileIsTimeTimesRatio) {
  dc::TemperatureProfile profile;
  profile.tempC = 85;
  const double lifetime = 10 * dc::secondsPerYear;
  const double expected = lifetime * dc::arrheniusRatio(85.0, eaEv, 25.0);
  EXPECT_NEAR(dc::equivalentTime(profile, lifetime, eaEv, 25.0) / expected, 1.0, 1e-12);
}

TEST(EquivalentTime, OnePeriodAgainstGaussKronrod) {
  auto profile = sinusoid();
  double ours = dc::periodIntegral(profile, eaEv, 25.0);
  double theirs = kronrod(profile, 0.0, 1000.0);
  EXPECT_NEAR(ours / theirs, 1.0, 1e-9);
}

TEST(EquivalentTime, PartPeriodAgainstGaussKronrod) {
  auto profile = sinusoid();
  double ours = dc::partPeriodIntegral(profile, 370.0, eaEv, 25.0);
  double theirs = kronrod(profile, 0.0, 370.0);
  EXPECT_NEAR(ours / theirs, 1.0, 1e-9);
}

TEST(EquivalentTime, WholePeriodsPlusPartPeriod) {
  // 1000 whole periods and 370 s left over
  auto profile = sinusoid();
  const double lifetime = 1000 * 1000.0 + 370.0;
  double expected = 1000 * kronrod(profile, 0.0, 1000.0) + kronrod(profile, 0.0, 370.0);
  EXPECT_NEAR(dc::equivalentTime(profile, lifetime, eaEv, 25.0) / expected, 1.0, 1e-9);
  // The sinusoid spends half its time above the mean, so it ages between the two ends
  EXPECT_GT(dc::equivalentTime(profile, lifetime, eaEv, 25.0), lifetime);
  EXPECT_LT(dc::equivalentTime(profile, lifetime, eaEv, 25.0), lifetime * dc::arrheniusRatio(125.0, eaEv, 25.0));
}

TEST(EquivalentTime, BadInputsFail) {
  auto profile = sinusoid();
  profile.frequencyHz = 0;
  EXPECT_THROW(dc::equivalentTime(profile, 10.0, eaEv, 25.0), dc::NbtiError);
  EXPECT_THROW(dc::equivalentTime(sinusoid(), -1.0, eaEv, 25.0), dc::NbtiError);
  auto square = [](double x, const void*) { return x * x; };
  EXPECT_THROW(dc::simpson(square, nullptr, 0.0, 1.0, 4095), dc::NbtiError);
  EXPECT_NEAR(dc::simpson(square, nullptr, 0.0, 3.0, 2), 9.0, 1e-12);
}

TEST(RdCurve, ContinuousAndRisingAcrossEveryBoundary) {
  for (double ratio : {1.0, 0.5, 2.0}) {
    dc::RdCurve curve({1e-6, 1e-3, 1.0}, 1000.0, 22.56, ratio);
    auto moved = curve.movedBoundaries();
    EXPECT_NEAR(moved[0], 1e-6 * std::pow(ratio, -0.5), 1e-15) << "R = " << ratio;
    EXPECT_NEAR(moved[1] / (1e-3 * std::pow(ratio, -2.0)), 1.0, 1e-12) << "R = " << ratio;
    EXPECT_NEAR(moved[2] / std::pow(ratio, 2.0), 1.0, 1e-12) << "R = " << ratio;
    for (int k = 0; k < 3; ++k) {
      double before = curve.shiftMv(moved[k] * (1 - 1e-9));
      double after = curve.shiftMv(moved[k] * (1 + 1e-9));
      EXPECT_LT(before, after) << "R = " << ratio << " boundary " << k + 1;
      EXPECT_NEAR(after / before, 1.0, 1e-8) << "R = " << ratio << " boundary " << k + 1;
      EXPECT_EQ(curve.stage(moved[k] * (1 - 1e-9)), k + 1);
      EXPECT_EQ(curve.stage(moved[k] * (1 + 1e-9)), k + 2);
    }
  }
}

TEST(RdCurve, RisesEverywhereAndDropsACrossedStage) {
  // At R = 0.1 the t^1/4 stage's joins cross (t2 R^-2 = 0.1 s lies past t3 R^2 = 0.01 s)
  for (double ratio : {1.0, 0.5, 2.0, 0.1}) {
    dc::RdCurve curve({1e-6, 1e-3, 1.0}, 1000.0, 22.56, ratio);
    double previous = 0;
    bool sawThird = false;
    for (double t = 1e-10; t < 1e10; t *= 1.01) {
      double shift = curve.shiftMv(t);
      EXPECT_GT(shift, previous) << "R = " << ratio << " t = " << t;
      previous = shift;
      sawThird = sawThird || curve.stage(t) == 3;
    }
    EXPECT_EQ(sawThird, ratio != 0.1) << "R = " << ratio;
  }
}

TEST(RdCurve, ScaleIsTheShiftAtTheReferenceTime) {
  dc::RdCurve curve({1e-6, 1e-3, 1.0}, 1000.0, 22.56);
  EXPECT_NEAR(curve.shiftMv(1000.0), 22.56, 1e-12);
  EXPECT_NEAR(curve.shiftMv(64000.0), 22.56 * 2, 1e-9);   // 64 = 2^6 in the t^1/6 stage
  EXPECT_EQ(curve.stage(1000.0), 4);
  EXPECT_EQ(curve.stage(0.5e-3), 2);
  EXPECT_EQ(curve.stage(1e-7), 1);
  EXPECT_THROW(dc::RdCurve({1e-6, 1e-3, 1.0}, 1000.0, 0.0), dc::NbtiError);
}

TEST(RdCurve, StageNeedsAPositiveEquivalentTime) {
  dc::RdCurve curve({1e-6, 1e-3, 1.0}, 1000.0, 22.56);
  EXPECT_EQ(curve.stage(std::numeric_limits<double>::denorm_min()), 1);
  for (double time : {0.0, -0.0, -1e-9, std::numeric_limits<double>::quiet_NaN()})
    EXPECT_THROW(curve.stage(time), dc::NbtiError) << time;
}

TEST(StressDuty, ScalesTheStressTimeWithoutRecovery) {
  dc::RdCurve curve({1e-6, 1e-3, 1.0}, 1000.0, 22.56);
  EXPECT_NEAR(dc::stressedShiftMv(curve, 0.5, 2000.0), 22.56, 1e-12);
  EXPECT_EQ(dc::stressedShiftMv(curve, 0.0, 2000.0), 0.0);
  EXPECT_THROW(dc::stressedShiftMv(curve, 1.01, 2000.0), dc::NbtiError);
  EXPECT_THROW(dc::stressedShiftMv(curve, -0.01, 2000.0), dc::NbtiError);
}

TEST(FieldRatio, EqualFieldsGiveOneAndAHigherFieldMore) {
  dc::FieldFactorSource source{5e6, 2.0, 2.0, "test"};
  EXPECT_NEAR(dc::fieldRatio(source, 1.2, 1.2), 1.0, 1e-12);
  EXPECT_GT(dc::fieldRatio(source, 1.8, 1.2), 1.0);
  EXPECT_LT(dc::fieldRatio(source, 1.0, 1.2), 1.0);
}

TEST(Extrapolation, FlagsJustPastEachLimit) {
  EXPECT_FALSE(dc::isExtrapolated(125.0));
  EXPECT_FALSE(dc::isExtrapolated(-40.0));
  EXPECT_TRUE(dc::isExtrapolated(125.01));
  EXPECT_TRUE(dc::isExtrapolated(-40.01));
  auto profile = sinusoid();
  EXPECT_TRUE(profile.extrapolationFlags().empty());
  profile.tmaxC = 125.01;
  EXPECT_EQ(profile.extrapolationFlags().size(), 1u);
  dc::TemperatureProfile cold;
  cold.tempC = -40.01;
  EXPECT_EQ(cold.extrapolationFlags().size(), 1u);
  cold.tempC = -40.0;
  EXPECT_TRUE(cold.extrapolationFlags().empty());
}

TEST(NbtiModelFile, MissingOrGarbledFails) {
  EXPECT_THROW(dc::readRdModel(source("models/absent.toml")), dc::NbtiError);
  EXPECT_THROW(dc::readRdModel(source("tests/cases/nbti/garbled_rd.toml")), dc::NbtiError);
  EXPECT_THROW(dc::readCalibration(source("models/absent.toml")), dc::NbtiError);
  EXPECT_THROW(dc::readCalibration(source("tests/cases/nbti/garbled_calibrated.toml")), dc::NbtiError);
}

// Swapped boundaries are in StageBoundariesMustRiseStrictly, on a model file complete but for them
TEST(NbtiModelFile, CalibrationAndCommittedModelReadBack) {
  std::string text = dc::writeCalibration({22.56, 0.303}, "test");
  EXPECT_NEAR(dc::parseCalibration(text, "written").eaEv, 0.303, 1e-15);
  auto model = dc::readRdModel(source("models/nbti_rd.toml"));
  EXPECT_FALSE(model.field.has_value());
  EXPECT_TRUE(model.maxShiftMv.has_value());
}

// A complete model file, so that only the stage boundaries can fail
TEST(NbtiModelFile, StageBoundariesMustRiseStrictly) {
  auto withStages = [](const std::string& t1, const std::string& t2, const std::string& t3) {
    return "[stages]\nt1_s = " + t1 + "\nt2_s = " + t2 + "\nt3_s = " + t3 +
           "\nreason = \"x\"\n[reference]\ntref_c = 25\ntime_s = 1000\n[stress]\nvdd = 1.2\n"
           "[[target]]\ntemp_c = 25\ntime_s = 1000\nshift_mv = 22.56\n"
           "[[target]]\ntemp_c = 125\ntime_s = 1000\nshift_mv = 36.98\n";
  };
  auto model = dc::parseRdModel(withStages("1e-6", "1e-3", "1.0"), "rising");
  EXPECT_EQ(model.boundariesS, (std::array<double, 3>{1e-6, 1e-3, 1.0}));
  // t2 and t3 one and two doubles above t1
  EXPECT_NO_THROW(dc::parseRdModel(withStages("1e-6", "1.0000000000000002e-6", "1.0000000000000004e-6"), "close"));

  const std::vector<std::array<std::string, 3>> broken = {
      {"1e-3", "1e-3", "1.0"},   // t1 == t2
      {"1e-6", "1.0", "1.0"},    // t2 == t3
      {"1e-3", "1e-6", "1.0"},   // t2 < t1
      {"1e-6", "1.0", "1e-3"},   // t3 < t2
      {"1.0", "1e-3", "1e-6"},   // falling
      {"0.0", "1e-3", "1.0"},    // t1 at zero
      {"-1e-6", "1e-3", "1.0"},  // t1 below zero
  };
  for (const auto& [t1, t2, t3] : broken) {
    const std::string name = t1 + " " + t2 + " " + t3;
    try {
      dc::parseRdModel(withStages(t1, t2, t3), name);
      ADD_FAILURE() << name << ": accepted";
    } catch (const dc::NbtiError& error) {
      EXPECT_NE(std::string(error.what()).find("stage boundaries must rise"), std::string::npos) << error.what();
    }
  }
}

TEST(NbtiModelFile, ShiftLimitMustBeAPositiveNumber) {
  const std::string head =
      "[stages]\nt1_s = 1e-6\nt2_s = 1e-3\nt3_s = 1.0\nreason = \"x\"\n[reference]\ntref_c = 25\ntime_s = 1000\n"
      "[stress]\nvdd = 1.2\n[[target]]\ntemp_c = 25\ntime_s = 1000\nshift_mv = 22.56\n"
      "[[target]]\ntemp_c = 125\ntime_s = 1000\nshift_mv = 36.98\n";
  EXPECT_FALSE(dc::parseRdModel(head, "none").maxShiftMv.has_value());
  EXPECT_DOUBLE_EQ(*dc::parseRdModel(head + "[limits]\nmax_shift_mv = 0.001\n", "small").maxShiftMv, 0.001);
  EXPECT_DOUBLE_EQ(*dc::parseRdModel(head + "[limits]\nmax_shift_mv = 200\n", "whole").maxShiftMv, 200);
  for (const char* value : {"0", "-50", "\"200\"", "nan", "inf", "[200]"})
    EXPECT_THROW(dc::parseRdModel(head + "[limits]\nmax_shift_mv = " + value + "\n", value), dc::NbtiError) << value;
  EXPECT_THROW(dc::parseRdModel(head + "[limits]\n", "empty table"), dc::NbtiError);
  EXPECT_THROW(dc::parseRdModel(head + "[limits]\nmax_shift_mv = 200\nmin_shift_mv = 0\n", "unknown"),
               dc::NbtiError);
}

TEST(Calibration, FitsBothShiftsWithEaNear0303) {
  auto model = dc::readRdModel(source("models/nbti_rd.toml"));
  auto report = dc::calibrate(model);
  EXPECT_NEAR(report.result.scaleMv, 22.56, 1e-9);
  EXPECT_NEAR(report.result.eaEv, 0.3033, 1e-4);
  for (const auto& row : report.rows) {
    EXPECT_EQ(row.stage, 4);
    EXPECT_LT(std::fabs(row.residual), 1e-9);
  }
}

TEST(Calibration, ThatCannotConvergeFailsWithItsMessage) {
  auto model = dc::readRdModel(source("tests/cases/nbti/same_temperature.toml"));
  try {
    dc::calibrate(model);
    FAIL() << "two shifts at one temperature cannot be met";
  } catch (const dc::NbtiError& error) {
    EXPECT_NE(std::string(error.what()).find("did not converge"), std::string::npos);
  }
}

TEST(NbtiCalibrated, ReadBackReproducesBothShifts) {
  auto model = dc::readRdModel(source("models/nbti_rd.toml"));
  auto calibration = dc::readCalibration(source("models/nbti_calibrated.toml"));
  auto report = dc::reproduce(model, calibration);
  ASSERT_EQ(report.rows.size(), 2u);
  for (const auto& row : report.rows)
    EXPECT_LT(std::fabs(row.residual), 1e-6)
        << "reproduced shift " << row.reproducedMv << " mV against " << row.target.shiftMv << " mV at "
        << row.target.tempC << " C: the committed calibration does not reproduce its target";
  // (36.98 - 22.56) / 22.56, worked out separately
  EXPECT_NEAR(report.recomputedIncreasePct / 63.918439716, 1.0, 1e-6);
}
