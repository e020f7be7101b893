#pragma once

#include "deck/deck.h"
#include "jobs/jobs.h"
#include "measure/plan.h"

#include <map>
#include <ostream>
#include <string>
#include <vector>

namespace dc {

// Measured values of every deck of a plan, in the plan's deck order. A deck
// with no points has an empty map.
struct BenchValues {
  std::vector<std::map<std::string, double>> arcDecks;
  std::vector<std::map<std::string, double>> capacitanceDecks;
};

struct BenchRun {
  std::string arcTemplate;            // template text, and the file it came from
  std::string arcSource;
  std::string capacitanceTemplate;
  std::string capacitanceSource;
  std::string what;                   // "CELL at MISSION", for titles and progress lines
  std::string jobPrefix;              // before each deck's name, to tell a retry's decks apart
  PoolOptions pool;
};

// Writes the plan's decks and runs them on the pool. Prints a line as each deck
// finishes, flushed, and a closing line with the transient count and wall time.
// Throws MeasureError naming the first deck that failed. An arc deck may miss
// measurements, which arcResults then reports per point; a capacitance deck may not.
BenchValues runBench(const BenchPlan& plan, BenchSetup setup, const BenchRun& run, std::ostream& log);

}  // namespace dc
