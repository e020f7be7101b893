#pragma once

#include "age/age.h"
#include "kit_inputs.h"
#include "mission/mission.h"

// The committed NBTI model and the CI's NBTI mission, for tests that age real cells
namespace ageing_inputs {

inline const dc::AgeingModel& committedModel() {
  static const dc::AgeingModel model = dc::readAgeingModel(kit_inputs::source("models/nbti_rd.toml"),
                                                           kit_inputs::source("models/nbti_calibrated.toml"));
  return model;
}

inline const dc::Mission& sineMission() {
  static const dc::Mission mission = dc::readMission(kit_inputs::source("missions/nbti_10y_sine25C125C_p50.toml"));
  return mission;
}

}  // namespace ageing_inputs
