#pragma once

#include "kit/kit.h"
#include "liberty/liberty.h"
#include "mission/mission.h"

#include <ostream>
#include <string>

namespace dc {

struct CharacteriseOptions {
  Mission mission;
  std::string cell;               // full name
  KitPaths kit;
  std::string netlistPath;        // the aged subcircuit
  std::string arcTemplate;        // decks/arc.sp
  std::string capacitanceTemplate;
  std::string spiceOptions;
  int workers = 2;
  std::string runRoot;            // build/runs/CORNER/CELL
  std::string cacheRoot;          // build/cache, or empty
};

// Simulates every side state of every shipped timing group at every index
// point and the input capacitances, and returns the cell's model. Throws on
// any failed run or missing measurement; the cell then has no model.
CellModel characterise(const CharacteriseOptions& options, std::ostream& log);

// Largest distance of the output from its starting rail at the measured edge, as a share of vdd.
constexpr double settledShare = 0.01;

}  // namespace dc
