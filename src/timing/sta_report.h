#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace dc {

struct StaReportError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// One pin of a path as OpenSTA's full report prints it, times in ns and caps in pF.
struct StaPoint {
  std::string pin;          // "u_fa0/CIN", or a port name
  std::string cell;         // the cell type, or "in" and "out" for ports
  bool rises = false;
  double capPf = -1;        // only on driving pins and the start port
  double slewNs = 0;
  double delayNs = 0;       // incremental
  double timeNs = 0;        // arrival
};

// A stage is one cell of the path: its input pin and the output pin it drives.
struct StaStage {
  std::string instance, cell, inputPin, outputPin;
  bool inputRises = false, outputRises = false;
  double inputSlewNs = 0, outputSlewNs = 0, loadPf = 0, delayNs = 0;
};

struct StaPath {
  std::string start, end;   // ports
  bool startRises = false, endRises = false;
  double arrivalNs = 0;     // the data arrival time at the end port
  std::vector<StaPoint> points;
  std::vector<StaStage> stages;
};

// Reports of sta/timed_paths.tcl: each begins with a line "PATH NAME", then
// OpenSTA's report_checks with -fields {slew cap input_pin} or "No paths found.".
struct StaReport {
  std::string name;
  bool found = false;
  StaPath path;
};

// Throws StaReportError on a report line it cannot read, a path without a start
// and an end port, a stage whose input and output pins are not of one instance,
// an arrival that does not add up from the increments to 1e-5 ns, or text
// before the first PATH line.
std::vector<StaReport> parseStaReports(const std::string& text, const std::string& source);

}  // namespace dc
