#include "checks/cell_checks.h"
#include "cli/cli.h"

#include <iostream>
#include <memory>
#include <stdexcept>

namespace dc::cli {

Command addCellChecks(CLI::App& app, const std::string& library) {
  struct Options {
    std::string missionPath, cells, libertyPath, spicePath, outPath;
  };
  auto o = std::make_shared<Options>();
  auto* checks = app.add_subcommand("cell-checks", "the arcs, stress and function checks of every listed cell, "
                                                   "which need no simulation");
  checks->add_option("--mission", o->missionPath)->required();
  checks->add_option("--cells", o->cells, "short names, as in the Makefile's CELLS")->required();
  checks->add_option("--liberty", o->libertyPath, "default: the kit's Liberty at the mission's corner");
  checks->add_option("--spice", o->spicePath, "default: the kit's SPICE");
  checks->add_option("--out", o->outPath, "the Markdown report")->required();

  return {checks, [o, &library]() {
    const std::vector<std::string> names = words(o->cells);
    if (names.empty()) throw std::runtime_error("--cells names no cell");
    const Corner corner = openCorner(library, o->missionPath);
    const std::string libertyPath =
        o->libertyPath.empty() ? corner.kit.liberty(kitCornerName(corner.mission.operating)) : o->libertyPath;
    const KitLiberty liberty(libertyPath);
    const KitSpice spice(o->spicePath.empty() ? corner.kit.spice : o->spicePath);

    std::vector<CellChecks> results;
    for (const auto& name : names) results.push_back(checkCell(liberty, spice, corner.mission, name, fullName(library, name)));

    std::string command = "duty-corner cell-checks --mission " + o->missionPath + " --cells \"" + o->cells + "\"";
    if (!o->libertyPath.empty()) command += " --liberty " + o->libertyPath;
    if (!o->spicePath.empty()) command += " --spice " + o->spicePath;
    command += " --out " + o->outPath;
    writeFile(o->outPath, cellChecksReport(results, command));

    std::size_t passed = 0;
    for (const auto& result : results) {
      if (result.ok()) ++passed;
      else std::cout << result.cell << " fails " << result.failures() << "\n";
    }
    std::cout << "cell-checks: " << passed << " of " << results.size() << " cells pass every check\n";
    return passed == results.size() ? 0 : 1;
  }};
}

}  // namespace dc::cli
