#include "cli/cli.h"
#include "deck/deck.h"
#include "measure/refine.h"

#include <iostream>
#include <memory>

namespace dc::cli {

Command addCharacterise(CLI::App& app, const std::string& library) {
  struct Options {
    std::string missionPath, outPath;
    BenchFiles files;
    std::string runRoot = "build/runs", cacheRoot = "build/cache";
    int workers = 2;
    bool shippedGrid = false;
  };
  auto o = std::make_shared<Options>();
  auto* characterise = app.add_subcommand("characterise", "simulate a cell's arcs and pins into a Liberty fragment");
  characterise->add_option("--mission", o->missionPath)->required();
  characterise->add_option("--cell", o->files.cell)->required();
  characterise->add_option("--netlist", o->files.netlistPath)->required();
  characterise->add_option("--out", o->outPath)->required();
  characterise->add_option("--jobs", o->workers, "workers in the pool");
  characterise->add_option("--arc-template", o->files.arcTemplate);
  characterise->add_option("--capacitance-template", o->files.capacitanceTemplate);
  characterise->add_option("--capacitance-definition", o->files.capacitanceDefinition,
                           "the [capacitance] table that chooses the charge an input's capacitance comes from");
  characterise->add_option("--spice", o->files.spiceToml, "the [spice] table that holds the simulator options");
  characterise->add_option("--runs", o->runRoot, "run folders go in RUNS/CORNER/CELL/worker-N");
  characterise->add_option("--cache", o->cacheRoot, "result cache; empty for none");
  characterise->add_flag("--shipped-grid", o->shippedGrid,
                         "stop after the shipped grid, without refinement or centre checks, for a check that reads "
                         "only the shipped grid points; the fragment says so in a note");

  return {characterise, [o, &library]() {
    const Corner corner = openCorner(library, o->missionPath);
    CharacteriseOptions options = benchOptions(corner, library, o->files);
    options.workers = o->workers;
    options.runRoot = o->runRoot + "/" + corner.mission.name + "/" + options.cell;
    options.cacheRoot = o->cacheRoot;
    options.refine = !o->shippedGrid;
    Characterised result = dc::characterise(options, std::cout);
    const std::string stem = withoutSuffix(o->outPath, ".lib");
    writeFile(stem + ".capacitance.md", capacitanceReport(result.capacitance, options.cell + " at " + corner.mission.name,
                                                          options.capacitance));
    if (o->shippedGrid) {
      writeFile(o->outPath, writeFragment(result.model));
      return 0;
    }
    writeFile(stem + ".unseen.tsv", unseenTable(result.refinement));
    writeFile(stem + ".centres.tsv", centresTable(result.refinement));
    // A table past the bound at a final centre withholds the cell from this corner
    WorstCentre worst = worstCentre(result.refinement, true, false);
    if (!worst.edge || !worst.centre->met()) {
      std::cerr << "withheld: " << centreMiss(worst, options.cell + " at " + corner.mission.name) << "\n";
      return 1;
    }
    writeFile(o->outPath, writeFragment(result.model));
    return 0;
  }};
}

}  // namespace dc::cli
