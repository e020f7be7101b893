#include "age/age.h"
#include "ageing_inputs.h"
#include "kit_inputs.h"
#include "kit/kit.h"
#include "mission/mission.h"
#include "nbti/nbti.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <map>
#include <stdexcept>
#include <string>

using namespace dc;

namespace {

// SHARED INPUTS

using kit_inputs::shippedKit;
using kit_inputs::source;

using ageing_inputs::committedModel;
using ageing_inputs::sineMission;

struct AgedCell {
  KitSubckt subckt;
  CellAgeing ageing;
};

AgedCell ageAtSine(const std::string& cell) {
  AgedCell aged;
  aged.subckt = readSubckt(shippedKit().spice, "sky130_fd_sc_hd__" + cell);
  aged.ageing = ageCell(sineMission(), aged.subckt, subcktInputs(aged.subckt), &committedModel());
  return aged;
}

// HAND-WORKED PD AT P(pin = 1) = 0.5
//
// fa_1 is a mirror adder, every pfet a stack device. The carry stage pulls a_76_199# up through
// A || B (X4, X9) then CIN (X6), and through A (X23) then B (X3). The sum stage pulls a_995_47#
// up through A || CIN || B (X5, X7, X21) then a_76_199# (X19), and through A (X2), B (X10), CIN (X8).
// X14 and X25 drive SUM and COUT, and their gates are low half the time. So the paper's rule
// gives 0.5 for a device on VPWR, 0.5 x 0.5 one level down and 0.5 x 0.5 x 0.5 for X8.
const std::map<std::string, double> fullAdderPd{
    {"X2", 0.5},  {"X3", 0.25},  {"X4", 0.5},   {"X5", 0.5},   {"X6", 0.25},
    {"X7", 0.5},  {"X8", 0.125}, {"X9", 0.5},   {"X10", 0.25}, {"X14", 0.5},
    {"X19", 0.25}, {"X21", 0.5}, {"X23", 0.5},  {"X25", 0.5}};

// xor3_1 has three inverters (A, B, C), a fourth that restores A, and the output inverter, all on
// VPWR with PD 0.5. Its six transmission-gate pfets each pass a node that is high half the time
// and independent of the gate, so the exact figure is 0.5 x 0.5.
const std::map<std::string, double> threeInputXorPd{
    {"X0", 0.25},  {"X1", 0.25}, {"X2", 0.5},  {"X4", 0.25},  {"X7", 0.5},  {"X9", 0.25},
    {"X11", 0.5}, {"X12", 0.5}, {"X16", 0.25}, {"X17", 0.25}, {"X20", 0.5}};

const std::map<std::string, std::map<std::string, double>> handPd{{"fa_1", fullAdderPd},
                                                                   {"xor3_1", threeInputXorPd}};

class AgeCells : public ::testing::TestWithParam<std::string> {};

}  // namespace

// EVERY PFET EXACTLY ONCE

TEST_P(AgeCells, EveryPfetAppearsExactlyOnce) {
  const AgedCell aged = ageAtSine(GetParam());
  std::size_t pfets = 0;
  for (const auto& device : aged.subckt.devices) {
    int rows = 0;
    for (const auto& shift : aged.ageing.devices) rows += shift.device == device.name;
    if (device.isPfet()) {
      ++pfets;
      EXPECT_EQ(rows, 1) << device.name;
    } else {
      EXPECT_EQ(rows, 0) << device.name << " is no pfet";
    }
  }
  EXPECT_EQ(aged.ageing.devices.size(), pfets);
  EXPECT_EQ(pfets, handPd.at(GetParam()).size());
}

// SHIFT FROM THE CURVE

TEST_P(AgeCells, ShiftIsTheCurveAtPdTimesEquivalentTime) {
  const AgedCell aged = ageAtSine(GetParam());
  const AgeingModel& model = committedModel();
  const Mission& mission = sineMission();

  for (const auto& [pin, probability] : aged.ageing.probabilities) EXPECT_EQ(probability, 0.5) << pin;

  const double equivalentS = equivalentTime(mission.profile, mission.lifetimeYears * secondsPerYear,
                                            model.calibration.eaEv, model.model.trefC);
  EXPECT_DOUBLE_EQ(aged.ageing.equivalentS, equivalentS);
  EXPECT_DOUBLE_EQ(missionEquivalentTime(mission, model), equivalentS);

  const RdCurve curve(model.model.boundariesS, model.model.referenceTimeS, model.calibration.scaleMv,
                      missionFieldRatio(mission, model));
  const auto& expectedPd = handPd.at(GetParam());
  for (const auto& shift : aged.ageing.devices) {
    ASSERT_TRUE(expectedPd.count(shift.device)) << shift.device;
    EXPECT_NEAR(shift.pd, expectedPd.at(shift.device), 1e-12) << shift.device;
    EXPECT_DOUBLE_EQ(shift.stressS, shift.pd * equivalentS) << shift.device;

    const double expectedMv = curve.shiftMv(shift.pd * equivalentS);
    EXPECT_NEAR(shift.shiftMv, expectedMv, 1e-9 * expectedMv) << shift.device;
    EXPECT_NEAR(deviceShiftV(aged.ageing, shift.device), expectedMv * 1e-3, 1e-12) << shift.device;

    // Far past t3, so the t^1/6 law through the scale at the reference time gives the same figure
    EXPECT_EQ(shift.stage, 4) << shift.device;
    const double lawMv =
        model.calibration.scaleMv * std::pow(shift.pd * equivalentS / model.model.referenceTimeS, 1.0 / 6);
    EXPECT_NEAR(shift.shiftMv, lawMv, 1e-6 * lawMv) << shift.device;
  }
}

// ORDER OF SHIFTS

// Every ordered pair, so each unequal pair is seen with the larger PD first and second
TEST_P(AgeCells, ShiftsAreOrderedAsThePds) {
  const AgedCell aged = ageAtSine(GetParam());
  const auto& devices = aged.ageing.devices;
  int larger = 0, smaller = 0;
  for (const auto& first : devices) {
    for (const auto& second : devices) {
      if (&first == &second) continue;
      const std::string pair = first.device + " against " + second.device;
      if (first.pd > second.pd) {
        ++larger;
        EXPECT_GT(first.shiftMv, second.shiftMv) << pair;
      } else if (first.pd < second.pd) {
        ++smaller;
        EXPECT_LT(first.shiftMv, second.shiftMv) << pair;
      } else {
        EXPECT_DOUBLE_EQ(first.shiftMv, second.shiftMv) << pair;
      }
    }
  }
  // A cell with one PD only would test nothing here
  EXPECT_GT(larger, 0);
  EXPECT_EQ(larger, smaller);
  for (const auto& device : devices) EXPECT_GT(device.shiftMv, 0) << device.device;
}

INSTANTIATE_TEST_SUITE_P(SineHalfProbability, AgeCells, ::testing::Values("fa_1", "xor3_1"),
                         [](const ::testing::TestParamInfo<std::string>& info) { return info.param; });
