#include "cli/cli.h"
#include "deck/deck.h"
#include "timing/timed_paths.h"

#include <iostream>
#include <memory>
#include <sstream>

namespace dc::cli {

Command addPaths(CLI::App& app, const std::string& library) {
  struct Options {
    std::string missionPath, outPath;
    std::string pathsLib, pathsDesigns = "tests/cases/designs/timed_paths.toml", pathsWork, pathsTsv;
    std::string pathsNetlists, pathsPending = "signoff/pending";
    double pathsSlew = 0.1, pathsLoad = 0.01;
    std::string pathsSpice = "decks/path_spice.toml", pathsBenchSpice = "decks/spice.toml";
    bool pathsEveryVector = false;
    int workers = 2;
    std::string runRoot = "build/runs", cacheRoot = "build/cache";
  };
  auto o = std::make_shared<Options>();
  auto* paths = app.add_subcommand("paths", "OpenSTA's path delays on a corner's library against ngspice runs");
  paths->add_option("--mission", o->missionPath)->required();
  paths->add_option("--lib", o->pathsLib, "the corner's written library")->required();
  paths->add_option("--designs", o->pathsDesigns, "the designs and the paths to time");
  paths->add_option("--netlists", o->pathsNetlists, "the folder of the characterised subcircuits, CELL.sp")->required();
  paths->add_option("--work", o->pathsWork, "Yosys's and OpenSTA's files; the mapped netlists are read from here")
      ->required();
  paths->add_option("--out", o->outPath, "the Markdown report")->required();
  paths->add_option("--table", o->pathsTsv, "the same figures, tab-separated")->required();
  paths->add_option("--slew", o->pathsSlew, "input transition, ns");
  paths->add_option("--load", o->pathsLoad, "load at every output, pF");
  paths->add_option("--spice", o->pathsSpice, "the [spice] table of the path runs' simulator options");
  paths->add_option("--bench-spice", o->pathsBenchSpice,
                    "the benches' own options, for a second simulation of each design's longest path");
  paths->add_flag("--every-vector", o->pathsEveryVector, "simulate every sensitising vector, none standing for others");
  paths->add_option("--jobs", o->workers, "workers in the pool");
  paths->add_option("--runs", o->runRoot, "run folders go in RUNS/CORNER/paths/worker-N");
  paths->add_option("--cache", o->cacheRoot, "result cache; empty for none");
  paths->add_option("--pending", o->pathsPending, "the rows that withhold cells");

  return {paths, [o, &library]() {
    const Corner corner = openCorner(library, o->missionPath);
    const Mission& mission = corner.mission;
    TimedPathsOptions options;
    options.mission = mission;
    options.kit = corner.kit;
    options.libraryPath = o->pathsLib;
    options.designs = readPathDesigns(o->pathsDesigns);
    options.netlistDir = o->pathsNetlists;
    options.workDir = o->pathsWork;
    options.spiceOptions = readSpiceOptions(o->pathsSpice);
    options.benchOptions = readSpiceOptions(o->pathsBenchSpice);
    options.everyVector = o->pathsEveryVector;
    options.pendingText = readText(o->pathsPending);
    options.inputSlewNs = o->pathsSlew;
    options.outputLoadPf = o->pathsLoad;
    options.workers = o->workers;
    options.runRoot = o->runRoot + "/" + mission.name + "/paths";
    options.cacheRoot = o->cacheRoot;
    const TimedPathsResult result = runTimedPaths(options, std::cout);
    std::ostringstream command;
    command << "duty-corner paths --mission " << o->missionPath << " --lib " << o->pathsLib << " --designs "
            << o->pathsDesigns << " --netlists " << o->pathsNetlists << " --work " << o->pathsWork << " --slew "
            << o->pathsSlew << " --load " << o->pathsLoad << " --spice " << o->pathsSpice << " --bench-spice "
            << o->pathsBenchSpice << (o->pathsEveryVector ? " --every-vector" : "");
    writeFile(o->outPath, pathsReport(result, options, command.str()));
    writeFile(o->pathsTsv, pathsTable(result, mission.name));
    std::cout << o->outPath << ": " << result.paths.size() << " paths, " << result.failures.size() << " failures\n";
    if (!result.passed()) {
      for (const auto& failure : result.failures) std::cerr << "  " << failure << "\n";
      std::cerr << "duty-corner: timed-path check failed at " << mission.name << "\n";
      return 1;
    }
    return 0;
  }};
}

}  // namespace dc::cli
