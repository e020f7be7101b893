#pragma once

#include "kit/liberty_parse.h"
#include "logic/function.h"

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace dc {

struct NetlistError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// A flat gate-level netlist, as Yosys writes it in JSON. Nets are Yosys's bit
// numbers; the constants 0 and 1 are the nets constZero and constOne.
constexpr int constZero = -1;
constexpr int constOne = -2;

struct NetlistCell {
  std::string name;                          // instance name, as OpenSTA prints it
  std::string type;                          // full cell name
  std::map<std::string, int> pins;           // pin to net
};

struct Netlist {
  std::string top;
  std::vector<std::string> inputs, outputs;  // one name a bit: "a[0]" for a bus, "cin" for a scalar
  std::map<std::string, int> portNet;
  std::vector<NetlistCell> cells;
  std::map<int, std::string> netNames;       // a readable name for each net that has one

  int net(const std::string& port) const;    // throws NetlistError for an unknown port
  std::vector<std::string> cellTypes() const;  // sorted, unique
};

// Throws NetlistError on JSON that is not Yosys's, a missing top module, a cell
// that is not a leaf of the library, or a bit that is neither a net nor 0 or 1.
Netlist parseYosysJson(const std::string& text, const std::string& top, const std::string& source);

// The input and output pins and output functions of every cell type of a library.
struct CellLogic {
  std::vector<std::string> inputs;           // in the library's pin order
  std::map<std::string, BoolFunction> outputs;
};
using LibraryLogic = std::map<std::string, CellLogic>;

// Throws NetlistError for an output pin without a function.
LibraryLogic libraryLogic(const LibertyGroup& library);

// Every net's value for one assignment of the primary inputs, evaluated in
// topological order. Throws NetlistError on a cell type that the logic lacks, an
// input pin left open, a net driven twice, a loop, or an unassigned primary input.
std::map<int, bool> evaluate(const Netlist& netlist, const LibraryLogic& logic,
                             const std::map<std::string, bool>& inputs);

}  // namespace dc
