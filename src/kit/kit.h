#pragma once

#include "kit/liberty_parse.h"

#include <cstddef>
#include <map>
#include <string>
#include <vector>

namespace dc {

// Where the kit's views of one standard-cell library lie.
struct KitPaths {
  std::string library;   // sky130_fd_sc_hd
  std::string spice;     // .../spice/sky130_fd_sc_hd.spice
  std::string lef;       // .../lef/sky130_fd_sc_hd.lef
  std::string libertyDir;
  std::string models;    // .../libs.tech/combined/sky130.lib.spice
  std::string magDir;    // .../mag, the layout views; checked by the extraction, not here
  std::string magicrc;   // .../libs.tech/magic/PDK.magicrc; likewise

  std::string liberty(const std::string& cornerName) const;  // libertyDir/LIB__CORNER.lib
};

// Resolves from the values of $PDK_ROOT and $PDK. No default root is assumed.
// Throws KitError when either is empty or when the library folder or one of
// its views does not exist, naming the missing path.
KitPaths findKit(const std::string& library, const std::string& pdkRoot, const std::string& pdk);

struct KitDevice {
  std::string name;                 // X5
  std::string drain, gate, source, bulk;
  std::string model;                // sky130_fd_pr__pfet_01v8_hvt
  std::string parameters;           // w=1e+06u l=150000u, as written
  bool isPfet() const;
  bool isNfet() const;
  // A name=value parameter as a number, suffixes applied: w=1e+06u and w=1 both give 1, the
  // kit's plain and magic's extracted ways of writing one micron under the models' scale.
  // Throws KitError when the device has no such parameter or its value is not a number.
  double parameter(const std::string& key) const;
};

// A parasitic capacitor of an extracted subcircuit, between two nets or a net and ground.
struct KitCapacitor {
  std::string name;                 // C12
  std::string a, b;
  std::string value;                // 0.01304f, as written
  double farads = 0;
};

struct KitSubckt {
  std::string name;
  std::vector<std::string> ports;
  std::vector<KitDevice> devices;          // in file order
  std::vector<KitCapacitor> capacitors;    // in file order; none in the kit's plain netlists
};

// A SPICE number with an optional scale suffix (t g meg k m u n p f, any case), as ngspice
// reads a value. Throws KitError naming WHERE on anything else, or on a value that is not finite.
double spiceValue(const std::string& text, const std::string& where);

// Finds .subckt NAME in a kit SPICE file. Continuation lines are joined. Transistors (X or M
// lines) and two-terminal capacitors (C lines, a value that is not negative) are read; any
// other element line throws. Throws KitError on a missing file, a missing subcircuit or a line
// it cannot read.
KitSubckt readSubckt(const std::string& spicePath, const std::string& cell);
KitSubckt parseSubckt(const std::string& text, const std::string& cell, const std::string& source);

// A kit SPICE file read once, for commands that look up many of its subcircuits. subckt() gives
// what readSubckt gives and throws what it throws, a subcircuit that cannot be read included.
// The constructor throws KitError, naming the file, when it cannot be read, holds no .subckt,
// has a .subckt without a name or a line outside every subcircuit that is neither blank, a
// comment nor a dot command.
class KitSpice {
 public:
  explicit KitSpice(const std::string& path);
  const std::string& path() const { return path_; }
  KitSubckt subckt(const std::string& cell) const;
 private:
  std::string path_;
  std::map<std::string, KitSubckt> subckts_;
  std::map<std::string, std::string> unreadable_;   // cell name to the reader's message
};

struct KitTiming {
  std::string relatedPin;
  std::string timingSense;          // negative_unate, positive_unate, non_unate, empty when absent
  std::string timingType;           // combinational when absent
  bool hasWhen = false;
  std::string tableTemplate;        // the template of cell_rise
  std::vector<double> index1;       // input_net_transition, ns
  std::vector<double> index2;       // total_output_net_capacitance, pF
  // The kit's own figures on that grid, row-major in ns, which size the bench windows; empty
  // where the group has no such table
  std::vector<double> riseDelay, fallDelay, riseSlew, fallSlew;
};

struct KitPin {
  std::string name;
  std::string direction;            // input, output, inout
  std::string function;             // outputs only
  std::string threeState;
  std::vector<KitTiming> timing;    // outputs only, in file order
};

struct KitCell {
  std::string name;                 // full name
  std::vector<KitPin> pins;         // signal pins in file order, no pg_pin
  const KitPin* pin(const std::string& name) const;
};

// The header of a shipped Liberty, for the writer: every top-level attribute
// and every top-level group except the cells.
struct KitHeader {
  LibertyGroup library;             // cells removed
  double vdd = 0;
  double slewLowerRise = 0;         // fractions of vdd
  double slewUpperRise = 0;
  double slewLowerFall = 0;
  double slewUpperFall = 0;
  double inputRise = 0;
  double inputFall = 0;
  double outputRise = 0;
  double outputFall = 0;
  double slewDerate = 1;
  double timeUnit = 1e-9;           // seconds
  double capUnit = 1e-12;           // farads
};

// Throws KitError when a number is missing or out of range: a threshold must
// lie strictly between 0 and 100 %, each slew lower threshold below its upper
// one, and nom_voltage and slew_derate_from_library above zero.
KitHeader readHeader(const LibertyGroup& library, const std::string& source);

// Reads a shipped Liberty once and answers for any of its cells.
class KitLiberty {
 public:
  explicit KitLiberty(const std::string& path);
  const KitHeader& header() const { return header_; }
  KitCell cell(const std::string& name) const;   // throws KitError when absent
 private:
  std::string path_;
  KitHeader header_;
  LibertyGroup library_;
  std::map<std::string, std::size_t> cells_;   // cell name to its index in library_.groups
};

// Cell area from the LEF SIZE statement, in um^2. Throws KitError when absent.
double lefArea(const std::string& lefPath, const std::string& cell);

}  // namespace dc
