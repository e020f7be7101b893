#include "stress/order_delays.h"

#include "deck/deck.h"
#include "liberty/liberty.h"

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>

namespace dc {

namespace {

std::string format(const char* pattern, double value) {
  char text[64];
  std::snprintf(text, sizeof text, pattern, value);
  return text;
}

// The cell as the fragment of one order writes it, inside a library group for the lookups
LibertyGroup characteriseOrder(const OrderDelayOptions& options, const Mission& mission, const KitSubckt& subckt,
                               const OrderStress& order, const std::string& name, std::ostream& log) {
  const std::string cell = options.characterise.cell;
  const Mission permuted = missionWithOrder(mission, cell, order);
  const CellAgeing aged = ageCell(permuted, subckt, subcktInputs(subckt), &options.ageing);
  std::filesystem::create_directories(options.workDir);
  const std::string netlist = options.workDir + "/" + cell + "." + name + ".sp";
  {
    std::ofstream out(netlist);
    out << agedSubckt(subckt, options.netlistKind, [&](const KitDevice& device) { return deviceShiftV(aged, device.name); },
                      {"The " + name + " pin order of " + cell + " at " + mission.name + ": " + order.label});
    if (!out) throw StressError(netlist + ": cannot write");
  }
  CharacteriseOptions characterise = options.characterise;
  characterise.mission = permuted;
  characterise.netlistPath = netlist;
  characterise.refine = false;
  characterise.runRoot = options.characterise.runRoot + "/" + name;
  const Characterised result = dc::characterise(characterise, log);
  LibertyGroup library;
  library.type = "library";
  library.names = {"orders"};
  library.groups.push_back(readFragment(writeFragment(result.model), cell, netlist));
  return library;
}

}  // namespace

std::vector<OrderDelay> orderDelays(const OrderDelayOptions& options, const Mission& mission, const KitSubckt& subckt,
                                    const OrderStress& best, const OrderStress& worst, std::ostream& log) {
  const std::string cell = options.characterise.cell;
  const LibertyGroup bestLibrary = characteriseOrder(options, mission, subckt, best, "best", log);
  const LibertyGroup worstLibrary = characteriseOrder(options, mission, subckt, worst, "worst", log);

  // EVERY ARC AT THE FIRST, MIDDLE AND LAST POINT OF THE DIAGONAL
  std::vector<OrderDelay> delays;
  const LibertyGroup* cellGroup = bestLibrary.child("cell", cell);
  for (const LibertyGroup* pin : cellGroup->children("pin")) {
    for (const LibertyGroup* timing : pin->children("timing")) {
      const std::string* related = timing->find("related_pin");
      const std::string* sense = timing->find("timing_sense");
      if (!related) throw StressError(cell + ": a timing group without related_pin");
      const LibertyGroup* table = timing->children("cell_rise").empty() ? nullptr : timing->children("cell_rise")[0];
      if (!table) throw StressError(cell + " " + *related + " to " + pin->names[0] + " has no cell_rise");
      const auto* index1 = table->findComplex("index_1");
      if (!index1 || index1->size() != 1) throw StressError(cell + ": a cell_rise table without index_1");
      const std::size_t count = parseNumberList((*index1)[0], cell + " index_1").size();
      for (std::size_t place : {std::size_t(0), count / 2, count - 1}) {
        OrderDelay delay;
        delay.related = *related;
        delay.output = pin->names[0];
        delay.sense = sense ? *sense : "";
        delay.row = delay.column = place;
        const TablePoint a =
            libraryTablePoint(bestLibrary, cell, delay.output, delay.related, "cell_rise", place, place, delay.sense);
        const TablePoint b =
            libraryTablePoint(worstLibrary, cell, delay.output, delay.related, "cell_rise", place, place, delay.sense);
        delay.slewNs = a.index1;
        delay.loadPf = a.index2;
        delay.bestNs = a.value;
        delay.worstNs = b.value;
        delays.push_back(delay);
      }
    }
  }
  return delays;
}

std::string orderDelayTable(const std::vector<OrderDelay>& delays, const OrderStress& best, const OrderStress& worst) {
  std::ostringstream out;
  out << "| Arc | Slew (ns) | Load (pF) | cell_rise, " << best.label << " (ns) | cell_rise, " << worst.label
      << " (ns) | Worst over best |\n|---|---|---|---|---|---|\n";
  for (const auto& delay : delays)
    out << "| " << delay.related << " to " << delay.output << (delay.sense.empty() ? "" : " " + delay.sense) << " | "
        << format("%g", delay.slewNs) << " | " << format("%g", delay.loadPf) << " | " << format("%.5f", delay.bestNs)
        << " | " << format("%.5f", delay.worstNs) << " | "
        << format("%+.2f %%", 100 * (delay.worstNs - delay.bestNs) / delay.bestNs) << " |\n";
  return out.str();
}

}  // namespace dc
