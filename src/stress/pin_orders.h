#pragma once

#include "age/age.h"
#include "kit/kit.h"
#include "logic/function.h"
#include "mission/mission.h"
#include "stress/stress.h"

#include <map>
#include <string>
#include <vector>

namespace dc {

// A pin order: the pin that each input's signal is wired to. pins[i] takes the
// signal that the cell as drawn takes on inputs[i].
struct PinOrder {
  std::vector<std::string> pins;
  // "as drawn", or the moved signals: "A1 on B1, A2 on B2, B1 on A1, B2 on A2"
  std::string label(const std::vector<std::string>& inputs) const;
};

// Every order of the inputs that leaves every output's function unchanged, the
// order as drawn first. Inputs are exchangeable singly (A1 and A2 of a221oi_1)
// or as groups (the pairs A1, A2 and B1, B2), and every such permutation is one
// order. Throws StressError for more than eight inputs or an output that names
// a pin outside the inputs.
std::vector<PinOrder> legalPinOrders(const std::vector<std::string>& inputs,
                                     const std::map<std::string, BoolFunction>& outputs);

// The mission's probabilities carried with their signals onto the order's pins
std::map<std::string, double> permutedProbabilities(const std::map<std::string, double>& probabilities,
                                                    const std::vector<std::string>& inputs, const PinOrder& order);

// One order under a mission: the sum of PD over the pfets, and the shifts it gives
struct OrderStress {
  PinOrder order;
  std::string label;
  std::map<std::string, double> probabilities;   // P(pin = 1) on each pin
  double totalPd = 0;
  double largestShiftMv = 0, meanShiftMv = 0;
};

// Least total PD first; sums within 1e-9 tie, and ties keep the order as given
void rankOrders(std::vector<OrderStress>& orders);

// Every legal order of one cell at one NBTI mission, ranked
std::vector<OrderStress> cellPinOrders(const Mission& mission, const KitSubckt& subckt, const KitCell& cell,
                                       const AgeingModel& ageing);

// The mission with one cell's probabilities set to those of an order
Mission missionWithOrder(const Mission& mission, const std::string& cell, const OrderStress& order);

// Markdown of one cell's ranking at one mission: every order, the favoured one and
// what it saves against the worst
std::string pinOrderSection(const std::string& cell, const Mission& mission, const std::vector<OrderStress>& orders,
                            const std::vector<std::string>& inputs);

}  // namespace dc
