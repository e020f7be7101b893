#pragma once

#include "nbti/nbti.h"

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace dc {

struct MissionError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

enum class MissionKind { Fresh, WhatIf, Nbti };

// Where an aged cell is characterised.
struct OperatingPoint {
  std::string process;   // tt, ss, ff
  double vdd = 0;        // V
  double tempC = 0;
};

struct Mission {
  std::string name;                 // the file's stem, which names the corner
  std::string path;
  MissionKind kind = MissionKind::Fresh;
  OperatingPoint operating;
  double lifetimeYears = 0;
  double stressVdd = 0;             // NBTI missions
  TemperatureProfile profile;       // NBTI missions
  double pfetShiftV = 0;            // what-if missions: the same shift on every pfet
  std::vector<std::string> flags;   // model extrapolation and other warnings, for reports and headers
  double defaultProbability = 0.5;  // static probability P(pin = 1) of any pin not listed
  std::map<std::string, std::map<std::string, double>> cellProbabilities;   // full cell name, pin
};

// P(pin = 1) of every input of a cell. Throws MissionError when the mission
// names a pin that is not an input.
std::map<std::string, double> pinProbabilities(const Mission& mission, const std::string& cell,
                                               const std::vector<std::string>& inputs);

// Reads a mission file. Throws MissionError on a missing or garbled file, an
// unknown key or a value out of range.
Mission readMission(const std::string& path);
Mission parseMission(const std::string& text, const std::string& path);

// The kit's name for an operating point, for example tt_025C_1v80 or ss_n40C_1v60.
std::string kitCornerName(const OperatingPoint& point);

// Shift put on a pfet, in volts, for a mission of kind Fresh or WhatIf.
double pfetShift(const Mission& mission, const std::string& device);

}  // namespace dc
