#include "measure/characterise.h"

#include "deck/deck.h"
#include "logic/function.h"
#include "measure/plan.h"
#include "measure/refine.h"
#include "measure/run.h"
#include "measure/tables.h"

#include <filesystem>

namespace dc {

namespace {

// What every deck of one cell shares, and the run settings. setup.subckt is left for the
// caller to point at subckt once the bench stands where it stays.
struct CellBench {
  KitLiberty liberty;
  KitCell kitCell;
  KitSubckt subckt;
  std::vector<ArcGroup> groups;
  BenchSetup setup;
  BenchRun run;
};

CellBench cellBench(const CharacteriseOptions& options) {
  const Mission& mission = options.mission;
  CellBench bench{KitLiberty(options.kit.liberty(kitCornerName(mission.operating))), {}, {}, {}, {}, {}};
  bench.kitCell = bench.liberty.cell(options.cell);
  bench.subckt = readSubckt(options.kit.spice, options.cell);
  bench.groups = matchArcs(bench.kitCell);

  BenchSetup& setup = bench.setup;
  setup.modelsPath = options.kit.models;
  setup.process = mission.operating.process;
  setup.tempC = mission.operating.tempC;
  setup.vdd = mission.operating.vdd;
  setup.options = options.spiceOptions;
  setup.netlistPath = std::filesystem::absolute(options.netlistPath).string();
  setup.thresholds = bench.liberty.header();
  for (const auto& pin : bench.kitCell.pins) {
    bool isPort = false;
    for (const auto& port : bench.subckt.ports) isPort = isPort || port == pin.name;
    if (!isPort) throw DeckError(options.cell + ": pin " + pin.name + " is not a port of the subcircuit");
    if (pin.direction == "input") setup.inputs.push_back(pin.name);
    else if (pin.direction == "output") setup.outputs.push_back(pin.name);
    else throw DeckError(options.cell + ": pin " + pin.name + " is " + pin.direction + ", which no bench drives yet");
  }

  BenchRun& run = bench.run;
  run.arcTemplate = readText(options.arcTemplate);
  run.arcSource = options.arcTemplate;
  run.capacitanceTemplate = readText(options.capacitanceTemplate);
  run.capacitanceSource = options.capacitanceTemplate;
  run.what = options.cell + " at " + mission.name;
  run.pool.runRoot = options.runRoot;
  run.pool.workers = std::max(1, options.workers);
  run.pool.cacheRoot = options.cacheRoot;
  return bench;
}

}  // namespace

Characterised characterise(const CharacteriseOptions& options, std::ostream& log) {
  const Mission& mission = options.mission;
  const std::string what = options.cell + " at " + mission.name;
  CellBench bench = cellBench(options);
  bench.setup.subckt = &bench.subckt;
  const KitLiberty& liberty = bench.liberty;
  const KitCell& kitCell = bench.kitCell;
  const KitSubckt& subckt = bench.subckt;
  const std::vector<ArcGroup>& groups = bench.groups;
  BenchSetup& setup = bench.setup;

  // PLAN AND RUN
  const BenchPlan plan =
      planBench(groups, setup.inputs, options.capacitance, setup.thresholds, options.workers, options.cell);
  log << what << ": " << groups.size() << " timing groups" << std::endl;
  BenchRun& run = bench.run;
  const BenchValues values = runBench(plan, setup, run, log);
  // A slow edge can outrun a window sized for the typical cell, so points that
  // missed a crossing run again with a longer one, a fixed number of times.
  ArcResults arcs =
      arcResults(groups, plan, arcSlotResults(plan, values, setup, run, windowRetries, windowFactor, log));

  // GRID REFINEMENT: each round of centres or added points is one run of decks
  const double slewDerate = liberty.header().slewDerate;
  ArcRunner runner = [&](const std::vector<ArcRequest>& requests, const std::string& round) {
    BenchPlan extra = planArcs(groups, requests, options.workers);
    BenchRun roundRun = run;
    roundRun.jobPrefix = round + "-";
    BenchValues extraValues = runBench(extra, setup, roundRun, log);
    std::vector<StateResult> slots =
        arcSlotResults(extra, extraValues, setup, roundRun, windowRetries, windowFactor, log);
    std::vector<StateResult> results(requests.size());
    for (std::size_t n = 0; n < slots.size(); ++n) results.at(extra.arcSlots[n].point) = slots[n];
    return results;
  };
  Characterised result;
  if (options.refine) result.refinement = refineGrids(groups, arcs, slewDerate, runner, log, what);

  // TABLES
  result.capacitance = capacitanceSpreads(groups, plan, values, setup.vdd, options.cell);
  ModelInputs inputs;
  inputs.cell = options.cell;
  inputs.areaUm2 = lefArea(options.kit.lef, options.cell);
  for (const auto& port : subckt.ports) {
    bool signal = false;
    for (const auto& pin : kitCell.pins) signal = signal || pin.name == port;
    if (!signal) inputs.supplies.push_back(port);
  }
  inputs.pins = kitCell.pins;
  inputs.slewDerate = slewDerate;
  result.model = buildModel(inputs, groups, arcs, result.capacitance);
  result.model.notes.push_back("characterised by duty-corner at " + mission.name + " from " + mission.path);
  // The aged netlist names its kind, and the merge keeps the two kinds apart
  const NetlistKind kind = netlistKindOf(readText(options.netlistPath), options.netlistPath);
  result.model.notes.push_back(netlistKindLine(kind) + ", " + netlistKindDescription(kind));
  if (!options.refine)
    result.model.notes.push_back("shipped grid alone: no centre was checked, so this fragment is for checks that "
                                 "read the shipped grid points, never for a written library");

  // ECSM LEFT OUT where a final centre's waveform misses; the edge's tables stay
  for (const auto& edge : result.refinement) {
    bool met = true;
    for (const auto& check : edge.after) met = met && check.waveformMet();
    if (met) continue;
    for (auto& pin : result.model.pins)
      for (auto& timing : pin.timing)
        if (pin.name == edge.output && timing.related == edge.related && timing.timingSense == edge.sense)
          (edge.outputRises ? timing.rise : timing.fall).waveforms.clear();
  }
  for (const auto& line : ecsmLeftOut(result.refinement, what)) {
    log << "ECSM left out: " << line << std::endl;
    result.model.notes.push_back("ECSM waveforms left out: " + line.substr(what.size() + 2));
  }
  return result;
}

StateResult characterisePoint(const CharacteriseOptions& options, const PointRequest& point, std::ostream& log) {
  CellBench bench = cellBench(options);
  bench.setup.subckt = &bench.subckt;
  for (std::size_t g = 0; g < bench.groups.size(); ++g) {
    const ArcGroup& group = bench.groups[g];
    if (group.related != point.related || group.output != point.output) continue;
    for (std::size_t s = 0; s < group.states.size(); ++s) {
      if (group.states[s].label() != point.state) continue;
      const std::vector<ArcRequest> requests{{g, s, point.outputRises, point.slewNs, point.loadPf}};
      BenchPlan plan = planArcs(bench.groups, requests, 1);
      bench.run.pool.workers = 1;
      bench.run.jobPrefix = "point-";
      BenchValues values = runBench(plan, bench.setup, bench.run, log);
      return arcSlotResults(plan, values, bench.setup, bench.run, windowRetries, windowFactor, log).front();
    }
  }
  throw MeasureError(options.cell + ": no group from " + point.related + " to " + point.output + " has the state [" +
                     point.state + "]");
}

}  // namespace dc
