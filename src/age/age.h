#pragma once

#include "deck/deck.h"
#include "kit/kit.h"
#include "mission/mission.h"
#include "nbti/nbti.h"

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace dc {

struct AgeingError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// The model files that an NBTI mission is aged with.
struct AgeingModel {
  RdModel model;
  Calibration calibration;
  std::string modelPath;            // models/nbti_rd.toml
  std::string calibratedPath;       // models/nbti_calibrated.toml
};
AgeingModel readAgeingModel(const std::string& modelPath, const std::string& calibratedPath);

// Equivalent time at the model's reference temperature of a mission's whole lifetime.
double missionEquivalentTime(const Mission& mission, const AgeingModel& ageing);

// Ratio of the oxide-field terms; 1 when the model file gives no field source.
double missionFieldRatio(const Mission& mission, const AgeingModel& ageing);

struct DeviceShift {
  std::string device;
  std::string gate;
  std::string deviceClass;          // stack or transmission gate; empty unless NBTI
  double pd = 0;                    // probability of degradation
  double stressS = 0;               // PD times the equivalent time
  int stage = 0;                    // stage of the curve at stressS; 0 when unstressed
  double shiftMv = 0;
};

struct CellAgeing {
  std::string cell;
  Mission mission;
  double lifetimeS = 0;
  double equivalentS = 0;           // NBTI missions
  double fieldRatio = 1;
  std::map<std::string, double> probabilities;   // P(pin = 1), NBTI missions
  std::vector<DeviceShift> devices;               // pfets in netlist order
};

// Signal ports that reach only gates, in port order. The ageing step takes its
// inputs from here, so it needs no Liberty of the operating point.
std::vector<std::string> subcktInputs(const KitSubckt& subckt);

// Every pfet's shift for a mission. NBTI missions need the model; fresh and
// what-if missions set the shift directly and ignore it.
CellAgeing ageCell(const Mission& mission, const KitSubckt& subckt, const std::vector<std::string>& inputs,
                   const AgeingModel* ageing);

// The largest pfet shift that the ageing step accepts, from [limits] max_shift_mv of the
// model file. Every mission kind needs it; a model file without the key throws AgeingError.
struct ShiftLimit {
  double mv = 0;
  std::string source;               // the model file that sets it
};
ShiftLimit shiftLimit(const RdModel& model, const std::string& modelPath);

// Throws AgeingError, naming the cell, the pfet with the largest shift, that shift and the
// limit, when a pfet shifts past the limit. A shift exactly at the limit passes.
void checkShiftLimit(const CellAgeing& ageing, const ShiftLimit& limit);

// Shift of one pfet in volts. Throws AgeingError for a device the ageing does not hold.
double deviceShiftV(const CellAgeing& ageing, const std::string& device);

// The netlist that a mission's cells are aged and characterised on when the build does not choose:
// magic's extraction of the kit's layout, except at the ss process, where the extracted falling
// tables stay about 20 % faster than the kit's and the plain netlists are kept (design review T4
// and the architecture's section on extracted netlists).
NetlistKind defaultNetlistKind(const Mission& mission);

// The Markdown report written beside the aged netlist; it names the netlist's kind and file.
std::string shiftsReport(const CellAgeing& ageing, const AgeingModel* model, const ShiftLimit& limit,
                         const std::string& command, NetlistKind kind, const std::string& netlistPath);

// Lines for the netlist and Liberty comments: the mission, the model files and every flag.
std::vector<std::string> ageingNotes(const Mission& mission, const AgeingModel* model);

}  // namespace dc
