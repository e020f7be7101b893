#include "checks/cell_checks.h"

#include "age/age.h"
#include "logic/function.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <optional>
#include <set>
#include <sstream>
#include <tuple>
#include <utility>

namespace dc {

namespace {

const std::set<std::string> supplyPorts{"VPWR", "VGND", "VPB", "VNB"};

std::string formatted(const char* pattern, double value) {
  char text[64];
  std::snprintf(text, sizeof text, pattern, value);
  return text;
}

// A message inside a Markdown table cell
std::string tableText(const std::string& text) {
  std::string out;
  for (char c : text) {
    if (c == '|') out += "\\|";
    else if (c == '\n' || c == '\r') out += ' ';
    else out += c;
  }
  return out;
}

}  // namespace

// ARCS

ArcsCheck checkArcs(const KitCell& cell) {
  ArcsCheck result;
  try {
    const std::vector<ArcGroup> groups = matchArcs(cell);
    result.arcs = groups.size();
    for (const auto& group : groups) result.sideStates += group.states.size();
  } catch (const std::exception& error) {
    result.message = error.what();
    return result;
  }
  result.ok = true;
  return result;
}

// STRESS

StressCheck checkStress(const KitSubckt& subckt, const Mission& mission) {
  CellStress stress;
  try {
    const std::vector<std::string> inputs = subcktInputs(subckt);
    stress = cellStress(subckt, inputs, pinProbabilities(mission, subckt.name, inputs));
  } catch (const std::exception& error) {
    StressCheck result;
    result.message = error.what();
    return result;
  }
  return judgeStress(subckt, stress);
}

StressCheck judgeStress(const KitSubckt& subckt, const CellStress& stress) {
  StressCheck result;
  auto fail = [&](const std::string& why) {
    result.ok = false;
    result.message = subckt.name + ": " + why;
    return result;
  };

  // Rows found for each pfet
  std::set<std::string> names;
  std::map<std::string, std::size_t> rows;
  for (const auto& device : subckt.devices) {
    if (!names.insert(device.name).second) return fail("two devices are named " + device.name);
    if (device.isPfet()) rows.emplace(device.name, 0);
  }
  result.pfets = rows.size();
  if (rows.empty()) return fail("no pfet, so nothing to age");

  for (const auto& row : stress.devices) {
    auto found = rows.find(row.device);
    if (found == rows.end()) return fail("the stress has a row for " + row.device + ", which is no pfet");
    if (++found->second > 1) return fail("the stress has more than one row for pfet " + row.device);
    if (!std::isfinite(row.agingPd) || row.agingPd < 0 || row.agingPd > 1)
      return fail("pfet " + row.device + " has PD " + formatted("%.9g", row.agingPd) + ", outside 0 to 1");
  }
  for (const auto& [device, count] : rows)
    if (count == 0) return fail("pfet " + device + " has no stress row");

  result.leastPd = result.greatestPd = stress.devices.at(0).agingPd;
  for (const auto& row : stress.devices) {
    result.leastPd = std::min(result.leastPd, row.agingPd);
    result.greatestPd = std::max(result.greatestPd, row.agingPd);
  }
  result.ok = true;
  return result;
}

// FUNCTION

FunctionCheck checkFunction(const KitCell& cell, const KitSubckt& subckt) {
  FunctionCheck result;
  auto fail = [&](const std::string& why) {
    result.ok = false;
    result.message = cell.name + ": " + why;
    return result;
  };

  try {
    std::vector<std::string> inputs;
    std::vector<std::pair<std::string, BoolFunction>> outputs;
    for (const auto& pin : cell.pins) {
      if (pin.direction == "input") {
        inputs.push_back(pin.name);
      } else if (pin.direction == "output") {
        if (pin.function.empty()) return fail("output " + pin.name + " has no function");
        outputs.emplace_back(pin.name, BoolFunction::parse(pin.function));
      } else {
        return fail("pin " + pin.name + " is " + (pin.direction.empty() ? "without direction" : pin.direction) +
                    ", neither an input nor an output");
      }
    }
    if (outputs.empty()) return fail("no output pin to compare");

    // Ports and pins name the same signals
    const std::set<std::string> ports(subckt.ports.begin(), subckt.ports.end());
    for (const auto& port : subckt.ports)
      if (!supplyPorts.count(port) && !cell.pin(port)) return fail("port " + port + " of the netlist is no Liberty pin");
    for (const auto& pin : cell.pins)
      if (!ports.count(pin.name)) return fail("pin " + pin.name + " is no port of the netlist");

    SwitchLevel evaluator(subckt, inputs);
    const std::vector<std::string> nodes = evaluator.nodes();
    for (const auto& [pin, function] : outputs)
      if (std::find(nodes.begin(), nodes.end(), pin) == nodes.end())
        return fail("output " + pin + " reaches no device");

    result.vectors = evaluator.vectorCount();
    for (std::size_t vector = 0; vector < result.vectors; ++vector) {
      const std::map<std::string, Level> levels = evaluator.evaluate(vector);

      // Input k is bit k counted from the most significant, as SwitchLevel sets it
      std::map<std::string, bool> values;
      std::string label;
      for (std::size_t k = 0; k < inputs.size(); ++k) {
        const bool high = (vector >> (inputs.size() - 1 - k)) & 1;
        values[inputs[k]] = high;
        label += (label.empty() ? "" : " ") + inputs[k] + (high ? "=1" : "=0");
        auto level = levels.find(inputs[k]);
        if (level != levels.end() && level->second != (high ? Level::High : Level::Low))
          return fail("vector " + std::to_string(vector) + " sets input " + inputs[k] +
                      " to another level than its bit, so the inputs are out of order");
      }
      const std::string where = "vector " + std::to_string(vector) + " (" + label + ")";

      for (const auto& [pin, function] : outputs) {
        const Level level = levels.at(pin);
        if (level == Level::Floating) return fail(where + " leaves output " + pin + " floating");
        const bool expected = function.eval(values);
        if ((level == Level::High) != expected)
          return fail(where + " drives " + pin + (level == Level::High ? " high" : " low") + " where the function \"" +
                      function.text() + "\" gives " + (expected ? "high" : "low"));
      }
    }
  } catch (const std::exception& error) {
    return fail(error.what());
  }
  result.ok = true;
  return result;
}

// ONE CELL

namespace {

// Name, verdict and message of each check, in report order
std::vector<std::tuple<std::string, bool, std::string>> outcomes(const CellChecks& cell) {
  return {{"arcs", cell.arcs.ok, cell.arcs.message},
          {"stress", cell.stress.ok, cell.stress.message},
          {"function", cell.function.ok, cell.function.message}};
}

}  // namespace

std::string CellChecks::failures() const {
  std::string text;
  for (const auto& [name, ok, message] : outcomes(*this))
    if (!ok) text += (text.empty() ? "" : ", ") + name + " (" + message + ")";
  return text;
}

CellChecks checkCell(const KitLiberty& liberty, const KitSpice& spice, const Mission& mission,
                     const std::string& listedName, const std::string& fullName) {
  CellChecks result;
  result.cell = listedName;

  std::optional<KitCell> cell;
  std::optional<KitSubckt> subckt;
  std::string libertyMiss, spiceMiss;
  try {
    cell = liberty.cell(fullName);
  } catch (const std::exception& error) {
    libertyMiss = error.what();
  }
  try {
    subckt = spice.subckt(fullName);
  } catch (const std::exception& error) {
    spiceMiss = error.what();
  }

  if (cell) result.arcs = checkArcs(*cell);
  else result.arcs.message = libertyMiss;
  if (subckt) result.stress = checkStress(*subckt, mission);
  else result.stress.message = spiceMiss;
  if (cell && subckt) result.function = checkFunction(*cell, *subckt);
  else result.function.message = cell ? spiceMiss : libertyMiss;
  return result;
}

// REPORT

std::string cellChecksReport(const std::vector<CellChecks>& cells, const std::string& command) {
  std::ostringstream out;
  out << "Made by `" << command << "`.\n\n";
  out << "# Cell checks without simulation\n\n";
  out << "Each cell is checked on the Liberty and the plain SPICE named in the command. The arcs check matches the "
         "function strings one to one with the timing groups. The stress check finds every pfet's PD at the "
         "mission. The function check evaluates the transistor netlist at switch level over every input vector "
         "and compares each output with its function string.\n\n";
  out << "| Cell | Arcs (side states) | Pfets, PD range | Vectors | Verdict |\n";
  out << "|---|---|---|---|---|\n";
  std::size_t arcsPass = 0, stressPass = 0, functionPass = 0, allPass = 0;
  for (const auto& cell : cells) {
    arcsPass += cell.arcs.ok;
    stressPass += cell.stress.ok;
    functionPass += cell.function.ok;
    allPass += cell.ok();
    const std::string arcs =
        cell.arcs.ok ? std::to_string(cell.arcs.arcs) + " (" + std::to_string(cell.arcs.sideStates) + ")" : "fails";
    const std::string stress = cell.stress.ok ? std::to_string(cell.stress.pfets) + ", " +
                                                    formatted("%.4f", cell.stress.leastPd) + " to " +
                                                    formatted("%.4f", cell.stress.greatestPd)
                                              : "fails";
    const std::string vectors = cell.function.ok ? std::to_string(cell.function.vectors) : "fails";
    std::string verdict;
    for (const auto& [name, ok, message] : outcomes(cell))
      if (!ok) verdict += std::string(verdict.empty() ? "" : "<br>") + "**" + name + "** " + tableText(message);
    out << "| " << cell.cell << " | " << arcs << " | " << stress << " | " << vectors << " | "
        << (verdict.empty() ? "pass" : verdict) << " |\n";
  }

  const std::string total = std::to_string(cells.size());
  out << "\n| Check | Cells that pass |\n|---|---|\n";
  out << "| arcs | " << arcsPass << " of " << total << " |\n";
  out << "| stress | " << stressPass << " of " << total << " |\n";
  out << "| function | " << functionPass << " of " << total << " |\n";
  out << "| every check | " << allPass << " of " << total << " |\n";
  return out.str();
}

}  // namespace dc
