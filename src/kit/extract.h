#pragma once

#include "kit/kit.h"

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace dc {

struct ExtractError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// The magic script that extracts one cell from its layout view (a .mag path without the suffix)
// with capacitance only:
// `extract do local` keeps the .ext file in the run folder, `ext2spice lvs` then
// `ext2spice cthresh 0` keeps every capacitor however small, and no resistance is extracted.
std::string magicScript(const std::string& view, const std::string& spiceName);

// Reads magic's ext2spice output and checks it against the kit's plain subcircuit of the same
// cell. The file must hold exactly one .subckt, named as the cell, closed by .ends. Its ports
// must come in the kit's order, or the message gives both orders. Its transistors, each taken as
// model, gate net, the two channel nets in either order, bulk net, w and l, must be those of the kit's
// netlist, one for one, or the message names the first that has no partner; device names are
// not compared, since magic numbers them afresh (design review T4). Throws ExtractError.
KitSubckt checkExtraction(const std::string& magicText, const KitSubckt& kit, const std::string& source);

// The .subckt to .ends block of magic's output, as magic wrote it.
std::string subcktBlock(const std::string& magicText, const std::string& cell, const std::string& source);

// BLOCK with its capacitor lines in a fixed order, since magic writes the same capacitors in a
// different order on every run and ngspice's sums then differ in the last digits. Each capacitor
// is written as Cn LOW HIGH VALUE, its two nets in name order, sorted by those nets and its value
// and numbered from C0, in the place of the first capacitor line. Other lines keep their place.
// A capacitor line that is not a name, two nets and a value throws ExtractError.
std::string sortedCapacitors(const std::string& block, const std::string& source);

// Total capacitance on each net in farads, each capacitor counted on both of its nets, and on
// ground as the net 0. Every net that a device or capacitor names is listed, at 0 where no
// capacitor touches it.
std::map<std::string, double> netCapacitance(const KitSubckt& subckt);

struct Extraction {
  KitSubckt subckt;
  std::string netlist;   // the file written
  std::string report;    // Markdown: counts and each net's capacitance
};

// Runs magic on the kit's view of CELL (full name) in RUNDIR with the kit's magicrc, checks the
// result against the kit's plain subcircuit, and returns the netlist to write: COMMENTS as
// comment lines, then magic's block with its capacitors sorted. A cell with no .mag view, or a kit with no magicrc,
// throws ExtractError naming it.
Extraction extractCell(const KitPaths& kit, const std::string& cell, const std::string& runDir,
                       const std::vector<std::string>& comments);

}  // namespace dc
