#include "activity/activity.h"
#include "age/age.h"
#include "checks/ecsm_check.h"
#include "checks/shift.h"
#include "deck/deck.h"
#include "kit/extract.h"
#include "kit/kit.h"
#include "liberty/liberty.h"
#include "measure/characterise.h"
#include "mission/mission.h"
#include "nbti/nbti.h"
#include "stress/order_delays.h"
#include "stress/pin_orders.h"
#include "stress/stress.h"
#include "timing/timed_paths.h"

#include <CLI/CLI.hpp>

#include <algorithm>
#include <cstdio>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <optional>
#include <sstream>

namespace {

std::string environment(const char* name) {
  const char* value = std::getenv(name);
  return value ? value : "";
}

std::string fullName(const std::string& library, const std::string& cell) {
  return cell.rfind(library + "__", 0) == 0 ? cell : library + "__" + cell;
}

void writeFile(const std::string& path, const std::string& text) {
  auto parent = std::filesystem::path(path).parent_path();
  if (!parent.empty()) std::filesystem::create_directories(parent);
  std::string temporary = path + ".tmp";
  {
    std::ofstream out(temporary, std::ios::binary);
    out << text;
    if (!out) throw std::runtime_error(path + ": cannot write");
  }
  std::filesystem::rename(temporary, path);
}

std::string withoutSuffix(const std::string& text, const std::string& suffix) {
  bool ends = text.size() >= suffix.size() && text.compare(text.size() - suffix.size(), suffix.size(), suffix) == 0;
  return ends ? text.substr(0, text.size() - suffix.size()) : text;
}

// magic's version as `magic --version` prints it, for the extracted file's header
std::string magicVersion() {
  FILE* pipe = popen("magic --version 2>/dev/null", "r");
  if (!pipe) throw std::runtime_error("cannot run magic --version");
  char buffer[256] = {0};
  std::string text = fgets(buffer, sizeof buffer, pipe) ? buffer : "";
  const int status = pclose(pipe);
  text.erase(text.find_last_not_of(" \t\r\n") + 1);
  if (status != 0 || text.empty()) throw std::runtime_error("magic --version printed no version; is magic on the PATH?");
  return text;
}

std::string withoutPrefix(const std::string& text, const std::string& prefix) {
  return text.rfind(prefix, 0) == 0 ? text.substr(prefix.size()) : text;
}

std::vector<std::string> words(const std::string& text) {
  std::istringstream in(text);
  std::vector<std::string> out;
  for (std::string word; in >> word;) out.push_back(word);
  return out;
}

}  // namespace

int main(int argc, char** argv) {
  CLI::App app{"duty-corner: aged corners of sky130_fd_sc_hd cells, characterised with ngspice"};
  app.require_subcommand(1);
  std::string library = "sky130_fd_sc_hd";
  app.add_option("--library", library, "the kit's standard-cell library");

  // AGE
  auto* age = app.add_subcommand("age", "write a cell's subcircuit with a source in series with every pfet gate");
  std::string missionPath, cell, outPath, shiftsPath;
  std::string modelPath = "models/nbti_rd.toml", calibratedPath = "models/nbti_calibrated.toml";
  age->add_option("--mission", missionPath)->required();
  age->add_option("--cell", cell)->required();
  age->add_option("--out", outPath)->required();
  age->add_option("--shifts", shiftsPath, "the shift report; default: OUT with .sp made .shifts.md");
  age->add_option("--model", modelPath, "the NBTI model file, for NBTI missions and the shift limit of every mission");
  age->add_option("--calibrated", calibratedPath, "its calibration, for NBTI missions");
  std::string netlistKindName, extractedPath;
  age->add_option("--netlist", netlistKindName,
                  "plain (the kit's SPICE netlist) or extracted (--extracted); default: plain at the ss process, "
                  "extracted elsewhere");
  age->add_option("--extracted", extractedPath,
                  "the cell's extracted netlist, written by duty-corner extract; default build/extracted/CELL.sp, CELL the full name");

  // EXTRACT
  auto* extract = app.add_subcommand("extract", "extract a cell from the kit's layout with magic, capacitance only");
  std::string extractRuns = "build/runs/extract", extractReport;
  extract->add_option("--cell", cell)->required();
  extract->add_option("--out", outPath, "default build/extracted/CELL.sp, CELL the full name");
  extract->add_option("--report", extractReport, "the Markdown summary; default OUT with .sp made .md");
  extract->add_option("--runs", extractRuns, "magic runs in RUNS/CELL, emptied first");

  // CHARACTERISE
  auto* characterise = app.add_subcommand("characterise", "simulate a cell's arcs and pins into a Liberty fragment");
  std::string netlistPath, arcTemplate = "decks/arc.sp", capacitanceTemplate = "decks/capacitance.sp";
  std::string spiceToml = "decks/spice.toml", runRoot = "build/runs", cacheRoot = "build/cache";
  int workers = 2;
  characterise->add_option("--mission", missionPath)->required();
  characterise->add_option("--cell", cell)->required();
  characterise->add_option("--netlist", netlistPath)->required();
  characterise->add_option("--out", outPath)->required();
  characterise->add_option("--jobs", workers, "workers in the pool");
  characterise->add_option("--arc-template", arcTemplate);
  characterise->add_option("--capacitance-template", capacitanceTemplate);
  characterise->add_option("--spice", spiceToml, "the [spice] table that holds the simulator options");
  characterise->add_option("--runs", runRoot, "run folders go in RUNS/CORNER/CELL/worker-N");
  characterise->add_option("--cache", cacheRoot, "result cache; empty for none");
  bool shippedGrid = false;
  characterise->add_flag("--shipped-grid", shippedGrid,
                         "stop after the shipped grid, without refinement or centre checks, for a check that reads "
                         "only the shipped grid points; the fragment says so in a note");

  // ONE POINT
  auto* point = app.add_subcommand("point", "run one arc transient of a cell's bench, with its windows and retries");
  dc::PointRequest pointRequest;
  std::string pointEdge;
  point->add_option("--mission", missionPath)->required();
  point->add_option("--cell", cell)->required();
  point->add_option("--netlist", netlistPath)->required();
  point->add_option("--related", pointRequest.related)->required();
  point->add_option("--output", pointRequest.output)->required();
  point->add_option("--state", pointRequest.state, "the side state, as \"A2=1 B1=1 B2=0 C1=0\"; empty for none");
  point->add_option("--edge", pointEdge, "the output's edge, rise or fall")->required();
  point->add_option("--slew", pointRequest.slewNs, "ns")->required();
  point->add_option("--load", pointRequest.loadPf, "pF")->required();
  point->add_option("--runs", runRoot, "run folders go in RUNS/CORNER/CELL/worker-N");

  // ECSM PLAYBACK
  auto* ecsm = app.add_subcommand("ecsm-check", "play the ECSM waveforms of a corner's library back in ngspice");
  std::string ecsmLib, ecsmNetlists, ecsmTemplate = "decks/ecsm.sp", ecsmTsv;
  std::string ecsmCells;
  ecsm->add_option("--mission", missionPath)->required();
  ecsm->add_option("--lib", ecsmLib, "the corner's written library")->required();
  ecsm->add_option("--cells", ecsmCells, "the cells to play back")->required();
  ecsm->add_option("--netlists", ecsmNetlists, "the folder of the characterised subcircuits, CELL.sp")->required();
  ecsm->add_option("--out", outPath, "the Markdown report")->required();
  ecsm->add_option("--table", ecsmTsv, "the same figures, tab-separated")->required();
  ecsm->add_option("--template", ecsmTemplate);
  ecsm->add_option("--spice", spiceToml, "the [spice] table that holds the simulator options");
  ecsm->add_option("--jobs", workers, "workers in the pool");
  ecsm->add_option("--runs", runRoot, "run folders go in RUNS/CORNER/ecsm/worker-N");
  ecsm->add_option("--cache", cacheRoot, "result cache; empty for none");
  std::string ecsmPending = "signoff/pending";
  ecsm->add_option("--pending", ecsmPending, "the rows that excuse tables without waveforms");
  std::string ecsmFragments;
  ecsm->add_option("--fragments", ecsmFragments, "the folder of the cell fragments, CELL.lib, that were merged")
      ->required();

  // TIMED PATHS
  auto* paths = app.add_subcommand("paths", "OpenSTA's path delays on a corner's library against ngspice runs");
  std::string pathsLib, pathsDesigns = "tests/cases/designs/timed_paths.toml", pathsWork, pathsTsv;
  std::string pathsNetlists, pathsPending = "signoff/pending";
  double pathsSlew = 0.1, pathsLoad = 0.01;
  paths->add_option("--mission", missionPath)->required();
  paths->add_option("--lib", pathsLib, "the corner's written library")->required();
  paths->add_option("--designs", pathsDesigns, "the designs and the paths to time");
  paths->add_option("--netlists", pathsNetlists, "the folder of the characterised subcircuits, CELL.sp")->required();
  paths->add_option("--work", pathsWork, "Yosys's and OpenSTA's files; the mapped netlists are read from here")
      ->required();
  paths->add_option("--out", outPath, "the Markdown report")->required();
  paths->add_option("--table", pathsTsv, "the same figures, tab-separated")->required();
  paths->add_option("--slew", pathsSlew, "input transition, ns");
  paths->add_option("--load", pathsLoad, "load at every output, pF");
  std::string pathsSpice = "decks/path_spice.toml", pathsBenchSpice = "decks/spice.toml";
  bool pathsEveryVector = false;
  paths->add_option("--spice", pathsSpice, "the [spice] table of the path runs' simulator options");
  paths->add_option("--bench-spice", pathsBenchSpice,
                    "the benches' own options, for a second simulation of each design's longest path");
  paths->add_flag("--every-vector", pathsEveryVector, "simulate every sensitising vector, none standing for others");
  paths->add_option("--jobs", workers, "workers in the pool");
  paths->add_option("--runs", runRoot, "run folders go in RUNS/CORNER/paths/worker-N");
  paths->add_option("--cache", cacheRoot, "result cache; empty for none");
  paths->add_option("--pending", pathsPending, "the rows that withhold cells");

  // SIGNAL PROBABILITIES FROM ACTIVITY
  auto* activity = app.add_subcommand("activity", "mission files whose probabilities come from a design's activity");
  std::string activityDesign = "alu4", activityNetlist, activityLib, activityCells, activityKeep, activityWork;
  std::string activityMissions = "missions", activityKitVerilog;
  std::vector<std::string> activityWorkloads;
  activity->add_option("--base", missionPath, "the NBTI mission whose lifetime, profile and corner are kept")
      ->required();
  activity->add_option("--design", activityDesign, "the top module");
  activity->add_option("--netlist", activityNetlist, "the design mapped onto the fresh library")->required();
  activity->add_option("--lib", activityLib, "the fresh library it was mapped onto")->required();
  activity->add_option("--workload", activityWorkloads, "NAME=TESTBENCH, the testbench's module named as its file")
      ->required();
  activity->add_option("--cells", activityCells, "the characterised cells")->required();
  activity->add_option("--keep-default", activityKeep, "cells that keep the base mission's default probability");
  activity->add_option("--work", activityWork, "simulation, VCD and OpenSTA files")->required();
  activity->add_option("--missions", activityMissions, "the folder that the mission files go into");
  activity->add_option("--kit-verilog", activityKitVerilog, "the kit's Verilog models; default from $PDK_ROOT");
  activity->add_option("--out", outPath, "the Markdown report")->required();
  std::string activityRun;
  activity->add_option("--run", activityRun, "the sentence that names the run, for the report");
  activity->add_option("--model", modelPath, "the NBTI model file");
  activity->add_option("--calibrated", calibratedPath, "its calibration");

  // PIN ORDERS
  auto* pinOrders = app.add_subcommand("pin-orders", "rank a cell's legal pin orders by the stress of a mission");
  std::vector<std::string> orderMissions;
  std::string orderCells, orderCharacterise, orderWork = "build/pin_orders";
  pinOrders->add_option("--mission", orderMissions, "an NBTI mission; give it again for more")->required();
  pinOrders->add_option("--cells,--cell", orderCells, "the cells to rank, one or a list")->required();
  pinOrders->add_option("--out", outPath, "the Markdown report; standard output when absent");
  pinOrders->add_option("--characterise", orderCharacterise,
                        "CELL@MISSION pairs whose best and worst orders are characterised on the shipped grid");
  pinOrders->add_option("--work", orderWork, "aged netlists of the characterised orders");
  std::string orderRun;
  pinOrders->add_option("--run", orderRun, "the sentence that names the run, for the report");
  pinOrders->add_option("--jobs", workers, "workers in the pool");
  pinOrders->add_option("--runs", runRoot, "run folders go in RUNS/CORNER/CELL/ORDER/worker-N");
  pinOrders->add_option("--cache", cacheRoot, "result cache; empty for none");
  pinOrders->add_option("--model", modelPath, "the NBTI model file");
  pinOrders->add_option("--calibrated", calibratedPath, "its calibration");

  // CELLS OF A DESIGN
  auto* designCells = app.add_subcommand("design-cells",
                                         "whether a corner's library holds every cell that a design needs");
  std::string designLib, designCorner, designCellList, designPending = "signoff/pending";
  designCells->add_option("--lib", designLib, "the corner's written library")->required();
  designCells->add_option("--corner", designCorner, "the corner, as the pending rows name it")->required();
  designCells->add_option("--cells", designCellList, "the cells that the design needs")->required();
  designCells->add_option("--pending", designPending, "the rows that withhold cells");

  // STRESS
  auto* stress = app.add_subcommand("stress", "report every pfet's probability of degradation for a mission");
  std::string stressOut;
  stress->add_option("--mission", missionPath)->required();
  stress->add_option("--cell", cell)->required();
  stress->add_option("--out", stressOut, "default: build/NAME/CELL.stress.md");

  // MERGE
  auto* merge = app.add_subcommand("merge", "write a corner's library from the header and the cell fragments");
  std::string cells, fragmentDir, pendingPath = "signoff/pending";
  merge->add_option("--mission", missionPath)->required();
  merge->add_option("--cells", cells, "cells in library order")->required();
  merge->add_option("--fragments", fragmentDir)->required();
  merge->add_option("--pending", pendingPath);
  merge->add_option("--out", outPath)->required();
  merge->add_option("--model", modelPath, "the NBTI model file, named in the header of an NBTI corner");
  merge->add_option("--calibrated", calibratedPath, "its calibration");

  // LOOKUP
  auto* lookup = app.add_subcommand("lookup", "print one value of a written library, for checks against other runs");
  std::string libPath, pin, related, table, attribute, sense;
  std::size_t row = 0, column = 0;
  lookup->add_option("--lib", libPath)->required();
  lookup->add_option("--cell", cell)->required();
  lookup->add_option("--pin", pin)->required();
  lookup->add_option("--related", related, "related_pin of the timing group, for a table");
  lookup->add_option("--sense", sense, "timing_sense, where the related pin has groups of both senses");
  lookup->add_option("--table", table, "cell_rise, cell_fall, rise_transition or fall_transition");
  lookup->add_option("--row", row, "index_1 position, from 0");
  lookup->add_option("--column", column, "index_2 position, from 0");
  double atSlew = -1, atLoad = -1;
  lookup->add_option("--slew", atSlew, "index_1 value, ns, in place of --row; the table must hold it");
  lookup->add_option("--load", atLoad, "index_2 value, pF, in place of --column; the table must hold it");
  lookup->add_option("--attribute", attribute, "a pin attribute such as rise_capacitance, in place of a table");

  // SHIFT CHECK
  auto* shiftCheck = app.add_subcommand("shift-check", "every cell_rise table of an NBTI corner against its fresh twin");
  std::string agedPath, freshPath;
  shiftCheck->add_option("--mission", missionPath, "the NBTI mission of the aged library")->required();
  shiftCheck->add_option("--cells", cells, "the cells to compare")->required();
  shiftCheck->add_option("--aged", agedPath)->required();
  shiftCheck->add_option("--fresh", freshPath, "the library of the fresh twin")->required();
  shiftCheck->add_option("--pending", pendingPath);
  shiftCheck->add_option("--out", outPath, "the Markdown report")->required();

  // TWIN
  auto* twin = app.add_subcommand("twin", "print the fresh twin of an NBTI mission, and nothing for other missions");
  twin->add_option("--mission", missionPath)->required();

  // CALIBRATE
  auto* calibrate = app.add_subcommand("calibrate", "fit the NBTI curve's scale and Ea to the model file's targets");
  calibrate->add_option("--model", modelPath);
  calibrate->add_option("--out", calibratedPath);

  // COMPARE
  auto* compare = app.add_subcommand("compare", "every delay and slew table of one library against a reference");
  std::string referencePath, candidatePath;
  compare->add_option("--reference", referencePath)->required();
  compare->add_option("--candidate", candidatePath)->required();

  CLI11_PARSE(app, argc, argv);

  try {
    if (*calibrate) {
      dc::RdModel model = dc::readRdModel(modelPath);
      dc::CalibrationReport report = dc::calibrate(model);
      std::string command = "duty-corner calibrate --model " + modelPath + " --out " + calibratedPath;
      writeFile(calibratedPath, dc::writeCalibration(report.result, command));
      std::cout << dc::calibrationTable(model, report, command);
      return 0;
    }

    if (*compare) {
      auto differences = dc::compareTables(dc::readLibertyFile(referencePath), dc::readLibertyFile(candidatePath));
      std::cout << "| cell | arc | table | points | median abs. error | worst error | at slew (ns), load (pF) |\n"
                << "|---|---|---|---|---|---|---|\n";
      char line[512];
      for (const auto& d : differences) {
        const std::string arc = d.related + " to " + d.pin + (d.sense.empty() ? "" : " (" + d.sense + ")");
        std::snprintf(line, sizeof line, "| %s | %s | %s | %zu | %.3f %% | %+.3f %% | %g, %g |\n", d.cell.c_str(),
                      arc.c_str(), d.table.c_str(), d.points, d.medianAbsPct, d.worstPct,
                      d.worstIndex1, d.worstIndex2);
        std::cout << line;
      }
      return 0;
    }

    if (*lookup) {
      dc::LibertyGroup written = dc::readLibertyFile(libPath);
      const std::string name = fullName(library, cell);
      std::cout.precision(10);
      if (!attribute.empty()) {
        std::cout << attribute << " = " << dc::libraryValue(written, name, pin, attribute) << "\n";
      } else {
        if ((atSlew >= 0) != (atLoad >= 0)) throw std::runtime_error("lookup: give both --slew and --load, or neither");
        dc::TablePoint point = atSlew >= 0
                                   ? dc::libraryTableAt(written, name, pin, related, table, atSlew, atLoad, sense)
                                   : dc::libraryTablePoint(written, name, pin, related, table, row, column, sense);
        std::cout << "index_1 = " << point.index1 << "\nindex_2 = " << point.index2 << "\n"
                  << table << " = " << point.value << "\n";
      }
      return 0;
    }

    if (*twin) {
      const dc::Mission mission = dc::readMission(missionPath);
      if (mission.kind == dc::MissionKind::Nbti) std::cout << dc::kitCornerName(mission.operating) << "\n";
      return 0;
    }

    if (*designCells) {
      // One line a cell: present, withheld KEY, or missing. A missing cell fails.
      const dc::LibertyGroup written = dc::readLibertyFile(designLib);
      const dc::PendingRows rows = dc::readPendingRows(dc::readText(designPending));
      std::vector<std::string> missing;
      for (const auto& name : words(designCellList)) {
        const std::string cell = fullName(library, name);
        const std::string row = dc::withholdingRow(rows, cell, designCorner);
        if (written.child("cell", cell))
          std::cout << "present " << cell << "\n";
        else if (!row.empty())
          std::cout << "withheld " << cell << " " << row << "\n";
        else {
          std::cout << "missing " << cell << "\n";
          missing.push_back(cell);
        }
      }
      if (words(designCellList).empty()) throw std::runtime_error("design-cells: no cells given");
      for (const auto& cell : missing)
        std::cerr << "duty-corner: " << designLib << " lacks " << cell << " and " << designPending
                  << " has no row that withholds it at " << designCorner << "\n";
      return missing.empty() ? 0 : 1;
    }

    if (*pinOrders) {
      const dc::KitPaths kit = dc::findKit(library, environment("PDK_ROOT"), environment("PDK"));
      const dc::AgeingModel ageing = dc::readAgeingModel(modelPath, calibratedPath);
      std::string command = "duty-corner pin-orders";
      for (const auto& path : orderMissions) command += " --mission " + path;
      command += " --cells \"" + orderCells + "\"";
      if (!orderCharacterise.empty()) command += " --characterise \"" + orderCharacterise + "\"";
      std::vector<std::string> characterised;   // FULLNAME@MISSION
      for (const auto& pair : words(orderCharacterise)) {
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
             << "Made by `" << command << "`." << (orderRun.empty() ? "" : " " + orderRun) << "\n";
      for (const auto& path : orderMissions) {
        const dc::Mission orderMission = dc::readMission(path);
        dc::KitLiberty shipped(kit.liberty(dc::kitCornerName(orderMission.operating)));
        report << "\n## " << orderMission.name << "\n\n";
        for (const auto& name : words(orderCells)) {
          const std::string full = fullName(library, name);
          const dc::KitSubckt subckt = dc::readSubckt(kit.spice, full);
          const auto orders = dc::cellPinOrders(orderMission, subckt, shipped.cell(full), ageing);
          report << dc::pinOrderSection(full, orderMission, orders, dc::subcktInputs(subckt)) << "\n";
          if (std::find(characterised.begin(), characterised.end(), full + "@" + orderMission.name) ==
              characterised.end())
            continue;
          if (orders.size() < 2) throw std::runtime_error(full + " has one order, so there is nothing to characterise");
          dc::OrderDelayOptions options;
          options.characterise.cell = full;
          options.characterise.kit = kit;
          options.characterise.arcTemplate = arcTemplate;
          options.characterise.capacitanceTemplate = capacitanceTemplate;
          options.characterise.spiceOptions = dc::readSpiceOptions(spiceToml);
          options.characterise.workers = workers;
          options.characterise.runRoot = runRoot + "/" + orderMission.name + "/" + full + "/orders";
          options.characterise.cacheRoot = cacheRoot;
          options.ageing = ageing;
          options.workDir = orderWork + "/" + orderMission.name;
          const auto delays = dc::orderDelays(options, orderMission, subckt, orders.front(), orders.back(), std::cerr);
          report << "Aged cell_rise of the best and the worst order, each characterised on the shipped grid of the "
                    "kit's plain netlist, whatever netlist the mission's library is built on:\n\n"
                 << dc::orderDelayTable(delays, orders.front(), orders.back()) << "\n";
        }
      }
      if (outPath.empty()) std::cout << report.str();
      else writeFile(outPath, report.str());
      return 0;
    }

    if (*extract) {
      const dc::KitPaths kit = dc::findKit(library, environment("PDK_ROOT"), environment("PDK"));
      const std::string name = fullName(library, cell);
      const std::string shortName = withoutPrefix(name, library + "__");
      if (outPath.empty()) outPath = "build/extracted/" + name + ".sp";
      if (extractReport.empty()) extractReport = withoutSuffix(outPath, ".sp") + ".md";
      const std::string command = "duty-corner extract --cell " + shortName;
      const std::vector<std::string> comments{
          "Generated by " + command + ": magic " + magicVersion() + " on the kit's layout view " + name +
              ".mag with the kit's magicrc,",
          "extract all, ext2spice lvs, ext2spice cthresh 0: capacitance only, every capacitor kept, no resistance.",
          "Ports in the kit's order; every transistor matched to the kit's SPICE netlist by model, gate, channel "
          "nets, w and l."};
      const dc::Extraction extraction = dc::extractCell(kit, name, extractRuns + "/" + shortName, comments);
      writeFile(outPath, extraction.netlist);
      writeFile(extractReport, extraction.report);
      double total = 0;
      for (const auto& capacitor : extraction.subckt.capacitors) total += capacitor.farads;
      std::cout << outPath << ": " << extraction.subckt.devices.size() << " transistors, "
                << extraction.subckt.capacitors.size() << " capacitors, " << total * 1e15 << " fF (" << extractReport
                << ")\n";
      return 0;
    }

    const dc::KitPaths kit = dc::findKit(library, environment("PDK_ROOT"), environment("PDK"));
    const dc::Mission mission = dc::readMission(missionPath);
    for (const auto& flag : mission.flags) std::cerr << "warning: " << mission.name << ": " << flag << "\n";

    if (*age) {
      const std::string name = fullName(library, cell);
      const dc::NetlistKind kind =
          netlistKindName.empty() ? dc::defaultNetlistKind(mission) : dc::parseNetlistKind(netlistKindName, "--netlist");
      const dc::KitSubckt plain = dc::readSubckt(kit.spice, name);
      std::string sourcePath = kit.spice;
      if (kind == dc::NetlistKind::Extracted) {
        sourcePath = extractedPath.empty() ? "build/extracted/" + name + ".sp" : extractedPath;
        if (!std::filesystem::exists(sourcePath))
          throw std::runtime_error(sourcePath + " does not exist; write it with duty-corner extract --cell " + cell);
      }
      // The kit's file is named under $PDK_ROOT, so that the reports name no folder of this machine
      const std::string sourceLabel = kind == dc::NetlistKind::Plain
                                          ? "$PDK_ROOT/$PDK/libs.ref/" + library + "/spice/" + library + ".spice"
                                          : sourcePath;
      // Stress and shifts come from the subcircuit that is simulated, whatever its device names (T4)
      dc::KitSubckt subckt = kind == dc::NetlistKind::Plain ? plain : dc::readSubckt(sourcePath, name);
      if (subckt.ports != plain.ports)
        throw std::runtime_error(sourcePath + ": the ports of " + name + " are not in the kit's order");
      std::optional<dc::AgeingModel> model;
      if (mission.kind == dc::MissionKind::Nbti) model = dc::readAgeingModel(modelPath, calibratedPath);
      const dc::AgeingModel* ageingModel = model ? &*model : nullptr;
      const dc::ShiftLimit limit = dc::shiftLimit(model ? model->model : dc::readRdModel(modelPath), modelPath);
      dc::CellAgeing ageing = dc::ageCell(mission, subckt, dc::subcktInputs(subckt), ageingModel);
      dc::checkShiftLimit(ageing, limit);

      std::string command = "duty-corner age --mission " + missionPath + " --cell " + cell + " --netlist " +
                            dc::netlistKindName(kind) +
                            (kind == dc::NetlistKind::Extracted ? " --extracted " + sourcePath : std::string());
      std::vector<std::string> comments{"Generated by " + command + ".",
                                        "The subcircuit of " + dc::netlistKindDescription(kind) + ", read from " +
                                            sourceLabel + ", with a source in series with every pfet gate, device "
                                            "side positive."};
      for (const auto& note : dc::ageingNotes(mission, ageingModel)) comments.push_back(note);
      std::string text = dc::agedSubckt(
          subckt, kind, [&](const dc::KitDevice& device) { return dc::deviceShiftV(ageing, device.name); }, comments);
      writeFile(outPath, text);
      if (shiftsPath.empty()) shiftsPath = withoutSuffix(outPath, ".sp") + ".shifts.md";
      writeFile(shiftsPath, dc::shiftsReport(ageing, ageingModel, limit, command, kind, sourceLabel));

      auto [least, greatest] = std::minmax_element(
          ageing.devices.begin(), ageing.devices.end(),
          [](const dc::DeviceShift& a, const dc::DeviceShift& b) { return a.shiftMv < b.shiftMv; });
      std::cout << name << " at " << mission.name << ": " << ageing.devices.size() << " pfets";
      if (least != ageing.devices.end())
        std::cout << ", shifts " << least->shiftMv << " to " << greatest->shiftMv << " mV";
      std::cout << ", limit " << limit.mv << " mV";
      std::cout << ", " << dc::netlistKindName(kind) << " netlist (" << shiftsPath << ")\n";
      return 0;
    }

    if (*stress) {
      const std::string name = fullName(library, cell);
      dc::KitSubckt subckt = dc::readSubckt(kit.spice, name);
      std::vector<std::string> inputs = dc::subcktInputs(subckt);
      auto probabilities = dc::pinProbabilities(mission, name, inputs);
      dc::CellStress result = dc::cellStress(subckt, inputs, probabilities);
      if (stressOut.empty()) stressOut = "build/" + mission.name + "/" + name + ".stress.md";
      std::string command = "duty-corner stress --mission " + missionPath + " --cell " + cell;
      writeFile(stressOut, dc::stressReport(result, probabilities, mission.name, command));
      std::cout << stressOut << ": " << result.devices.size() << " pfets, total PD " << result.totalPaperPd << "\n";
      return 0;
    }

    // What characterise and point share
    auto characteriseOptions = [&]() {
      dc::CharacteriseOptions options;
      options.mission = mission;
      options.cell = fullName(library, cell);
      options.kit = kit;
      options.netlistPath = netlistPath;
      options.arcTemplate = arcTemplate;
      options.capacitanceTemplate = capacitanceTemplate;
      options.spiceOptions = dc::readSpiceOptions(spiceToml);
      return options;
    };

    if (*point) {
      if (pointEdge != "rise" && pointEdge != "fall") throw std::runtime_error("point: --edge is rise or fall");
      pointRequest.outputRises = pointEdge == "rise";
      dc::CharacteriseOptions options = characteriseOptions();
      options.runRoot = runRoot + "/" + mission.name + "/" + options.cell + "/point";
      options.cacheRoot = "";
      const dc::StateResult result = dc::characterisePoint(options, pointRequest, std::cerr);
      if (!result.present) {
        std::cout << "failed: " << result.why << "\n";
        return 1;
      }
      std::cout.precision(6);
      std::cout << "delay_ns = " << result.delay * 1e9 << "\nslew_ns = " << result.slew * 1e9 << "\n";
      return 0;
    }

    if (*ecsm) {
      dc::EcsmCheckOptions options;
      options.mission = mission;
      options.kit = kit;
      options.libraryPath = ecsmLib;
      for (const auto& name : words(ecsmCells)) options.cells.push_back(fullName(library, name));
      options.netlistDir = ecsmNetlists;
      options.fragmentDir = ecsmFragments;
      options.deckTemplate = ecsmTemplate;
      options.spiceOptions = dc::readSpiceOptions(spiceToml);
      options.workers = workers;
      options.runRoot = runRoot + "/" + mission.name + "/ecsm";
      options.cacheRoot = cacheRoot;
      options.pendingText = dc::readText(ecsmPending);
      const dc::EcsmCheckResult result = dc::runEcsmCheck(options, std::cout);
      const std::string command = "duty-corner ecsm-check --mission " + missionPath + " --lib " + ecsmLib +
                                  " --cells \"" + ecsmCells + "\" --netlists " + ecsmNetlists +
                                  " --fragments " + ecsmFragments;
      writeFile(outPath, dc::ecsmReport(result, mission.name, command));
      writeFile(ecsmTsv, dc::ecsmTable(result, mission.name));
      std::size_t withheldFigures = 0;
      for (const auto& row : result.rows) withheldFigures += row.withheld;
      std::cout << outPath << ": " << result.rows.size() - withheldFigures << " figures of the library, "
                << result.misses() << " past the bound, "
                << result.mismatches.size() << " waveforms that disagree with their tables, " << result.leftOut.size()
                << " tables left out with their rows (" << result.withheld.size() << " withheld at the merge, "
                << withheldFigures << " figures played back from their fragments), " << result.failures.size()
                << " failures\n";
      for (const auto& line : result.failures) std::cerr << "  " << line << "\n";
      if (!result.passed()) {
        std::cerr << "duty-corner: ECSM playback failed at " << mission.name << "\n";
        return 1;
      }
      return 0;
    }

    if (*characterise) {
      dc::CharacteriseOptions options = characteriseOptions();
      options.workers = workers;
      options.runRoot = runRoot + "/" + mission.name + "/" + options.cell;
      options.cacheRoot = cacheRoot;
      options.refine = !shippedGrid;
      dc::Characterised result = dc::characterise(options, std::cout);
      const std::string stem = withoutSuffix(outPath, ".lib");
      writeFile(stem + ".capacitance.md",
                dc::capacitanceReport(result.capacitance, options.cell + " at " + mission.name));
      if (shippedGrid) {
        writeFile(outPath, dc::writeFragment(result.model));
        return 0;
      }
      writeFile(stem + ".unseen.tsv", dc::unseenTable(result.refinement));
      writeFile(stem + ".centres.tsv", dc::centresTable(result.refinement));
      // A table past the bound at a final centre withholds the cell from this corner
      dc::WorstCentre worst = dc::worstCentre(result.refinement, true, false);
      if (!worst.edge || !worst.centre->met()) {
        std::cerr << "withheld: " << dc::centreMiss(worst, options.cell + " at " + mission.name) << "\n";
        return 1;
      }
      writeFile(outPath, dc::writeFragment(result.model));
      return 0;
    }

    if (*shiftCheck) {
      if (mission.kind != dc::MissionKind::Nbti)
        throw dc::ShiftCheckError(missionPath + " is not an NBTI mission, so it has no shift to check");
      const dc::Mission twinMission = dc::readMission(std::filesystem::path(missionPath).parent_path().string() + "/" +
                                                      dc::kitCornerName(mission.operating) + ".toml");
      if (twinMission.kind != dc::MissionKind::Fresh)
        throw dc::ShiftCheckError(twinMission.path + " is not a fresh mission, so it cannot be the fresh twin");
      dc::KitLiberty shipped(kit.liberty(dc::kitCornerName(mission.operating)));
      std::vector<dc::ShiftCell> shiftCells;
      for (const auto& name : words(cells)) {
        const std::string full = fullName(library, name);
        shiftCells.push_back({shipped.cell(full), dc::readSubckt(kit.spice, full)});
      }
      // An aged library is compared only with a fresh twin built on the same kind of netlist
      const std::string agedKind = dc::libraryNetlistKind(dc::readText(agedPath), agedPath);
      const std::string freshKind = dc::libraryNetlistKind(dc::readText(freshPath), freshPath);
      if (agedKind != freshKind)
        throw dc::ShiftCheckError(agedPath + " was characterised on " + agedKind + " netlists and its fresh twin " +
                                  freshPath + " on " + freshKind + " ones, so their difference is not the shift's");
      dc::ShiftOptions options;
      options.agedCorner = mission.name;
      options.freshCorner = twinMission.name;
      options.agedSource = agedPath;
      options.freshSource = freshPath;
      options.pendingText = dc::readText(pendingPath);
      const dc::ShiftResult result =
          dc::checkShift(dc::readLibertyFile(agedPath), dc::readLibertyFile(freshPath), shiftCells, options);
      const std::string command = "duty-corner shift-check --mission " + missionPath + " --cells \"" + cells +
                                  "\" --aged " + agedPath + " --fresh " + freshPath;
      writeFile(outPath, dc::shiftReport(result, options, command));
      std::size_t listed = 0;
      for (const auto& arc : result.arcs) listed += arc.listed;
      std::cout << outPath << ": " << agedKind << " netlists, " << result.arcs.size() << " arcs compared, " << listed
                << " listed misses, "
                << result.failures.size() << " failures\n";
      if (!result.passed()) {
        for (const auto& failure : result.failures) std::cerr << "  " << failure << "\n";
        std::cerr << "duty-corner: shift check failed at " << mission.name << "\n";
        return 1;
      }
      return 0;
    }

    if (*activity) {
      dc::ActivityOptions options;
      options.base = mission;
      options.design = activityDesign;
      options.netlist = activityNetlist;
      options.libraryPath = activityLib;
      for (const auto& entry : activityWorkloads) {
        const auto equals = entry.find('=');
        if (equals == std::string::npos || equals == 0 || equals + 1 == entry.size())
          throw std::runtime_error("--workload " + entry + " is not NAME=TESTBENCH");
        options.workloads.push_back({entry.substr(0, equals), entry.substr(equals + 1)});
      }
      options.kit = kit;
      options.kitVerilog = activityKitVerilog.empty()
                               ? environment("PDK_ROOT") + "/" + environment("PDK") + "/libs.ref/" + library + "/verilog"
                               : activityKitVerilog;
      for (const auto& name : words(activityCells)) options.cells.push_back(fullName(library, name));
      for (const auto& name : words(activityKeep)) options.keepDefault.insert(fullName(library, name));
      options.ageing = dc::readAgeingModel(modelPath, calibratedPath);
      options.workDir = activityWork;
      options.run = activityRun;
      options.missionDir = activityMissions;
      // The missions' folder is left out, so that the line writes the committed files where they lie
      options.commandHead = "duty-corner activity --base " + missionPath + " --design " + activityDesign +
                            " --netlist " + activityNetlist + " --lib " + activityLib;
      options.commandTail = " --cells \"" + activityCells + "\"" +
                            (activityKeep.empty() ? "" : " --keep-default \"" + activityKeep + "\"") + " --work " +
                            activityWork + " --out " + outPath;
      const auto results = dc::runActivity(options, std::cout);
      writeFile(outPath, dc::activityReport(results, options));
      std::cout << outPath << "\n";
      return 0;
    }

    if (*paths) {
      dc::TimedPathsOptions options;
      options.mission = mission;
      options.kit = kit;
      options.libraryPath = pathsLib;
      options.designs = dc::readPathDesigns(pathsDesigns);
      options.netlistDir = pathsNetlists;
      options.workDir = pathsWork;
      options.spiceOptions = dc::readSpiceOptions(pathsSpice);
      options.benchOptions = dc::readSpiceOptions(pathsBenchSpice);
      options.everyVector = pathsEveryVector;
      options.pendingText = dc::readText(pathsPending);
      options.inputSlewNs = pathsSlew;
      options.outputLoadPf = pathsLoad;
      options.workers = workers;
      options.runRoot = runRoot + "/" + mission.name + "/paths";
      options.cacheRoot = cacheRoot;
      const dc::TimedPathsResult result = dc::runTimedPaths(options, std::cout);
      std::ostringstream command;
      command << "duty-corner paths --mission " << missionPath << " --lib " << pathsLib << " --designs "
              << pathsDesigns << " --netlists " << pathsNetlists << " --work " << pathsWork << " --slew " << pathsSlew
              << " --load " << pathsLoad << " --spice " << pathsSpice << " --bench-spice " << pathsBenchSpice
              << (pathsEveryVector ? " --every-vector" : "");
      writeFile(outPath, dc::pathsReport(result, options, command.str()));
      writeFile(pathsTsv, dc::pathsTable(result, mission.name));
      std::cout << outPath << ": " << result.paths.size() << " paths, " << result.failures.size() << " failures\n";
      if (!result.passed()) {
        for (const auto& failure : result.failures) std::cerr << "  " << failure << "\n";
        std::cerr << "duty-corner: timed-path check failed at " << mission.name << "\n";
        return 1;
      }
      return 0;
    }

    if (*merge) {
      dc::KitLiberty shipped(kit.liberty(dc::kitCornerName(mission.operating)));
      dc::HeaderSpec spec;
      spec.libraryName = library + "__" + mission.name;
      spec.corner = mission.name;
      spec.process = mission.operating.process;
      spec.vdd = mission.operating.vdd;
      spec.tempC = mission.operating.tempC;
      spec.comments.push_back("Generated by duty-corner merge. Every table comes from duty-corner's own ngspice runs.");
      std::optional<dc::AgeingModel> model;
      if (mission.kind == dc::MissionKind::Nbti) model = dc::readAgeingModel(modelPath, calibratedPath);
      for (const auto& note : dc::ageingNotes(mission, model ? &*model : nullptr)) spec.comments.push_back(note);
      dc::MergeInput input;
      for (const auto& name : words(cells)) input.cells.push_back(fullName(library, name));
      input.fragmentDir = fragmentDir;
      input.pendingText = dc::readText(pendingPath);
      dc::MergeResult result = dc::mergeLibrary(shipped.header(), spec, input);
      writeFile(outPath, result.text);
      std::cout << outPath << ": " << result.written.size() << " cells written";
      for (const auto& name : result.missing) std::cout << ", " << name << " left out (pending row present)";
      std::cout << "\n";
      for (const auto& key : result.withheldWaveforms) std::cout << "  ECSM waveforms withheld by " << key << "\n";
      return 0;
    }
  } catch (const std::exception& error) {
    std::cerr << "duty-corner: " << error.what() << "\n";
    return 1;
  }
  return 0;
}
