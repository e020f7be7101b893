#include "checks/ecsm_check.h"
#include "cli/cli.h"
#include "deck/deck.h"
#include "kit/liberty_parse.h"

#include <iostream>
#include <memory>

namespace dc::cli {

Command addEcsmCheck(CLI::App& app, const std::string& library) {
  struct Options {
    std::string missionPath, outPath;
    std::string ecsmLib, ecsmNetlists, ecsmTemplate = "decks/ecsm.sp", ecsmTsv;
    std::string ecsmCells;
    std::string spiceToml = "decks/spice.toml", runRoot = "build/runs", cacheRoot = "build/cache";
    int workers = 2;
    std::string ecsmPending = "signoff/pending";
    std::string ecsmFragments;
  };
  auto o = std::make_shared<Options>();
  auto* ecsm = app.add_subcommand("ecsm-check", "play the ECSM waveforms of a corner's library back in ngspice");
  ecsm->add_option("--mission", o->missionPath)->required();
  ecsm->add_option("--lib", o->ecsmLib, "the corner's written library")->required();
  ecsm->add_option("--cells", o->ecsmCells, "the cells to play back")->required();
  ecsm->add_option("--netlists", o->ecsmNetlists, "the folder of the characterised subcircuits, CELL.sp")->required();
  ecsm->add_option("--out", o->outPath, "the Markdown report")->required();
  ecsm->add_option("--table", o->ecsmTsv, "the same figures, tab-separated")->required();
  ecsm->add_option("--template", o->ecsmTemplate);
  ecsm->add_option("--spice", o->spiceToml, "the [spice] table that holds the simulator options");
  ecsm->add_option("--jobs", o->workers, "workers in the pool");
  ecsm->add_option("--runs", o->runRoot, "run folders go in RUNS/CORNER/ecsm/worker-N");
  ecsm->add_option("--cache", o->cacheRoot, "result cache; empty for none");
  ecsm->add_option("--pending", o->ecsmPending, "the rows that excuse tables without waveforms");
  ecsm->add_option("--fragments", o->ecsmFragments, "the folder of the cell fragments, CELL.lib, that were merged")
      ->required();

  return {ecsm, [o, &library]() {
    const Corner corner = openCorner(library, o->missionPath);
    const Mission& mission = corner.mission;
    EcsmCheckOptions options;
    options.mission = mission;
    options.kit = corner.kit;
    options.libraryPath = o->ecsmLib;
    for (const auto& name : words(o->ecsmCells)) options.cells.push_back(fullName(library, name));
    options.netlistDir = o->ecsmNetlists;
    options.fragmentDir = o->ecsmFragments;
    options.deckTemplate = o->ecsmTemplate;
    options.spiceOptions = readSpiceOptions(o->spiceToml);
    options.workers = o->workers;
    options.runRoot = o->runRoot + "/" + mission.name + "/ecsm";
    options.cacheRoot = o->cacheRoot;
    options.pendingText = readText(o->ecsmPending);
    const EcsmCheckResult result = runEcsmCheck(options, std::cout);
    const std::string command = "duty-corner ecsm-check --mission " + o->missionPath + " --lib " + o->ecsmLib +
                                " --cells \"" + o->ecsmCells + "\" --netlists " + o->ecsmNetlists +
                                " --fragments " + o->ecsmFragments;
    writeFile(o->outPath, ecsmReport(result, mission.name, command));
    writeFile(o->ecsmTsv, ecsmTable(result, mission.name));
    std::size_t withheldFigures = 0;
    for (const auto& row : result.rows) withheldFigures += row.withheld;
    std::cout << o->outPath << ": " << result.rows.size() - withheldFigures << " figures of the library, "
              << result.misses() << " past the bound, "
              << result.mismatches.size() << " waveforms that disagree with their tables, " << result.leftOut.size()
              << " tables left out with their rows (" << result.withheld.size() << " withheld at the merge, "
              << withheldFigures << " figures played back from their fragments), " << result.failures.size()
              << " failures\n";
    for (const auto& line : result.failures) std::cerr << "  " << line << "\n";
    if (!result.passed()) {
      std::cerr << "duty-corner: ECSM playback failed at " << mission.name << "\n";
      return 1;
    }
    return 0;
  }};
}

}  // namespace dc::cli
