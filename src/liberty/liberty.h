#pragma once

#include "kit/kit.h"
#include "measure/measure.h"

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace dc {

struct LibertyError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct TimingModel {
  std::string related;
  std::string timingSense;
  std::string timingType = "combinational";
  // The shipped template, or del_1_ROWS_COLUMNS where grid refinement grew that edge's grid
  std::string riseTemplate;
  std::string fallTemplate;
  EdgeTables rise;            // cell_rise and rise_transition
  EdgeTables fall;            // cell_fall and fall_transition
};

struct PinModel {
  std::string name;
  std::string direction;
  std::string function;       // outputs
  double riseCapacitancePf = 0;     // inputs
  double fallCapacitancePf = 0;
  double maxTransitionNs = 0;       // inputs: the last slew characterised
  double maxCapacitancePf = 0;      // outputs: the last load characterised
  std::vector<TimingModel> timing;
};

struct CellModel {
  std::string name;
  double areaUm2 = 0;
  std::vector<std::string> supplies;   // VGND VNB VPB VPWR, as the subcircuit has them
  std::vector<PinModel> pins;
  std::vector<std::string> notes;      // written as a comment above the cell
};

// One cell group, indented for the library body.
std::string writeFragment(const CellModel& cell);

// Table templates that a fragment names, in first-use order.
std::vector<std::string> fragmentTemplates(const std::string& fragmentText);

// What the header needs beyond the shipped one.
struct HeaderSpec {
  std::string libraryName;          // sky130_fd_sc_hd__CORNER
  std::string corner;               // operating_conditions name
  std::string process;
  double vdd = 0;
  double tempC = 0;
  std::vector<std::string> templates;
  std::vector<std::string> comments;
};

// The shipped header attributes with our name, operating conditions and nominal
// values, every named template and no wire_load groups. The caller closes the
// library with "}".
std::string writeHeader(const KitHeader& kit, const HeaderSpec& spec);

// The merge: header, then the fragments of the cells that have one, in list
// order. A cell without a fragment needs the pending row
// duty_corner:liberty:CELL/CORNER/present, else LibertyError names it. A cell
// with that row is left out even when its fragment exists. For a corner that
// no signoff configuration names, the row build:liberty:CELL/CORNER/present
// serves the same way. In the same way a build:ecsm row takes the waveforms
// out of its transition table.
struct MergeInput {
  std::vector<std::string> cells;          // full names, in library order
  std::string fragmentDir;                 // CELL.lib inside
  std::string pendingText;                 // signoff/pending
  std::string pendingName = "duty_corner";
  std::vector<std::string> pendingNames;   // whose rows withhold a cell; empty, any NAME
};
struct MergeResult {
  std::string text;
  std::vector<std::string> written;
  std::vector<std::string> missing;
  std::vector<std::string> withheldWaveforms;   // the build:ecsm rows that took a table's waveforms out
  std::string netlistKind;                      // plain or extracted; empty when no cell was written
};
// Every fragment must name its netlist kind, and all the same one, or the merge throws
// LibertyError: a library never mixes the kit's plain netlists with extracted ones. The header
// names the kind.
MergeResult mergeLibrary(const KitHeader& kit, HeaderSpec spec, const MergeInput& input);

// The netlist kind that a fragment's note names: plain or extracted. Throws LibertyError when it
// names none, more than one, or another word.
std::string fragmentNetlistKind(const std::string& fragmentText, const std::string& source);

// The netlist kind that a merged library names in its header and cell notes, all alike. Throws
// LibertyError when it names none, an unknown one, or both.
std::string libraryNetlistKind(const std::string& libraryText, const std::string& source);

// The timing group of a pin group from one related pin, or null. Where a related
// pin has groups of both senses the sense tells them apart; an empty sense
// matches any. Throws LibertyError when more than one group matches.
const LibertyGroup* matchingTiming(const LibertyGroup& pin, const std::string& related, const std::string& sense);

// Reading one figure back from a written library. Throws LibertyError when the
// cell, pin, group or position is absent or a number does not parse, and when
// the related pin has groups of both senses and no sense is given.
struct TablePoint {
  double index1 = 0;
  double index2 = 0;
  double value = 0;
};
TablePoint libraryTablePoint(const LibertyGroup& library, const std::string& cell, const std::string& pin,
                             const std::string& related, const std::string& table, std::size_t row,
                             std::size_t column, const std::string& sense = "");
// The grid point with the given index values, which a refined table holds
// wherever it lies; throws LibertyError when the table lacks either value.
TablePoint libraryTableAt(const LibertyGroup& library, const std::string& cell, const std::string& pin,
                          const std::string& related, const std::string& table, double index1, double index2,
                          const std::string& sense = "");
// One delay or slew table of a written library, whole, for interpolation
Table libraryTable(const LibertyGroup& library, const std::string& cell, const std::string& pin,
                   const std::string& related, const std::string& table, const std::string& sense = "");
double libraryValue(const LibertyGroup& library, const std::string& cell, const std::string& pin,
                    const std::string& attribute);

// Every delay and slew table of a reference library against the same table of
// another, at the reference's grid points, which a refined candidate holds
// among its own. Throws LibertyError when a table is missing on either side,
// when the candidate lacks a reference index value, or when a reference value
// is zero.
struct TableDifference {
  std::string cell, pin, related, sense, table;   // sense empty where the group has none
  std::size_t points = 0;
  double worstPct = 0;            // signed error of the point furthest off, relative to the reference
  double worstIndex1 = 0;
  double worstIndex2 = 0;
  double medianAbsPct = 0;
};
std::vector<TableDifference> compareTables(const LibertyGroup& reference, const LibertyGroup& candidate);

// The rows of signoff/pending, one KEY  REASON a line; # starts a comment. A key
// written without a reason is no row and is kept apart.
struct PendingRows {
  std::map<std::string, std::string> reasons;   // key to reason
  std::vector<std::string> bare;
};
PendingRows readPendingRows(const std::string& pendingText);

// The row NAME:liberty:CELL/CORNER/present that withholds a cell from a corner; empty when none
// stands. NAME is one of names, the configurations that judge the library and build; with no
// names, any NAME counts.
std::string withholdingRow(const PendingRows& rows, const std::string& cell, const std::string& corner,
                           const std::vector<std::string>& names = {});

// True when the pending text holds the row that excuses a missing cell.
bool pendingHasRow(const std::string& pendingText, const std::string& key);

// The pending row of a transition table without waveforms:
// build:ecsm:CORNER/CELL/RELATED/OUTPUT/SENSE/EDGE
std::string ecsmPendingKey(const std::string& corner, const std::string& cell, const std::string& related,
                           const std::string& output, const std::string& sense, bool outputRises);

// A fragment, read as the cell group it holds. Throws LibertyError when it holds no
// cell group of that name, or KitError when its syntax is broken.
LibertyGroup readFragment(const std::string& fragmentText, const std::string& cell, const std::string& source);

// A fragment without the ecsm_waveform groups of every transition table whose
// build:ecsm row stands at the corner, a comment in their place. The keys of
// those rows go into withheld. Throws LibertyError where a waveform group is
// not written as the fragment writer writes it.
std::string withholdWaveforms(const std::string& fragmentText, const std::string& cell, const std::string& corner,
                              const PendingRows& rows, std::vector<std::string>& withheld);

}  // namespace dc
