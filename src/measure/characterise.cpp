#include "measure/characterise.h"

#include "deck/deck.h"
#include "jobs/jobs.h"
#include "logic/function.h"

#include <cmath>
#include <filesystem>
#include <sstream>

namespace dc {

namespace {

// Where one bench point's numbers go
struct Slot {
  std::size_t group;
  std::size_t state;
  bool outputRises;
  std::size_t point;        // i * loads + j
  std::size_t deck;
  std::size_t k;            // its index inside the deck
};

std::string edgeWord(bool rises) { return rises ? "rise" : "fall"; }

}  // namespace

CellModel characterise(const CharacteriseOptions& options, std::ostream& log) {
  const Mission& mission = options.mission;
  KitLiberty liberty(options.kit.liberty(kitCornerName(mission.operating)));
  const KitCell kitCell = liberty.cell(options.cell);
  const KitSubckt subckt = readSubckt(options.kit.spice, options.cell);
  const std::vector<ArcGroup> groups = matchArcs(kitCell);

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

  // ARC POINTS
  const int workers = std::max(1, options.workers);
  std::vector<std::vector<BenchPoint>> arcPoints(workers);
  std::vector<Slot> slots;
  for (std::size_t g = 0; g < groups.size(); ++g) {
    const auto& group = groups[g];
    const auto& index1 = group.timing.index1;
    const auto& index2 = group.timing.index2;
    for (std::size_t s = 0; s < group.states.size(); ++s) {
      const auto& state = group.states[s];
      for (bool outputRises : {true, false}) {
        for (std::size_t i = 0; i < index1.size(); ++i) {
          for (std::size_t j = 0; j < index2.size(); ++j) {
            BenchPoint point;
            point.input = group.related;
            point.output = group.output;
            point.held = state.inputs;
            point.outputRises = outputRises;
            point.inputRises = state.positive ? outputRises : !outputRises;
            point.slewNs = index1[i];
            point.loadPf = index2[j];
            point.loadMaxPf = index2.back();
            std::ostringstream label;
            label << group.related << " " << edgeWord(point.inputRises) << " to " << group.output << " "
                  << edgeWord(outputRises) << " [" << state.label() << "] slew " << index1[i] << " ns load "
                  << index2[j] << " pF";
            point.label = label.str();
            std::size_t deck = slots.size() % workers;
            slots.push_back({g, s, outputRises, i * index2.size() + j, deck, arcPoints[deck].size()});
            arcPoints[deck].push_back(point);
          }
        }
      }
    }
  }

  // CAPACITANCE POINTS: first slew, first load, first side state of the first group the pin drives
  std::vector<BenchPoint> capacitancePoints;
  for (const auto& input : setup.inputs) {
    const ArcGroup* found = nullptr;
    for (const auto& group : groups)
      if (!found && group.related == input) found = &group;
    if (!found) throw DeckError(options.cell + ": input " + input + " drives no timing group");
    for (bool inputRises : {true, false}) {
      BenchPoint point;
      point.input = input;
      point.output = found->output;
      point.held = found->states.front().inputs;
      point.inputRises = inputRises;
      point.outputRises = found->states.front().positive ? inputRises : !inputRises;
      point.slewNs = found->timing.index1.front();
      point.loadPf = found->timing.index2.front();
      point.loadMaxPf = found->timing.index2.back();
      point.label = "capacitance of " + input + " " + edgeWord(inputRises) + " [" + found->states.front().label() + "]";
      capacitancePoints.push_back(point);
    }
  }

  // DECKS
  const std::string arcTemplate = readText(options.arcTemplate);
  const std::string capacitanceTemplate = readText(options.capacitanceTemplate);
  std::vector<Job> jobs;
  for (int w = 0; w < workers; ++w) {
    if (arcPoints[w].empty()) continue;
    setup.title = "duty-corner arc bench, " + options.cell + " at " + mission.name + ", part " + std::to_string(w + 1);
    Job job;
    job.name = "arc-" + std::to_string(w + 1);
    job.deckText = benchDeck(arcTemplate, setup, arcPoints[w], options.arcTemplate);
    job.baseDir = std::filesystem::absolute(".").string();
    for (std::size_t k = 0; k < arcPoints[w].size(); ++k)
      for (const char* prefix : {"v_", "d_", "s_"}) job.expected.push_back(prefix + std::to_string(k));
    jobs.push_back(job);
  }
  setup.title = "duty-corner capacitance bench, " + options.cell + " at " + mission.name;
  Job capacitanceJob;
  capacitanceJob.name = "capacitance";
  capacitanceJob.deckText = benchDeck(capacitanceTemplate, setup, capacitancePoints, options.capacitanceTemplate);
  capacitanceJob.baseDir = std::filesystem::absolute(".").string();
  for (std::size_t k = 0; k < capacitancePoints.size(); ++k) capacitanceJob.expected.push_back("q_" + std::to_string(k));
  jobs.push_back(capacitanceJob);

  log << options.cell << " at " << mission.name << ": " << groups.size() << " timing groups, " << slots.size()
      << " transients in " << jobs.size() - 1 << " arc decks, " << capacitancePoints.size()
      << " in the capacitance deck\n";

  PoolOptions poolOptions;
  poolOptions.runRoot = options.runRoot;
  poolOptions.workers = workers;
  poolOptions.cacheRoot = options.cacheRoot;
  Pool pool(poolOptions);
  std::vector<JobResult> results = pool.run(jobs);
  for (std::size_t n = 0; n < results.size(); ++n) {
    log << "  " << jobs[n].name << ": " << (results[n].fromCache ? "from cache" : results[n].ok ? "run" : "failed")
        << "\n";
    if (!results[n].ok)
      throw MeasureError(options.cell + " at " + mission.name + ": deck " + jobs[n].name + " failed: " +
                         results[n].error + " (deck " + results[n].deckPath + ", log " + results[n].logPath + ")");
  }
  // Arc jobs come first, in worker order, skipping empty workers
  std::vector<const JobResult*> deckResults(workers, nullptr);
  {
    std::size_t n = 0;
    for (int w = 0; w < workers; ++w)
      if (!arcPoints[w].empty()) deckResults[w] = &results[n++];
  }
  const JobResult& capacitanceResult = results.back();

  // TABLES
  const double vdd = setup.vdd;
  std::vector<std::vector<std::vector<StateResult>>> riseResults(groups.size()), fallResults(groups.size());
  for (std::size_t g = 0; g < groups.size(); ++g) {
    std::size_t points = groups[g].timing.index1.size() * groups[g].timing.index2.size();
    riseResults[g].assign(groups[g].states.size(), std::vector<StateResult>(points));
    fallResults[g].assign(groups[g].states.size(), std::vector<StateResult>(points));
  }
  for (const auto& slot : slots) {
    const auto& values = deckResults[slot.deck]->values;
    const auto& point = arcPoints[slot.deck][slot.k];
    const std::string k = std::to_string(slot.k);
    StateResult result;
    auto level = values.find("v_" + k);
    auto delay = values.find("d_" + k);
    auto slew = values.find("s_" + k);
    double start = point.outputRises ? 0.0 : vdd;
    if (level == values.end() || delay == values.end() || slew == values.end()) {
      result.why = "a measurement did not cross";
    } else if (std::fabs(level->second - start) > settledShare * vdd) {
      std::ostringstream why;
      why << "the output stood at " << level->second << " V, not at its rail, when the edge began";
      result.why = why.str();
    } else {
      result.present = true;
      result.delay = delay->second;
      result.slew = slew->second;
    }
    (slot.outputRises ? riseResults : fallResults)[slot.group][slot.state][slot.point] = result;
  }

  CellModel model;
  model.name = options.cell;
  model.areaUm2 = lefArea(options.kit.lef, options.cell);
  for (const auto& port : subckt.ports) {
    bool signal = false;
    for (const auto& pin : kitCell.pins) signal = signal || pin.name == port;
    if (!signal) model.supplies.push_back(port);
  }
  for (const auto& pin : kitCell.pins) {
    PinModel pinModel;
    pinModel.name = pin.name;
    pinModel.direction = pin.direction;
    if (pin.direction == "output") {
      pinModel.function = pin.function;
      for (std::size_t g = 0; g < groups.size(); ++g) {
        const auto& group = groups[g];
        if (group.output != pin.name) continue;
        std::vector<std::string> labels;
        for (const auto& state : group.states) labels.push_back(state.label());
        const std::string what = options.cell + " " + group.related + " to " + group.output;
        TimingModel timing;
        timing.related = group.related;
        timing.timingSense = group.timingSense;
        timing.templateName = group.timing.tableTemplate;
        timing.rise = pickSlowest(riseResults[g], labels, group.timing.index1, group.timing.index2,
                                  liberty.header().slewDerate, what + " rise");
        timing.fall = pickSlowest(fallResults[g], labels, group.timing.index1, group.timing.index2,
                                  liberty.header().slewDerate, what + " fall");
        pinModel.maxCapacitancePf = std::max(pinModel.maxCapacitancePf, group.timing.index2.back());
        pinModel.timing.push_back(timing);
      }
    }
    model.pins.push_back(pinModel);
  }

  // CAPACITANCE: charge drawn from the driving source over the swing
  for (std::size_t k = 0; k < capacitancePoints.size(); ++k) {
    const auto& point = capacitancePoints[k];
    auto charge = capacitanceResult.values.find("q_" + std::to_string(k));
    if (charge == capacitanceResult.values.end())
      throw MeasureError(options.cell + ": " + point.label + ": the charge was not measured");
    // ngspice counts source current as flowing in at the positive node, so a rising input gives negative charge
    double farads = (point.inputRises ? -charge->second : charge->second) / vdd;
    if (!(farads > 0))
      throw MeasureError(options.cell + ": " + point.label + ": the charge has the wrong sign or is zero");
    for (auto& pinModel : model.pins) {
      if (pinModel.name != point.input) continue;
      (point.inputRises ? pinModel.riseCapacitancePf : pinModel.fallCapacitancePf) = farads * 1e12;
      for (const auto& group : groups)
        if (group.related == point.input)
          pinModel.maxTransitionNs = std::max(pinModel.maxTransitionNs, group.timing.index1.back());
    }
  }

  model.notes.push_back("characterised by duty-corner at " + mission.name + " from " + mission.path);
  return model;
}

}  // namespace dc
