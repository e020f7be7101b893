#include "cli/cli.h"

#include <CLI/CLI.hpp>

#include <exception>
#include <iostream>
#include <vector>

int main(int argc, char** argv) {
  CLI::App app{"duty-corner: aged corners of sky130_fd_sc_hd cells, characterised with ngspice"};
  app.require_subcommand(1);
  std::string library = "sky130_fd_sc_hd";
  app.add_option("--library", library, "the kit's standard-cell library");

  // In the order that --help lists them
  const std::vector<dc::cli::Command> commands{
      dc::cli::addAge(app, library),          dc::cli::addExtract(app, library),
      dc::cli::addCharacterise(app, library), dc::cli::addPoint(app, library),
      dc::cli::addEcsmCheck(app, library),    dc::cli::addPaths(app, library),
      dc::cli::addActivity(app, library),     dc::cli::addPinOrders(app, library),
      dc::cli::addDesignCells(app, library),  dc::cli::addStress(app, library),
      dc::cli::addMerge(app, library),        dc::cli::addLookup(app, library),
      dc::cli::addShiftCheck(app, library),   dc::cli::addTwin(app, library),
      dc::cli::addCalibrate(app, library),    dc::cli::addCompare(app, library),
      dc::cli::addStages(app, library),       dc::cli::addCells(app, library),
      dc::cli::addCellChecks(app, library)};

  CLI11_PARSE(app, argc, argv);

  try {
    for (const auto& command : commands)
      if (*command.app) return command.run();
  } catch (const std::exception& error) {
    std::cerr << "duty-corner: " << error.what() << "\n";
    return 1;
  }
  return 0;
}
