#include "cli/cli.h"

#include <iostream>
#include <memory>
#include <stdexcept>

namespace dc::cli {

Command addPoint(CLI::App& app, const std::string& library) {
  struct Options {
    std::string missionPath, pointEdge;
    BenchFiles files;
    PointRequest pointRequest;
    std::string runRoot = "build/runs";
  };
  auto o = std::make_shared<Options>();
  auto* point = app.add_subcommand("point", "run one arc transient of a cell's bench, with its windows and retries");
  point->add_option("--mission", o->missionPath)->required();
  point->add_option("--cell", o->files.cell)->required();
  point->add_option("--netlist", o->files.netlistPath)->required();
  point->add_option("--related", o->pointRequest.related)->required();
  point->add_option("--output", o->pointRequest.output)->required();
  point->add_option("--state", o->pointRequest.state, "the side state, as \"A2=1 B1=1 B2=0 C1=0\"; empty for none");
  point->add_option("--edge", o->pointEdge, "the output's edge, rise or fall")->required();
  point->add_option("--slew", o->pointRequest.slewNs, "ns")->required();
  point->add_option("--load", o->pointRequest.loadPf, "pF")->required();
  point->add_option("--runs", o->runRoot, "run folders go in RUNS/CORNER/CELL/worker-N");

  return {point, [o, &library]() {
    const Corner corner = openCorner(library, o->missionPath);
    if (o->pointEdge != "rise" && o->pointEdge != "fall") throw std::runtime_error("point: --edge is rise or fall");
    PointRequest request = o->pointRequest;
    request.outputRises = o->pointEdge == "rise";
    CharacteriseOptions options = benchOptions(corner, library, o->files);
    options.runRoot = o->runRoot + "/" + corner.mission.name + "/" + options.cell + "/point";
    options.cacheRoot = "";
    const StateResult result = characterisePoint(options, request, std::cerr);
    if (!result.present) {
      std::cout << "failed: " << result.why << "\n";
      return 1;
    }
    std::cout.precision(6);
    std::cout << "delay_ns = " << result.delay * 1e9 << "\nslew_ns = " << result.slew * 1e9 << "\n";
    return 0;
  }};
}

}  // namespace dc::cli
