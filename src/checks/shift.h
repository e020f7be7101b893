#pragma once

#include "kit/kit.h"
#include "kit/liberty_parse.h"

#include <cstddef>
#include <stdexcept>
#include <string>
#include <vector>

namespace dc {

// Garbled or missing input, so the check cannot run.
struct ShiftCheckError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// True when input is the gate of a pfet met on a walk from output through pfet
// channels only, never through VPWR or VGND. Throws ShiftCheckError when either
// name is not a port of the subcircuit.
bool drivesOutputStage(const KitSubckt& subckt, const std::string& input, const std::string& output);

struct ShiftCell {
  KitCell shipped;                  // arcs and grid points to compare
  KitSubckt subckt;                 // for drivesOutputStage
};

struct ShiftOptions {
  std::string agedCorner;           // names the pending rows
  std::string freshCorner;
  std::string agedSource;           // file names, for messages and the report
  std::string freshSource;
  std::string pendingText;          // signoff/pending
  std::vector<std::string> pendingNames;   // whose liberty rows excuse an absent cell; empty, any NAME
};

// One cell_rise arc. Ratios are (aged - fresh) / max(5 % of fresh, 2 ps);
// places are shipped index values (slew ns, load pF).
struct ShiftArc {
  std::string cell, pin, related, sense;
  bool everyPoint = false;          // the no-faster limit holds at every point, else at the fastest slew only
  std::size_t points = 0;
  double median = 0;
  double least = 0;                 // over every point; ties go to the first in row order
  double leastSlew = 0, leastLoad = 0;
  double limitLeast = 0;            // over the points under the no-faster limit
  double limitSlew = 0, limitLoad = 0;
  bool medianMet = false;           // median > 2
  bool noFasterMet = false;         // limitLeast >= -1
  bool listed = false;              // a miss with its pending row
  std::string reason;               // from that row
  bool met() const { return medianMet && noFasterMet; }
};

struct ShiftResult {
  std::vector<ShiftArc> arcs;       // shipped order
  std::vector<std::string> leftOut; // cells absent with their pending row
  std::vector<std::string> failures;
  bool passed() const { return failures.empty(); }
};

// Throws ShiftCheckError when the libraries are not twins, a unit is unknown, a
// cell is missing without its pending row, an arc, table or shipped grid point
// is missing, a table is garbled or a fresh value is not above zero. Misses,
// stale pending rows and a run that compares no arc go to failures.
ShiftResult checkShift(const LibertyGroup& aged, const LibertyGroup& fresh, const std::vector<ShiftCell>& cells,
                       const ShiftOptions& options);

// Markdown for build/reports; command is quoted as the one that was run.
std::string shiftReport(const ShiftResult& result, const ShiftOptions& options, const std::string& command);

// The pending key of one arc: build:check:shift:CORNER/CELL/RELATED/PIN/SENSE
std::string shiftPendingKey(const std::string& agedCorner, const ShiftArc& arc);

}  // namespace dc
