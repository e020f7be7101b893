#pragma once

#include "measure/characterise.h"
#include "stress/pin_orders.h"

#include <ostream>
#include <string>
#include <vector>

namespace dc {

// The aged cell_rise of every arc of one cell at three shipped grid points, for the
// best and the worst pin order of a mission, so that the stress figure is tied to a
// delay. Each order's probabilities age the cell, which is characterised on its
// shipped grid alone.
struct OrderDelay {
  std::string related, output, sense;
  std::size_t row = 0, column = 0;
  double slewNs = 0, loadPf = 0;
  double bestNs = 0, worstNs = 0;
};

struct OrderDelayOptions {
  CharacteriseOptions characterise;   // cell, kit, templates, options, workers, cache; mission and netlist set here
  AgeingModel ageing;
  std::string workDir;                // the aged netlists and fragments of both orders
  NetlistKind netlistKind = NetlistKind::Plain;   // the kind of the subcircuit that orderDelays is given
};

std::vector<OrderDelay> orderDelays(const OrderDelayOptions& options, const Mission& mission, const KitSubckt& subckt,
                                    const OrderStress& best, const OrderStress& worst, std::ostream& log);

std::string orderDelayTable(const std::vector<OrderDelay>& delays, const OrderStress& best, const OrderStress& worst);

}  // namespace dc
