#pragma once

#include "logic/function.h"
#include "measure/plan.h"
#include "measure/tables.h"

#include <algorithm>
#include <cstddef>
#include <functional>
#include <optional>
#include <ostream>
#include <string>
#include <utility>
#include <vector>

namespace dc {

// GRID REFINEMENT (R14)
// After the shipped grid of each group's output edge is simulated, the centre of
// every grid cell is simulated for the side states that were slowest at one of
// its four corners and compared with the table's bilinear value there (OpenSTA's
// own lookup, interpolate()). Where delay or slew misses refineShare of the bound,
// the cell's slew and load midpoints join the index, and the new rows and columns
// are simulated for every side state that was slowest somewhere on the grid; the
// others are marked skipped there. At most refinePasses passes add points. Then
// the centres of the final grid are known: a grid cell that no pass split keeps
// the centre it had. Rise and fall tables of a group have a grid each.
//
// The delay at a centre is that of the slowest state simulated there. A slew
// table holds the slew of the state that is slowest at each point, which jumps
// where two states' delays cross, so no grid can interpolate it there. The slew
// at a centre is therefore met when the table lies within the bound of the
// range of slews that the simulated states give, as signoff judges a slew by
// any one side state. Each level of the ECSM waveform is held to the slowest
// state's crossing, as the playback check holds it.

// The bound at a point the tables never saw: 5 % of the ngspice value or 2 ps,
// whichever is larger, in ns.
double centreBound(double spiceNs);

// The slew error at a centre as a share of the bound: zero when the table lies
// within the states' range, else its distance from the nearer end over that end's
// bound. Throws MeasureError when least lies above greatest.
double slewShare(double tableNs, double leastNs, double greatestNs);

// A centre whose delay or slew misses this share of the bound splits its grid cell
constexpr double refineShare = 0.5;
// Passes that add points; the final grid's centres are checked after the last
constexpr int refinePasses = 2;
// Further passes for an edge whose ECSM waveform still misses at a final centre where the same
// side state is slowest at the centre and its four corners. Only that edge's grid cells whose
// waveform misses the bound split in them.
constexpr int waveformPasses = 2;

// The share of the bound that each axis's bend gives the centre of grid cell (i, j), estimated
// from the table's second differences along that axis at the cell's two edges, since bilinear
// interpolation misses h^2 f''/8 at the centre: the largest over delay, slew and every ECSM level.
// An axis with only two index values has no estimate and is infinite.
struct AxisShares {
  double slew = 0;
  double load = 0;
};
AxisShares axisShares(const EdgeTables& tables, std::size_t i, std::size_t j);

// The axes on which a grid cell that splits gains its midpoint. Where the bends that the grid shows
// explain less than a quarter of the share measured at the centre, both. Otherwise each axis whose
// share is at least a quarter of the other's. An axis without an estimate splits, and then the
// other does where its share is at least a quarter of the centre's.
struct SplitAxes {
  bool slew = true;
  bool load = true;
};
constexpr double axisFraction = 0.25;
SplitAxes splitAxes(const AxisShares& shares, double centreShare);

// The grid cell along one axis whose midpoint is value, as on an added row or column of a grown
// grid; none for a value of the index itself, one outside the index or one off every midpoint
std::optional<std::size_t> midpointCell(const std::vector<double>& index, double value);

// Runs each request as one transient and gives the results in request order.
// round names the run, for deck names and progress lines.
using ArcRunner =
    std::function<std::vector<StateResult>(const std::vector<ArcRequest>& requests, const std::string& round)>;

// One grid cell's centre, simulated and looked up in the table
struct CentreCheck {
  double slewNs = 0;                 // the centre, in index units
  double loadPf = 0;
  std::string state;                 // the slowest of the states simulated there
  double delaySpiceNs = 0;
  double delayTableNs = 0;
  double slewSpiceNs = 0;            // of the slowest state, divided by slew_derate as the table holds it
  double slewTableNs = 0;
  double slewLeastNs = 0;            // range over the states simulated there
  double slewGreatestNs = 0;
  double delayShare = 0;             // |table - ngspice| over centreBound(ngspice)
  double slewShare = 0;              // distance of the table from the range over the bound at its nearer end
  double waveformShare = 0;          // the same for the ECSM level furthest off
  double waveformLevel = 0;          // that level, as a share of vdd
  double waveformTableNs = 0;        // its time from the table, and the slowest state's (both ends alike)
  double waveformLeastNs = 0;
  double waveformGreatestNs = 0;
  std::vector<std::string> cornerStates;   // slowest at the grid cell's four corners when it was checked
  std::vector<std::pair<std::string, double>> levelCrossings;   // every simulated state at that level, ns
  double worstShare() const { return std::max({delayShare, slewShare, waveformShare}); }
  // The slowest state is the same at the centre and its four corners, so a finer grid can follow it
  bool sameState() const {
    return !cornerStates.empty() &&
           std::all_of(cornerStates.begin(), cornerStates.end(), [&](const std::string& corner) { return corner == state; });
  }
  bool splits() const { return worstShare() > refineShare; }   // its grid cell gains midpoints
  bool met() const { return std::max(delayShare, slewShare) <= 1; }   // the tables within the bound
  bool waveformMet() const { return waveformShare <= 1; }
  bool wantsWaveformPass() const { return !waveformMet() && sameState(); }   // after the ordinary passes
};

// One output edge of one timing group, before and after refinement
struct EdgeRefinement {
  std::size_t group = 0;
  std::string related, output, sense;
  bool outputRises = true;
  std::size_t shippedRows = 0, shippedColumns = 0;
  std::size_t rows = 0, columns = 0;
  int passes = 0;                        // passes that added points, waveform passes included
  int waveformPasses = 0;                // of those, passes for the waveform alone
  std::size_t gridTransients = 0;        // the shipped grid, every side state
  std::size_t addedTransients = 0;       // points of added rows and columns
  std::size_t centreTransients = 0;      // centre checks of every pass
  std::vector<CentreCheck> before;       // every centre of the shipped grid
  std::vector<CentreCheck> after;        // every centre of the final grid
  std::string what() const;              // "A1 to Y (negative_unate) fall"
};

// Refines every edge of every group in arcs, whose grids hold the shipped
// results; the rounds of all edges run together. Throws MeasureError when a
// centre or added point has no result (a missed crossing or an output off its
// rail), so the cell fails rather than take a default.
std::vector<EdgeRefinement> refineGrids(const std::vector<ArcGroup>& groups, ArcResults& arcs, double slewDerate,
                                        const ArcRunner& run, std::ostream& log, const std::string& what);

// The final centre furthest past its bound, over delay, slew and waveform, with its edge;
// null when there is none. Ties go to the first.
enum class Figure { Delay, Slew, Waveform };
double shareOf(const CentreCheck& check, Figure figure);
struct WorstCentre {
  const EdgeRefinement* edge = nullptr;
  const CentreCheck* centre = nullptr;
  Figure figure = Figure::Delay;
};
WorstCentre worstCentre(const std::vector<EdgeRefinement>& edges, bool after, bool withWaveform = true);

// CELL.unseen.tsv: a row per edge with grid sizes, transient counts and the worst
// shares before and after. CELL.centres.tsv: every centre before and after.
std::string unseenTable(const std::vector<EdgeRefinement>& edges);
std::string centresTable(const std::vector<EdgeRefinement>& edges);

// A final waveform past the bound leaves that edge's ECSM waveforms out of the
// library, while its tables stay; one message per such edge, which names the kind of
// miss: the same state slowest at the centre and its corners, or a state switch, with
// the slowest state at each corner and every simulated state's crossing at that level.
std::vector<std::string> ecsmLeftOut(const std::vector<EdgeRefinement>& edges, const std::string& what);

// The message that withholds a cell: its worst final centre, the point and the error
std::string centreMiss(const WorstCentre& worst, const std::string& what);

// The kind of a waveform miss, for its message and pending row: "same state" or "state switch",
// then the slowest state at each corner and every simulated state's crossing at the level
std::string missKind(const CentreCheck& check);

}  // namespace dc
