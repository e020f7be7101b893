#include "timing/netlist.h"

#include <nlohmann/json.hpp>

#include <algorithm>
#include <functional>
#include <set>

namespace dc {

int Netlist::net(const std::string& port) const {
  auto found = portNet.find(port);
  if (found == portNet.end()) throw NetlistError(top + " has no port " + port);
  return found->second;
}

std::vector<std::string> Netlist::cellTypes() const {
  std::set<std::string> types;
  for (const auto& cell : cells) types.insert(cell.type);
  return {types.begin(), types.end()};
}

namespace {

int bitNet(const nlohmann::json& bit, const std::string& where) {
  if (bit.is_number_integer()) return bit.get<int>();
  if (bit.is_string() && bit.get<std::string>() == "0") return constZero;
  if (bit.is_string() && bit.get<std::string>() == "1") return constOne;
  throw NetlistError(where + ": bit " + bit.dump() + " is neither a net nor 0 or 1");
}

// A bus bit's name from its place in Yosys's list, lowest bit first unless the bus counts up
std::string bitName(const std::string& name, const nlohmann::json& entry, std::size_t bits, std::size_t place) {
  if (bits == 1 && !entry.contains("offset")) return name;
  const long offset = entry.value("offset", 0L);
  const bool upto = entry.value("upto", 0) != 0;
  const long index = upto ? offset + static_cast<long>(bits - 1 - place) : offset + static_cast<long>(place);
  return name + "[" + std::to_string(index) + "]";
}

}  // namespace

Netlist parseYosysJson(const std::string& text, const std::string& top, const std::string& source) {
  nlohmann::json document;
  try {
    document = nlohmann::json::parse(text);
  } catch (const nlohmann::json::exception& error) {
    throw NetlistError(source + ": not JSON: " + error.what());
  }
  if (!document.contains("modules") || !document["modules"].is_object())
    throw NetlistError(source + ": no modules, so not a netlist that Yosys wrote");
  if (!document["modules"].contains(top)) throw NetlistError(source + ": no module " + top);
  const nlohmann::json& module = document["modules"][top];

  Netlist netlist;
  netlist.top = top;
  try {
    // PORTS, ONE NAME A BIT
    // Yosys lists ports in declaration order, so bus bits keep their index order
    for (const auto& [name, port] : module.at("ports").items()) {
      const auto& bits = port.at("bits");
      const std::string direction = port.at("direction").get<std::string>();
      if (direction != "input" && direction != "output")
        throw NetlistError(source + ": port " + name + " is " + direction + ", not input or output");
      for (std::size_t i = 0; i < bits.size(); ++i) {
        const std::string bit = bitName(name, port, bits.size(), i);
        netlist.portNet[bit] = bitNet(bits[i], source + " port " + bit);
        (direction == "input" ? netlist.inputs : netlist.outputs).push_back(bit);
      }
    }

    // CELLS
    for (const auto& [name, cell] : module.at("cells").items()) {
      NetlistCell entry;
      entry.name = name;
      entry.type = cell.at("type").get<std::string>();
      if (!entry.type.empty() && entry.type[0] == '$')
        throw NetlistError(source + ": cell " + name + " is Yosys's own " + entry.type + ", not a library cell");
      for (const auto& [pin, bits] : cell.at("connections").items()) {
        if (bits.empty()) continue;   // a pin left open, as .Y()
        if (bits.size() != 1)
          throw NetlistError(source + ": pin " + name + "/" + pin + " has " + std::to_string(bits.size()) + " bits");
        entry.pins[pin] = bitNet(bits[0], source + " pin " + name + "/" + pin);
      }
      netlist.cells.push_back(entry);
    }

    // NET NAMES, PUBLIC FIRST
    for (const auto& [name, net] : module.at("netnames").items()) {
      const bool hidden = net.contains("hide_name") && net["hide_name"].get<int>() != 0;
      const auto& bits = net.at("bits");
      for (std::size_t i = 0; i < bits.size(); ++i) {
        if (!bits[i].is_number_integer()) continue;
        const int id = bits[i].get<int>();
        auto found = netlist.netNames.find(id);
        if (found == netlist.netNames.end() || (!hidden && found->second.rfind("_", 0) == 0))
          netlist.netNames[id] = hidden ? "_n" + std::to_string(id) : bitName(name, net, bits.size(), i);
      }
    }
  } catch (const nlohmann::json::exception& error) {
    throw NetlistError(source + ": module " + top + " is not as Yosys writes it: " + error.what());
  }
  return netlist;
}

LibraryLogic libraryLogic(const LibertyGroup& library) {
  LibraryLogic logic;
  for (const LibertyGroup* cell : library.children("cell")) {
    if (cell->names.empty()) continue;
    CellLogic entry;
    for (const LibertyGroup* pin : cell->children("pin")) {
      const std::string* direction = pin->find("direction");
      if (!direction || pin->names.empty()) continue;
      if (*direction == "input") entry.inputs.push_back(pin->names[0]);
      if (*direction == "output") {
        const std::string* function = pin->find("function");
        if (!function)
          throw NetlistError(cell->names[0] + " pin " + pin->names[0] + " is an output without a function");
        entry.outputs.emplace(pin->names[0], BoolFunction::parse(*function));
      }
    }
    logic[cell->names[0]] = entry;
  }
  return logic;
}

std::map<int, bool> evaluate(const Netlist& netlist, const LibraryLogic& logic,
                             const std::map<std::string, bool>& inputs) {
  std::map<int, bool> value{{constZero, false}, {constOne, true}};
  for (const auto& port : netlist.inputs) {
    auto given = inputs.find(port);
    if (given == inputs.end()) throw NetlistError(netlist.top + ": input " + port + " has no value");
    value[netlist.net(port)] = given->second;
  }

  // DRIVERS
  std::map<int, std::size_t> driver;
  for (std::size_t i = 0; i < netlist.cells.size(); ++i) {
    const auto& cell = netlist.cells[i];
    auto found = logic.find(cell.type);
    if (found == logic.end()) throw NetlistError(cell.name + ": the library has no logic for " + cell.type);
    for (const auto& [pin, function] : found->second.outputs) {
      auto connected = cell.pins.find(pin);
      if (connected == cell.pins.end()) continue;   // an output left open
      const int net = connected->second;
      if (value.count(net) || !driver.emplace(net, i).second)
        throw NetlistError(netlist.top + ": net " + std::to_string(net) + " is driven twice, at " + cell.name);
    }
  }

  // EVALUATION IN TOPOLOGICAL ORDER
  std::vector<int> state(netlist.cells.size(), 0);   // 0 new, 1 on the stack, 2 done
  std::function<void(std::size_t)> visit = [&](std::size_t i) {
    if (state[i] == 2) return;
    const auto& cell = netlist.cells[i];
    if (state[i] == 1) throw NetlistError(netlist.top + ": a loop runs through " + cell.name);
    state[i] = 1;
    const CellLogic& cellLogic = logic.at(cell.type);
    std::map<std::string, bool> pins;
    for (const auto& pin : cellLogic.inputs) {
      auto connected = cell.pins.find(pin);
      if (connected == cell.pins.end()) throw NetlistError(cell.name + ": input " + pin + " is open");
      const int net = connected->second;
      if (!value.count(net)) {
        auto source = driver.find(net);
        if (source == driver.end())
          throw NetlistError(cell.name + ": input " + pin + " is on a net that nothing drives");
        visit(source->second);
      }
      pins[pin] = value.at(net);
    }
    for (const auto& [pin, function] : cellLogic.outputs) {
      auto connected = cell.pins.find(pin);
      if (connected != cell.pins.end()) value[connected->second] = function.eval(pins);
    }
    state[i] = 2;
  };
  for (std::size_t i = 0; i < netlist.cells.size(); ++i) visit(i);
  for (const auto& port : netlist.outputs)
    if (!value.count(netlist.net(port))) throw NetlistError(netlist.top + ": output " + port + " is not driven");
  return value;
}

}  // namespace dc
