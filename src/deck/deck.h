#pragma once

#include "kit/kit.h"

#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace dc {

struct DeckError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Which netlist a cell is simulated on: the kit's SPICE netlist, which has no layout parasitics,
// or magic's C-only extraction of the kit's layout (duty-corner extract). The two are never
// merged into one library.
enum class NetlistKind { Plain, Extracted };
std::string netlistKindName(NetlistKind kind);                          // plain, extracted
std::string netlistKindDescription(NetlistKind kind);                   // a phrase for notes
NetlistKind parseNetlistKind(const std::string& name, const std::string& where);   // throws DeckError

// The line that an aged netlist names its kind by, as "* " + this
std::string netlistKindLine(NetlistKind kind);
// The kind that an aged netlist names. Throws DeckError when the text names none, names it more
// than once, or names one that is not known.
NetlistKind netlistKindOf(const std::string& netlistText, const std::string& source);

// The subcircuit with a DC source in series with every pfet gate, its positive node on the
// device side, carrying the shift that shiftOf gives. The first comment line names KIND; every
// parasitic capacitor is written as it stands, on its own nets.
std::string agedSubckt(const KitSubckt& subckt, NetlistKind kind,
                       const std::function<double(const KitDevice&)>& shiftOf,
                       const std::vector<std::string>& commentLines);

// Replaces every {{KEY}}. A key the text lacks, or a placeholder left
// without a value, throws DeckError.
std::string fillTemplate(const std::string& text, const std::map<std::string, std::string>& values,
                         const std::string& source);

std::string readText(const std::string& path);   // throws DeckError when unreadable

// What every bench of one cell shares.
struct BenchSetup {
  std::string title;
  std::string modelsPath;           // combined/sky130.lib.spice
  std::string process;              // its section, which the deck writes out (modelSection)
  double tempC = 25;
  double vdd = 1.8;
  std::string options;              // simulator options, shared with signoff
  std::string netlistPath;          // the aged subcircuit
  const KitSubckt* subckt = nullptr;
  std::vector<std::string> inputs;
  std::vector<std::string> outputs;
  KitHeader thresholds;
};

// One transient: an input edge with the other inputs held, at one slew and load.
struct BenchPoint {
  std::string input;
  std::string output;                                // the loaded output that is measured
  std::vector<std::pair<std::string, bool>> held;    // the other inputs
  bool inputRises = true;
  bool outputRises = false;
  double slewNs = 0;                                 // index value, thresholds to thresholds
  double loadPf = 0;
  double settleNs = 0;                               // time for the output after the ramp (benchSettleNs)
  double windowScale = 1;                            // multiple of the settle time, raised on a retry
  double chargeFrom = 0;                             // charge window, shares of the ramp's time
  double chargeTo = 1;                               // 0 to 1 runs on to the stop time
  bool chargeToOutput = false;                       // the window ends where the output crosses its delay
                                                     // threshold, from a chargeFrom of 0
  std::string label;
};

// Stimulus times of one point, in seconds. The input holds its starting level from the DC
// operating point up to the measured edge.
struct EdgeTimes {
  double edgeStart;     // the measured edge
  double edgeFull;      // 0 to 100 % of the ramp
  double stop;
  double maxStep;
};
EdgeTimes edgeTimes(const BenchPoint& point, const KitHeader& thresholds);

// Pieces of the input's ramp in the bench: each no longer than the step ceiling,
// from one for a ramp shorter than it up to 50.
int rampPieces(const EdgeTimes& times);

// Fills a bench template, repeating the lines between "* FOR EACH POINT" and
// "* END EACH POINT" once per point. The arc bench prints u_K and v_K (output
// level halfway to the edge and at it), d_K, s_K and wJ_K, the time from the input's threshold to the
// output's crossing of ECSM level J; the capacitance bench prints q_K, the
// charge drawn from the input source between Q_FROM and Q_TO. Those are the point's charge window on
// its straight ramp, except that the window 0 to 1 runs from the edge's start to the stop time, so
// that the whole swing's charge includes what the input draws while the output settles. A window that
// ends at the output's crossing takes that time from the lines of Q_END, which measure it and the
// input's level then, e_K. A window outside 0 to 1 or of no width, a window to the output's crossing
// that does not start with the edge, and a template without Q_END for it throw DeckError.
std::string benchDeck(const std::string& templateText, const BenchSetup& setup,
                      const std::vector<BenchPoint>& points, const std::string& source);

// One section of a model library written out, as ".lib FILE SECTION" would give it:
// the section's lines with the paths of its .include and .lib lines made absolute
// from the library's folder. ngspice reads every section of a .lib file, which takes
// about 6.6 s a deck with the kit's combined library, while the tt section's own
// files load in about 0.3 s (reports/throughput.md). Throws DeckError when the file
// can't be read or the section is missing or not closed.
std::string modelSection(const std::string& libPath, const std::string& section);

// The names that point k of an arc bench (u_, v_, d_, s_ and the waveform's wJ_)
// or of a capacitance bench (q_, and e_ where its window ends at the output's crossing) prints.
std::vector<std::string> benchMeasurements(bool arc, std::size_t k, bool chargeToOutput = false);

// A number as decks write it (%.9g), and a pin or port name as a node
std::string spiceNumber(double value);
std::string nodeName(std::string name);

// Simulator options from a [spice] table (decks/spice.toml), the one place they are set.
std::string readSpiceOptions(const std::string& tomlPath);

// Which charge an input's capacitance comes from: the whole swing over vdd, the part from the edge's
// start to the input's delay threshold, the part between its slew thresholds, or the part from the
// edge's start until the output crosses its delay threshold, each window's over the voltage the input
// sweeps in it. The window definitions hold their own slew and load.
enum class CapacitanceKind { Swing, Delay, Slew, Output };
std::string capacitanceKindName(CapacitanceKind kind);   // swing, delay, slew, output

struct CapacitanceDefinition {
  CapacitanceKind kind = CapacitanceKind::Swing;
  double slewNs = 0;    // windows only: the input ramp, thresholds to thresholds
  double loadPf = 0;    // windows only: on every output of the cell
};

// The [capacitance] table (decks/capacitance.toml), the one place the definition is chosen. Throws
// DeckError naming the file when it can't be read or parsed, on an unknown key or definition, a
// window without slew_ns or load_pf or with either not above zero, and swing with either given.
CapacitanceDefinition readCapacitanceDefinition(const std::string& tomlPath);

}  // namespace dc
