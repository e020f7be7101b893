#include "checks/shift.h"
#include "cli/cli.h"
#include "deck/deck.h"
#include "kit/liberty_parse.h"

#include <filesystem>
#include <iostream>
#include <memory>

namespace dc::cli {

Command addShiftCheck(CLI::App& app, const std::string& library) {
  struct Options {
    std::string missionPath, outPath, cells, agedPath, freshPath, pendingPath = "signoff/pending", pendingNames;
  };
  auto o = std::make_shared<Options>();
  auto* shiftCheck = app.add_subcommand("shift-check", "every cell_rise table of an NBTI corner against its fresh twin");
  shiftCheck->add_option("--mission", o->missionPath, "the NBTI mission of the aged library")->required();
  shiftCheck->add_option("--cells", o->cells, "the cells to compare")->required();
  shiftCheck->add_option("--aged", o->agedPath)->required();
  shiftCheck->add_option("--fresh", o->freshPath, "the library of the fresh twin")->required();
  shiftCheck->add_option("--pending", o->pendingPath);
  shiftCheck->add_option("--pending-names", o->pendingNames,
                         "the configurations (and build) whose liberty rows excuse an absent cell; default any");
  shiftCheck->add_option("--out", o->outPath, "the Markdown report")->required();

  return {shiftCheck, [o, &library]() {
    const Corner corner = openCorner(library, o->missionPath);
    const Mission& mission = corner.mission;
    if (mission.kind != MissionKind::Nbti)
      throw ShiftCheckError(o->missionPath + " is not an NBTI mission, so it has no shift to check");
    const Mission twinMission = readMission(std::filesystem::path(o->missionPath).parent_path().string() + "/" +
                                            kitCornerName(mission.operating) + ".toml");
    if (twinMission.kind != MissionKind::Fresh)
      throw ShiftCheckError(twinMission.path + " is not a fresh mission, so it cannot be the fresh twin");
    KitLiberty shipped(corner.kit.liberty(kitCornerName(mission.operating)));
    std::vector<ShiftCell> shiftCells;
    for (const auto& name : words(o->cells)) {
      const std::string full = fullName(library, name);
      shiftCells.push_back({shipped.cell(full), readSubckt(corner.kit.spice, full)});
    }
    // An aged library is compared only with a fresh twin built on the same kind of netlist
    const std::string agedKind = libraryNetlistKind(readText(o->agedPath), o->agedPath);
    const std::string freshKind = libraryNetlistKind(readText(o->freshPath), o->freshPath);
    if (agedKind != freshKind)
      throw ShiftCheckError(o->agedPath + " was characterised on " + agedKind + " netlists and its fresh twin " +
                            o->freshPath + " on " + freshKind + " ones, so their difference is not the shift's");
    ShiftOptions options;
    options.agedCorner = mission.name;
    options.freshCorner = twinMission.name;
    options.agedSource = o->agedPath;
    options.freshSource = o->freshPath;
    options.pendingText = readText(o->pendingPath);
    options.pendingNames = words(o->pendingNames);
    const ShiftResult result =
        checkShift(readLibertyFile(o->agedPath), readLibertyFile(o->freshPath), shiftCells, options);
    const std::string command = "duty-corner shift-check --mission " + o->missionPath + " --cells \"" + o->cells +
                                "\" --aged " + o->agedPath + " --fresh " + o->freshPath;
    writeFile(o->outPath, shiftReport(result, options, command));
    std::size_t listed = 0;
    for (const auto& arc : result.arcs) listed += arc.listed;
    std::cout << o->outPath << ": " << agedKind << " netlists, " << result.arcs.size() << " arcs compared, " << listed
              << " listed misses, " << result.failures.size() << " failures\n";
    if (!result.passed()) {
      for (const auto& failure : result.failures) std::cerr << "  " << failure << "\n";
      std::cerr << "duty-corner: shift check failed at " << mission.name << "\n";
      return 1;
    }
    return 0;
  }};
}

}  // namespace dc::cli
