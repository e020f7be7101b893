#pragma once

#include "checks/ecsm.h"
#include "kit/kit.h"
#include "liberty/liberty.h"
#include "logic/function.h"
#include "mission/mission.h"

#include <ostream>
#include <string>
#include <vector>

namespace dc {

// ECSM PLAYBACK (P3, review cases F5 and S3)
// For each output edge of each cell, on the first timing group that has waveforms there,
// at the centre of the first, a middle and the last grid cell of the written
// table, the library's waveform is interpolated, played back as a PWL source and
// measured at every stored level in ngspice. A direct run of the cell in every
// side state of the group gives the crossings to compare with, from its slowest
// state. Where the point's load is at least the receiver's input capacitance, the
// same waveform drives a clkinv_8 and so does the cell itself, loaded up to the
// point's load, and the receiver's delays are compared.

struct EcsmCheckOptions {
  Mission mission;
  KitPaths kit;
  std::string libraryPath;            // the written library of the corner
  std::vector<std::string> cells;     // full names
  std::string netlistDir;             // CELL.sp, the subcircuits that were characterised
  std::string deckTemplate;           // decks/ecsm.sp
  std::string spiceOptions;
  int workers = 2;
  std::string runRoot;
  std::string cacheRoot;
  std::string receiver = "sky130_fd_sc_hd__clkinv_8";
  double receiverLoadPf = 0.01;
  std::string pendingText;            // signoff/pending
  std::string fragmentDir;            // CELL.lib, the fragments that the library was merged from
};

// One centre of one edge, with what its playback deck needs
struct EcsmPoint {
  std::string cell;
  const ArcGroup* group = nullptr;
  bool outputRises = true;
  std::string place;                  // first, middle or last
  double slewNs = 0, loadPf = 0;
  std::vector<double> levels, played;      // the interpolated waveform: shares of vdd in crossing order, ns
  double receiverCapacitancePf = 0;        // the receiver's input, on this edge
  bool receiver = false;                   // the load allows a receiver behind the cell and the waveform
};

// The playback deck of one point from the template decks/ecsm.sp: a direct copy of the cell per side
// state, the waveform as a PWL source, and receivers behind both where the load allows one. The input
// edges start where the waveform's rail end falls 0.05 ns after time zero, but not before 0.1 ns. The
// names of the deck's measures are added to expected.
std::string playbackDeck(const EcsmPoint& point, const EcsmCheckOptions& options, const KitSubckt& subckt,
                         const KitHeader& thresholds, const std::vector<std::string>& netlists,
                         const std::string& templateText, std::vector<std::string>& expected);

// One compared figure: a level of the waveform, or the receiver's delay
struct EcsmRow {
  std::string cell, related, output, sense;
  bool outputRises = true;
  std::string place;                  // first, middle or last
  double slewNs = 0, loadPf = 0;
  std::string state;                  // the direct run's slowest state
  bool receiver = false;
  bool ran = true;                    // false for a receiver whose load is too small
  bool leftOut = false;               // a table whose waveforms were left out, with its pending row
  bool withheld = false;              // played back from the fragment, whose waveforms the row withholds
  LevelError error;
};

struct EcsmCheckResult {
  std::vector<EcsmRow> rows;
  std::vector<std::string> mismatches;   // waveforms against their delay and slew tables
  std::vector<std::string> absent;       // cells that the library leaves out, each on signoff/pending
  std::vector<std::string> leftOut;      // tables without waveforms, with their pending rows
  std::vector<std::string> withheld;     // of those, the tables whose fragment has waveforms
  std::vector<std::string> failures;     // tables without waveforms and without a row, and stale rows
  std::size_t misses() const;            // of the library's own waveforms
  bool passed() const { return mismatches.empty() && failures.empty() && misses() == 0; }
};

// Every transition table of the cells that the library holds, without waveforms,
// against the rows of signoff/pending at one corner. A table without waveforms
// needs its row; a row of one of these cells that names no such table is stale.
struct LeftOutTable {
  std::string key;
  std::string cell, related, output, sense;
  bool outputRises = true;
};
struct LeftOutCheck {
  std::vector<LeftOutTable> listed;
  std::vector<std::string> failures;
};
LeftOutCheck checkLeftOut(const LibertyGroup& library, const std::vector<std::string>& cells,
                          const std::string& corner, const std::string& pendingText);

// Throws EcsmError or another error when a run fails or a figure is missing, or
// when the receiver is not in the library. A cell the library leaves out is
// listed as absent; the merge has already asked for its pending row. A table
// whose row withholds waveforms that its fragment holds is played back from the
// fragment. Its misses measure the row, and a row under which no figure misses
// is a failure, because it withholds a model that now holds.
EcsmCheckResult runEcsmCheck(const EcsmCheckOptions& options, std::ostream& log);

// A failure line for each withheld table that no played-back figure of its own misses
std::vector<std::string> staleWithheldRows(const EcsmCheckResult& result, const std::string& corner);

// build/reports/ecsm_CORNER.tsv, for tools/ecsm_report.py
std::string ecsmTable(const EcsmCheckResult& result, const std::string& corner);

// build/reports/ecsm_CORNER.md
std::string ecsmReport(const EcsmCheckResult& result, const std::string& corner, const std::string& command);

}  // namespace dc
