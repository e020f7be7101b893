#include "measure/plan.h"

#include "measure/interpolate.h"
#include "measure/measure.h"

#include <algorithm>
#include <sstream>
#include <tuple>
#include <utility>

namespace dc {

namespace {

std::string edgeWord(bool rises) { return rises ? "rise" : "fall"; }

BenchPoint arcPoint(const ArcGroup& group, std::size_t s, bool outputRises, double slewNs, double loadPf) {
  const auto& state = group.states.at(s);
  BenchPoint point;
  point.input = group.related;
  point.output = group.output;
  point.held = state.inputs;
  point.outputRises = outputRises;
  point.inputRises = state.positive ? outputRises : !outputRises;
  point.slewNs = slewNs;
  point.loadPf = loadPf;
  point.settleNs = benchSettleNs(group.timing, outputRises, slewNs, loadPf);
  std::ostringstream label;
  label << group.related << " " << edgeWord(point.inputRises) << " to " << group.output << " "
        << edgeWord(outputRises) << " [" << state.label() << "] slew " << slewNs << " ns load " << loadPf << " pF";
  point.label = label.str();
  return point;
}

// The charge window on the ramp of one input edge, as shares of its time
std::pair<double, double> chargeWindow(const CapacitanceDefinition& capacitance, const KitHeader& thresholds,
                                       bool inputRises, const std::string& cell) {
  double from = 0, to = 1;
  if (capacitance.kind == CapacitanceKind::Delay) {
    to = inputRises ? thresholds.inputRise : 1 - thresholds.inputFall;
  } else if (capacitance.kind == CapacitanceKind::Slew) {
    from = inputRises ? thresholds.slewLowerRise : 1 - thresholds.slewUpperFall;
    to = inputRises ? thresholds.slewUpperRise : 1 - thresholds.slewLowerFall;
  }
  // Output: from the edge's start; the deck ends the window where the output crosses its threshold
  if (!(from >= 0 && from < to && to <= 1))
    throw DeckError(cell + ": the library's thresholds leave the " + capacitanceKindName(capacitance.kind) +
                    " definition no window on the " + edgeWord(inputRises) + " of an input");
  return {from, to};
}

BenchPlan emptyPlan(int workers) {
  BenchPlan plan;
  plan.arcDecks.resize(workers);
  plan.capacitanceDecks.resize(workers);
  return plan;
}

}  // namespace

double benchSettleNs(const KitTiming& timing, bool outputRises, double slewNs, double loadPf) {
  Table delay{timing.index1, timing.index2, outputRises ? timing.riseDelay : timing.fallDelay};
  Table slew{timing.index1, timing.index2, outputRises ? timing.riseSlew : timing.fallSlew};
  if (delay.values.empty() || slew.values.empty())
    throw MeasureError("the kit's group from " + timing.relatedPin + " has no " + (outputRises ? "rise" : "fall") +
                       " tables to size the bench window");
  return std::max(0.5, 3 * (interpolate(delay, slewNs, loadPf) + interpolate(slew, slewNs, loadPf)));
}

BenchPlan planBench(const std::vector<ArcGroup>& groups, const std::vector<std::string>& inputs,
                    const CapacitanceDefinition& capacitance, const KitHeader& thresholds, int workers,
                    const std::string& cell) {
  workers = std::max(1, workers);
  BenchPlan plan = emptyPlan(workers);

  // ARC POINTS
  for (std::size_t g = 0; g < groups.size(); ++g) {
    const auto& group = groups[g];
    const auto& index1 = group.timing.index1;
    const auto& index2 = group.timing.index2;
    for (std::size_t s = 0; s < group.states.size(); ++s) {
      for (bool outputRises : {true, false}) {
        for (std::size_t i = 0; i < index1.size(); ++i) {
          for (std::size_t j = 0; j < index2.size(); ++j) {
            BenchPoint point = arcPoint(group, s, outputRises, index1[i], index2[j]);
            std::size_t deck = plan.arcSlots.size() % workers;
            plan.arcSlots.push_back({g, s, outputRises, i * index2.size() + j, deck, plan.arcDecks[deck].size()});
            plan.arcDecks[deck].push_back(point);
          }
        }
      }
    }
  }

  // CAPACITANCE POINTS
  // A pin that reaches several stages loads its driver differently from state to state.
  const bool window = capacitance.kind != CapacitanceKind::Swing;
  if (window && !(capacitance.slewNs > 0 && capacitance.loadPf > 0))
    throw DeckError(cell + ": the " + capacitanceKindName(capacitance.kind) +
                    " definition of capacitance needs a slew and a load above zero");
  for (const auto& input : inputs) {
    bool related = false;
    for (std::size_t g = 0; g < groups.size(); ++g) {
      const auto& group = groups[g];
      if (group.related != input) continue;
      related = true;
      for (std::size_t s = 0; s < group.states.size(); ++s) {
        const auto& state = group.states[s];
        for (bool inputRises : {true, false}) {
          BenchPoint point;
          point.input = input;
          point.output = group.output;
          point.held = state.inputs;
          point.inputRises = inputRises;
          point.outputRises = state.positive ? inputRises : !inputRises;
          point.slewNs = window ? capacitance.slewNs : group.timing.index1.front();
          point.loadPf = window ? capacitance.loadPf : group.timing.index2.front();
          std::tie(point.chargeFrom, point.chargeTo) = chargeWindow(capacitance, thresholds, inputRises, cell);
          point.chargeToOutput = capacitance.kind == CapacitanceKind::Output;
          point.settleNs = benchSettleNs(group.timing, point.outputRises, point.slewNs, point.loadPf);
          point.label = "capacitance of " + input + " " + edgeWord(inputRises) + " to " + group.output + " [" +
                        state.label() + "]";
          std::size_t deck = plan.capacitanceSlots.size() % workers;
          plan.capacitanceSlots.push_back({input, g, s, inputRises, deck, plan.capacitanceDecks[deck].size()});
          plan.capacitanceDecks[deck].push_back(point);
        }
      }
    }
    if (!related) throw DeckError(cell + ": input " + input + " drives no timing group");
  }
  return plan;
}

BenchPlan planArcs(const std::vector<ArcGroup>& groups, const std::vector<ArcRequest>& requests, int workers) {
  workers = std::max(1, workers);
  BenchPlan plan = emptyPlan(workers);
  for (std::size_t n = 0; n < requests.size(); ++n) {
    const ArcRequest& request = requests[n];
    BenchPoint point = arcPoint(groups.at(request.group), request.state, request.outputRises, request.slewNs,
                                request.loadPf);
    std::size_t deck = n % workers;
    plan.arcSlots.push_back({request.group, request.state, request.outputRises, n, deck, plan.arcDecks[deck].size()});
    plan.arcDecks[deck].push_back(point);
  }
  return plan;
}

BenchPlan widenedPlan(const BenchPlan& plan, const std::vector<std::size_t>& arcSlots, double factor, int workers) {
  workers = std::max(1, workers);
  if (!(factor > 1)) throw DeckError("a widened window needs a factor above 1");
  BenchPlan wider = emptyPlan(workers);
  for (std::size_t n : arcSlots) {
    const ArcSlot& slot = plan.arcSlots.at(n);
    BenchPoint point = plan.arcDecks.at(slot.deck).at(slot.k);
    point.windowScale *= factor;
    std::size_t deck = wider.arcSlots.size() % workers;
    wider.arcSlots.push_back({slot.group, slot.state, slot.outputRises, slot.point, deck, wider.arcDecks[deck].size()});
    wider.arcDecks[deck].push_back(point);
  }
  return wider;
}

}  // namespace dc
