#pragma once

#include "kit/kit.h"

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace dc {

struct StressError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Mission and activity files give the static probability P(pin = 1). The
// stress rule wants SP, the chance that a PMOS gate is low and the device on.
double pmosOnProbability(double probabilityHigh);

// Switch-level view of one input vector: each node's level.
enum class Level { Low, High, Floating };

// Evaluates a subcircuit over every input vector. Rails are VPWR and VGND; the
// bulk ports VPB and VNB carry no signal. A node driven to both rails, a pfet
// gate left floating, or a node that never settles is an error.
class SwitchLevel {
 public:
  SwitchLevel(const KitSubckt& subckt, std::vector<std::string> inputs);
  const std::vector<std::string>& inputs() const { return inputs_; }
  std::size_t vectorCount() const { return std::size_t(1) << inputs_.size(); }
  // Levels of every node for the vector whose bit k is input k, first input most significant
  std::map<std::string, Level> evaluate(std::size_t vector) const;
  std::vector<std::string> nodes() const { return nodes_; }
 private:
  const KitSubckt& subckt_;
  std::vector<std::string> inputs_;
  std::vector<std::string> nodes_;
};

// Probabilities weighted over all vectors by the pins' static probabilities.
struct NodeProbabilities {
  std::map<std::string, double> high;      // P(node = 1)
  double floatingShare = 0;                // weight of vectors that leave an internal node floating
};

// Per pfet: its class, the paper's figure and the exact enumerated one.
struct DeviceStress {
  std::string device;
  std::string gate;
  bool transmissionGate = false;   // shares both channel nodes with an nfet
  std::string upper;               // stack devices: the terminal nearer VPWR
  double spGate = 0;               // chance that the gate is low
  double paperPd = 0;              // SP(gate) times U(upper); stack devices only
  double exactPd = 0;              // P(gate low and a channel node high)
  double agingPd = 0;              // the figure that ages the device
};

struct CellStress {
  std::string cell;
  std::vector<DeviceStress> devices;   // pfets in netlist order
  NodeProbabilities nodes;
  double totalPaperPd = 0;             // stack devices' paper figures plus TG devices' exact ones
};

// Stress of every pfet of a cell for the given static probabilities P(pin = 1),
// one per input. Throws StressError on a probability outside 0 to 1, a missing
// pin, or a circuit the evaluator rejects.
CellStress cellStress(const KitSubckt& subckt, const std::vector<std::string>& inputs,
                      const std::map<std::string, double>& probabilityHigh);

// Markdown report of one cell's stress.
std::string stressReport(const CellStress& stress, const std::map<std::string, double>& probabilityHigh,
                         const std::string& missionName, const std::string& command);

}  // namespace dc
