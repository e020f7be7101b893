#include "cli/cli.h"

#include <iostream>
#include <memory>

namespace dc::cli {

Command addTwin(CLI::App& app, const std::string&) {
  auto missionPath = std::make_shared<std::string>();
  auto* twin = app.add_subcommand("twin", "print the fresh twin of an NBTI mission, and nothing for other missions");
  twin->add_option("--mission", *missionPath)->required();

  return {twin, [missionPath]() {
    const Mission mission = readMission(*missionPath);
    if (mission.kind == MissionKind::Nbti) std::cout << kitCornerName(mission.operating) << "\n";
    return 0;
  }};
}

}  // namespace dc::cli
