#include "stress/pin_orders.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <numeric>
#include <sstream>

namespace dc {

namespace {

std::string format(const char* pattern, double value) {
  char text[64];
  std::snprintf(text, sizeof text, pattern, value);
  return text;
}

std::string shortName(const std::string& cell) {
  const auto cut = cell.find("__");
  return cut == std::string::npos ? cell : cell.substr(cut + 2);
}

}  // namespace

std::string PinOrder::label(const std::vector<std::string>& inputs) const {
  std::string text;
  for (std::size_t i = 0; i < inputs.size(); ++i)
    if (pins[i] != inputs[i]) text += (text.empty() ? "" : ", ") + inputs[i] + " on " + pins[i];
  return text.empty() ? "as drawn" : text;
}

std::vector<PinOrder> legalPinOrders(const std::vector<std::string>& inputs,
                                     const std::map<std::string, BoolFunction>& outputs) {
  if (inputs.size() > 8) throw StressError("more than eight inputs, too many orders to enumerate");
  for (const auto& [pin, function] : outputs)
    for (const auto& name : function.variables())
      if (std::find(inputs.begin(), inputs.end(), name) == inputs.end())
        throw StressError("output " + pin + " names " + name + ", which is not an input");

  std::vector<std::size_t> place(inputs.size());
  std::iota(place.begin(), place.end(), 0);
  std::vector<PinOrder> orders;
  do {
    // Signal i on pin place[i]: the function must not tell the difference for any vector
    bool same = true;
    for (unsigned long code = 0; same && code < (1ul << inputs.size()); ++code) {
      std::map<std::string, bool> drawn, wired;
      for (std::size_t i = 0; i < inputs.size(); ++i) {
        const bool value = (code >> i) & 1;
        drawn[inputs[i]] = value;
        wired[inputs[place[i]]] = value;
      }
      for (const auto& [pin, function] : outputs) same = same && function.eval(drawn) == function.eval(wired);
    }
    if (!same) continue;
    PinOrder order;
    for (std::size_t i = 0; i < inputs.size(); ++i) order.pins.push_back(inputs[place[i]]);
    orders.push_back(order);
  } while (std::next_permutation(place.begin(), place.end()));
  return orders;
}

std::map<std::string, double> permutedProbabilities(const std::map<std::string, double>& probabilities,
                                                    const std::vector<std::string>& inputs, const PinOrder& order) {
  std::map<std::string, double> wired;
  for (std::size_t i = 0; i < inputs.size(); ++i) {
    auto found = probabilities.find(inputs[i]);
    if (found == probabilities.end()) throw StressError("no probability for pin " + inputs[i]);
    wired[order.pins.at(i)] = found->second;
  }
  return wired;
}

// Orders that put the same PD values on different pfets add them in another order, so their sums can
// differ in the last bits; those count as equal.
constexpr double sameSum = 1e-9;
constexpr double sameShiftMv = 1e-6;

void rankOrders(std::vector<OrderStress>& orders) {
  std::stable_sort(orders.begin(), orders.end(),
                   [](const OrderStress& a, const OrderStress& b) { return a.totalPd < b.totalPd - sameSum; });
}

Mission missionWithOrder(const Mission& mission, const std::string& cell, const OrderStress& order) {
  Mission permuted = mission;
  permuted.cellProbabilities[cell] = order.probabilities;
  return permuted;
}

std::vector<OrderStress> cellPinOrders(const Mission& mission, const KitSubckt& subckt, const KitCell& cell,
                                       const AgeingModel& ageing) {
  if (mission.kind != MissionKind::Nbti) throw StressError(mission.path + " is not an NBTI mission");
  const std::vector<std::string> inputs = subcktInputs(subckt);
  std::map<std::string, BoolFunction> outputs;
  for (const auto& pin : cell.pins)
    if (pin.direction == "output") outputs.emplace(pin.name, BoolFunction::parse(pin.function));
  const std::map<std::string, double> drawn = pinProbabilities(mission, cell.name, inputs);

  std::vector<OrderStress> orders;
  for (const auto& order : legalPinOrders(inputs, outputs)) {
    OrderStress entry;
    entry.order = order;
    entry.label = order.label(inputs);
    entry.probabilities = permutedProbabilities(drawn, inputs, order);
    entry.totalPd = cellStress(subckt, inputs, entry.probabilities).totalPaperPd;
    const CellAgeing aged = ageCell(missionWithOrder(mission, cell.name, entry), subckt, inputs, &ageing);
    double sum = 0;
    for (const auto& device : aged.devices) {
      entry.largestShiftMv = std::max(entry.largestShiftMv, device.shiftMv);
      sum += device.shiftMv;
    }
    entry.meanShiftMv = aged.devices.empty() ? 0 : sum / static_cast<double>(aged.devices.size());
    orders.push_back(entry);
  }
  rankOrders(orders);
  return orders;
}

std::string pinOrderSection(const std::string& cell, const Mission& mission, const std::vector<OrderStress>& orders,
                            const std::vector<std::string>& inputs) {
  std::ostringstream out;
  out << "### " << shortName(cell) << " at " << mission.name << "\n\n";
  if (orders.empty()) return out.str() + "No order.\n";
  if (orders.size() == 1) {
    out << "One order only, as drawn: sum of PD " << format("%.4f", orders[0].totalPd) << ", largest shift "
        << format("%.1f", orders[0].largestShiftMv) << " mV.\n";
    return out.str();
  }
  out << "| Rank | Order | Probabilities on the pins | Sum of PD | Largest shift (mV) | Mean shift (mV) |\n"
      << "|---|---|---|---|---|---|\n";
  for (std::size_t k = 0; k < orders.size(); ++k) {
    std::string probabilities;
    for (const auto& pin : inputs)
      probabilities += (probabilities.empty() ? "" : ", ") + pin + " " + format("%.3g", orders[k].probabilities.at(pin));
    out << "| " << k + 1 << " | " << orders[k].label << " | " << probabilities << " | "
        << format("%.4f", orders[k].totalPd) << " | " << format("%.1f", orders[k].largestShiftMv) << " | "
        << format("%.1f", orders[k].meanShiftMv) << " |\n";
  }
  const OrderStress& best = orders.front();
  const OrderStress& worst = orders.back();
  if (worst.totalPd - best.totalPd < sameSum && std::fabs(worst.largestShiftMv - best.largestShiftMv) < sameShiftMv &&
      std::fabs(worst.meanShiftMv - best.meanShiftMv) < sameShiftMv) {
    out << "\nEvery order stresses the cell alike under this mission, so none is favoured.\n";
    return out.str();
  }
  out << "\nThe mission favours " << best.label << ". Against " << worst.label << " it saves "
      << format("%.4f", worst.totalPd - best.totalPd) << " of the sum of PD ("
      << format("%.1f", worst.totalPd > 0 ? 100 * (worst.totalPd - best.totalPd) / worst.totalPd : 0)
      << " %), " << format("%.1f", worst.largestShiftMv - best.largestShiftMv) << " mV of the largest shift and "
      << format("%.1f", worst.meanShiftMv - best.meanShiftMv) << " mV of the mean.\n";
  return out.str();
}

}  // namespace dc
