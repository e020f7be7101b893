#include "timing/timed_paths.h"

#include "deck/deck.h"
#include "jobs/jobs.h"
#include "jobs/tool.h"
#include "kit/liberty_parse.h"
#include "liberty/liberty.h"
#include "measure/interpolate.h"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <set>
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

void writeText(const std::string& path, const std::string& text) {
  std::filesystem::create_directories(std::filesystem::path(path).parent_path());
  std::ofstream out(path, std::ios::binary);
  out << text;
  if (!out) throw NetlistError(path + ": cannot write");
}

}  // namespace

// DESIGNS
std::vector<PathDesign> readPathDesigns(const std::string& tomlPath) {
  toml::table root;
  try {
    root = toml::parse_file(tomlPath);
  } catch (const toml::parse_error& error) {
    throw NetlistError(tomlPath + ": " + std::string(error.description()));
  }
  const toml::array* list = root["design"].as_array();
  if (!list || list->empty()) throw NetlistError(tomlPath + ": no [[design]] entries");
  std::vector<PathDesign> designs;
  for (const auto& node : *list) {
    const toml::table* table = node.as_table();
    if (!table) throw NetlistError(tomlPath + ": a [[design]] entry is not a table");
    for (const auto& [key, value] : *table)
      if (key != "name" && key != "verilog" && key != "mapped" && key != "between" && key != "input_transitions_ns")
        throw NetlistError(tomlPath + ": unknown key " + std::string(key.str()));
    PathDesign design;
    design.name = table->get_as<std::string>("name") ? table->get_as<std::string>("name")->get() : "";
    if (design.name.empty()) throw NetlistError(tomlPath + ": a design without a name");
    auto verilog = table->get_as<std::string>("verilog");
    auto mapped = table->get_as<bool>("mapped");
    design.worstToOutputs = mapped && mapped->get();
    if (verilog) design.verilog = verilog->get();
    if (design.worstToOutputs == !design.verilog.empty())
      throw NetlistError(tomlPath + ": design " + design.name + " needs exactly one of verilog and mapped = true");
    if (const toml::array* pairs = table->get_as<toml::array>("between")) {
      for (const auto& pair : *pairs) {
        const toml::array* ends = pair.as_array();
        if (!ends || ends->size() != 2 || !(*ends)[0].is_string() || !(*ends)[1].is_string())
          throw NetlistError(tomlPath + ": design " + design.name + ": between takes pairs of port names");
        design.between.emplace_back((*ends)[0].as_string()->get(), (*ends)[1].as_string()->get());
      }
    }
    if (design.worstToOutputs == !design.between.empty())
      throw NetlistError(tomlPath + ": design " + design.name + " is timed by its worst paths or between ports, not both");
    if (table->contains("input_transitions_ns")) {
      const toml::array* slews = table->get_as<toml::array>("input_transitions_ns");
      if (!slews || slews->empty())
        throw NetlistError(tomlPath + ": design " + design.name + ": input_transitions_ns takes a list of numbers");
      for (const auto& slew : *slews) {
        const auto value = slew.value<double>();
        if (!value || !(*value > 0))
          throw NetlistError(tomlPath + ": design " + design.name + ": each input transition is a number of ns above zero");
        if (std::find(design.inputTransitionsNs.begin(), design.inputTransitionsNs.end(), *value) !=
            design.inputTransitionsNs.end())
          throw NetlistError(tomlPath + ": design " + design.name + ": the input transition " +
                             spiceNumber(*value) + " ns is given twice");
        design.inputTransitionsNs.push_back(*value);
      }
    }
    designs.push_back(design);
  }
  return designs;
}

// SENSITISATION
std::string Sensitised::label() const {
  std::string text;
  for (const auto& [port, high] : side) text += (text.empty() ? "" : " ") + port + "=" + (high ? "1" : "0");
  return text;
}

namespace {

struct PathStage {
  const NetlistCell* cell;
  std::string inputPin, outputPin;
  int inputNet, outputNet;
};

std::vector<PathStage> pathStages(const Netlist& netlist, const StaPath& path) {
  std::map<std::string, const NetlistCell*> byName;
  for (const auto& cell : netlist.cells) byName[cell.name] = &cell;
  std::vector<PathStage> stages;
  int net = netlist.net(path.start);
  for (const auto& stage : path.stages) {
    auto found = byName.find(stage.instance);
    if (found == byName.end()) throw NetlistError(netlist.top + " has no instance " + stage.instance);
    const NetlistCell* cell = found->second;
    auto in = cell->pins.find(stage.inputPin);
    auto out = cell->pins.find(stage.outputPin);
    if (in == cell->pins.end() || out == cell->pins.end() || in->second != net)
      throw NetlistError(netlist.top + ": the path's stage " + stage.instance + "/" + stage.inputPin +
                         " is not connected to the stage before it");
    stages.push_back({cell, stage.inputPin, stage.outputPin, in->second, out->second});
    net = out->second;
  }
  // A path given by its ends alone asks only whether the end follows the start
  if (!path.stages.empty() && net != netlist.net(path.end))
    throw NetlistError(netlist.top + ": the path does not reach " + path.end);
  return stages;
}

// Whether the stage's output follows its path input with its other inputs at these values
bool stageDepends(const PathStage& stage, const LibraryLogic& logic, const std::map<int, bool>& values) {
  const CellLogic& cell = logic.at(stage.cell->type);
  std::map<std::string, bool> pins;
  for (const auto& pin : cell.inputs) pins[pin] = values.at(stage.cell->pins.at(pin));
  const BoolFunction& function = cell.outputs.at(stage.outputPin);
  pins[stage.inputPin] = false;
  const bool low = function.eval(pins);
  pins[stage.inputPin] = true;
  return low != function.eval(pins);
}

std::vector<std::string> sideInputs(const Netlist& netlist, const std::string& start, std::size_t most) {
  std::vector<std::string> side;
  for (const auto& port : netlist.inputs)
    if (port != start) side.push_back(port);
  if (side.size() > most)
    throw NetlistError(netlist.top + " has " + std::to_string(side.size()) + " side inputs, more than " +
                       std::to_string(most) + " to enumerate");
  return side;
}

}  // namespace

std::vector<Sensitised> sensitisingVectors(const Netlist& netlist, const LibraryLogic& logic, const StaPath& path,
                                           std::size_t maxSideInputs) {
  const std::vector<PathStage> stages = pathStages(netlist, path);
  const std::vector<std::string> side = sideInputs(netlist, path.start, maxSideInputs);
  const int endNet = netlist.net(path.end);
  std::vector<Sensitised> found;
  for (unsigned long code = 0; code < (1ul << side.size()); ++code) {
    std::map<std::string, bool> inputs;
    for (std::size_t i = 0; i < side.size(); ++i) inputs[side[i]] = (code >> (side.size() - 1 - i)) & 1;
    inputs[path.start] = !path.startRises;
    const auto before = evaluate(netlist, logic, inputs);
    inputs[path.start] = path.startRises;
    const auto after = evaluate(netlist, logic, inputs);

    bool sensitised = before.at(endNet) != path.endRises && after.at(endNet) == path.endRises;
    for (const auto& stage : stages) {
      if (!sensitised) break;
      sensitised = before.at(stage.inputNet) != after.at(stage.inputNet) &&
                   before.at(stage.outputNet) != after.at(stage.outputNet) &&
                   stageDepends(stage, logic, before) && stageDepends(stage, logic, after);
    }
    if (!sensitised) continue;
    Sensitised vector;
    for (const auto& port : side) vector.side[port] = inputs.at(port);
    found.push_back(vector);
  }
  return found;
}

std::vector<Sensitised> alikeVectors(const Netlist& netlist, const LibraryLogic& logic, const StaPath& path,
                                     const std::vector<Sensitised>& vectors) {
  const std::vector<PathStage> stages = pathStages(netlist, path);
  std::set<int> nets{netlist.net(path.start)};
  for (const auto& stage : stages) nets.insert(stage.outputNet);
  std::vector<const NetlistCell*> near;
  for (const auto& cell : netlist.cells)
    for (const auto& [pin, net] : cell.pins)
      if (nets.count(net)) {
        near.push_back(&cell);
        break;
      }

  std::map<std::string, std::size_t> place;   // signature to its entry in the result
  std::vector<Sensitised> kept;
  for (const auto& vector : vectors) {
    std::map<std::string, bool> inputs = vector.side;
    std::string signature;
    for (bool rises : {false, true}) {
      inputs[path.start] = rises == path.startRises;
      const auto values = evaluate(netlist, logic, inputs);
      for (const NetlistCell* cell : near)
        for (const auto& [pin, net] : cell->pins) signature += values.at(net) ? '1' : '0';
    }
    auto found = place.find(signature);
    if (found != place.end()) {
      kept[found->second].alike += vector.alike;
      continue;
    }
    place[signature] = kept.size();
    kept.push_back(vector);
  }
  return kept;
}

std::vector<StageCheck> checkStages(const LibertyGroup& library, const std::string& design, const std::string& name,
                                    const StaPath& path) {
  std::vector<StageCheck> checks;
  for (const auto& stage : path.stages) {
    StageCheck check;
    check.design = design;
    check.path = name;
    check.instance = stage.instance;
    check.cell = stage.cell;
    check.slewNs = stage.inputSlewNs;
    check.loadPf = stage.loadPf;
    check.staNs = stage.delayNs;
    const std::string table = stage.outputRises ? "cell_rise" : "cell_fall";
    std::string sense = stage.inputRises == stage.outputRises ? "positive_unate" : "negative_unate";
    Table values;
    try {
      values = libraryTable(library, stage.cell, stage.outputPin, stage.inputPin, table, sense);
    } catch (const LibertyError&) {
      sense = "non_unate";
      values = libraryTable(library, stage.cell, stage.outputPin, stage.inputPin, table, sense);
    }
    check.arc = stage.inputPin + " " + edgeWord(stage.inputRises) + " to " + stage.outputPin + " " +
                edgeWord(stage.outputRises) + ", " + table + " " + sense;
    check.tableNs = interpolateOrExtend(values, stage.inputSlewNs, stage.loadPf);
    checks.push_back(check);
  }
  return checks;
}

std::optional<double> settledDelay(const std::map<std::string, double>& values, std::size_t k, bool endRises,
                                   double vdd) {
  const std::string n = std::to_string(k);
  auto v = values.find("v_" + n), d = values.find("d_" + n), f = values.find("f_" + n);
  if (v == values.end() || d == values.end() || f == values.end()) return std::nullopt;
  const double first = endRises ? 0 : vdd, second = endRises ? vdd : 0;
  if (std::fabs(v->second - first) > 0.1 * vdd || std::fabs(f->second - second) > 0.1 * vdd) return std::nullopt;
  if (!std::isfinite(d->second) || d->second <= 0) return std::nullopt;
  return d->second * 1e9;
}

// FIGURES
double TimedPath::errorPct() const {
  if (spiceNs.empty()) return 0;
  return 100.0 * (sta.arrivalNs - spiceNs[slowest]) / spiceNs[slowest];
}

bool withinPathBound(double staNs, double spiceNs) {
  return spiceNs > 0 && std::fabs(staNs - spiceNs) <= pathBound * spiceNs;
}

void judgePaths(TimedPathsResult& result) {
  for (auto& path : result.paths) {
    const std::string where = path.design + " " + path.name;
    if (!path.found) continue;
    if (path.vectors.empty()) {
      result.failures.push_back(where + ": a false path, which no side input vector sensitises");
      continue;
    }
    if (path.spiceNs.size() != path.vectors.size()) {
      result.failures.push_back(where + ": " + std::to_string(path.spiceNs.size()) + " ngspice delays for " +
                                std::to_string(path.vectors.size()) + " vectors");
      continue;
    }
    path.slowest = static_cast<std::size_t>(
        std::max_element(path.spiceNs.begin(), path.spiceNs.end()) - path.spiceNs.begin());
    if (!withinPathBound(path.sta.arrivalNs, path.spiceNs[path.slowest])) {
      char line[256];
      std::snprintf(line, sizeof line, ": STA %.4f ns against ngspice %.4f ns, %+.2f %%, past the 10 %% bound",
                    path.sta.arrivalNs, path.spiceNs[path.slowest], path.errorPct());
      result.failures.push_back(where + line);
    }
  }
}

// THE RUN
namespace {

struct SpiceRun {
  std::size_t path;          // index into result.paths
  std::size_t vector;
  double windowScale = 1;
};

struct DesignDeck {
  std::string netlists;      // .include lines
  std::string cells, sources, loads;
  std::map<std::string, std::string> sourceOf;   // port to its source name
  std::map<int, std::string> node;
};

std::string netNode(int net) {
  if (net == constZero) return "vgnd";
  if (net == constOne) return "vpwr";
  return "n" + std::to_string(net);
}

DesignDeck designDeck(const Netlist& netlist, const KitPaths& kit, const std::string& netlistDir, double loadPf) {
  DesignDeck deck;
  for (const auto& type : netlist.cellTypes()) {
    const std::string path = std::filesystem::absolute(netlistDir + "/" + type + ".sp").string();
    if (!std::filesystem::exists(path)) throw NetlistError("no characterised subcircuit " + path);
    deck.netlists += ".include \"" + path + "\"\n";
  }
  std::map<std::string, KitSubckt> subckts;
  for (const auto& cell : netlist.cells) {
    if (!subckts.count(cell.type)) subckts[cell.type] = readSubckt(kit.spice, cell.type);
    const KitSubckt& subckt = subckts[cell.type];
    std::string line = "x" + std::to_string(&cell - netlist.cells.data());
    for (const auto& port : subckt.ports) {
      auto pin = cell.pins.find(port);
      if (port == "VGND" || port == "VNB" || port == "VPB" || port == "VPWR") line += " " + nodeName(port);
      else if (pin != cell.pins.end()) line += " " + netNode(pin->second);
      else line += " open_" + std::to_string(&cell - netlist.cells.data()) + "_" + nodeName(port);
    }
    deck.cells += line + " " + subckt.name + " $ " + cell.name + "\n";
  }
  for (std::size_t i = 0; i < netlist.inputs.size(); ++i) {
    const std::string name = "v_in" + std::to_string(i);
    deck.sourceOf[netlist.inputs[i]] = name;
    deck.sources += name + " " + netNode(netlist.net(netlist.inputs[i])) + " 0 pwl(0 0 1 0) $ " +
                    netlist.inputs[i] + "\n";
  }
  for (std::size_t i = 0; i < netlist.outputs.size(); ++i) {
    const int net = netlist.net(netlist.outputs[i]);
    if (net < 0) throw NetlistError(netlist.top + ": output " + netlist.outputs[i] + " is tied to a constant");
    deck.loads += "cload_out" + std::to_string(i) + " " + netNode(net) + " 0 " + number(loadPf * 1e-12) + " $ " +
                  netlist.outputs[i] + "\n";
  }
  return deck;
}


// Decks of a few runs each, on the pool, with wider windows for runs that miss
struct Simulation {
  const TimedPathsOptions& options;
  const KitHeader& header;
  const std::map<std::string, Netlist>& netlists;
  const std::map<std::string, DesignDeck>& decks;
  std::string templateText;

  std::vector<double> run(const TimedPathsResult& result, const std::vector<SpiceRun>& requested,
                          const std::string& spiceOptions, const std::string& prefix, std::ostream& log) const;
};

std::vector<double> Simulation::run(const TimedPathsResult& result, const std::vector<SpiceRun>& requested,
                                    const std::string& spiceOptions, const std::string& prefix,
                                    std::ostream& log) const {
  const Mission& mission = options.mission;
  const double vdd = mission.operating.vdd;
  const std::string beginMark = "* FOR EACH RUN\n", endMark = "* END EACH RUN\n";
  const auto begin = templateText.find(beginMark), end = templateText.find(endMark);
  if (begin == std::string::npos || end == std::string::npos || end < begin)
    throw DeckError(options.deckTemplate + ": no run block between '* FOR EACH RUN' and '* END EACH RUN'");
  const std::string runTemplate = templateText.substr(begin + beginMark.size(), end - begin - beginMark.size());
  const std::string deckTemplate =
      templateText.substr(0, begin) + "{{RUNS}}" + templateText.substr(end + endMark.size());

  PoolOptions poolOptions;
  poolOptions.runRoot = options.runRoot;
  poolOptions.workers = std::max(1, options.workers);
  poolOptions.cacheRoot = options.cacheRoot;
  const int retries = 2;
  const double widen = 4;
  const std::size_t runsPerDeck = 4;

  std::vector<double> delays(requested.size(), std::nan(""));
  std::vector<std::size_t> pending(requested.size());
  for (std::size_t i = 0; i < pending.size(); ++i) pending[i] = i;
  for (int pass = 0; pass <= retries && !pending.empty(); ++pass) {
    const double scale = std::pow(widen, pass);
    std::vector<Job> jobs;
    std::vector<std::vector<std::size_t>> jobRuns;
    for (std::size_t first = 0; first < pending.size();) {
      std::vector<std::size_t> chunk;
      for (; first < pending.size() && chunk.size() < runsPerDeck; ++first) {
        const std::string& design = result.paths[requested[pending[first]].path].design;
        if (!chunk.empty() && design != result.paths[requested[chunk[0]].path].design) break;
        chunk.push_back(pending[first]);
      }
      const TimedPath& head = result.paths[requested[chunk[0]].path];
      const DesignDeck& deck = decks.at(head.design);
      const Netlist& netlist = netlists.at(head.design);

      // RUN BLOCKS
      std::ostringstream runs;
      Job job;
      for (std::size_t k = 0; k < chunk.size(); ++k) {
        const SpiceRun& request = requested[chunk[k]];
        const TimedPath& path = result.paths[request.path];
        const Sensitised& vector = path.vectors[request.vector];
        BenchPoint point;
        point.inputRises = path.sta.startRises;
        point.slewNs = path.inputSlewNs;
        point.loadPf = options.outputLoadPf;
        point.settleNs = std::max(0.5, 3 * path.sta.arrivalNs);
        point.windowScale = scale;
        const EdgeTimes t = edgeTimes(point, header);
        const int pieces = rampPieces(t);
        const double from = path.sta.startRises ? 0 : vdd, to = path.sta.startRises ? vdd : 0;
        std::ostringstream alters;
        alters << "alter @" << deck.sourceOf.at(path.sta.start) << "[pwl] = [ 0 " << number(from);
        for (int n = 0; n <= pieces; ++n)
          alters << " " << number(t.edgeStart + t.edgeFull * n / pieces) << " "
                 << number(n == pieces ? to : from + (to - from) * n / pieces);
        alters << " ]";
        for (const auto& [port, high] : vector.side)
          alters << "\nalter @" << deck.sourceOf.at(port) << "[pwl] = [ 0 " << number(high ? vdd : 0) << " 1 "
                 << number(high ? vdd : 0) << " ]";
        const double inThreshold = (path.sta.startRises ? header.inputRise : header.inputFall) * vdd;
        const double outThreshold = (path.sta.endRises ? header.outputRise : header.outputFall) * vdd;
        std::map<std::string, std::string> values{
            {"K", std::to_string(k)},
            {"LABEL", path.design + " " + path.name + ": " + vector.label()},
            {"ALTERS", alters.str()},
            {"TSTEP", number(t.maxStep / 10)},
            {"TSTOP", number(t.stop)},
            {"TMAX", number(t.maxStep)},
            {"TEDGE", number(t.edgeStart)},
            {"TFINAL", number(t.stop - t.maxStep / 10)},
            {"START", netNode(netlist.net(path.sta.start))},
            {"END", netNode(netlist.net(path.sta.end))},
            {"IN_EDGE", edgeWord(path.sta.startRises)},
            {"OUT_EDGE", edgeWord(path.sta.endRises)},
            {"IN_THRESHOLD", number(inThreshold)},
            {"OUT_THRESHOLD", number(outThreshold)},
        };
        std::map<std::string, std::string> named;
        for (const auto& [key, value] : values)
          if (runTemplate.find("{{" + key + "}}") != std::string::npos) named[key] = value;
        runs << fillTemplate(runTemplate, named, options.deckTemplate + " run block");
        for (const char* name : {"v_", "d_", "f_"}) job.expected.push_back(name + std::to_string(k));
      }
      std::map<std::string, std::string> values{
          {"TITLE", "timed paths of " + head.design + " at " + mission.name},
          {"MODEL_LIBRARY", options.kit.models},
          {"PROCESS", mission.operating.process},
          {"MODELS", modelSection(options.kit.models, mission.operating.process)},
          {"NETLISTS", deck.netlists},
          {"TEMP", number(mission.operating.tempC)},
          {"VDD", number(vdd)},
          {"OPTIONS", spiceOptions},
          {"CELLS", deck.cells},
          {"SOURCES", deck.sources},
          {"LOADS", deck.loads},
          {"RUNS", runs.str()},
      };
      job.name = prefix + (pass ? "wider-" + std::to_string(pass) + "-" : std::string()) + head.design + "-" +
                 std::to_string(jobs.size());
      job.deckText = fillTemplate(deckTemplate, values, options.deckTemplate);
      job.baseDir = ".";
      job.allowMissing = true;
      jobs.push_back(job);
      jobRuns.push_back(chunk);
    }

    log << "timed paths at " << mission.name << ": " << pending.size() << " transients in " << jobs.size()
        << " decks" << (prefix.empty() ? "" : " (" + prefix.substr(0, prefix.size() - 1) + ")")
        << (pass ? ", windows widened " + format("%g", scale) + " times" : "") << "\n"
        << std::flush;
    Pool pool(poolOptions);
    const std::vector<JobResult> results = pool.run(jobs);

    // RESULTS, WITH THE END'S LEVELS BEFORE AND AFTER
    std::vector<std::size_t> again;
    for (std::size_t j = 0; j < jobs.size(); ++j) {
      if (!results[j].ok) throw NetlistError("timed-path deck " + jobs[j].name + " failed: " + results[j].error);
      for (std::size_t k = 0; k < jobRuns[j].size(); ++k) {
        const SpiceRun& request = requested[jobRuns[j][k]];
        const TimedPath& path = result.paths[request.path];
        if (const auto delay = settledDelay(results[j].values, k, path.sta.endRises, vdd)) {
          delays[jobRuns[j][k]] = *delay;
          continue;
        }
        if (pass == retries)
          throw NetlistError(path.design + " " + path.name + " [" + path.vectors[request.vector].label() +
                             "]: no settled crossing of " + path.sta.end + " after " + std::to_string(retries) +
                             " wider windows, deck " + results[j].deckPath);
        again.push_back(jobRuns[j][k]);
      }
    }
    pending = again;
  }
  return delays;
}

}  // namespace

TimedPathsResult runTimedPaths(const TimedPathsOptions& options, std::ostream& log) {
  TimedPathsResult result;
  const Mission& mission = options.mission;
  const LibertyGroup library = readLibertyFile(options.libraryPath);
  const LibraryLogic logic = libraryLogic(library);
  const KitHeader header = readHeader(library, options.libraryPath);
  const PendingRows rows = readPendingRows(options.pendingText);
  std::filesystem::create_directories(options.workDir);
  const std::string blackbox = std::filesystem::path(options.kit.spice).parent_path().parent_path().string() +
                               "/verilog/" + options.kit.library + "__blackbox.v";

  std::map<std::string, Netlist> netlists;
  for (const auto& design : options.designs) {
    DesignOutcome outcome;
    outcome.name = design.name;
    const std::string verilog =
        design.worstToOutputs ? options.workDir + "/" + design.name + "_mapped.v" : design.verilog;
    if (!std::filesystem::exists(verilog))
      throw NetlistError(design.name + ": no netlist " + verilog +
                         (design.worstToOutputs ? ", which the mapping check writes" : ""));

    // NETLIST, READ BY YOSYS AGAINST THE KIT'S BLACK BOXES
    const std::string json = options.workDir + "/" + design.name + ".json";
    runTool(options.yosys + " -q -p " +
                shellQuoted("read_verilog -lib " + blackbox + "; read_verilog " + verilog + "; hierarchy -top " +
                       design.name + "; write_json " + json),
            options.workDir + "/" + design.name + ".yosys.log", "Yosys reading " + verilog);
    Netlist netlist = parseYosysJson(readText(json), design.name, json);

    // CELLS THAT THE CORNER WITHHOLDS
    std::vector<std::string> withheld;
    bool missing = false;
    for (const auto& type : netlist.cellTypes()) {
      if (library.child("cell", type)) continue;
      const std::string row = withholdingRow(rows, type, mission.name);
      missing = missing || row.empty();
      if (row.empty())
        result.failures.push_back(design.name + " needs " + type + ", which " + options.libraryPath +
                                  " lacks and no row of signoff/pending withholds");
      else
        withheld.push_back(type + " (" + row + ")");
    }
    if (!withheld.empty()) {
      outcome.notRun = "the corner withholds";
      for (std::size_t i = 0; i < withheld.size(); ++i) outcome.notRun += (i ? ", " : " ") + withheld[i];
    }
    if (missing || !withheld.empty()) {
      result.designs.push_back(outcome);
      continue;
    }
    outcome.ran = true;
    result.designs.push_back(outcome);
    netlists[design.name] = netlist;

    // OPENSTA
    std::ostringstream requests;
    for (const auto& [from, to] : design.between) requests << " {between " << from << " " << to << "}";
    if (design.worstToOutputs)
      for (const auto& port : netlist.outputs) requests << " {worst " << port << "}";
    // Each of the design's input transitions, or the check's; a path at another transition than the
    // check's is named with it
    const std::vector<double> slews =
        design.inputTransitionsNs.empty() ? std::vector<double>{options.inputSlewNs} : design.inputTransitionsNs;
    for (const double slew : slews) {
      const bool own = slew == options.inputSlewNs;
      const std::string stem = options.workDir + "/" + design.name + (own ? "" : "_" + number(slew) + "ns");
      const std::string settings = stem + ".sta.tcl";
      writeText(settings, "set lib_file " + std::filesystem::absolute(options.libraryPath).string() +
                              "\nset netlist_file " + std::filesystem::absolute(verilog).string() + "\nset top " +
                              design.name + "\nset input_slew " + number(slew) + "\nset output_load " +
                              number(options.outputLoadPf) + "\nset requests {" + requests.str() + " }\nsource " +
                              std::filesystem::absolute(options.staScript).string() + "\n");
      const std::string staLog = stem + ".sta.log";
      const std::string report =
          runTool(options.sta + " -no_init -no_splash -exit " + shellQuoted(settings), staLog, "OpenSTA on " + design.name);
      for (const auto& line : complaints(report))
        result.failures.push_back(design.name + ": OpenSTA says: " + line);
      for (const auto& sta : parseStaReports(report, staLog)) {
        TimedPath path;
        path.design = design.name;
        path.name = sta.name + (own ? "" : " at " + number(slew) + " ns");
        path.inputSlewNs = slew;
        path.found = sta.found;
        path.sta = sta.path;
        if (path.found) {
          for (const auto& check : checkStages(library, design.name, path.name, path.sta)) {
            result.stageChecks.push_back(check);
            if (!check.agrees())
              result.failures.push_back(design.name + " " + path.name + ": " + check.instance + " " + check.arc +
                                        ": OpenSTA " + format("%.6f", check.staNs) + " ns against the table's " +
                                        format("%.6f", check.tableNs) + " ns at " + format("%g", check.slewNs) +
                                        " ns and " + format("%g", check.loadPf) + " pF");
          }
          path.vectors = sensitisingVectors(netlist, logic, path.sta);
          path.sensitising = path.vectors.size();
          if (!options.everyVector) path.vectors = alikeVectors(netlist, logic, path.sta, path.vectors);
        } else {
          // No path in OpenSTA: the logic must agree that no vector moves the end this way
          std::istringstream words(sta.name);
          std::string fromEdge, toEdge;
          StaPath ends;
          words >> ends.start >> fromEdge >> ends.end >> toEdge;
          ends.startRises = fromEdge == "rise";
          ends.endRises = toEdge == "rise";
          if (!sensitisingVectors(netlist, logic, ends).empty())
            result.failures.push_back(design.name + " " + path.name + ": OpenSTA finds no path, yet the logic moves " +
                                      ends.end + " this way");
        }
        result.paths.push_back(path);
      }
    }
  }

  // NGSPICE RUNS
  std::map<std::string, DesignDeck> decks;
  for (const auto& [name, netlist] : netlists)
    decks[name] = designDeck(netlist, options.kit, options.netlistDir, options.outputLoadPf);
  const Simulation simulation{options, header, netlists, decks, readText(options.deckTemplate)};
  std::vector<SpiceRun> runs;
  for (std::size_t p = 0; p < result.paths.size(); ++p)
    for (std::size_t v = 0; v < result.paths[p].vectors.size(); ++v) runs.push_back({p, v, 1});
  for (auto& path : result.paths) path.spiceNs.assign(path.vectors.size(), std::nan(""));
  const std::vector<double> delays = simulation.run(result, runs, options.spiceOptions, "", log);
  for (std::size_t i = 0; i < runs.size(); ++i) {
    result.paths[runs[i].path].spiceNs[runs[i].vector] = delays[i];
    for (auto& outcome : result.designs)
      if (outcome.name == result.paths[runs[i].path].design) ++outcome.transients;
  }
  judgePaths(result);

  // SECOND SIMULATION: the slowest vector of each design's longest path at the benches' options
  if (!options.benchOptions.empty()) {
    std::vector<SpiceRun> again;
    for (const auto& outcome : result.designs) {
      std::size_t longest = result.paths.size();
      for (std::size_t p = 0; p < result.paths.size(); ++p) {
        const TimedPath& path = result.paths[p];
        if (path.design != outcome.name || !path.found || path.vectors.empty()) continue;
        if (longest == result.paths.size() || path.sta.arrivalNs > result.paths[longest].sta.arrivalNs) longest = p;
      }
      if (longest < result.paths.size()) again.push_back({longest, result.paths[longest].slowest, 1});
    }
    const std::vector<double> bench = simulation.run(result, again, options.benchOptions, "bench-options-", log);
    for (std::size_t i = 0; i < again.size(); ++i) {
      const TimedPath& path = result.paths[again[i].path];
      OptionCheck check{path.design, path.name, path.vectors[again[i].vector].label(),
                        path.spiceNs[again[i].vector], bench[i]};
      result.optionChecks.push_back(check);
      if (!check.agrees())
        result.failures.push_back(path.design + " " + path.name + ": " + format("%.5f", check.pathOptionsNs) +
                                  " ns at the path runs' options against " + format("%.5f", check.benchOptionsNs) +
                                  " ns at the benches', past " + format("%g", 100 * optionBound) + " %");
    }
  }
  return result;
}

}  // namespace dc

namespace dc {

// REPORTS
namespace {

std::string stageText(const StaPath& path) {
  std::string text = path.start;
  for (const auto& stage : path.stages) {
    std::string cell = stage.cell;
    const auto cut = cell.find("__");
    if (cut != std::string::npos) cell = cell.substr(cut + 2);
    text += " > " + stage.instance + " " + cell + " " + stage.inputPin + "-" + stage.outputPin;
  }
  return text + " > " + path.end;
}

}  // namespace

std::string pathsReport(const TimedPathsResult& result, const TimedPathsOptions& options, const std::string& command) {
  std::ostringstream out;
  out << "# Timed paths at " << options.mission.name << "\n\n"
      << "OpenSTA's path delays on " << options.libraryPath << " against ngspice runs of the whole design, built from "
      << "the subcircuits in " << options.netlistDir << ". Every input has a " << options.inputSlewNs
      << " ns transition (20 to 80 %), or each of its design's own transitions where the path's name ends with "
      << "one, and every output a " << options.outputLoadPf * 1000
      << " fF load on both sides. Each path is simulated under every side input vector that keeps each of its "
      << "stages sensitised and moves its end port with the path's edges, and OpenSTA is compared with the "
      << "slowest of them. The bound is 10 % of the ngspice delay.\n\n"
      << "Made by `" << command << "`.\n\n";

  out << "## Designs\n\n| Design | Run | Transients | Note |\n|---|---|---|---|\n";
  for (const auto& design : result.designs)
    out << "| " << design.name << " | " << (design.ran ? "yes" : "not run") << " | " << design.transients << " | "
        << (design.ran ? "" : design.notRun) << " |\n";

  out << "\n## Paths\n\n| Design | Path | STA (ns) | ngspice, slowest (ns) | Vectors sensitising, simulated | Error | "
         "Verdict |\n|---|---|---|---|---|---|---|\n";
  for (const auto& path : result.paths) {
    out << "| " << path.design << " | " << path.name << " | ";
    if (!path.found) {
      out << "no path | | 0 | | the logic agrees |\n";
      continue;
    }
    const bool timed = !path.vectors.empty() && path.spiceNs.size() == path.vectors.size();
    out << format("%.4f", path.sta.arrivalNs) << " | "
        << (timed ? format("%.4f", path.spiceNs[path.slowest]) : std::string("")) << " | " << path.sensitising
        << ", " << path.vectors.size() << " | " << (timed ? format("%+.2f %%", path.errorPct()) : std::string("")) << " | "
        << (path.vectors.empty() ? "false path"
                                 : withinPathBound(path.sta.arrivalNs, path.spiceNs[path.slowest]) ? "pass" : "MISS")
        << " |\n";
  }

  out << "\n## Stages and slowest vectors\n\n";
  for (const auto& path : result.paths) {
    if (!path.found) continue;
    out << "- " << path.design << " " << path.name << ": " << stageText(path.sta);
    if (!path.vectors.empty() && path.spiceNs.size() == path.vectors.size())
      out << ". Slowest under " << path.vectors[path.slowest].label();
    out << ".\n";
  }

  out << "\n## Stages against the library's tables\n\n";
  if (result.stageChecks.empty()) {
    out << "Not run: no path was timed.\n";
  } else {
    const auto worst = std::max_element(result.stageChecks.begin(), result.stageChecks.end(),
                                        [](const StageCheck& a, const StageCheck& b) {
                                          return std::fabs(a.staNs - a.tableNs) < std::fabs(b.staNs - b.tableNs);
                                        });
    std::size_t misses = 0;
    for (const auto& check : result.stageChecks) misses += !check.agrees();
    out << "Every stage's OpenSTA delay against the library's own table, interpolated by duty-corner at the stage's "
        << "input slew and load: " << result.stageChecks.size() << " stages, " << misses << " past "
        << format("%g", stageBoundNs * 1e6) << " fs. The largest difference is "
        << format("%.3g", 1e6 * std::fabs(worst->staNs - worst->tableNs)) << " fs, at " << worst->design << " "
        << worst->path << ", " << worst->instance << " " << worst->arc << " (" << format("%g", worst->slewNs)
        << " ns, " << format("%g", worst->loadPf) << " pF: OpenSTA " << format("%.6f", worst->staNs)
        << " ns, table " << format("%.6f", worst->tableNs) << " ns).\n";
  }

  out << "\n## Second simulation\n\n";
  if (options.benchOptions.empty()) {
    out << "Not run: no options of the benches were given.\n";
  } else if (result.optionChecks.empty()) {
    out << "Not run: no design was timed.\n";
  } else {
    out << "The slowest vector of each design's longest path again at the benches' own simulator options ("
        << options.benchOptions << ") against the path runs' (" << options.spiceOptions
        << "). They must agree to " << format("%g", 100 * optionBound) << " %.\n\n"
        << "| Design | Path | Path runs (ns) | Benches' options (ns) | Difference |\n|---|---|---|---|---|\n";
    for (const auto& check : result.optionChecks)
      out << "| " << check.design << " | " << check.path << " | " << format("%.5f", check.pathOptionsNs) << " | "
          << format("%.5f", check.benchOptionsNs) << " | "
          << format("%+.3f %%", 100 * (check.pathOptionsNs - check.benchOptionsNs) / check.benchOptionsNs)
          << (check.agrees() ? "" : ", MISS") << " |\n";
  }

  out << "\n## Verdict\n\n";
  if (result.failures.empty()) out << "Every timed path lies within the bound.\n";
  for (const auto& failure : result.failures) out << "- FAIL: " << failure << "\n";
  return out.str();
}

std::string pathsTable(const TimedPathsResult& result, const std::string& corner) {
  std::ostringstream out;
  out << "corner\tdesign\tpath\tstages\tsta_ns\tspice_ns\tsensitising\tsimulated\tslowest_vector\terror_pct\n";
  for (const auto& design : result.designs)
    if (!design.ran) out << corner << "\t" << design.name << "\tnot run\t" << design.notRun << "\t\t\t0\t0\t\t\n";
  for (const auto& path : result.paths) {
    if (!path.found || path.vectors.empty() || path.spiceNs.size() != path.vectors.size()) continue;
    out << corner << "\t" << path.design << "\t" << path.name << "\t" << stageText(path.sta) << "\t"
        << format("%.6f", path.sta.arrivalNs) << "\t" << format("%.6f", path.spiceNs[path.slowest]) << "\t"
        << path.sensitising << "\t" << path.vectors.size() << "\t" << path.vectors[path.slowest].label() << "\t"
        << format("%.3f", path.errorPct()) << "\n";
  }
  return out.str();
}

}  // namespace dc
