#include "age/age.h"

#include "stress/stress.h"

#include <cmath>
#include <cstdio>
#include <set>
#include <sstream>

namespace dc {

namespace {

std::string formatted(const char* format, double value) {
  char text[64];
  std::snprintf(text, sizeof text, format, value);
  return text;
}

std::string profileText(const Mission& mission) {
  const auto& profile = mission.profile;
  if (profile.kind == TemperatureProfile::Kind::Constant)
    return "a constant " + formatted("%g", profile.tempC) + " C";
  return "the sinusoid between " + formatted("%g", profile.trefC) + " C and " + formatted("%g", profile.tmaxC) +
         " C at " + formatted("%g", profile.frequencyHz) + " Hz";
}

}  // namespace

std::vector<std::string> subcktInputs(const KitSubckt& subckt) {
  static const std::set<std::string> supplies{"VPWR", "VGND", "VPB", "VNB"};
  std::vector<std::string> inputs;
  for (const auto& port : subckt.ports) {
    if (supplies.count(port)) continue;
    bool gate = false, channel = false;
    for (const auto& device : subckt.devices) {
      gate = gate || device.gate == port;
      channel = channel || device.drain == port || device.source == port;
    }
    if (gate && !channel) inputs.push_back(port);
  }
  return inputs;
}

AgeingModel readAgeingModel(const std::string& modelPath, const std::string& calibratedPath) {
  AgeingModel ageing;
  ageing.model = readRdModel(modelPath);
  ageing.calibration = readCalibration(calibratedPath);
  ageing.modelPath = modelPath;
  ageing.calibratedPath = calibratedPath;
  return ageing;
}

double missionEquivalentTime(const Mission& mission, const AgeingModel& ageing) {
  if (mission.kind != MissionKind::Nbti) throw AgeingError(mission.path + ": only an NBTI mission has an equivalent time");
  return equivalentTime(mission.profile, mission.lifetimeYears * secondsPerYear, ageing.calibration.eaEv,
                        ageing.model.trefC);
}

double missionFieldRatio(const Mission& mission, const AgeingModel& ageing) {
  if (!ageing.model.field) return 1.0;
  return fieldRatio(*ageing.model.field, mission.stressVdd, ageing.model.stressVdd);
}

CellAgeing ageCell(const Mission& mission, const KitSubckt& subckt, const std::vector<std::string>& inputs,
                   const AgeingModel* ageing) {
  CellAgeing result;
  result.cell = subckt.name;
  result.mission = mission;
  result.lifetimeS = mission.lifetimeYears * secondsPerYear;

  // FRESH AND WHAT-IF
  if (mission.kind != MissionKind::Nbti) {
    for (const auto& device : subckt.devices) {
      if (!device.isPfet()) continue;
      DeviceShift shift;
      shift.device = device.name;
      shift.gate = device.gate;
      shift.shiftMv = pfetShift(mission, device.name) * 1e3;
      result.devices.push_back(shift);
    }
    return result;
  }

  // NBTI: PD per pfet, then the curve at PD times the equivalent time
  if (!ageing) throw AgeingError(mission.path + ": an NBTI mission needs the model and its calibration");
  result.probabilities = pinProbabilities(mission, subckt.name, inputs);
  const CellStress stress = cellStress(subckt, inputs, result.probabilities);
  result.equivalentS = missionEquivalentTime(mission, *ageing);
  result.fieldRatio = missionFieldRatio(mission, *ageing);
  const RdCurve curve(ageing->model.boundariesS, ageing->model.referenceTimeS, ageing->calibration.scaleMv,
                      result.fieldRatio);
  for (const auto& device : stress.devices) {
    DeviceShift shift;
    shift.device = device.device;
    shift.gate = device.gate;
    shift.deviceClass = device.transmissionGate ? "transmission gate" : "stack";
    shift.pd = device.agingPd;
    shift.stressS = device.agingPd * result.equivalentS;
    shift.stage = shift.stressS > 0 ? curve.stage(shift.stressS) : 0;
    shift.shiftMv = stressedShiftMv(curve, device.agingPd, result.equivalentS);
    result.devices.push_back(shift);
  }
  return result;
}

// SHIFT LIMIT

ShiftLimit shiftLimit(const RdModel& model, const std::string& modelPath) {
  if (!model.maxShiftMv)
    throw AgeingError(modelPath + ": [limits] max_shift_mv is missing, so no shift can be checked against the "
                                  "switching limit");
  return {*model.maxShiftMv, modelPath};
}

void checkShiftLimit(const CellAgeing& ageing, const ShiftLimit& limit) {
  // A what-if shift goes from millivolts to volts and back, which can land one rounding step above
  // the value written. A margin of 1e-9 mV keeps a mission written exactly at the limit passing.
  constexpr double roundingMv = 1e-9;
  const DeviceShift* greatest = nullptr;
  std::size_t past = 0;
  for (const auto& device : ageing.devices) {
    if (!std::isfinite(device.shiftMv))
      throw AgeingError(ageing.cell + " at " + ageing.mission.name + ": pfet " + device.device +
                        " has no finite shift");
    if (device.shiftMv > limit.mv + roundingMv) ++past;
    if (!greatest || device.shiftMv > greatest->shiftMv) greatest = &device;
  }
  if (past == 0) return;

  throw AgeingError(ageing.cell + " at " + ageing.mission.name + ": pfet " + greatest->device + " shifts by " +
                    formatted("%.4f", greatest->shiftMv) + " mV, past max_shift_mv = " + formatted("%g", limit.mv) +
                    " mV in " + limit.source + " (" + std::to_string(past) + " of " +
                    std::to_string(ageing.devices.size()) +
                    " pfets past it). Past this limit a cell no longer completes every grid point, so the mission "
                    "is rejected.");
}

double deviceShiftV(const CellAgeing& ageing, const std::string& device) {
  for (const auto& shift : ageing.devices)
    if (shift.device == device) return shift.shiftMv * 1e-3;
  throw AgeingError(ageing.cell + ": no shift for device " + device);
}

std::vector<std::string> ageingNotes(const Mission& mission, const AgeingModel* model) {
  std::vector<std::string> notes;
  notes.push_back("Mission file " + mission.path + ".");
  switch (mission.kind) {
    case MissionKind::Fresh: notes.push_back("Fresh corner: every shift is 0 V."); break;
    case MissionKind::WhatIf:
      notes.push_back("What-if corner: every pfet threshold is shifted by " +
                      formatted("%g", mission.pfetShiftV * 1e3) + " mV, set directly; no NBTI model was used.");
      break;
    case MissionKind::Nbti: {
      if (!model) throw AgeingError(mission.path + ": an NBTI mission needs the model and its calibration");
      notes.push_back("NBTI model " + model->modelPath + ", calibrated in " + model->calibratedPath + " (scale " +
                      formatted("%.4g", model->calibration.scaleMv) + " mV at " +
                      formatted("%g", model->model.referenceTimeS) + " s, Ea " +
                      formatted("%.6g", model->calibration.eaEv) + " eV).");
      notes.push_back(formatted("%g", mission.lifetimeYears) + " years at a stress voltage of " +
                      formatted("%g", mission.stressVdd) + " V under " + profileText(mission) +
                      ", equivalent time " + formatted("%.6g", missionEquivalentTime(mission, *model)) + " s at " +
                      formatted("%g", model->model.trefC) + " C.");
      double ratio = missionFieldRatio(mission, *model);
      if (model->model.field)
        notes.push_back("Field factor " + formatted("%.6g", ratio) + " from " + model->model.field->citation + ".");
      else
        notes.push_back("Field factor 1: the curve calibrated at " + formatted("%g", model->model.stressVdd) +
                        " V is applied unchanged at " + formatted("%g", mission.stressVdd) + " V.");
      notes.push_back("No recovery credit is given, so each shift is the model's upper bound for its duty.");
      break;
    }
  }
  if (mission.flags.empty()) notes.push_back("Extrapolation flags: none.");
  for (const auto& flag : mission.flags) notes.push_back("Extrapolation: " + flag + ".");
  return notes;
}

NetlistKind defaultNetlistKind(const Mission& mission) {
  return mission.operating.process == "ss" ? NetlistKind::Plain : NetlistKind::Extracted;
}

std::string shiftsReport(const CellAgeing& ageing, const AgeingModel* model, const ShiftLimit& limit,
                         const std::string& command, NetlistKind kind, const std::string& netlistPath) {
  std::ostringstream out;
  out << "# Shifts of " << ageing.cell << " at " << ageing.mission.name << "\n\n";
  out << "Generated by `" << command << "`.\n\n";
  out << "Netlist kind: " << netlistKindName(kind) << ", " << netlistKindDescription(kind) << ", read from "
      << netlistPath << ". The pfets are named as that netlist names them.\n\n";
  for (const auto& note : ageingNotes(ageing.mission, model)) out << note << "\n";
  out << "Every shift lies within max_shift_mv = " << formatted("%g", limit.mv) << " mV of " << limit.source
      << ".\n\n";

  if (ageing.mission.kind == MissionKind::Nbti) {
    out << "Static probabilities P(pin = 1):";
    for (const auto& [pin, p] : ageing.probabilities) out << " " << pin << " " << formatted("%.6g", p);
    out << ".\n\n";
  }

  out << "| pfet | gate | class | PD | equivalent time (s) | stress time (s) | stage | shift (mV) |\n";
  out << "|---|---|---|---|---|---|---|---|\n";
  const bool nbti = ageing.mission.kind == MissionKind::Nbti;
  for (const auto& row : ageing.devices) {
    out << "| " << row.device << " | " << row.gate << " | " << (nbti ? row.deviceClass : "") << " | "
        << (nbti ? formatted("%.6f", row.pd) : "") << " | " << (nbti ? formatted("%.6e", ageing.equivalentS) : "")
        << " | " << (nbti ? formatted("%.6e", row.stressS) : "") << " | "
        << (row.stage ? std::to_string(row.stage) : "") << " | " << formatted("%.4f", row.shiftMv) << " |\n";
  }
  if (nbti)
    out << "\nStack devices take PD by the paper's rule and transmission-gate devices the exact enumerated figure "
           "(see the stress report of the same mission). The stress time is PD times the equivalent time, and the "
           "shift is the calibrated curve at that time.\n";
  return out.str();
}

}  // namespace dc
