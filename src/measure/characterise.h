#pragma once

#include "kit/kit.h"
#include "liberty/liberty.h"
#include "measure/refine.h"
#include "measure/tables.h"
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
  CapacitanceDefinition capacitance;   // from decks/capacitance.toml
  std::string spiceOptions;
  int workers = 2;
  std::string runRoot;            // build/runs/CORNER/CELL
  std::string cacheRoot;          // build/cache, or empty
  bool refine = true;             // false: the shipped grid alone, for checks that read only its points
};

// Simulates every side state of every shipped timing group at every index
// point and each input's capacitance in every state of its groups, refines
// each edge's grid (refineGrids) unless told not to, and returns the cell's
// model with the centre checks. Throws on any failed run or missing measurement; the cell
// then has no model. The caller withholds a model whose final centres miss
// the bound in delay or slew. An edge whose final centres miss in an ECSM
// level keeps its tables and loses its waveforms, with a note in the model.
struct Characterised {
  CellModel model;
  std::vector<CapacitanceSpread> capacitance;
  std::vector<EdgeRefinement> refinement;
};
Characterised characterise(const CharacteriseOptions& options, std::ostream& log);

// One arc transient, with the same bench, windows and retries as characterise
struct PointRequest {
  std::string related, output;
  std::string state;              // the side state's label, "A2=1 B1=1 B2=0 C1=0"; empty for none
  bool outputRises = true;
  double slewNs = 0, loadPf = 0;
};
StateResult characterisePoint(const CharacteriseOptions& options, const PointRequest& point, std::ostream& log);

// Runs of the points that missed a crossing, each with the settle time widened windowFactor times more
constexpr int windowRetries = 2;
constexpr double windowFactor = 4;

}  // namespace dc
