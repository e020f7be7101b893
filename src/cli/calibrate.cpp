#include "cli/cli.h"
#include "nbti/nbti.h"

#include <iostream>
#include <memory>

namespace dc::cli {

Command addCalibrate(CLI::App& app, const std::string&) {
  struct Options {
    std::string modelPath = "models/nbti_rd.toml", calibratedPath = "models/nbti_calibrated.toml";
  };
  auto o = std::make_shared<Options>();
  auto* calibrate = app.add_subcommand("calibrate", "fit the NBTI curve's scale and Ea to the model file's targets");
  calibrate->add_option("--model", o->modelPath);
  calibrate->add_option("--out", o->calibratedPath);

  return {calibrate, [o]() {
    RdModel model = readRdModel(o->modelPath);
    CalibrationReport report = dc::calibrate(model);
    std::string command = "duty-corner calibrate --model " + o->modelPath + " --out " + o->calibratedPath;
    writeFile(o->calibratedPath, writeCalibration(report.result, command));
    std::cout << calibrationTable(model, report, command);
    return 0;
  }};
}

}  // namespace dc::cli
