#include "cli/cli.h"
#include "kit/liberty_parse.h"
#include "liberty/liberty.h"

#include <iostream>
#include <memory>
#include <stdexcept>

namespace dc::cli {

Command addLookup(CLI::App& app, const std::string& library) {
  struct Options {
    std::string libPath, cell, pin, related, table, attribute, sense;
    std::size_t row = 0, column = 0;
    double atSlew = -1, atLoad = -1;
  };
  auto o = std::make_shared<Options>();
  auto* lookup = app.add_subcommand("lookup", "print one value of a written library, for checks against other runs");
  lookup->add_option("--lib", o->libPath)->required();
  lookup->add_option("--cell", o->cell)->required();
  lookup->add_option("--pin", o->pin)->required();
  lookup->add_option("--related", o->related, "related_pin of the timing group, for a table");
  lookup->add_option("--sense", o->sense, "timing_sense, where the related pin has groups of both senses");
  lookup->add_option("--table", o->table, "cell_rise, cell_fall, rise_transition or fall_transition");
  lookup->add_option("--row", o->row, "index_1 position, from 0");
  lookup->add_option("--column", o->column, "index_2 position, from 0");
  lookup->add_option("--slew", o->atSlew, "index_1 value, ns, in place of --row; the table must hold it");
  lookup->add_option("--load", o->atLoad, "index_2 value, pF, in place of --column; the table must hold it");
  lookup->add_option("--attribute", o->attribute, "a pin attribute such as rise_capacitance, in place of a table");

  return {lookup, [o, &library]() {
    LibertyGroup written = readLibertyFile(o->libPath);
    const std::string name = fullName(library, o->cell);
    std::cout.precision(10);
    if (!o->attribute.empty()) {
      std::cout << o->attribute << " = " << libraryValue(written, name, o->pin, o->attribute) << "\n";
      return 0;
    }
    if ((o->atSlew >= 0) != (o->atLoad >= 0)) throw std::runtime_error("lookup: give both --slew and --load, or neither");
    TablePoint point =
        o->atSlew >= 0 ? libraryTableAt(written, name, o->pin, o->related, o->table, o->atSlew, o->atLoad, o->sense)
                       : libraryTablePoint(written, name, o->pin, o->related, o->table, o->row, o->column, o->sense);
    std::cout << "index_1 = " << point.index1 << "\nindex_2 = " << point.index2 << "\n"
              << o->table << " = " << point.value << "\n";
    return 0;
  }};
}

}  // namespace dc::cli
