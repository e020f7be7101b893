#pragma once

#include "kit/kit.h"
#include "measure/characterise.h"
#include "mission/mission.h"

#include <CLI/CLI.hpp>

#include <functional>
#include <string>
#include <vector>

namespace dc::cli {

// A subcommand's options on the app, and what runs it once they are parsed
struct Command {
  CLI::App* app = nullptr;
  std::function<int()> run;
};

// One subcommand a file; library is the whole command's --library
Command addAge(CLI::App& app, const std::string& library);
Command addExtract(CLI::App& app, const std::string& library);
Command addCharacterise(CLI::App& app, const std::string& library);
Command addPoint(CLI::App& app, const std::string& library);
Command addEcsmCheck(CLI::App& app, const std::string& library);
Command addPaths(CLI::App& app, const std::string& library);
Command addActivity(CLI::App& app, const std::string& library);
Command addPinOrders(CLI::App& app, const std::string& library);
Command addDesignCells(CLI::App& app, const std::string& library);
Command addStress(CLI::App& app, const std::string& library);
Command addMerge(CLI::App& app, const std::string& library);
Command addLookup(CLI::App& app, const std::string& library);
Command addShiftCheck(CLI::App& app, const std::string& library);
Command addTwin(CLI::App& app, const std::string& library);
Command addCalibrate(CLI::App& app, const std::string& library);
Command addCompare(CLI::App& app, const std::string& library);
Command addStages(CLI::App& app, const std::string& library);
Command addCells(CLI::App& app, const std::string& library);
Command addCellChecks(CLI::App& app, const std::string& library);

// SHARED STEPS
std::string environment(const char* name);
std::string fullName(const std::string& library, const std::string& cell);
void writeFile(const std::string& path, const std::string& text);
std::string withoutSuffix(const std::string& text, const std::string& suffix);
std::string withoutPrefix(const std::string& text, const std::string& prefix);
std::vector<std::string> words(const std::string& text);

// The kit and the mission of a command that works at one corner. The mission's extrapolation
// flags are printed as warnings.
struct Corner {
  KitPaths kit;
  Mission mission;
};
Corner openCorner(const std::string& library, const std::string& missionPath);

// The bench options that characterise and point share
struct BenchFiles {
  std::string cell, netlistPath;
  std::string arcTemplate = "decks/arc.sp", capacitanceTemplate = "decks/capacitance.sp";
  std::string capacitanceDefinition = "decks/capacitance.toml";
  std::string spiceToml = "decks/spice.toml";
};
CharacteriseOptions benchOptions(const Corner& corner, const std::string& library, const BenchFiles& files);

}  // namespace dc::cli
