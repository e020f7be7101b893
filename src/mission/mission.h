#pragma once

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
  double pfetShiftV = 0;            // what-if missions: the same shift on every pfet
  std::vector<std::string> flags;   // model extrapolation and other warnings, for reports and headers
};

// Reads a mission file. Throws MissionError on a missing or garbled file, an
// unknown key, a value out of range, or a mission that needs a part not built yet.
Mission readMission(const std::string& path);
Mission parseMission(const std::string& text, const std::string& path);

// The kit's name for an operating point, for example tt_025C_1v80 or ss_n40C_1v60.
std::string kitCornerName(const OperatingPoint& point);

// Temperatures outside the model's calibrated range of -40 to 125 C.
bool isExtrapolated(double tempC);

// Shift put on a pfet, in volts, for a mission of kind Fresh or WhatIf.
double pfetShift(const Mission& mission, const std::string& device);

}  // namespace dc
