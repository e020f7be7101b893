#include "cli/cli.h"
#include "deck/deck.h"
#include "kit/liberty_parse.h"
#include "liberty/liberty.h"

#include <iostream>
#include <memory>
#include <stdexcept>

namespace dc::cli {

Command addDesignCells(CLI::App& app, const std::string& library) {
  struct Options {
    std::string designLib, designCorner, designCellList, designPending = "signoff/pending";
  };
  auto o = std::make_shared<Options>();
  auto* designCells = app.add_subcommand("design-cells",
                                         "whether a corner's library holds every cell that a design needs");
  designCells->add_option("--lib", o->designLib, "the corner's written library")->required();
  designCells->add_option("--corner", o->designCorner, "the corner, as the pending rows name it")->required();
  designCells->add_option("--cells", o->designCellList, "the cells that the design needs")->required();
  designCells->add_option("--pending", o->designPending, "the rows that withhold cells");

  // One line a cell: present, withheld KEY, or missing. A missing cell fails.
  return {designCells, [o, &library]() {
    const LibertyGroup written = readLibertyFile(o->designLib);
    const PendingRows rows = readPendingRows(readText(o->designPending));
    std::vector<std::string> missing;
    for (const auto& name : words(o->designCellList)) {
      const std::string cell = fullName(library, name);
      const std::string row = withholdingRow(rows, cell, o->designCorner);
      if (written.child("cell", cell))
        std::cout << "present " << cell << "\n";
      else if (!row.empty())
        std::cout << "withheld " << cell << " " << row << "\n";
      else {
        std::cout << "missing " << cell << "\n";
        missing.push_back(cell);
      }
    }
    if (words(o->designCellList).empty()) throw std::runtime_error("design-cells: no cells given");
    for (const auto& cell : missing)
      std::cerr << "duty-corner: " << o->designLib << " lacks " << cell << " and " << o->designPending
                << " has no row that withholds it at " << o->designCorner << "\n";
    return missing.empty() ? 0 : 1;
  }};
}

}  // namespace dc::cli
