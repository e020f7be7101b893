#pragma once

#include "kit/liberty_parse.h"

#include <string>
#include <vector>

namespace dc {

// One cell of a shipped Liberty and why the project leaves it out
struct ListedCell {
  std::string name;                  // sky130_fd_sc_hd__inv_1
  std::string shortName;             // inv_1
  std::string family;                // inv
  std::vector<std::string> reasons;  // empty when the cell qualifies
  bool qualifies() const { return reasons.empty(); }
  std::string reason() const;        // the reasons joined by "; "
};

// The short name less a trailing drive suffix _<digits>: inv_1 gives inv, macro_sparecell itself.
std::string cellFamily(const std::string& shortName);

// Every cell group of a library in file order. A cell qualifies when it has only the supply pins
// VPWR, VGND, VPB and VNB, no ff, latch, ff_bank, latch_bank or statetable group, no pin with a
// three_state attribute, and an output pin with a combinational timing group (timing_type
// combinational or absent). Throws KitError naming SOURCE when the library has no cell group,
// when a cell lacks the LIBRARY__ prefix or has no single name, or when a name repeats.
std::vector<ListedCell> listCells(const LibertyGroup& library, const std::string& libraryName,
                                  const std::string& source);

// The qualifying cells of the named families, in file order. Throws KitError naming every
// family that has no qualifying cell.
std::vector<ListedCell> cellsOfFamilies(const std::vector<ListedCell>& cells,
                                        const std::vector<std::string>& families);

// A TOML file with [library] cells, the full names of CELLS, under the given comment lines
std::string cellsToml(const std::vector<ListedCell>& cells, const std::vector<std::string>& comments);

}  // namespace dc
