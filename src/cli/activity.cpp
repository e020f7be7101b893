#include "activity/activity.h"
#include "cli/cli.h"

#include <iostream>
#include <memory>
#include <stdexcept>

namespace dc::cli {

Command addActivity(CLI::App& app, const std::string& library) {
  struct Options {
    std::string missionPath, outPath;
    std::string activityDesign = "alu4", activityNetlist, activityLib, activityCells, activityKeep, activityWork;
    std::string activityMissions = "missions", activityKitVerilog;
    std::vector<std::string> activityWorkloads;
    std::string activityRun;
    std::string modelPath = "models/nbti_rd.toml", calibratedPath = "models/nbti_calibrated.toml";
  };
  auto o = std::make_shared<Options>();
  auto* activity = app.add_subcommand("activity", "mission files whose probabilities come from a design's activity");
  activity->add_option("--base", o->missionPath, "the NBTI mission whose lifetime, profile and corner are kept")
      ->required();
  activity->add_option("--design", o->activityDesign, "the top module");
  activity->add_option("--netlist", o->activityNetlist, "the design mapped onto the fresh library")->required();
  activity->add_option("--lib", o->activityLib, "the fresh library it was mapped onto")->required();
  activity->add_option("--workload", o->activityWorkloads, "NAME=TESTBENCH, the testbench's module named as its file")
      ->required();
  activity->add_option("--cells", o->activityCells, "the characterised cells")->required();
  activity->add_option("--keep-default", o->activityKeep, "cells that keep the base mission's default probability");
  activity->add_option("--work", o->activityWork, "simulation, VCD and OpenSTA files")->required();
  activity->add_option("--missions", o->activityMissions, "the folder that the mission files go into");
  activity->add_option("--kit-verilog", o->activityKitVerilog, "the kit's Verilog models; default from $PDK_ROOT");
  activity->add_option("--out", o->outPath, "the Markdown report")->required();
  activity->add_option("--run", o->activityRun, "the sentence that names the run, for the report");
  activity->add_option("--model", o->modelPath, "the NBTI model file");
  activity->add_option("--calibrated", o->calibratedPath, "its calibration");

  return {activity, [o, &library]() {
    const Corner corner = openCorner(library, o->missionPath);
    ActivityOptions options;
    options.base = corner.mission;
    options.design = o->activityDesign;
    options.netlist = o->activityNetlist;
    options.libraryPath = o->activityLib;
    for (const auto& entry : o->activityWorkloads) {
      const auto equals = entry.find('=');
      if (equals == std::string::npos || equals == 0 || equals + 1 == entry.size())
        throw std::runtime_error("--workload " + entry + " is not NAME=TESTBENCH");
      options.workloads.push_back({entry.substr(0, equals), entry.substr(equals + 1)});
    }
    options.kit = corner.kit;
    options.kitVerilog = o->activityKitVerilog.empty()
                             ? environment("PDK_ROOT") + "/" + environment("PDK") + "/libs.ref/" + library + "/verilog"
                             : o->activityKitVerilog;
    for (const auto& name : words(o->activityCells)) options.cells.push_back(fullName(library, name));
    for (const auto& name : words(o->activityKeep)) options.keepDefault.insert(fullName(library, name));
    options.ageing = readAgeingModel(o->modelPath, o->calibratedPath);
    options.workDir = o->activityWork;
    options.run = o->activityRun;
    options.missionDir = o->activityMissions;
    // The missions' folder is left out, so that the line writes the committed files where they lie
    options.commandHead = "duty-corner activity --base " + o->missionPath + " --design " + o->activityDesign +
                          " --netlist " + o->activityNetlist + " --lib " + o->activityLib;
    options.commandTail = " --cells \"" + o->activityCells + "\"" +
                          (o->activityKeep.empty() ? "" : " --keep-default \"" + o->activityKeep + "\"") + " --work " +
                          o->activityWork + " --out " + o->outPath;
    const auto results = runActivity(options, std::cout);
    writeFile(o->outPath, activityReport(results, options));
    std::cout << o->outPath << "\n";
    return 0;
  }};
}

}  // namespace dc::cli
