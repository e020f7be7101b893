#pragma once

#include "deck/deck.h"
#include "logic/function.h"

#include <cstddef>
#include <string>
#include <vector>

namespace dc {

// Where one arc transient's numbers go
struct ArcSlot {
  std::size_t group;
  std::size_t state;
  bool outputRises;
  std::size_t point;        // i * loads + j
  std::size_t deck;
  std::size_t k;            // its index inside the deck
};

// Where one capacitance transient's charge goes
struct CapacitanceSlot {
  std::string pin;
  std::size_t group;
  std::size_t state;
  bool inputRises;
  std::size_t deck;
  std::size_t k;
};

// The time an output needs after the input's ramp, from the kit's own tables of
// this corner: three times its delay plus slew at the point, and never under
// 0.5 ns. A slow corner's tables are slower, so its windows grow with them.
// Throws MeasureError where the group lacks that edge's tables or the point lies
// outside them.
double benchSettleNs(const KitTiming& timing, bool outputRises, double slewNs, double loadPf);

// Every transient of one cell, spread over the decks of a fixed number of
// workers. Arc points go round the decks in order, as do capacitance points.
struct BenchPlan {
  std::vector<std::vector<BenchPoint>> arcDecks;
  std::vector<ArcSlot> arcSlots;
  std::vector<std::vector<BenchPoint>> capacitanceDecks;
  std::vector<CapacitanceSlot> capacitanceSlots;
  std::size_t transients() const { return arcSlots.size() + capacitanceSlots.size(); }
};

// Arc points: every side state of every group, both output edges, every index
// point. Capacitance points: each input in every side state of every group it
// is related to, both input edges. The swing definition measures them at the group's
// first slew and load over the whole swing. A window definition measures them at its own
// slew, with its load on every output, over the window that the thresholds give, as shares
// of the ramp's time: a falling input crosses level f at share 1 - f. Throws DeckError
// for an input that no group is related to, or thresholds that leave no window.
BenchPlan planBench(const std::vector<ArcGroup>& groups, const std::vector<std::string>& inputs,
                    const CapacitanceDefinition& capacitance, const KitHeader& thresholds, int workers,
                    const std::string& cell);

// One arc transient off the shipped grid: a side state of a group's output edge at a slew and load.
struct ArcRequest {
  std::size_t group;
  std::size_t state;
  bool outputRises;
  double slewNs;
  double loadPf;
};

// The requested points spread over the decks in order; each slot's point is its request's place
// in the list. Capacitance points are none. The settle time follows the group's shipped last load.
BenchPlan planArcs(const std::vector<ArcGroup>& groups, const std::vector<ArcRequest>& requests, int workers);

// The arc points of the given slots again, each window widened by factor, spread
// over the decks in the same way. The slots keep their group, state, edge and
// point. Capacitance points are not repeated.
BenchPlan widenedPlan(const BenchPlan& plan, const std::vector<std::size_t>& arcSlots, double factor, int workers);

}  // namespace dc
