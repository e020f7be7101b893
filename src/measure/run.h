#pragma once

#include "deck/deck.h"
#include "jobs/jobs.h"
#include "measure/measure.h"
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

// Each arc slot's result, from a first run of the plan's arc decks whose values are
// given, then runs of the slots that missed a crossing with the settle time widened
// factor times more each, at most retries times. A retry's decks carry
// "wider-N-" after the run's job prefix.
std::vector<StateResult> arcSlotResults(const BenchPlan& plan, const BenchValues& values, const BenchSetup& setup,
                                        BenchRun run, int retries, double factor, std::ostream& log);

}  // namespace dc
