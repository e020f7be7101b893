#include "cli/cli.h"
#include "deck/deck.h"
#include "timing/stage_bench.h"

#include <iostream>
#include <memory>
#include <sstream>

namespace dc::cli {

Command addStages(CLI::App& app, const std::string& library) {
  struct Options {
    std::string missionPath, outPath, tablePath, run;
    std::string stagesLib, stagesList = "tests/cases/stages/stages.toml", stagesWork;
    std::string stagesNetlists, stagesPending = "signoff/pending";
    std::string stagesSpice = "decks/spice.toml";
    int workers = 2;
    std::string runRoot = "build/runs", cacheRoot = "build/cache";
  };
  auto o = std::make_shared<Options>();
  auto* stages = app.add_subcommand("stages", "OpenSTA's delay and slew of a driver cell into a real receiver pin "
                                              "against ngspice");
  stages->add_option("--mission", o->missionPath)->required();
  stages->add_option("--lib", o->stagesLib, "the corner's written library")->required();
  stages->add_option("--stages", o->stagesList, "the stage list");
  stages->add_option("--netlists", o->stagesNetlists, "the folder of the characterised subcircuits, CELL.sp")
      ->required();
  stages->add_option("--work", o->stagesWork, "OpenSTA's netlist, script and report")->required();
  stages->add_option("--out", o->outPath, "the Markdown report")->required();
  stages->add_option("--table", o->tablePath, "the same figures, tab-separated")->required();
  stages->add_option("--spice", o->stagesSpice, "the [spice] table of the simulator options");
  stages->add_option("--jobs", o->workers, "workers in the pool");
  stages->add_option("--runs", o->runRoot, "run folders go in RUNS/CORNER/stages/worker-N");
  stages->add_option("--cache", o->cacheRoot, "result cache; empty for none");
  stages->add_option("--pending", o->stagesPending, "the rows that withhold cells");
  stages->add_option("--run", o->run, "the sentence that names the run, for the report");

  return {stages, [o, &library]() {
    const Corner corner = openCorner(library, o->missionPath);
    const Mission& mission = corner.mission;

    // The cells' pins come from the kit, so that a stage whose cell the corner withholds is still checked
    const KitLiberty shipped(corner.kit.liberty(kitCornerName(mission.operating)));
    const InputPins inputsOf = [&shipped](const std::string& cell) {
      std::vector<std::string> inputs;
      for (const auto& pin : shipped.cell(cell).pins)
        if (pin.direction == "input") inputs.push_back(pin.name);
      return inputs;
    };

    StageBenchOptions options;
    options.mission = mission;
    options.kit = corner.kit;
    options.libraryPath = o->stagesLib;
    options.listPath = o->stagesList;
    options.list = readStageList(o->stagesList, library, inputsOf);
    options.netlistDir = o->stagesNetlists;
    options.workDir = o->stagesWork;
    options.spiceOptions = readSpiceOptions(o->stagesSpice);
    options.pendingText = readText(o->stagesPending);
    options.workers = o->workers;
    options.runRoot = o->runRoot + "/" + mission.name + "/stages";
    options.cacheRoot = o->cacheRoot;
    options.run = o->run;
    const StageBenchResult result = runStageBench(options, std::cout);

    std::ostringstream command;
    command << "duty-corner stages --mission " << o->missionPath << " --lib " << o->stagesLib << " --netlists "
            << o->stagesNetlists << " --stages " << o->stagesList << " --pending " << o->stagesPending << " --spice "
            << o->stagesSpice;
    writeFile(o->outPath, stagesReport(result, options, command.str()));
    writeFile(o->tablePath, stagesTable(result, options.list, mission.name));
    std::cout << o->outPath << ": " << result.points.size() << " points, " << result.failures.size()
              << " failures\n";
    if (!result.passed()) {
      for (const auto& failure : result.failures) std::cerr << "  " << failure << "\n";
      std::cerr << "duty-corner: stage bench failed at " << mission.name << "\n";
      return 1;
    }
    return 0;
  }};
}

}  // namespace dc::cli
