#include "deck/deck.h"
#include "kit/kit.h"
#include "liberty/liberty.h"
#include "measure/characterise.h"
#include "mission/mission.h"
#include "nbti/nbti.h"
#include "stress/stress.h"

#include <CLI/CLI.hpp>

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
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
  std::string missionPath, cell, outPath;
  age->add_option("--mission", missionPath)->required();
  age->add_option("--cell", cell)->required();
  age->add_option("--out", outPath)->required();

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

  // LOOKUP
  auto* lookup = app.add_subcommand("lookup", "print one value of a written library, for checks against other runs");
  std::string libPath, pin, related, table, attribute;
  std::size_t row = 0, column = 0;
  lookup->add_option("--lib", libPath)->required();
  lookup->add_option("--cell", cell)->required();
  lookup->add_option("--pin", pin)->required();
  lookup->add_option("--related", related, "related_pin of the timing group, for a table");
  lookup->add_option("--table", table, "cell_rise, cell_fall, rise_transition or fall_transition");
  lookup->add_option("--row", row, "index_1 position, from 0");
  lookup->add_option("--column", column, "index_2 position, from 0");
  lookup->add_option("--attribute", attribute, "a pin attribute such as rise_capacitance, in place of a table");

  // CALIBRATE
  auto* calibrate = app.add_subcommand("calibrate", "fit the NBTI curve's scale and Ea to the model file's targets");
  std::string modelPath = "models/nbti_rd.toml", calibratedPath = "models/nbti_calibrated.toml";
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
        std::snprintf(line, sizeof line, "| %s | %s to %s | %s | %zu | %.3f %% | %+.3f %% | %g, %g |\n", d.cell.c_str(),
                      d.related.c_str(), d.pin.c_str(), d.table.c_str(), d.points, d.medianAbsPct, d.worstPct,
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
        dc::TablePoint point = dc::libraryTablePoint(written, name, pin, related, table, row, column);
        std::cout << "index_1 = " << point.index1 << "\nindex_2 = " << point.index2 << "\n"
                  << table << " = " << point.value << "\n";
      }
      return 0;
    }

    const dc::KitPaths kit = dc::findKit(library, environment("PDK_ROOT"), environment("PDK"));
    const dc::Mission mission = dc::readMission(missionPath);
    for (const auto& flag : mission.flags) std::cerr << "warning: " << mission.name << ": " << flag << "\n";

    if (*age) {
      const std::string name = fullName(library, cell);
      dc::KitSubckt subckt = dc::readSubckt(kit.spice, name);
      std::vector<std::string> comments{
          "Generated by duty-corner age --mission " + missionPath + " --cell " + cell + ".",
          "The kit's subcircuit with a source in series with every pfet gate, device side positive."};
      for (const auto& flag : mission.flags) comments.push_back(flag);
      std::string text = dc::agedSubckt(
          subckt, [&](const dc::KitDevice& device) { return dc::pfetShift(mission, device.name); }, comments);
      writeFile(outPath, text);
      for (const auto& device : subckt.devices)
        if (device.isPfet())
          std::cout << name << " " << device.name << " gate " << device.gate << " shift "
                    << dc::pfetShift(mission, device.name) * 1e3 << " mV\n";
      return 0;
    }

    if (*stress) {
      const std::string name = fullName(library, cell);
      dc::KitSubckt subckt = dc::readSubckt(kit.spice, name);
      dc::KitLiberty shipped(kit.liberty(dc::kitCornerName(mission.operating)));
      std::vector<std::string> inputs;
      for (const auto& pin : shipped.cell(name).pins)
        if (pin.direction == "input") inputs.push_back(pin.name);
      auto probabilities = dc::pinProbabilities(mission, name, inputs);
      dc::CellStress result = dc::cellStress(subckt, inputs, probabilities);
      if (stressOut.empty()) stressOut = "build/" + mission.name + "/" + name + ".stress.md";
      std::string command = "duty-corner stress --mission " + missionPath + " --cell " + cell;
      writeFile(stressOut, dc::stressReport(result, probabilities, mission.name, command));
      std::cout << stressOut << ": " << result.devices.size() << " pfets, total PD " << result.totalPaperPd << "\n";
      return 0;
    }

    if (*characterise) {
      dc::CharacteriseOptions options;
      options.mission = mission;
      options.cell = fullName(library, cell);
      options.kit = kit;
      options.netlistPath = netlistPath;
      options.arcTemplate = arcTemplate;
      options.capacitanceTemplate = capacitanceTemplate;
      options.spiceOptions = dc::readSpiceOptions(spiceToml);
      options.workers = workers;
      options.runRoot = runRoot + "/" + mission.name + "/" + options.cell;
      options.cacheRoot = cacheRoot;
      dc::CellModel model = dc::characterise(options, std::cout);
      writeFile(outPath, dc::writeFragment(model));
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
      spec.comments.push_back("Generated by duty-corner merge from mission " + missionPath +
                              ". Every table comes from duty-corner's own ngspice runs.");
      if (mission.kind == dc::MissionKind::WhatIf)
        spec.comments.push_back("What-if corner: every pfet threshold shifted by the mission's fixed value; "
                                "no NBTI model was used.");
      if (mission.kind == dc::MissionKind::Fresh) spec.comments.push_back("Fresh corner: every shift is 0 V.");
      for (const auto& flag : mission.flags) spec.comments.push_back("extrapolation: " + flag);
      dc::MergeInput input;
      for (const auto& name : words(cells)) input.cells.push_back(fullName(library, name));
      input.fragmentDir = fragmentDir;
      input.pendingText = dc::readText(pendingPath);
      dc::MergeResult result = dc::mergeLibrary(shipped.header(), spec, input);
      writeFile(outPath, result.text);
      std::cout << outPath << ": " << result.written.size() << " cells written";
      for (const auto& name : result.missing) std::cout << ", " << name << " left out (pending row present)";
      std::cout << "\n";
      return 0;
    }
  } catch (const std::exception& error) {
    std::cerr << "duty-corner: " << error.what() << "\n";
    return 1;
  }
  return 0;
}
