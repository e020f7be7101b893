#include "age/age.h"
#include "cli/cli.h"
#include "deck/deck.h"
#include "stress/order_delays.h"
#include "stress/pin_orders.h"
#include "stress/stress.h"

#include <algorithm>
#include <iostream>
#include <memory>
#include <sstream>
#include <stdexcept>

namespace dc::cli {

Command addPinOrders(CLI::App& app, const std::string& library) {
  struct Options {
    std::string outPath;
    std::vector<std::string> orderMissions;
    std::string orderCells, orderCharacterise, orderWork = "build/pin_orders";
    std::string orderRun;
    int workers = 2;
    std::string runRoot = "build/runs", cacheRoot = "build/cache";
    std::string modelPath = "models/nbti_rd.toml", calibratedPath = "models/nbti_calibrated.toml";
    std::string arcTemplate = "decks/arc.sp", capacitanceTemplate = "decks/capacitance.sp";
    std::string capacitanceDefinition = "decks/capacitance.toml";
    std::string spiceToml = "decks/spice.toml";
  };
  auto o = std::make_shared<Options>();
  auto* pinOrders = app.add_subcommand("pin-orders", "rank a cell's legal pin orders by the stress of a mission");
  pinOrders->add_option("--mission", o->orderMissions, "an NBTI mission; give it again for more")->required();
  pinOrders->add_option("--cells,--cell", o->orderCells, "the cells to rank, one or a list")->required();
  pinOrders->add_option("--out", o->outPath, "the Markdown report; standard output when absent");
  pinOrders->add_option("--characterise", o->orderCharacterise,
                        "CELL@MISSION pairs whose best and worst orders are characterised on the shipped grid");
  pinOrders->add_option("--work", o->orderWork, "aged netlists of the characterised orders");
  pinOrders->add_option("--run", o->orderRun, "the sentence that names the run, for the report");
  pinOrders->add_option("--jobs", o->workers, "workers in the pool");
  pinOrders->add_option("--runs", o->runRoot, "run folders go in RUNS/CORNER/CELL/ORDER/worker-N");
  pinOrders->add_option("--cache", o->cacheRoot, "result cache; empty for none");
  pinOrders->add_option("--model", o->modelPath, "the NBTI model file");
  pinOrders->add_option("--calibrated", o->calibratedPath, "its calibration");
  pinOrders->add_option("--capacitance-definition", o->capacitanceDefinition,
                        "the [capacitance] table for the characterised orders");

  return {pinOrders, [o, &library]() {
    const KitPaths kit = findKit(library, environment("PDK_ROOT"), environment("PDK"));
    const AgeingModel ageing = readAgeingModel(o->modelPath, o->calibratedPath);
    const CapacitanceDefinition capacitance = readCapacitanceDefinition(o->capacitanceDefinition);
    std::string command = "duty-corner pin-orders";
    for (const auto& path : o->orderMissions) command += " --mission " + path;
    command += " --cells \"" + o->orderCells + "\"";
    if (!o->orderCharacterise.empty()) command += " --characterise \"" + o->orderCharacterise + "\"";
    std::vector<std::string> characterised;   // FULLNAME@MISSION
    for (const auto& pair : words(o->orderCharacterise)) {
      const auto at = pair.find('@');
      if (at == std::string::npos || at == 0 || at + 1 == pair.size())
        throw std::runtime_error("--characterise takes CELL@MISSION, not " + pair);
      characterised.push_back(fullName(library, pair.substr(0, at)) + pair.substr(at));
    }
    std::ostringstream report;
    report << "# Pin orders by total stress\n\n"
           << "For each cell, the orders of its inputs that leave every output's function unchanged are found "
           << "from the function strings. Under each order the mission's probabilities move with their signals "
           << "onto the order's pins, and the order is ranked by the sum of the probability of degradation over "
           << "its pfets, least first, beside the largest and the mean pfet shift it gives.\n\n"
           << "Made by `" << command << "`." << (o->orderRun.empty() ? "" : " " + o->orderRun) << "\n";
    for (const auto& path : o->orderMissions) {
      const Mission orderMission = readMission(path);
      KitLiberty shipped(kit.liberty(kitCornerName(orderMission.operating)));
      report << "\n## " << orderMission.name << "\n\n";
      for (const auto& name : words(o->orderCells)) {
        const std::string full = fullName(library, name);
        const KitSubckt subckt = readSubckt(kit.spice, full);
        const auto orders = cellPinOrders(orderMission, subckt, shipped.cell(full), ageing);
        report << pinOrderSection(full, orderMission, orders, subcktInputs(subckt)) << "\n";
        if (std::find(characterised.begin(), characterised.end(), full + "@" + orderMission.name) ==
            characterised.end())
          continue;
        if (orders.size() < 2) throw std::runtime_error(full + " has one order, so there is nothing to characterise");
        OrderDelayOptions options;
        options.characterise.cell = full;
        options.characterise.kit = kit;
        options.characterise.arcTemplate = o->arcTemplate;
        options.characterise.capacitanceTemplate = o->capacitanceTemplate;
        options.characterise.capacitance = capacitance;
        options.characterise.spiceOptions = readSpiceOptions(o->spiceToml);
        options.characterise.workers = o->workers;
        options.characterise.runRoot = o->runRoot + "/" + orderMission.name + "/" + full + "/orders";
        options.characterise.cacheRoot = o->cacheRoot;
        options.ageing = ageing;
        options.workDir = o->orderWork + "/" + orderMission.name;
        const auto delays = orderDelays(options, orderMission, subckt, orders.front(), orders.back(), std::cerr);
        report << "Aged cell_rise of the best and the worst order, each characterised on the shipped grid of the "
                  "kit's plain netlist, whatever netlist the mission's library is built on:\n\n"
               << orderDelayTable(delays, orders.front(), orders.back()) << "\n";
      }
    }
    if (o->outPath.empty()) std::cout << report.str();
    else writeFile(o->outPath, report.str());
    return 0;
  }};
}

}  // namespace dc::cli
