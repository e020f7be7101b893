#include "timing/stage_bench.h"

#include "deck/deck.h"
#include "jobs/jobs.h"
#include "jobs/tool.h"
#include "kit/liberty_parse.h"
#include "liberty/liberty.h"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>

namespace dc {

namespace {

std::string number(double value) { return spiceNumber(value); }

std::string format(const char* pattern, double value) {
  char text[64];
  std::snprintf(text, sizeof text, pattern, value);
  return text;
}

const char* edgeWord(bool rises) { return rises ? "rise" : "fall"; }

std::string shortName(const std::string& cell) {
  const auto cut = cell.find("__");
  return cut == std::string::npos ? cell : cell.substr(cut + 2);
}

bool isSupply(const std::string& port) {
  return port == "VGND" || port == "VNB" || port == "VPB" || port == "VPWR";
}

void writeText(const std::string& path, const std::string& text) {
  std::filesystem::create_directories(std::filesystem::path(path).parent_path());
  std::ofstream out(path, std::ios::binary);
  out << text;
  if (!out) throw StageError(path + ": cannot write");
}

bool contains(const std::vector<std::string>& list, const std::string& item) {
  return std::find(list.begin(), list.end(), item) != list.end();
}

}  // namespace

// THE STAGE LIST
std::string StageSpec::label() const {
  std::string text = shortName(driver) + " " + input + " > " + shortName(receiver) + " " + pin;
  if (!held.empty()) {
    text += " (";
    bool first = true;
    for (const auto& [name, high] : held) {
      text += (first ? "" : " ") + name + "=" + (high ? "1" : "0");
      first = false;
    }
    text += ")";
  }
  if (loadPf > 0) text += ", " + format("%g", loadPf * 1000) + " fF";
  return text;
}

namespace {

double listNumber(const toml::node* node, const std::string& what, const std::string& where) {
  std::optional<double> value;
  if (node && (node->is_floating_point() || node->is_integer())) value = node->value<double>();
  if (!value || !std::isfinite(*value)) throw StageError(where + ": " + what + " is not a number");
  return *value;
}

}  // namespace

StageList readStageList(const std::string& tomlPath, const std::string& library, const InputPins& inputsOf) {
  toml::table root;
  try {
    root = toml::parse_file(tomlPath);
  } catch (const toml::parse_error& error) {
    throw StageError(tomlPath + ": " + std::string(error.description()));
  }
  for (const auto& [key, value] : root)
    if (key != "slews_ns" && key != "receiver_load_pf" && key != "stage")
      throw StageError(tomlPath + ": unknown key " + std::string(key.str()));

  StageList list;
  const toml::array* slews = root["slews_ns"].as_array();
  if (!slews || slews->empty()) throw StageError(tomlPath + ": no slews_ns");
  for (const auto& node : *slews) {
    const double slew = listNumber(&node, "a slew", tomlPath);
    if (!(slew > 0)) throw StageError(tomlPath + ": the slew " + format("%g", slew) + " ns is not above zero");
    list.slewsNs.push_back(slew);
  }
  if (!root.contains("receiver_load_pf")) throw StageError(tomlPath + ": no receiver_load_pf");
  list.receiverLoadPf = listNumber(root.get("receiver_load_pf"), "receiver_load_pf", tomlPath);
  if (list.receiverLoadPf < 0) throw StageError(tomlPath + ": receiver_load_pf is negative");

  const toml::array* entries = root["stage"].as_array();
  if (!entries || entries->empty()) throw StageError(tomlPath + ": no [[stage]] entries");
  for (std::size_t i = 0; i < entries->size(); ++i) {
    const std::string where = tomlPath + ": stage " + std::to_string(i + 1);
    const toml::node* node = entries->get(i);
    const toml::table* table = node ? node->as_table() : nullptr;
    if (!table) throw StageError(where + " is not a table");
    for (const auto& [key, value] : *table)
      if (key != "driver" && key != "input" && key != "receiver" && key != "pin" && key != "held" && key != "load_pf" &&
          key != "delay_bound_pct" && key != "slew_bound_pct")
        throw StageError(where + ": unknown key " + std::string(key.str()));
    auto text = [&](const char* key) {
      const auto value = table->get_as<std::string>(key);
      if (!value || value->get().empty()) throw StageError(where + ": no " + key);
      return value->get();
    };

    StageSpec stage;
    stage.driver = library + "__" + text("driver");
    stage.input = text("input");
    stage.receiver = library + "__" + text("receiver");
    stage.pin = text("pin");
    if (!table->contains("load_pf")) throw StageError(where + ": no load_pf");
    stage.loadPf = listNumber(table->get("load_pf"), "load_pf", where);
    if (stage.loadPf < 0) throw StageError(where + ": load_pf is negative");
    for (const char* key : {"delay_bound_pct", "slew_bound_pct"}) {
      if (!table->contains(key)) throw StageError(where + ": no " + key);
      const double bound = listNumber(table->get(key), key, where) / 100;
      if (!(bound > 0)) throw StageError(where + ": " + key + " is not above zero");
      (std::string(key) == "delay_bound_pct" ? stage.delayBound : stage.slewBound) = bound;
    }
    const toml::table* held = table->get_as<toml::table>("held");
    if (!held) throw StageError(where + ": no held table");
    for (const auto& [key, value] : *held) {
      const auto high = value.value<bool>();
      if (!value.is_boolean() || !high)
        throw StageError(where + ": held " + std::string(key.str()) + " is not true or false");
      stage.held[std::string(key.str())] = *high;
    }

    // PINS OF THE TWO CELLS
    std::vector<std::string> driverInputs, receiverInputs;
    try {
      driverInputs = inputsOf(stage.driver);
      receiverInputs = inputsOf(stage.receiver);
    } catch (const std::exception& error) {
      throw StageError(where + ": " + error.what());
    }
    if (!contains(driverInputs, stage.input))
      throw StageError(where + ": " + stage.driver + " has no input " + stage.input);
    if (!contains(receiverInputs, stage.pin))
      throw StageError(where + ": " + stage.receiver + " has no input " + stage.pin);
    for (const auto& [name, high] : stage.held)
      if (name == stage.pin || !contains(receiverInputs, name))
        throw StageError(where + ": held " + name + " is not another input of " + stage.receiver);
    for (const auto& name : receiverInputs)
      if (name != stage.pin && !stage.held.count(name))
        throw StageError(where + ": held does not name " + stage.receiver + " input " + name);
    list.stages.push_back(stage);
  }
  return list;
}

// THE DRIVER'S ARC
DriverArc driverArc(const CellLogic& cell, const std::string& cellName, const std::string& input) {
  std::vector<DriverArc> arcs;
  for (const auto& [output, function] : cell.outputs) {
    DriverArc arc;
    arc.output = output;
    arc.states = sideStates(function, cell.inputs, input);
    if (!arc.states.empty()) arcs.push_back(arc);
  }
  if (arcs.size() != 1)
    throw StageError(cellName + ": " + std::to_string(arcs.size()) + " outputs follow " + input + ", not exactly one");
  DriverArc arc = arcs.front();
  arc.positive = arc.states.front().positive;
  for (const auto& state : arc.states)
    if (state.positive != arc.positive)
      throw StageError(cellName + " " + arc.output + " follows " + input +
                       " with either sense, and a non-unate driver is not handled");
  return arc;
}

// FIGURES AND THE BOUND
std::optional<StageFigures> settledStage(const std::map<std::string, double>& values, std::size_t k,
                                         bool outputRises, double vdd, double slewDerate) {
  if (!(slewDerate > 0)) throw StageError("the slew derate must be above zero");
  const std::string n = std::to_string(k);
  const auto v = values.find("v_" + n), d = values.find("d_" + n), s = values.find("s_" + n), f = values.find("f_" + n);
  if (v == values.end() || d == values.end() || s == values.end() || f == values.end()) return std::nullopt;
  for (double value : {v->second, d->second, s->second, f->second})
    if (!std::isfinite(value)) return std::nullopt;
  const double first = outputRises ? 0 : vdd, second = outputRises ? vdd : 0;
  if (std::fabs(v->second - first) > 0.1 * vdd || std::fabs(f->second - second) > 0.1 * vdd) return std::nullopt;
  if (!(s->second > 0)) return std::nullopt;
  return StageFigures{d->second * 1e9, s->second / slewDerate * 1e9};
}

StageVerdict judgeStagePoint(double staDelayNs, double spiceDelayNs, double staSlewNs, double spiceSlewNs,
                             double delayBound, double slewBound) {
  for (double value : {staDelayNs, spiceDelayNs, staSlewNs, spiceSlewNs})
    if (!std::isfinite(value)) throw StageError("a stage figure is not a finite number");
  if (!(spiceDelayNs > 0) || !(spiceSlewNs > 0))
    throw StageError("an ngspice delay of " + format("%g", spiceDelayNs) + " ns or slew of " +
                     format("%g", spiceSlewNs) + " ns gives no relative error");
  StageVerdict verdict;
  verdict.delayError = (staDelayNs - spiceDelayNs) / spiceDelayNs;
  verdict.slewError = (staSlewNs - spiceSlewNs) / spiceSlewNs;
  verdict.delayWithin = std::fabs(verdict.delayError) <= delayBound;
  verdict.slewWithin = std::fabs(verdict.slewError) <= slewBound;
  return verdict;
}

void pickSlowestState(StagePoint& point) {
  if (point.spice.empty() || point.spice.size() != point.states.size())
    throw StageError(std::to_string(point.spice.size()) + " ngspice figures for " +
                     std::to_string(point.states.size()) + " side states");
  std::size_t slowest = 0;
  for (std::size_t i = 0; i < point.spice.size(); ++i) {
    if (!std::isfinite(point.spice.at(i).delayNs)) throw StageError("an ngspice delay is not a finite number");
    if (point.spice.at(i).delayNs > point.spice.at(slowest).delayNs) slowest = i;
  }
  point.slowest = slowest;
}

// OPENSTA'S DRIVER STAGE
std::string stageReportName(std::size_t stage, bool inputRises, double slewNs) {
  return std::to_string(stage) + " " + edgeWord(inputRises) + " " + number(slewNs);
}

StaStage driverStage(const StaReport& report, const std::string& instance, const std::string& cell,
                     const StagePoint& point, const std::string& input) {
  const std::string where = "OpenSTA's report " + report.name;
  if (!report.found) throw StageError(where + ": no path");
  if (report.path.stages.empty()) throw StageError(where + ": a path without stages");
  const StaStage& first = report.path.stages.front();
  if (first.instance != instance)
    throw StageError(where + ": the path's first stage is " + first.instance + ", not the driver " + instance);
  if (first.cell != cell || first.inputPin != input || first.outputPin != point.output)
    throw StageError(where + ": the first stage is " + first.cell + " " + first.inputPin + " to " + first.outputPin +
                     ", not " + cell + " " + input + " to " + point.output);
  if (first.inputRises != point.inputRises || first.outputRises != point.outputRises)
    throw StageError(where + ": the driver's edges are " + first.inputPin + " " + edgeWord(first.inputRises) + " " +
                     first.outputPin + " " + edgeWord(first.outputRises) + ", not " + input + " " +
                     edgeWord(point.inputRises) + " " + point.output + " " + edgeWord(point.outputRises));
  // OpenSTA holds slews in single precision
  if (std::fabs(first.inputSlewNs - point.slewNs) > 1e-6)
    throw StageError(where + ": the driver's input slew is " + format("%.10g", first.inputSlewNs) + " ns, not " +
                     format("%g", point.slewNs) + " ns");
  if (!(first.loadPf > 0)) throw StageError(where + ": the driver's output has no load");
  if (!(first.outputSlewNs > 0)) throw StageError(where + ": the driver's output slew is not above zero");
  return first;
}

// CELLS THAT THE CORNER WITHHOLDS
StageCells withheldCells(const StageSpec& stage, const LibertyGroup& library, const PendingRows& rows,
                         const std::string& corner) {
  StageCells cells;
  std::vector<std::string> names{stage.driver};
  if (stage.receiver != stage.driver) names.push_back(stage.receiver);
  for (const auto& name : names) {
    if (library.child("cell", name)) continue;
    const std::string row = withholdingRow(rows, name, corner);
    if (row.empty()) cells.missing.push_back(name);
    else cells.notRun.push_back(shortName(name) + " (" + row + ")");
  }
  return cells;
}

// THE DECK
std::string stageDeck(const std::string& templateText, const StageCircuit& circuit, const std::vector<StageRun>& runs,
                      const std::string& source) {
  const std::string beginMark = "* FOR EACH RUN\n", endMark = "* END EACH RUN\n";
  const auto begin = templateText.find(beginMark), end = templateText.find(endMark);
  if (begin == std::string::npos || end == std::string::npos || end < begin)
    throw DeckError(source + ": no run block between '* FOR EACH RUN' and '* END EACH RUN'");
  const std::string runTemplate = templateText.substr(begin + beginMark.size(), end - begin - beginMark.size());
  const std::string deckTemplate =
      templateText.substr(0, begin) + "{{RUNS}}" + templateText.substr(end + endMark.size());
  const StageSpec& spec = circuit.spec;
  const KitHeader& th = circuit.thresholds;
  const double vdd = circuit.vdd;
  const std::string where = source + ": " + circuit.title;
  if (runs.empty()) throw StageError(where + ": no runs");

  // DRIVER AND RECEIVER
  const std::string stageNode = "stage_out";
  auto driverNode = [&](const std::string& port) {
    if (isSupply(port)) return nodeName(port);
    return port == circuit.output ? stageNode : "drv_" + nodeName(port);
  };
  auto receiverNode = [&](const std::string& port) {
    if (isSupply(port)) return nodeName(port);
    return port == spec.pin ? stageNode : "rcv_" + nodeName(port);
  };
  const auto& driverPorts = circuit.driver.ports;
  const auto& receiverPorts = circuit.receiver.ports;
  std::vector<std::string> sides;
  for (const auto& pin : circuit.driverInputs) {
    if (!contains(driverPorts, pin)) throw StageError(where + ": " + circuit.driver.name + " has no port " + pin);
    if (pin != spec.input) sides.push_back(pin);
  }
  for (const auto& pin : {spec.input, circuit.output})
    if (!contains(driverPorts, pin)) throw StageError(where + ": " + circuit.driver.name + " has no port " + pin);
  if (!contains(circuit.driverInputs, spec.input))
    throw StageError(where + ": " + spec.input + " is not among the driver's inputs");
  std::vector<std::string> receiverPins{spec.pin};
  for (const auto& [pin, high] : spec.held) receiverPins.push_back(pin);
  receiverPins.insert(receiverPins.end(), circuit.receiverOutputs.begin(), circuit.receiverOutputs.end());
  for (const auto& pin : receiverPins)
    if (!contains(receiverPorts, pin)) throw StageError(where + ": " + circuit.receiver.name + " has no port " + pin);

  std::ostringstream cells;
  cells << "xdrv";
  for (const auto& port : driverPorts) cells << " " << driverNode(port);
  cells << " " << circuit.driver.name << "\nxrcv";
  for (const auto& port : receiverPorts) cells << " " << receiverNode(port);
  cells << " " << circuit.receiver.name << "\n";

  // SOURCES AND LOADS
  auto sourceOf = [&](const std::string& pin) { return "v_drv_" + nodeName(pin); };
  std::ostringstream sources;
  for (const auto& pin : circuit.driverInputs)
    sources << sourceOf(pin) << " " << driverNode(pin) << " 0 pwl(0 0 1 0)\n";
  for (const auto& [pin, high] : spec.held)
    sources << "v_rcv_" << nodeName(pin) << " " << receiverNode(pin) << " 0 " << number(high ? vdd : 0) << "\n";
  std::ostringstream loads;
  if (spec.loadPf > 0) loads << "cload_stage " << stageNode << " 0 " << number(spec.loadPf * 1e-12) << "\n";
  if (circuit.receiverLoadPf > 0)
    for (const auto& pin : circuit.receiverOutputs)
      loads << "cload_rcv_" << nodeName(pin) << " " << receiverNode(pin) << " 0 "
            << number(circuit.receiverLoadPf * 1e-12) << "\n";

  // RUN BLOCKS
  std::ostringstream blocks;
  for (std::size_t k = 0; k < runs.size(); ++k) {
    const StageRun& run = runs.at(k);
    std::vector<std::string> named;
    for (const auto& [pin, high] : run.state.inputs) named.push_back(pin);
    if (named != sides)
      throw StageError(where + ": run " + run.label + " does not set exactly the driver's side inputs");

    BenchPoint point;
    point.inputRises = run.inputRises;
    point.slewNs = run.slewNs;
    point.loadPf = 1;   // edgeTimes asks for a load above zero and does not use it
    point.settleNs = stageSettleNs;
    point.windowScale = run.windowScale;
    point.label = run.label;
    const EdgeTimes t = edgeTimes(point, th);
    const int pieces = rampPieces(t);
    const double from = run.inputRises ? 0 : vdd, to = run.inputRises ? vdd : 0;
    std::ostringstream alters;
    alters << "alter @" << sourceOf(spec.input) << "[pwl] = [ 0 " << number(from);
    for (int n = 0; n <= pieces; ++n)
      alters << " " << number(t.edgeStart + t.edgeFull * n / pieces) << " "
             << number(n == pieces ? to : from + (to - from) * n / pieces);
    alters << " ]";
    for (const auto& [pin, high] : run.state.inputs)
      alters << "\nalter @" << sourceOf(pin) << "[pwl] = [ 0 " << number(high ? vdd : 0) << " 1 "
             << number(high ? vdd : 0) << " ]";

    const double slewFirst = run.outputRises ? th.slewLowerRise * vdd : th.slewUpperFall * vdd;
    const double slewSecond = run.outputRises ? th.slewUpperRise * vdd : th.slewLowerFall * vdd;
    const std::map<std::string, std::string> values{
        {"K", std::to_string(k)},
        {"LABEL", run.label},
        {"ALTERS", alters.str()},
        {"TSTEP", number(t.maxStep / 10)},
        {"TSTOP", number(t.stop)},
        {"TMAX", number(t.maxStep)},
        {"TEDGE", number(t.edgeStart)},
        {"TFINAL", number(t.stop - t.maxStep / 10)},
        {"INPUT", driverNode(spec.input)},
        {"OUTPUT", stageNode},
        {"IN_EDGE", edgeWord(run.inputRises)},
        {"OUT_EDGE", edgeWord(run.outputRises)},
        {"IN_THRESHOLD", number((run.inputRises ? th.inputRise : th.inputFall) * vdd)},
        {"OUT_THRESHOLD", number((run.outputRises ? th.outputRise : th.outputFall) * vdd)},
        {"SLEW_FIRST", number(slewFirst)},
        {"SLEW_SECOND", number(slewSecond)},
    };
    blocks << fillTemplate(runTemplate, values, source + " run block");
  }

  std::string netlists = ".include \"" + circuit.driverNetlist + "\"\n";
  if (circuit.receiverNetlist != circuit.driverNetlist) netlists += ".include \"" + circuit.receiverNetlist + "\"\n";
  const std::map<std::string, std::string> values{
      {"TITLE", circuit.title},
      {"MODEL_LIBRARY", circuit.modelsPath},
      {"PROCESS", circuit.process},
      {"MODELS", modelSection(circuit.modelsPath, circuit.process)},
      {"NETLISTS", netlists},
      {"TEMP", number(circuit.tempC)},
      {"VDD", number(vdd)},
      {"OPTIONS", circuit.options},
      {"CELLS", cells.str()},
      {"SOURCES", sources.str()},
      {"LOADS", loads.str()},
      {"RUNS", blocks.str()},
  };
  return fillTemplate(deckTemplate, values, source);
}

// JUDGEMENT
void judgeStagePoints(StageBenchResult& result, const StageList& list) {
  for (auto& point : result.points) {
    const StageSpec& stage = list.stages.at(point.stage);
    pickSlowestState(point);
    const StageFigures& slowest = point.spice.at(point.slowest);
    point.verdict = judgeStagePoint(point.staDelayNs, slowest.delayNs, point.staSlewNs, slowest.slewNs,
                                    stage.delayBound, stage.slewBound);
    if (point.verdict.passes()) continue;
    std::string line = "stage " + std::to_string(point.stage + 1) + " " + stage.label() + ": " + stage.input + " " +
                       edgeWord(point.inputRises) + " at " + format("%g", point.slewNs) + " ns:";
    if (!point.verdict.delayWithin)
      line += " delay STA " + format("%.4f", point.staDelayNs) + " ns against ngspice " +
              format("%.4f", slowest.delayNs) + " ns, " + format("%+.2f %%", 100 * point.verdict.delayError) +
              ", past its " + format("%g", 100 * stage.delayBound) + " %;";
    if (!point.verdict.slewWithin)
      line += " slew STA " + format("%.4f", point.staSlewNs) + " ns against ngspice " +
              format("%.4f", slowest.slewNs) + " ns, " + format("%+.2f %%", 100 * point.verdict.slewError) +
              ", past its " + format("%g", 100 * stage.slewBound) + " %;";
    line.pop_back();
    result.failures.push_back(line);
  }
}

// THE RUN
namespace {

std::string instanceName(std::size_t stage, const char* role) { return "s" + std::to_string(stage + 1) + "_" + role; }
std::string inputPort(std::size_t stage) { return "a" + std::to_string(stage + 1); }
std::string outputNet(std::size_t stage) { return "s" + std::to_string(stage + 1) + "_out"; }
std::string outputPort(std::size_t stage, const std::string& pin) {
  return "z" + std::to_string(stage + 1) + "_" + nodeName(pin);
}

// Every stage that runs side by side in one module for OpenSTA
std::string stagesVerilog(const StageList& list, const std::vector<StageOutcome>& outcomes, const LibraryLogic& logic,
                          const std::map<std::size_t, DriverArc>& arcs) {
  std::vector<std::string> inputs, outputs;
  std::ostringstream body;
  for (const auto& outcome : outcomes) {
    if (!outcome.ran) continue;
    const std::size_t i = outcome.index;
    const StageSpec& stage = list.stages.at(i);
    const DriverArc& arc = arcs.at(i);
    const CellLogic& driver = logic.at(stage.driver);
    const CellLogic& receiver = logic.at(stage.receiver);
    inputs.push_back(inputPort(i));
    body << "  wire " << outputNet(i) << ";\n";

    // The driver's side inputs take its first state: the library holds the slowest
    // state of each arc, so OpenSTA's figures do not depend on which
    std::map<std::string, std::string> pins{{stage.input, inputPort(i)}, {arc.output, outputNet(i)}};
    for (const auto& [pin, high] : arc.states.front().inputs) pins[pin] = high ? "1'b1" : "1'b0";
    for (const auto& [pin, function] : driver.outputs)
      if (!pins.count(pin)) pins[pin] = "";
    body << "  " << stage.driver << " " << instanceName(i, "drv") << " (";
    bool first = true;
    for (const auto& [pin, net] : pins) {
      body << (first ? "" : ", ") << "." << pin << "(" << net << ")";
      first = false;
    }
    body << ");\n";

    pins = {{stage.pin, outputNet(i)}};
    for (const auto& [pin, high] : stage.held) pins[pin] = high ? "1'b1" : "1'b0";
    for (const auto& [pin, function] : receiver.outputs) {
      pins[pin] = outputPort(i, pin);
      outputs.push_back(outputPort(i, pin));
    }
    body << "  " << stage.receiver << " " << instanceName(i, "rcv") << " (";
    first = true;
    for (const auto& [pin, net] : pins) {
      body << (first ? "" : ", ") << "." << pin << "(" << net << ")";
      first = false;
    }
    body << ");\n";
  }
  std::ostringstream out;
  out << "// The stages of the stage bench, side by side\nmodule stages (";
  std::vector<std::string> ports = inputs;
  ports.insert(ports.end(), outputs.begin(), outputs.end());
  for (std::size_t p = 0; p < ports.size(); ++p) out << (p ? ", " : "") << ports[p];
  out << ");\n";
  for (const auto& port : inputs) out << "  input " << port << ";\n";
  for (const auto& port : outputs) out << "  output " << port << ";\n";
  out << body.str() << "endmodule\n";
  return out.str();
}

struct PlannedRun {
  std::size_t point, state;
};

}  // namespace

StageBenchResult runStageBench(const StageBenchOptions& options, std::ostream& log) {
  StageBenchResult result;
  const Mission& mission = options.mission;
  const StageList& list = options.list;
  const LibertyGroup library = readLibertyFile(options.libraryPath);
  const LibraryLogic logic = libraryLogic(library);
  const KitHeader header = readHeader(library, options.libraryPath);
  const PendingRows rows = readPendingRows(options.pendingText);
  const double vdd = mission.operating.vdd;

  // STAGES THAT THE CORNER WITHHOLDS
  std::map<std::size_t, DriverArc> arcs;
  for (std::size_t i = 0; i < list.stages.size(); ++i) {
    const StageSpec& stage = list.stages[i];
    StageOutcome outcome;
    outcome.index = i;
    const StageCells cells = withheldCells(stage, library, rows, mission.name);
    for (const auto& cell : cells.missing)
      result.failures.push_back("stage " + std::to_string(i + 1) + " " + stage.label() + " needs " + cell +
                                ", which " + options.libraryPath + " lacks and no row of signoff/pending withholds");
    if (!cells.notRun.empty()) {
      outcome.notRun = "the corner withholds";
      for (std::size_t c = 0; c < cells.notRun.size(); ++c) outcome.notRun += (c ? ", " : " ") + cells.notRun[c];
    }
    outcome.ran = cells.missing.empty() && cells.notRun.empty();
    result.stages.push_back(outcome);
    if (!outcome.ran) continue;

    // POINTS: each driver input edge at each slew
    const DriverArc arc = driverArc(logic.at(stage.driver), stage.driver, stage.input);
    arcs[i] = arc;
    for (bool rises : {true, false})
      for (double slew : list.slewsNs) {
        StagePoint point;
        point.stage = i;
        point.inputRises = rises;
        point.outputRises = arc.positive == rises;
        point.slewNs = slew;
        point.output = arc.output;
        point.states = arc.states;
        result.points.push_back(point);
      }
  }
  if (result.points.empty()) return result;

  // OPENSTA
  std::filesystem::create_directories(options.workDir);
  const std::string verilog = options.workDir + "/stages.v";
  writeText(verilog, stagesVerilog(list, result.stages, logic, arcs));
  std::ostringstream slews, loads, requests;
  for (double slew : list.slewsNs) slews << " " << number(slew);
  for (const auto& [i, arc] : arcs) {
    requests << " {" << i + 1 << " " << inputPort(i) << " " << instanceName(i, "drv") << "/" << arc.output << "}";
    if (list.stages.at(i).loadPf > 0) loads << " {" << outputNet(i) << " " << number(list.stages.at(i).loadPf) << "}";
  }
  const std::string settings = options.workDir + "/stages.sta.tcl";
  writeText(settings, "set lib_file " + std::filesystem::absolute(options.libraryPath).string() +
                          "\nset netlist_file " + std::filesystem::absolute(verilog).string() +
                          "\nset top stages\nset slews {" + slews.str() + " }\nset receiver_load " +
                          number(list.receiverLoadPf) + "\nset net_loads {" + loads.str() + " }\nset requests {" +
                          requests.str() + " }\nsource " + std::filesystem::absolute(options.staScript).string() +
                          "\n");
  const std::string staLog = options.workDir + "/stages.sta.log";
  const std::string report =
      runTool(options.sta + " -no_init -no_splash -exit " + shellQuoted(settings), staLog, "OpenSTA on the stages");
  for (const auto& line : complaints(report)) result.failures.push_back("OpenSTA says: " + line);
  std::map<std::string, StaReport> reports;
  for (const auto& sta : parseStaReports(report, staLog))
    if (!reports.emplace(sta.name, sta).second) throw StageError(staLog + ": two reports " + sta.name);
  for (auto& point : result.points) {
    const StageSpec& stage = list.stages.at(point.stage);
    const std::string name = stageReportName(point.stage + 1, point.inputRises, point.slewNs);
    const auto found = reports.find(name);
    if (found == reports.end()) throw StageError(staLog + ": no report " + name);
    const StaStage sta = driverStage(found->second, instanceName(point.stage, "drv"), stage.driver, point, stage.input);
    point.staDelayNs = sta.delayNs;
    point.staSlewNs = sta.outputSlewNs;
    point.staLoadPf = sta.loadPf;
    reports.erase(found);
  }
  if (!reports.empty()) throw StageError(staLog + ": a report that no stage asked for, " + reports.begin()->first);

  // NGSPICE RUNS, DECKS OF ONE STAGE EACH
  std::map<std::size_t, StageCircuit> circuits;
  for (const auto& [i, arc] : arcs) {
    const StageSpec& stage = list.stages.at(i);
    StageCircuit circuit;
    circuit.title = "stage " + std::to_string(i + 1) + " of " + options.listPath + " at " + mission.name + ": " +
                    stage.label();
    circuit.modelsPath = options.kit.models;
    circuit.process = mission.operating.process;
    circuit.tempC = mission.operating.tempC;
    circuit.vdd = vdd;
    circuit.options = options.spiceOptions;
    for (const auto* cell : {&stage.driver, &stage.receiver}) {
      const std::string path = std::filesystem::absolute(options.netlistDir + "/" + *cell + ".sp").string();
      if (!std::filesystem::exists(path)) throw StageError("no characterised subcircuit " + path);
      (cell == &stage.driver ? circuit.driverNetlist : circuit.receiverNetlist) = path;
    }
    circuit.driver = readSubckt(options.kit.spice, stage.driver);
    circuit.receiver = readSubckt(options.kit.spice, stage.receiver);
    circuit.spec = stage;
    circuit.output = arc.output;
    circuit.driverInputs = logic.at(stage.driver).inputs;
    for (const auto& [pin, function] : logic.at(stage.receiver).outputs) circuit.receiverOutputs.push_back(pin);
    circuit.receiverLoadPf = list.receiverLoadPf;
    circuit.thresholds = header;
    circuits[i] = circuit;
  }
  const std::string templateText = readText(options.deckTemplate);
  PoolOptions poolOptions;
  poolOptions.runRoot = options.runRoot;
  poolOptions.workers = std::max(1, options.workers);
  poolOptions.cacheRoot = options.cacheRoot;
  const int retries = 2;
  const double widen = 4;
  const std::size_t runsPerDeck = 6;

  std::vector<PlannedRun> planned;
  for (std::size_t p = 0; p < result.points.size(); ++p) {
    result.points[p].spice.assign(result.points[p].states.size(), StageFigures{std::nan(""), std::nan("")});
    for (std::size_t s = 0; s < result.points[p].states.size(); ++s) planned.push_back({p, s});
  }
  result.transients = planned.size();
  std::vector<std::size_t> pending(planned.size());
  for (std::size_t i = 0; i < pending.size(); ++i) pending[i] = i;
  for (int pass = 0; pass <= retries && !pending.empty(); ++pass) {
    const double scale = std::pow(widen, pass);
    std::vector<Job> jobs;
    std::vector<std::vector<std::size_t>> jobRuns;
    for (std::size_t first = 0; first < pending.size();) {
      std::vector<std::size_t> chunk;
      const std::size_t stage = result.points.at(planned.at(pending[first]).point).stage;
      for (; first < pending.size() && chunk.size() < runsPerDeck; ++first) {
        if (result.points.at(planned.at(pending[first]).point).stage != stage) break;
        chunk.push_back(pending[first]);
      }
      std::vector<StageRun> runs;
      Job job;
      for (std::size_t k = 0; k < chunk.size(); ++k) {
        const PlannedRun& plan = planned.at(chunk[k]);
        const StagePoint& point = result.points.at(plan.point);
        StageRun run;
        run.inputRises = point.inputRises;
        run.outputRises = point.outputRises;
        run.slewNs = point.slewNs;
        run.state = point.states.at(plan.state);
        run.windowScale = scale;
        run.label = list.stages.at(stage).label() + ": " + list.stages.at(stage).input + " " +
                    edgeWord(point.inputRises) + " at " + number(point.slewNs) + " ns, " + run.state.label();
        runs.push_back(run);
        for (const char* name : {"v_", "d_", "s_", "f_"}) job.expected.push_back(name + std::to_string(k));
      }
      job.name = (pass ? "wider-" + std::to_string(pass) + "-" : std::string()) + "stage" + std::to_string(stage + 1) +
                 "-" + std::to_string(jobs.size());
      job.deckText = stageDeck(templateText, circuits.at(stage), runs, options.deckTemplate);
      job.baseDir = ".";
      job.allowMissing = true;
      jobs.push_back(job);
      jobRuns.push_back(chunk);
    }

    log << "stage bench at " << mission.name << ": " << pending.size() << " transients in " << jobs.size() << " decks"
        << (pass ? ", windows widened " + format("%g", scale) + " times" : "") << "\n"
        << std::flush;
    Pool pool(poolOptions);
    const std::vector<JobResult> results = pool.run(jobs);

    // RESULTS, WITH THE DRIVER'S OUTPUT LEVELS BEFORE AND AFTER
    std::vector<std::size_t> again;
    for (std::size_t j = 0; j < jobs.size(); ++j) {
      const JobResult& done = results.at(j);
      const std::vector<std::size_t>& chunk = jobRuns.at(j);
      if (!done.ok) throw StageError("stage deck " + jobs.at(j).name + " failed: " + done.error);
      for (std::size_t k = 0; k < chunk.size(); ++k) {
        const PlannedRun& plan = planned.at(chunk.at(k));
        StagePoint& point = result.points.at(plan.point);
        if (const auto figures = settledStage(done.values, k, point.outputRises, vdd, header.slewDerate)) {
          point.spice.at(plan.state) = *figures;
          continue;
        }
        if (pass == retries)
          throw StageError("stage " + std::to_string(point.stage + 1) + " " + list.stages.at(point.stage).label() +
                           ", " + list.stages.at(point.stage).input + " " + edgeWord(point.inputRises) + " at " +
                           format("%g", point.slewNs) + " ns [" + point.states.at(plan.state).label() +
                           "]: the driver's output did not settle after " + std::to_string(retries) +
                           " wider windows, deck " + jobs.at(j).name + " in " + options.runRoot);
        again.push_back(chunk.at(k));
      }
    }
    pending = again;
  }
  judgeStagePoints(result, list);
  return result;
}

// REPORTS
namespace {

std::string stateText(const SideState& state) {
  const std::string text = state.label();
  return text.empty() ? "none" : text;
}

std::string edgeText(const StageSpec& stage, const StagePoint& point) {
  return stage.input + " " + edgeWord(point.inputRises) + ", " + point.output + " " + edgeWord(point.outputRises);
}

}  // namespace

std::string stagesReport(const StageBenchResult& result, const StageBenchOptions& options,
                         const std::string& command) {
  const StageList& list = options.list;
  std::ostringstream out;
  out << "# Stage bench at " << options.mission.name << "\n\n"
      << "OpenSTA's delay and output slew of a driver cell on " << options.libraryPath
      << " against ngspice, where the driver drives one input pin of a real receiver cell. Both cells are the "
      << "characterised subcircuits in " << options.netlistDir << ". The driver's input is ramped in both "
      << "directions at each slew, given from threshold to threshold as OpenSTA's input transition is. Every "
      << "receiver output carries " << format("%g", list.receiverLoadPf * 1000) << " fF, and a stage's own load, "
      << "where it has one, is placed on the driver's output net besides the receiver pin. The driver is simulated "
      << "under every side state under which its output follows the input (" << result.transients
      << " transients in all), and OpenSTA is compared with the slowest state. Each stage has its own bounds on "
      << "the delay and slew errors, as shares of ngspice's figures, in " << options.listPath << ".\n\n"
      << "Made by `" << command << "`." << (options.run.empty() ? "" : " " + options.run) << "\n\n";

  out << "| Stage | Driver edge | Slew (ns) | States simulated | Slowest state | OpenSTA load (fF) | "
         "ngspice delay (ps) | STA delay (ps) | Error | ngspice slew (ps) | STA slew (ps) | Error | Verdict |\n"
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
  for (const auto& point : result.points) {
    const StageSpec& stage = list.stages.at(point.stage);
    const bool judged = point.slowest < point.spice.size() && std::isfinite(point.spice[point.slowest].delayNs);
    out << "| " << point.stage + 1 << ": " << stage.label() << " | " << edgeText(stage, point) << " | "
        << format("%g", point.slewNs) << " | " << point.states.size() << " | "
        << (judged ? stateText(point.states.at(point.slowest)) : std::string()) << " | "
        << format("%.2f", point.staLoadPf * 1000) << " | ";
    if (judged) {
      const StageFigures& slowest = point.spice.at(point.slowest);
      out << format("%.1f", slowest.delayNs * 1000) << " | " << format("%.1f", point.staDelayNs * 1000) << " | "
          << format("%+.1f %%", 100 * point.verdict.delayError) << " | " << format("%.1f", slowest.slewNs * 1000)
          << " | " << format("%.1f", point.staSlewNs * 1000) << " | "
          << format("%+.1f %%", 100 * point.verdict.slewError) << " | "
          << (point.verdict.passes() ? "pass"
                                     : !point.verdict.delayWithin && !point.verdict.slewWithin ? "MISS delay and slew"
                                       : !point.verdict.delayWithin                            ? "MISS delay"
                                                                                               : "MISS slew")
          << " |\n";
    } else {
      out << " | | | | | | not simulated |\n";
    }
  }

  out << "\n## Stages not run\n\n";
  bool any = false;
  for (const auto& outcome : result.stages) {
    if (outcome.ran) continue;
    any = true;
    out << "- Stage " << outcome.index + 1 << ", " << list.stages.at(outcome.index).label() << ": "
        << (outcome.notRun.empty() ? "a cell is missing from the library" : outcome.notRun) << ".\n";
  }
  if (!any) out << "Every stage was run.\n";

  out << "\n## Verdict\n\n";
  if (result.failures.empty()) out << "Every point lies within both bounds.\n";
  for (const auto& failure : result.failures) out << "- FAIL: " << failure << "\n";
  return out.str();
}

std::string stagesTable(const StageBenchResult& result, const StageList& list, const std::string& corner) {
  std::ostringstream out;
  out << "corner\tstage\tdriver\tinput\treceiver\tpin\tload_pf\tinput_edge\toutput\toutput_edge\tslew_ns\tstates\t"
         "slowest_state\tsta_load_pf\tspice_delay_ns\tsta_delay_ns\tdelay_error_pct\tspice_slew_ns\tsta_slew_ns\t"
         "slew_error_pct\tverdict\n";
  for (const auto& outcome : result.stages) {
    if (outcome.ran) continue;
    const StageSpec& stage = list.stages.at(outcome.index);
    out << corner << "\t" << outcome.index + 1 << "\t" << shortName(stage.driver) << "\t" << stage.input << "\t"
        << shortName(stage.receiver) << "\t" << stage.pin << "\t" << number(stage.loadPf)
        << "\t\t\t\t\t0\t\t\t\t\t\t\t\t\tnot run: " << (outcome.notRun.empty() ? "missing cell" : outcome.notRun)
        << "\n";
  }
  for (const auto& point : result.points) {
    const StageSpec& stage = list.stages.at(point.stage);
    if (point.slowest >= point.spice.size() || !std::isfinite(point.spice[point.slowest].delayNs)) continue;
    const StageFigures& slowest = point.spice.at(point.slowest);
    out << corner << "\t" << point.stage + 1 << "\t" << shortName(stage.driver) << "\t" << stage.input << "\t"
        << shortName(stage.receiver) << "\t" << stage.pin << "\t" << number(stage.loadPf) << "\t"
        << edgeWord(point.inputRises) << "\t" << point.output << "\t" << edgeWord(point.outputRises) << "\t"
        << number(point.slewNs) << "\t" << point.states.size() << "\t" << stateText(point.states.at(point.slowest))
        << "\t" << format("%.6f", point.staLoadPf) << "\t" << format("%.6f", slowest.delayNs) << "\t"
        << format("%.6f", point.staDelayNs) << "\t" << format("%.3f", 100 * point.verdict.delayError) << "\t"
        << format("%.6f", slowest.slewNs) << "\t" << format("%.6f", point.staSlewNs) << "\t"
        << format("%.3f", 100 * point.verdict.slewError) << "\t" << (point.verdict.passes() ? "pass" : "MISS")
        << "\n";
  }
  return out.str();
}

}  // namespace dc
