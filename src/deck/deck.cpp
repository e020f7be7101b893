#include "deck/deck.h"

#include "measure/measure.h"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <optional>
#include <regex>
#include <set>
#include <sstream>

namespace dc {

namespace {

// Time at the starting level before the measured edge; the run starts at the DC operating point
constexpr double leadNs = 0.1;


// Steps per window from the measured edge to the stop time
constexpr double stepsPerWindow = 100.0;

// Most pieces of the input ramp, each a breakpoint
constexpr int rampPiecesMost = 50;

std::string number(double value) { return spiceNumber(value); }
std::string lower(std::string text) { return nodeName(std::move(text)); }

std::string sourceName(const std::string& pin) { return "v_" + lower(pin); }
std::string loadName(const std::string& pin) { return "cload_" + lower(pin); }

std::string constantPwl(double level) { return "0 " + number(level) + " 1 " + number(level); }

}  // namespace

std::string readText(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw DeckError(path + ": cannot read");
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

std::string netlistKindName(NetlistKind kind) { return kind == NetlistKind::Plain ? "plain" : "extracted"; }

std::string netlistKindDescription(NetlistKind kind) {
  return kind == NetlistKind::Plain ? "the kit's SPICE netlist, without layout parasitics"
                                    : "magic's C-only extraction of the kit's layout (duty-corner extract)";
}

NetlistKind parseNetlistKind(const std::string& name, const std::string& where) {
  if (name == "plain") return NetlistKind::Plain;
  if (name == "extracted") return NetlistKind::Extracted;
  throw DeckError(where + ": the netlist kind is plain or extracted, not \"" + name + "\"");
}

std::string netlistKindLine(NetlistKind kind) { return "netlist kind: " + netlistKindName(kind); }

NetlistKind netlistKindOf(const std::string& netlistText, const std::string& source) {
  const std::string lead = "* netlist kind: ";
  std::istringstream in(netlistText);
  std::optional<NetlistKind> found;
  for (std::string line; std::getline(in, line);) {
    if (line.compare(0, lead.size(), lead) != 0) continue;
    if (found) throw DeckError(source + ": names its netlist kind more than once");
    std::string name = line.substr(lead.size());
    name.erase(name.find_last_not_of(" \t\r") + 1);
    found = parseNetlistKind(name, source);
  }
  if (!found) throw DeckError(source + ": names no netlist kind (a line \"" + lead + "plain\" or \"" + lead +
                              "extracted\"); write it with duty-corner age");
  return *found;
}

std::string agedSubckt(const KitSubckt& subckt, NetlistKind kind,
                       const std::function<double(const KitDevice&)>& shiftOf,
                       const std::vector<std::string>& commentLines) {
  std::ostringstream out;
  out << "* " << netlistKindLine(kind) << "\n";
  for (const auto& line : commentLines) out << "* " << line << "\n";
  out << ".subckt " << subckt.name;
  for (const auto& port : subckt.ports) out << " " << port;
  out << "\n";
  for (const auto& device : subckt.devices) {
    std::string gate = device.gate;
    if (device.isPfet()) {
      gate = device.name + "_nbti";
      out << "Vnbti_" << device.name << " " << gate << " " << device.gate << " DC " << number(shiftOf(device))
          << "\n";
    }
    out << device.name << " " << device.drain << " " << gate << " " << device.source << " " << device.bulk << " "
        << device.model;
    if (!device.parameters.empty()) out << " " << device.parameters;
    out << "\n";
  }
  // Parasitic capacitors stay on the nets that the extraction gives them, so a pfet gate's own
  // capacitance stays on the driven net and not on the node behind its source
  for (const auto& capacitor : subckt.capacitors)
    out << capacitor.name << " " << capacitor.a << " " << capacitor.b << " " << capacitor.value << "\n";
  out << ".ends\n";
  return out.str();
}

std::string fillTemplate(const std::string& text, const std::map<std::string, std::string>& values,
                         const std::string& source) {
  static const std::regex placeholder(R"(\{\{([A-Z_0-9]+)\}\})");
  std::set<std::string> used;
  std::string out;
  auto begin = std::sregex_iterator(text.begin(), text.end(), placeholder);
  std::size_t last = 0;
  for (auto it = begin; it != std::sregex_iterator(); ++it) {
    const std::string key = (*it)[1];
    auto found = values.find(key);
    if (found == values.end()) throw DeckError(source + ": no value for {{" + key + "}}");
    used.insert(key);
    out.append(text, last, it->position() - last);
    out += found->second;
    last = it->position() + it->length();
  }
  out.append(text, last, std::string::npos);
  for (const auto& [key, value] : values) {
    (void)value;
    if (!used.count(key)) throw DeckError(source + ": the template has no {{" + key + "}}");
  }
  return out;
}

EdgeTimes edgeTimes(const BenchPoint& point, const KitHeader& thresholds) {
  if (!(point.slewNs > 0) || !(point.loadPf > 0) || !(point.settleNs > 0))
    throw DeckError("bench point " + point.label + ": slew, load and settle time must be positive");
  if (!(point.windowScale >= 1)) throw DeckError("bench point " + point.label + ": the window scale is below 1");
  double lower = point.inputRises ? thresholds.slewLowerRise : thresholds.slewLowerFall;
  double upper = point.inputRises ? thresholds.slewUpperRise : thresholds.slewUpperFall;
  double share = (upper - lower) / thresholds.slewDerate;
  if (!(share > 0)) throw DeckError("the slew thresholds leave no span");

  EdgeTimes times{};
  double settle = point.settleNs * point.windowScale * 1e-9;
  times.edgeFull = point.slewNs / share * 1e-9;
  times.edgeStart = leadNs * 1e-9;
  times.stop = times.edgeStart + times.edgeFull + settle;
  times.maxStep = (times.stop - times.edgeStart) / stepsPerWindow;
  return times;
}

int rampPieces(const EdgeTimes& times) {
  return std::clamp(static_cast<int>(std::ceil(times.edgeFull / times.maxStep - 1e-9)), 1, rampPiecesMost);
}

std::string benchDeck(const std::string& templateText, const BenchSetup& setup,
                      const std::vector<BenchPoint>& points, const std::string& source) {
  if (!setup.subckt) throw DeckError(source + ": no subcircuit");
  const std::string beginMark = "* FOR EACH POINT\n";
  const std::string endMark = "* END EACH POINT\n";
  auto begin = templateText.find(beginMark);
  auto end = templateText.find(endMark);
  if (begin == std::string::npos || end == std::string::npos || end < begin)
    throw DeckError(source + ": the template has no run block between '* FOR EACH POINT' and '* END EACH POINT'");
  const std::string runTemplate = templateText.substr(begin + beginMark.size(), end - begin - beginMark.size());
  if (runTemplate.find_first_not_of(" \t\r\n") == std::string::npos)
    throw DeckError(source + ": the run block between '* FOR EACH POINT' and '* END EACH POINT' is empty");
  const std::string deckTemplate =
      templateText.substr(0, begin) + "{{RUNS}}" + templateText.substr(end + endMark.size());
  const double vdd = setup.vdd;
  const auto& th = setup.thresholds;

  // DEVICE UNDER TEST AND FIXTURE
  std::ostringstream instance;
  instance << "xdut";
  for (const auto& port : setup.subckt->ports) instance << " " << lower(port);
  instance << " " << setup.subckt->name;

  std::ostringstream sources;
  for (const auto& pin : setup.inputs)
    sources << sourceName(pin) << " " << lower(pin) << " 0 pwl(" << constantPwl(0) << ")\n";
  std::ostringstream loads;
  for (const auto& pin : setup.outputs) loads << loadName(pin) << " " << lower(pin) << " 0 1f\n";

  // RUN BLOCKS
  std::ostringstream runs;
  int k = 0;
  for (const auto& point : points) {
    EdgeTimes t = edgeTimes(point, th);
    if (!(point.chargeFrom >= 0 && point.chargeFrom < point.chargeTo && point.chargeTo <= 1))
      throw DeckError(source + ": bench point " + point.label + ": the charge window " + number(point.chargeFrom) +
                      " to " + number(point.chargeTo) + " is not a part of the ramp");
    if (point.chargeToOutput && point.chargeFrom != 0)
      throw DeckError(source + ": bench point " + point.label +
                      ": a charge window to the output's crossing starts with the edge, not at " +
                      number(point.chargeFrom));
    if (point.chargeToOutput && runTemplate.find("{{Q_END}}") == std::string::npos)
      throw DeckError(source + ": bench point " + point.label +
                      ": the charge window ends at the output's crossing, and the run block has no {{Q_END}}");
    const bool wholeSwing = point.chargeFrom == 0 && point.chargeTo == 1;
    const double chargeFrom = t.edgeStart + t.edgeFull * point.chargeFrom;
    const double chargeTo = wholeSwing ? t.stop : t.edgeStart + t.edgeFull * point.chargeTo;
    double from = point.inputRises ? 0 : vdd;
    double to = point.inputRises ? vdd : 0;

    // The input holds its starting level from the DC point, with no earlier edge. A fast earlier edge
    // leaves stack nodes short of their held level by an amount that follows the settle time.
    // A ramp longer than the step ceiling is written in pieces no longer than it, whose breakpoints make
    // ngspice sample densely while the input moves: the early levels of a slow edge's waveform are crossed
    // then, and one straight piece put the 0.95 level of a221oi_1 A1 (1.39 ns, 51 fF) 2.2 ps early.
    const int pieces = rampPieces(t);
    std::ostringstream alters;
    alters << "alter @" << sourceName(point.input) << "[pwl] = [ 0 " << number(from);
    for (int n = 0; n <= pieces; ++n)
      alters << " " << number(t.edgeStart + t.edgeFull * n / pieces) << " "
             << number(n == pieces ? to : from + (to - from) * n / pieces);
    alters << " ]";
    for (const auto& [pin, high] : point.held)
      alters << "\nalter @" << sourceName(pin) << "[pwl] = [ " << constantPwl(high ? vdd : 0) << " ]";
    for (const auto& pin : setup.outputs)
      if (pin != point.output) alters << "\nalter " << loadName(pin) << " = " << number(point.loadPf * 1e-12);

    std::string inEdge = point.inputRises ? "rise" : "fall";
    std::string outEdge = point.outputRises ? "rise" : "fall";
    double inThreshold = (point.inputRises ? th.inputRise : th.inputFall) * vdd;
    double outThreshold = (point.outputRises ? th.outputRise : th.outputFall) * vdd;
    double slewFirst = point.outputRises ? th.slewLowerRise * vdd : th.slewUpperFall * vdd;
    double slewSecond = point.outputRises ? th.slewUpperRise * vdd : th.slewLowerFall * vdd;

    // ECSM: the time from the input's threshold to each output level, in crossing order
    std::ostringstream waveform;
    const std::vector<double> levels = crossingOrder(point.outputRises);
    for (std::size_t j = 0; j < levels.size(); ++j) {
      const std::string name = "w" + std::to_string(j) + "_" + std::to_string(k);
      waveform << "meas tran " << name << " trig v(" << lower(point.input) << ") val=" << number(inThreshold)
               << " td=" << number(t.edgeStart) << " " << inEdge << "=1 targ v(" << lower(point.output)
               << ") val=" << number(levels[j] * vdd) << " td=" << number(t.edgeStart) << " " << outEdge << "=1\n"
               << "print " << name << (j + 1 < levels.size() ? "\n" : "");
    }

    // A window to the output's crossing: its time, t_K, and the input's level then, e_K
    std::string chargeEnd = "* the window ends at a fixed time";
    std::string chargeToText = number(chargeTo);
    if (point.chargeToOutput) {
      const std::string n = std::to_string(k);
      chargeEnd = "meas tran t_" + n + " when v(" + lower(point.output) + ")=" + number(outThreshold) +
                  " td=" + number(t.edgeStart) + " " + outEdge + "=1\nmeas tran e_" + n + " find v(" +
                  lower(point.input) + ") at=$&t_" + n + "\nprint e_" + n;
      chargeToText = "$&t_" + n;
    }

    std::map<std::string, std::string> values{
        {"K", std::to_string(k)},
        {"WAVEFORM", waveform.str()},
        {"LABEL", point.label},
        {"ALTERS", alters.str()},
        {"LOAD_NAME", loadName(point.output)},
        {"LOAD", number(point.loadPf * 1e-12)},
        {"TSTEP", number(t.maxStep / 10)},
        {"TSTOP", number(t.stop)},
        {"TMAX", number(t.maxStep)},
        {"TEDGE", number(t.edgeStart)},
        {"Q_FROM", number(chargeFrom)},
        {"Q_TO", chargeToText},
        {"Q_END", chargeEnd},
        {"TSETTLED", number(t.edgeStart / 2)},
        {"INPUT", lower(point.input)},
        {"OUTPUT", lower(point.output)},
        {"IN_SOURCE", sourceName(point.input)},
        {"IN_EDGE", inEdge},
        {"OUT_EDGE", outEdge},
        {"IN_THRESHOLD", number(inThreshold)},
        {"OUT_THRESHOLD", number(outThreshold)},
        {"SLEW_FIRST", number(slewFirst)},
        {"SLEW_SECOND", number(slewSecond)},
    };
    // A template may leave keys unused, so only those it names are given
    std::map<std::string, std::string> named;
    for (const auto& [key, value] : values)
      if (runTemplate.find("{{" + key + "}}") != std::string::npos) named[key] = value;
    runs << fillTemplate(runTemplate, named, source + " run block");
    if (runs.str().empty() || runs.str().back() != '\n') runs << "\n";
    ++k;
  }

  std::map<std::string, std::string> values{
      {"TITLE", setup.title},
      {"MODEL_LIBRARY", setup.modelsPath},
      {"PROCESS", setup.process},
      {"MODELS", modelSection(setup.modelsPath, setup.process)},
      {"NETLIST", setup.netlistPath},
      {"TEMP", number(setup.tempC)},
      {"VDD", number(vdd)},
      {"OPTIONS", setup.options},
      {"INSTANCE", instance.str()},
      {"SOURCES", sources.str()},
      {"LOADS", loads.str()},
      {"RUNS", runs.str()},
  };
  return fillTemplate(deckTemplate, values, source);
}

std::string modelSection(const std::string& libPath, const std::string& section) {
  const std::string text = readText(libPath);
  const std::filesystem::path folder = std::filesystem::absolute(libPath).parent_path();
  auto words = [](const std::string& line) {
    std::istringstream in(line);
    std::vector<std::string> out;
    for (std::string word; in >> word;) out.push_back(word);
    return out;
  };
  auto unquoted = [](std::string path) {
    if (path.size() >= 2 && (path.front() == '"' || path.front() == '\'') && path.back() == path.front())
      path = path.substr(1, path.size() - 2);
    return path;
  };
  auto absolute = [&](const std::string& path) {
    std::filesystem::path p(unquoted(path));
    return "\"" + (p.is_absolute() ? p : folder / p).lexically_normal().string() + "\"";
  };

  std::istringstream lines(text);
  std::ostringstream out;
  bool inside = false, found = false;
  for (std::string line; std::getline(lines, line);) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    const auto w = words(line);
    const std::string keyword = w.empty() ? "" : lower(w[0]);
    if (!inside) {
      if (keyword == ".lib" && w.size() == 2 && lower(w[1]) == lower(section)) inside = found = true;
      continue;
    }
    if (keyword == ".endl") {
      inside = false;
      break;
    }
    if (keyword == ".include" || keyword == ".inc") {
      if (w.size() != 2) throw DeckError(libPath + ": section " + section + ": cannot read the line '" + line + "'");
      out << ".include " << absolute(w[1]) << "\n";
    } else if (keyword == ".lib") {
      if (w.size() != 3) throw DeckError(libPath + ": section " + section + ": cannot read the line '" + line + "'");
      out << ".lib " << absolute(w[1]) << " " << w[2] << "\n";
    } else {
      out << line << "\n";
    }
  }
  if (!found) throw DeckError(libPath + ": no section " + section);
  if (inside) throw DeckError(libPath + ": section " + section + " is not closed by .endl");
  return out.str();
}

std::string spiceNumber(double value) {
  char text[40];
  std::snprintf(text, sizeof text, "%.9g", value);
  return text;
}

std::string nodeName(std::string name) {
  std::transform(name.begin(), name.end(), name.begin(), [](unsigned char c) { return std::tolower(c); });
  return name;
}

std::vector<std::string> benchMeasurements(bool arc, std::size_t k, bool chargeToOutput) {
  const std::string n = std::to_string(k);
  if (!arc && chargeToOutput) return {"q_" + n, "e_" + n};
  if (!arc) return {"q_" + n};
  std::vector<std::string> names{"u_" + n, "v_" + n, "d_" + n, "s_" + n};
  for (std::size_t j = 0; j < ecsmLevels().size(); ++j) names.push_back("w" + std::to_string(j) + "_" + n);
  return names;
}

std::string readSpiceOptions(const std::string& tomlPath) {
  toml::table root;
  try {
    root = toml::parse_file(tomlPath);
  } catch (const toml::parse_error& error) {
    throw DeckError(tomlPath + ": " + std::string(error.description()));
  }
  auto options = root["spice"]["options"].value<std::string>();
  if (!options || options->empty()) throw DeckError(tomlPath + ": [spice] options is missing");
  return *options;
}

std::string capacitanceKindName(CapacitanceKind kind) {
  switch (kind) {
    case CapacitanceKind::Swing: return "swing";
    case CapacitanceKind::Delay: return "delay";
    case CapacitanceKind::Slew: return "slew";
    case CapacitanceKind::Output: return "output";
  }
  throw DeckError("unknown capacitance definition");
}

CapacitanceDefinition readCapacitanceDefinition(const std::string& tomlPath) {
  toml::table root;
  try {
    root = toml::parse_file(tomlPath);
  } catch (const toml::parse_error& error) {
    throw DeckError(tomlPath + ": " + std::string(error.description()));
  }
  for (const auto& [key, node] : root) {
    (void)node;
    if (key != "capacitance")
      throw DeckError(tomlPath + ": unknown key " + std::string(key.str()) + ", only the table [capacitance]");
  }
  const toml::table* table = root["capacitance"].as_table();
  if (!table) throw DeckError(tomlPath + ": the table [capacitance] is missing");
  for (const auto& [key, node] : *table) {
    (void)node;
    if (key != "definition" && key != "slew_ns" && key != "load_pf")
      throw DeckError(tomlPath + ": [capacitance] has an unknown key " + std::string(key.str()) +
                      "; it takes definition, slew_ns and load_pf");
  }

  // DEFINITION
  CapacitanceDefinition definition;
  auto name = (*table)["definition"].value<std::string>();
  if (!name) throw DeckError(tomlPath + ": [capacitance] definition is missing or not a string");
  if (*name == "swing") definition.kind = CapacitanceKind::Swing;
  else if (*name == "delay") definition.kind = CapacitanceKind::Delay;
  else if (*name == "slew") definition.kind = CapacitanceKind::Slew;
  else if (*name == "output") definition.kind = CapacitanceKind::Output;
  else throw DeckError(tomlPath + ": the capacitance definition is swing, delay, slew or output, not \"" + *name + "\"");

  // SLEW AND LOAD
  auto given = [&](const char* key) -> std::optional<double> {
    if (!table->contains(key)) return std::nullopt;
    auto value = (*table)[key].value<double>();
    if (!value) throw DeckError(tomlPath + ": [capacitance] " + key + " is not a number");
    return value;
  };
  const auto slew = given("slew_ns");
  const auto load = given("load_pf");
  if (definition.kind == CapacitanceKind::Swing) {
    if (slew || load)
      throw DeckError(tomlPath + ": the swing definition is measured at each group's first index point, so it "
                      "takes no slew_ns or load_pf");
    return definition;
  }
  if (!slew || !load)
    throw DeckError(tomlPath + ": the " + *name + " definition needs slew_ns and load_pf");
  // A zero load is refused as well, as the bench can't run without one
  if (!(*slew > 0)) throw DeckError(tomlPath + ": [capacitance] slew_ns must be above zero");
  if (!(*load > 0)) throw DeckError(tomlPath + ": [capacitance] load_pf must be above zero");
  definition.slewNs = *slew;
  definition.loadPf = *load;
  return definition;
}

}  // namespace dc
