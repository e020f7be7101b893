#include "measure/tables.h"

#include "measure/measure.h"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <sstream>

namespace dc {

// ARC RESULTS
std::vector<StateResult> slotResults(const BenchPlan& plan, const BenchValues& values, double vdd) {
  std::vector<StateResult> results;
  for (const auto& slot : plan.arcSlots) {
    const auto& deckValues = values.arcDecks.at(slot.deck);
    const auto& point = plan.arcDecks.at(slot.deck).at(slot.k);
    const std::string k = std::to_string(slot.k);
    StateResult result;
    auto early = deckValues.find("u_" + k);
    auto level = deckValues.find("v_" + k);
    auto delay = deckValues.find("d_" + k);
    auto slew = deckValues.find("s_" + k);
    double start = slot.outputRises ? 0.0 : vdd;
    bool waveformMissing = false;
    for (std::size_t j = 0; j < ecsmLevels().size(); ++j) {
      auto crossing = deckValues.find("w" + std::to_string(j) + "_" + k);
      if (crossing == deckValues.end()) waveformMissing = true;
      else result.crossings.push_back(crossing->second);
    }
    if (early == deckValues.end() || level == deckValues.end() || delay == deckValues.end() ||
        slew == deckValues.end() || waveformMissing) {
      result.crossings.clear();
      std::ostringstream why;
      why << "a measurement did not cross";
      if (point.windowScale > 1) why << ", also with the settle time widened " << point.windowScale << " times";
      result.why = why.str();
    } else if (std::fabs(level->second - early->second) > steadyShare * vdd) {
      result.crossings.clear();
      std::ostringstream why;
      why << "the output moved from " << early->second << " V to " << level->second
          << " V before the edge, so it had not settled";
      result.why = why.str();
    } else if (std::fabs(level->second - start) > railShare * vdd) {
      result.crossings.clear();
      std::ostringstream why;
      why << "the output stood at " << level->second << " V, not at its rail, when the edge began";
      result.why = why.str();
    } else {
      result.present = true;
      result.delay = delay->second;
      result.slew = slew->second;
    }
    results.push_back(result);
  }
  return results;
}

std::vector<std::size_t> missedSlots(const std::vector<StateResult>& results) {
  std::vector<std::size_t> missed;
  for (std::size_t n = 0; n < results.size(); ++n)
    if (!results[n].present && !results[n].skipped && results[n].why.rfind("a measurement did not cross", 0) == 0)
      missed.push_back(n);
  return missed;
}

ArcResults arcResults(const std::vector<ArcGroup>& groups, const BenchPlan& plan,
                      const std::vector<StateResult>& results) {
  if (results.size() != plan.arcSlots.size()) throw MeasureError("arc results do not match the plan's slots");
  ArcResults arcs;
  for (const auto& group : groups) {
    EdgeGrid grid;
    grid.index1 = group.timing.index1;
    grid.index2 = group.timing.index2;
    grid.states.assign(group.states.size(), std::vector<StateResult>(grid.index1.size() * grid.index2.size()));
    arcs.rise.push_back(grid);
    arcs.fall.push_back(grid);
  }
  for (std::size_t n = 0; n < results.size(); ++n) {
    const auto& slot = plan.arcSlots[n];
    (slot.outputRises ? arcs.rise : arcs.fall).at(slot.group).states.at(slot.state).at(slot.point) = results[n];
  }
  return arcs;
}

// CAPACITANCE
std::vector<CapacitanceSpread> capacitanceSpreads(const std::vector<ArcGroup>& groups, const BenchPlan& plan,
                                                  const BenchValues& values, double vdd, const std::string& cell) {
  std::vector<CapacitanceSpread> spreads;
  for (const auto& slot : plan.capacitanceSlots) {
    const auto& point = plan.capacitanceDecks.at(slot.deck).at(slot.k);
    const auto& deckValues = values.capacitanceDecks.at(slot.deck);
    auto charge = deckValues.find("q_" + std::to_string(slot.k));
    if (charge == deckValues.end()) throw MeasureError(cell + ": " + point.label + ": the charge was not measured");
    double swept = (point.chargeTo - point.chargeFrom) * vdd;
    if (point.chargeToOutput) {
      // The voltage the input swept from its starting rail until the output crossed its threshold
      auto level = deckValues.find("e_" + std::to_string(slot.k));
      if (level == deckValues.end() || !std::isfinite(level->second))
        throw MeasureError(cell + ": " + point.label + ": the input's level at the output's crossing was not measured");
      swept = slot.inputRises ? level->second : vdd - level->second;
    }
    if (!(swept > 0)) throw MeasureError(cell + ": " + point.label + ": the charge window sweeps no voltage");
    // ngspice counts source current as flowing in at the positive node, so a rising input gives negative charge
    double picofarads = (slot.inputRises ? -charge->second : charge->second) / swept * 1e12;
    if (!(picofarads > 0))
      throw MeasureError(cell + ": " + point.label + ": the charge has the wrong sign or is zero");
    const auto& group = groups.at(slot.group);
    const std::string state = "to " + group.output + " [" + group.states.at(slot.state).label() + "]";

    auto spread = std::find_if(spreads.begin(), spreads.end(), [&](const CapacitanceSpread& s) {
      return s.pin == slot.pin && s.inputRises == slot.inputRises;
    });
    if (spread == spreads.end()) {
      spreads.push_back({slot.pin, slot.inputRises, 1, picofarads, picofarads, state, state});
      continue;
    }
    ++spread->states;
    if (picofarads < spread->leastPf) {
      spread->leastPf = picofarads;
      spread->leastState = state;
    }
    if (picofarads > spread->greatestPf) {
      spread->greatestPf = picofarads;
      spread->greatestState = state;
    }
  }
  return spreads;
}

std::string capacitanceReport(const std::vector<CapacitanceSpread>& spreads, const std::string& what,
                              const CapacitanceDefinition& definition) {
  std::ostringstream out;
  out << "Input capacitance of " << what << " by the " << capacitanceKindName(definition.kind) << " definition, ";
  switch (definition.kind) {
    case CapacitanceKind::Swing:
      out << "the whole swing's charge over vdd at each group's first index slew and load";
      break;
    case CapacitanceKind::Delay:
      out << "the charge from the start of the input's edge to its delay threshold over the voltage it sweeps";
      break;
    case CapacitanceKind::Slew:
      out << "the charge between the input's slew thresholds over the voltage they span";
      break;
    case CapacitanceKind::Output:
      out << "the charge from the start of the input's edge until the output crosses its delay threshold over the "
             "voltage the input sweeps by then";
      break;
  }
  if (definition.kind != CapacitanceKind::Swing)
    out << ", at a slew of " << definition.slewNs << " ns and " << definition.loadPf << " pF on every output";
  out << ", in every side state of every group a pin is related to. Liberty takes the greatest.\n\n";
  out << "| Pin | Edge | States | Least (fF) | Greatest (fF) | Spread (%) | Least in | Greatest in |\n";
  out << "|---|---|---|---|---|---|---|---|\n";
  out << std::fixed;
  for (const auto& s : spreads) {
    double spreadPct = (s.greatestPf - s.leastPf) / s.greatestPf * 100;
    out << "| " << s.pin << " | " << (s.inputRises ? "rise" : "fall") << " | " << s.states << " | "
        << std::setprecision(3) << s.leastPf * 1e3 << " | " << s.greatestPf * 1e3 << " | " << std::setprecision(1)
        << spreadPct << " | " << s.leastState << " | " << s.greatestState << " |\n";
  }
  return out.str();
}

// MODEL
namespace {

std::string edgeTemplate(const ArcGroup& group, const EdgeGrid& grid) {
  if (grid.index1 == group.timing.index1 && grid.index2 == group.timing.index2) return group.timing.tableTemplate;
  return "del_1_" + std::to_string(grid.index1.size()) + "_" + std::to_string(grid.index2.size());
}

}  // namespace

CellModel buildModel(const ModelInputs& inputs, const std::vector<ArcGroup>& groups, const ArcResults& arcs,
                     const std::vector<CapacitanceSpread>& capacitance) {
  CellModel model;
  model.name = inputs.cell;
  model.areaUm2 = inputs.areaUm2;
  model.supplies = inputs.supplies;
  for (const auto& pin : inputs.pins) {
    PinModel pinModel;
    pinModel.name = pin.name;
    pinModel.direction = pin.direction;
    if (pin.direction == "output") {
      pinModel.function = pin.function;
      for (std::size_t g = 0; g < groups.size(); ++g) {
        const auto& group = groups[g];
        if (group.output != pin.name) continue;
        std::vector<std::string> labels;
        for (const auto& state : group.states) labels.push_back(state.label());
        const std::string what = inputs.cell + " " + group.related + " to " + group.output;
        TimingModel timing;
        timing.related = group.related;
        timing.timingSense = group.timingSense;
        const EdgeGrid& rise = arcs.rise.at(g);
        const EdgeGrid& fall = arcs.fall.at(g);
        timing.riseTemplate = edgeTemplate(group, rise);
        timing.fallTemplate = edgeTemplate(group, fall);
        timing.rise = pickSlowest(rise.states, labels, rise.index1, rise.index2, inputs.slewDerate, what + " rise");
        timing.fall = pickSlowest(fall.states, labels, fall.index1, fall.index2, inputs.slewDerate, what + " fall");
        pinModel.maxCapacitancePf = std::max(pinModel.maxCapacitancePf, group.timing.index2.back());
        pinModel.timing.push_back(timing);
      }
    } else {
      bool rise = false, fall = false;
      for (const auto& spread : capacitance) {
        if (spread.pin != pin.name) continue;
        (spread.inputRises ? pinModel.riseCapacitancePf : pinModel.fallCapacitancePf) = spread.greatestPf;
        (spread.inputRises ? rise : fall) = true;
      }
      if (!rise || !fall)
        throw MeasureError(inputs.cell + ": input " + pin.name + " has no measured capacitance on both edges");
      for (const auto& group : groups)
        if (group.related == pin.name)
          pinModel.maxTransitionNs = std::max(pinModel.maxTransitionNs, group.timing.index1.back());
    }
    model.pins.push_back(pinModel);
  }
  return model;
}

}  // namespace dc
