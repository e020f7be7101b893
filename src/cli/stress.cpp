#include "age/age.h"
#include "cli/cli.h"
#include "stress/stress.h"

#include <iostream>
#include <memory>

namespace dc::cli {

Command addStress(CLI::App& app, const std::string& library) {
  struct Options {
    std::string missionPath, cell, stressOut;
  };
  auto o = std::make_shared<Options>();
  auto* stress = app.add_subcommand("stress", "report every pfet's probability of degradation for a mission");
  stress->add_option("--mission", o->missionPath)->required();
  stress->add_option("--cell", o->cell)->required();
  stress->add_option("--out", o->stressOut, "default: build/NAME/CELL.stress.md");

  return {stress, [o, &library]() {
    const Corner corner = openCorner(library, o->missionPath);
    const std::string name = fullName(library, o->cell);
    KitSubckt subckt = readSubckt(corner.kit.spice, name);
    std::vector<std::string> inputs = subcktInputs(subckt);
    auto probabilities = pinProbabilities(corner.mission, name, inputs);
    CellStress result = cellStress(subckt, inputs, probabilities);
    const std::string stressOut =
        o->stressOut.empty() ? "build/" + corner.mission.name + "/" + name + ".stress.md" : o->stressOut;
    std::string command = "duty-corner stress --mission " + o->missionPath + " --cell " + o->cell;
    writeFile(stressOut, stressReport(result, probabilities, corner.mission.name, command));
    std::cout << stressOut << ": " << result.devices.size() << " pfets, total PD " << result.totalPaperPd << "\n";
    return 0;
  }};
}

}  // namespace dc::cli
