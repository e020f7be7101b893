#include "measure/characterise.h"

#include "deck/deck.h"
#include "logic/function.h"
#include "measure/plan.h"
#include "measure/run.h"
#include "measure/tables.h"

#include <filesystem>

namespace dc {

Characterised characterise(const CharacteriseOptions& options, std::ostream& log) {
  const Mission& mission = options.mission;
  const std::string what = options.cell + " at " + mission.name;
  KitLiberty liberty(options.kit.liberty(kitCornerName(mission.operating)));
  const KitCell kitCell = liberty.cell(options.cell);
  const KitSubckt subckt = readSubckt(options.kit.spice, options.cell);
  const std::vector<ArcGroup> groups = matchArcs(kitCell);

  // BENCH SETUP
  BenchSetup setup;
  setup.modelsPath = options.kit.models;
  setup.process = mission.operating.process;
  setup.tempC = mission.operating.tempC;
  setup.vdd = mission.operating.vdd;
  setup.options = options.spiceOptions;
  setup.netlistPath = std::filesystem::absolute(options.netlistPath).string();
  setup.subckt = &subckt;
  setup.thresholds = liberty.header();
  for (const auto& pin : kitCell.pins) {
    bool isPort = false;
    for (const auto& port : subckt.ports) isPort = isPort || port == pin.name;
    if (!isPort) throw DeckError(options.cell + ": pin " + pin.name + " is not a port of the subcircuit");
    if (pin.direction == "input") setup.inputs.push_back(pin.name);
    else if (pin.direction == "output") setup.outputs.push_back(pin.name);
    else throw DeckError(options.cell + ": pin " + pin.name + " is " + pin.direction + ", which no bench drives yet");
  }

  // PLAN AND RUN
  const BenchPlan plan = planBench(groups, setup.inputs, options.workers, options.cell);
  log << what << ": " << groups.size() << " timing groups" << std::endl;
  BenchRun run;
  run.arcTemplate = readText(options.arcTemplate);
  run.arcSource = options.arcTemplate;
  run.capacitanceTemplate = readText(options.capacitanceTemplate);
  run.capacitanceSource = options.capacitanceTemplate;
  run.what = what;
  run.pool.runRoot = options.runRoot;
  run.pool.workers = std::max(1, options.workers);
  run.pool.cacheRoot = options.cacheRoot;
  const BenchValues values = runBench(plan, setup, run, log);
  ArcResults arcs = arcResults(groups, plan, values, setup.vdd);

  // WIDER WINDOWS
  // A slow edge can outrun a window sized for the typical cell, so points that
  // missed a crossing run again with a longer one, a fixed number of times.
  BenchPlan last = plan;
  BenchValues lastValues = values;
  for (int retry = 1; retry <= windowRetries; ++retry) {
    std::vector<std::size_t> missed = missedArcSlots(last, lastValues);
    if (missed.empty()) break;
    last = widenedPlan(last, missed, windowFactor, options.workers);
    log << what << ": " << missed.size() << " points missed a crossing; run again with the settle time widened "
        << windowFactor << " times more" << std::endl;
    run.jobPrefix = "wider-" + std::to_string(retry) + "-";
    lastValues = runBench(last, setup, run, log);
    fillArcResults(arcs, last, lastValues, setup.vdd);
  }

  // TABLES
  Characterised result;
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
  inputs.slewDerate = liberty.header().slewDerate;
  result.model = buildModel(inputs, groups, arcs, result.capacitance);
  result.model.notes.push_back("characterised by duty-corner at " + mission.name + " from " + mission.path);
  return result;
}

}  // namespace dc
