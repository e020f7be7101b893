#include "stress/stress.h"

#include <algorithm>
#include <cstdio>
#include <numeric>
#include <queue>
#include <set>
#include <sstream>

namespace dc {

namespace {

const std::string powerRail = "VPWR";
const std::string groundRail = "VGND";
const std::set<std::string> bulkPorts{"VPB", "VNB"};

// Node codes during evaluation
constexpr int low = 0;
constexpr int high = 1;
constexpr int floating = 2;
constexpr int unknown = 3;

struct UnionFind {
  std::vector<std::size_t> parent;
  explicit UnionFind(std::size_t size) : parent(size) { std::iota(parent.begin(), parent.end(), 0); }
  std::size_t find(std::size_t x) {
    while (parent[x] != x) x = parent[x] = parent[parent[x]];
    return x;
  }
  void join(std::size_t a, std::size_t b) { parent[find(a)] = find(b); }
};

}  // namespace

double pmosOnProbability(double probabilityHigh) {
  if (!(probabilityHigh >= 0 && probabilityHigh <= 1))
    throw StressError("a probability outside 0 to 1: " + std::to_string(probabilityHigh));
  return 1.0 - probabilityHigh;
}

SwitchLevel::SwitchLevel(const KitSubckt& subckt, std::vector<std::string> inputs)
    : subckt_(subckt), inputs_(std::move(inputs)) {
  if (inputs_.size() > 16) throw StressError(subckt.name + ": too many inputs to enumerate");
  std::set<std::string> ports(subckt.ports.begin(), subckt.ports.end());
  for (const auto& input : inputs_)
    if (!ports.count(input)) throw StressError(subckt.name + ": input " + input + " is not a port");
  if (!ports.count(powerRail) || !ports.count(groundRail))
    throw StressError(subckt.name + ": the subcircuit lacks VPWR or VGND");
  std::set<std::string> seen;
  for (const auto& device : subckt.devices) {
    if (!device.isPfet() && !device.isNfet())
      throw StressError(subckt.name + ": device " + device.name + " is neither a pfet nor an nfet");
    for (const auto* node : {&device.drain, &device.gate, &device.source})
      if (!bulkPorts.count(*node) && seen.insert(*node).second) nodes_.push_back(*node);
  }
}

std::map<std::string, Level> SwitchLevel::evaluate(std::size_t vector) const {
  if (vector >= vectorCount()) throw StressError(subckt_.name + ": no such input vector");
  std::map<std::string, std::size_t> index;
  for (std::size_t k = 0; k < nodes_.size(); ++k) index[nodes_[k]] = k;
  std::vector<int> value(nodes_.size(), unknown);
  std::vector<bool> fixed(nodes_.size(), false);
  auto fix = [&](const std::string& node, int level) {
    auto found = index.find(node);
    if (found == index.end()) return;
    value[found->second] = level;
    fixed[found->second] = true;
  };
  fix(powerRail, high);
  fix(groundRail, low);
  for (std::size_t k = 0; k < inputs_.size(); ++k)
    fix(inputs_[k], (vector >> (inputs_.size() - 1 - k)) & 1 ? high : low);

  // Relax until no node changes: a device conducts once its gate is known
  std::vector<bool> conflict(nodes_.size(), false);
  for (std::size_t pass = 0; pass <= subckt_.devices.size() + 1; ++pass) {
    UnionFind groups(nodes_.size());
    std::vector<bool> undecided(nodes_.size(), false);
    for (const auto& device : subckt_.devices) {
      std::size_t d = index.at(device.drain), s = index.at(device.source);
      int gate = value[index.at(device.gate)];
      if (gate == unknown) {
        undecided[d] = undecided[s] = true;
        continue;
      }
      bool on = device.isNfet() ? gate == high : gate == low;
      if (on) groups.join(d, s);
    }
    std::vector<int> drivers(nodes_.size(), 0);   // bit 0: a low source, bit 1: a high source
    std::vector<bool> groupUndecided(nodes_.size(), false);
    for (std::size_t k = 0; k < nodes_.size(); ++k) {
      std::size_t root = groups.find(k);
      if (fixed[k]) drivers[root] |= value[k] == high ? 2 : 1;
      if (undecided[k]) groupUndecided[root] = true;
    }
    bool changed = false;
    for (std::size_t k = 0; k < nodes_.size(); ++k) {
      std::size_t root = groups.find(k);
      conflict[k] = drivers[root] == 3;
      if (fixed[k]) continue;
      int next = drivers[root] == 2 ? high : drivers[root] == 1 ? low : groupUndecided[root] ? unknown : floating;
      if (drivers[root] == 3) next = unknown;
      if (next != value[k]) {
        value[k] = next;
        changed = true;
      }
    }
    if (!changed) break;
  }

  std::map<std::string, Level> levels;
  for (std::size_t k = 0; k < nodes_.size(); ++k) {
    if (conflict[k])
      throw StressError(subckt_.name + ": vector " + std::to_string(vector) + " drives node " + nodes_[k] +
                        " to both rails");
    if (value[k] == unknown)
      throw StressError(subckt_.name + ": vector " + std::to_string(vector) + " leaves node " + nodes_[k] +
                        " unsettled");
    levels[nodes_[k]] = value[k] == high ? Level::High : value[k] == low ? Level::Low : Level::Floating;
  }
  for (const auto& device : subckt_.devices)
    if (levels.at(device.gate) == Level::Floating)
      throw StressError(subckt_.name + ": vector " + std::to_string(vector) + " leaves the gate of " +
                        device.name + " floating");
  return levels;
}

CellStress cellStress(const KitSubckt& subckt, const std::vector<std::string>& inputs,
                      const std::map<std::string, double>& probabilityHigh) {
  for (const auto& input : inputs)
    if (!probabilityHigh.count(input)) throw StressError(subckt.name + ": no probability for pin " + input);
  for (const auto& [pin, probability] : probabilityHigh) {
    if (!(probability >= 0 && probability <= 1))
      throw StressError(subckt.name + ": probability of " + pin + " lies outside 0 to 1");
    if (std::find(inputs.begin(), inputs.end(), pin) == inputs.end())
      throw StressError(subckt.name + ": a probability for " + pin + ", which is no input");
  }
  SwitchLevel evaluator(subckt, inputs);

  // ENUMERATION
  CellStress result;
  result.cell = subckt.name;
  std::set<std::string> internal;
  std::set<std::string> ports(subckt.ports.begin(), subckt.ports.end());
  for (const auto& node : evaluator.nodes())
    if (!ports.count(node)) internal.insert(node);
  for (const auto& node : evaluator.nodes()) result.nodes.high[node] = 0;
  std::vector<double> exact(subckt.devices.size(), 0);
  for (std::size_t vector = 0; vector < evaluator.vectorCount(); ++vector) {
    double weight = 1;
    for (std::size_t k = 0; k < inputs.size(); ++k) {
      double p = probabilityHigh.at(inputs[k]);
      weight *= (vector >> (inputs.size() - 1 - k)) & 1 ? p : 1 - p;
    }
    auto levels = evaluator.evaluate(vector);
    bool anyFloating = false;
    for (const auto& [node, level] : levels) {
      if (level == Level::High) result.nodes.high[node] += weight;
      if (level == Level::Floating && internal.count(node)) anyFloating = true;
    }
    if (anyFloating) result.nodes.floatingShare += weight;
    for (std::size_t n = 0; n < subckt.devices.size(); ++n) {
      const auto& device = subckt.devices[n];
      if (!device.isPfet()) continue;
      if (levels.at(device.gate) == Level::Low &&
          (levels.at(device.drain) == Level::High || levels.at(device.source) == Level::High))
        exact[n] += weight;
    }
  }

  // CLASSES: a pfet sharing both channel nodes with an nfet is a transmission-gate device
  std::set<std::pair<std::string, std::string>> nfetChannels;
  std::set<std::string> stageOutputs;
  for (const auto& device : subckt.devices) {
    if (!device.isNfet()) continue;
    nfetChannels.insert(std::minmax(device.drain, device.source));
    for (const auto* node : {&device.drain, &device.source})
      if (*node != groundRail && *node != powerRail) stageOutputs.insert(*node);
  }
  auto isTransmission = [&](const KitDevice& device) {
    return nfetChannels.count(std::minmax(device.drain, device.source)) > 0;
  };

  // WALK FROM VPWR: never through a stage output, which fixes each stack device's upper terminal
  std::map<std::string, int> distance{{powerRail, 0}};
  std::queue<std::string> frontier;
  frontier.push(powerRail);
  while (!frontier.empty()) {
    std::string node = frontier.front();
    frontier.pop();
    if (node != powerRail && stageOutputs.count(node)) continue;
    for (const auto& device : subckt.devices) {
      if (!device.isPfet() || isTransmission(device)) continue;
      const std::string* other = device.drain == node ? &device.source : device.source == node ? &device.drain : nullptr;
      if (other && !distance.count(*other)) {
        distance[*other] = distance[node] + 1;
        frontier.push(*other);
      }
    }
  }

  struct Stack {
    std::size_t device;
    std::string upper, lower;
    int level;
  };
  std::vector<Stack> stack;
  for (std::size_t n = 0; n < subckt.devices.size(); ++n) {
    const auto& device = subckt.devices[n];
    if (!device.isPfet() || isTransmission(device)) continue;
    // A stage output is never the upper terminal, since the walk does not pass it
    auto candidate = [&](const std::string& node) {
      auto found = distance.find(node);
      bool expands = node == powerRail || !stageOutputs.count(node);
      return found != distance.end() && expands ? found->second : -1;
    };
    int d = candidate(device.drain), s = candidate(device.source);
    if (d < 0 && s < 0)
      throw StressError(subckt.name + ": pfet " + device.name + " is not reached from VPWR but through a stage output");
    if (d == s) throw StressError(subckt.name + ": pfet " + device.name + " has no terminal nearer VPWR");
    bool drainUpper = s < 0 || (d >= 0 && d < s);
    const std::string& upper = drainUpper ? device.drain : device.source;
    stack.push_back({n, upper, drainUpper ? device.source : device.drain, drainUpper ? d : s});
  }
  std::stable_sort(stack.begin(), stack.end(), [](const Stack& a, const Stack& b) { return a.level < b.level; });

  // PAPER RULE: U(VPWR) = 1, the product down the stack, the highest value over parallel branches
  auto sp = [&](const std::string& gate) { return pmosOnProbability(result.nodes.high.at(gate)); };
  std::map<std::string, double> reach{{powerRail, 1.0}};
  std::map<std::size_t, double> paper;
  for (const auto& entry : stack) {
    const auto& device = subckt.devices[entry.device];
    double figure = sp(device.gate) * reach.at(entry.upper);
    paper[entry.device] = figure;
    reach[entry.lower] = std::max(reach.count(entry.lower) ? reach[entry.lower] : 0.0, figure);
  }

  std::map<std::size_t, std::string> upperOf;
  for (const auto& entry : stack) upperOf[entry.device] = entry.upper;
  for (std::size_t n = 0; n < subckt.devices.size(); ++n) {
    const auto& device = subckt.devices[n];
    if (!device.isPfet()) continue;
    DeviceStress row;
    row.device = device.name;
    row.gate = device.gate;
    row.transmissionGate = isTransmission(device);
    row.spGate = sp(device.gate);
    row.exactPd = exact[n];
    if (row.transmissionGate) {
      row.agingPd = row.exactPd;
    } else {
      row.upper = upperOf.at(n);
      row.paperPd = paper.at(n);
      row.agingPd = row.paperPd;
    }
    result.totalPaperPd += row.agingPd;
    result.devices.push_back(row);
  }
  return result;
}

std::string stressReport(const CellStress& stress, const std::map<std::string, double>& probabilityHigh,
                         const std::string& missionName, const std::string& command) {
  std::ostringstream out;
  char line[512];
  out << "# Stress of " << stress.cell << " at " << missionName << "\n\n";
  out << "Generated by `" << command << "`.\n\n";
  out << "Static probabilities P(pin = 1):";
  for (const auto& [pin, p] : probabilityHigh) {
    std::snprintf(line, sizeof line, " %s %.6g", pin.c_str(), p);
    out << line;
  }
  out << ".\n\n";
  out << "| pfet | gate | class | upper node | SP(gate) | PD by the paper's rule | exact PD | ages by |\n";
  out << "|---|---|---|---|---|---|---|---|\n";
  for (const auto& row : stress.devices) {
    if (row.transmissionGate)
      std::snprintf(line, sizeof line, "| %s | %s | transmission gate | | %.6f | | %.6f | exact |\n", row.device.c_str(),
                    row.gate.c_str(), row.spGate, row.exactPd);
    else
      std::snprintf(line, sizeof line, "| %s | %s | stack | %s | %.6f | %.6f | %.6f | paper's rule |\n",
                    row.device.c_str(), row.gate.c_str(), row.upper.c_str(), row.spGate, row.paperPd, row.exactPd);
    out << line;
  }
  std::snprintf(line, sizeof line, "\nTotal PD of the figures that age the devices: %.6f.\n", stress.totalPaperPd);
  out << line;
  std::snprintf(line, sizeof line,
                "Input vectors that leave an internal node floating carry %.6f of the weight; such a node counts as "
                "not high.\n",
                stress.nodes.floatingShare);
  out << line;
  out << "\nThe paper's rule multiplies SP down the stack and takes the highest value over parallel branches. The "
         "exact figure is the enumerated chance that the gate is low while a channel node is high. The two differ "
         "where parallel devices above are on together, or where another branch holds a node high, because the "
         "rule counts one branch only. Stack devices age by the paper's rule and transmission-gate devices, for "
         "which the rule has no stack to walk, by the exact figure. No recovery credit is given.\n";
  return out.str();
}

}  // namespace dc
