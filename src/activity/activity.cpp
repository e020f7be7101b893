#include "activity/activity.h"

#include "deck/deck.h"
#include "jobs/tool.h"
#include "nbti/nbti.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>

namespace dc {

namespace {

bool number(const std::string& text, double& value) {
  char* end = nullptr;
  value = std::strtod(text.c_str(), &end);
  return !text.empty() && end == text.c_str() + text.size() && std::isfinite(value);
}

std::string format(const char* pattern, double value) {
  char text[64];
  std::snprintf(text, sizeof text, pattern, value);
  return text;
}

// 10.0 as "10", 2.5 as "2.5"
std::string plain(double value) { return format("%.6g", value); }

}  // namespace

std::vector<PinDuty> parsePinDuties(const std::string& text, const std::string& source) {
  std::vector<PinDuty> duties;
  long annotated = -1;
  std::string notFromVcd;
  std::istringstream in(text);
  int lineNumber = 0;
  for (std::string line; std::getline(in, line);) {
    ++lineNumber;
    const std::string where = source + ":" + std::to_string(lineNumber);
    std::istringstream words(line);
    std::vector<std::string> fields;
    for (std::string word; words >> word;) fields.push_back(word);
    if (fields.empty()) continue;
    if (line.find("Warning") != std::string::npos || line.find("Error") != std::string::npos)
      throw ActivityError(where + ": OpenSTA says: " + line);
    if (fields[0] == "Annotated" && fields.size() == 4 && fields[2] == "pin" && fields[3] == "activities.") {
      double count = 0;
      if (!number(fields[1], count) || count < 0 || count != std::floor(count))
        throw ActivityError(where + ": unread count: " + line);
      annotated = static_cast<long>(count);
      continue;
    }
    if (fields[0] != "DUTY" || fields.size() != 7) throw ActivityError(where + ": unread line: " + line);
    PinDuty duty{fields[1], fields[2], fields[3], 0};
    double density = 0;
    if (!number(fields[4], density) || !number(fields[5], duty.duty) || duty.duty < 0 || duty.duty > 1)
      throw ActivityError(where + ": a density or duty that is not a number from 0 to 1: " + line);
    // A wrong scope annotates nothing and leaves every pin propagated, so the count is judged first
    if (fields[6] != "vcd" && notFromVcd.empty())
      notFromVcd = where + ": " + duty.instance + "/" + duty.pin + " takes its activity from " + fields[6] +
                   ", not from the VCD";
    duties.push_back(duty);
  }
  if (annotated < 0) throw ActivityError(source + ": OpenSTA did not say how many pins the VCD annotated");
  if (annotated == 0)
    throw ActivityError(source + ": the VCD annotated no pin; its scope is wrong or it holds no changes");
  if (!notFromVcd.empty()) throw ActivityError(notFromVcd);
  if (duties.empty()) throw ActivityError(source + ": no instance pin was reported");
  return duties;
}

std::vector<PinSummary> summarisePins(const std::vector<PinDuty>& duties) {
  std::map<std::pair<std::string, std::string>, std::vector<const PinDuty*>> groups;
  for (const auto& duty : duties) groups[{duty.cell, duty.pin}].push_back(&duty);
  std::vector<PinSummary> summaries;
  for (const auto& [key, members] : groups) {
    PinSummary summary;
    summary.cell = key.first;
    summary.pin = key.second;
    summary.instances = members.size();
    double sum = 0;
    const PinDuty* lowest = members.front();
    const PinDuty* highest = members.front();
    for (const PinDuty* member : members) {
      sum += member->duty;
      // Ties keep the instance whose name sorts first, so the report does not hang on input order
      if (member->duty < lowest->duty || (member->duty == lowest->duty && member->instance < lowest->instance))
        lowest = member;
      if (member->duty > highest->duty || (member->duty == highest->duty && member->instance < highest->instance))
        highest = member;
    }
    summary.mean = sum / static_cast<double>(members.size());
    summary.lowest = lowest->duty;
    summary.lowestInstance = lowest->instance;
    summary.highest = highest->duty;
    summary.highestInstance = highest->instance;
    summaries.push_back(summary);
  }
  return summaries;
}

std::string activityMissionName(const Mission& base, const std::string& design, const std::string& workload) {
  if (base.kind != MissionKind::Nbti) throw ActivityError(base.path + " is not an NBTI mission, so it has no profile");
  std::string profile;
  if (base.profile.kind == TemperatureProfile::Kind::Constant)
    profile = "const" + plain(base.profile.tempC) + "C";
  else
    profile = "sine" + plain(base.profile.trefC) + "C" + plain(base.profile.tmaxC) + "C";
  return "act_" + design + "_" + workload + "_" + plain(base.lifetimeYears) + "y_" + profile;
}

std::string activityMissionText(const Mission& base, const std::string& name, const std::vector<PinSummary>& pins,
                                const std::vector<std::pair<std::string, std::vector<std::string>>>& cells,
                                const std::set<std::string>& keepDefault, const std::string& command,
                                const std::string& design, const std::string& workload) {
  if (base.kind != MissionKind::Nbti) throw ActivityError(base.path + " is not an NBTI mission");
  std::map<std::pair<std::string, std::string>, const PinSummary*> byPin;
  for (const auto& pin : pins) byPin[{pin.cell, pin.pin}] = &pin;

  // PROBABILITIES, AND THE CELLS THAT THE DESIGN LACKS
  std::ostringstream table, kept;
  std::vector<std::string> absent;
  for (const auto& [cell, inputs] : cells) {
    bool any = false;
    for (const auto& input : inputs) any = any || byPin.count({cell, input});
    if (!any) {
      if (!keepDefault.count(cell)) {
        absent.push_back(cell);
        continue;
      }
      kept << "# " << cell << " has no instance in " << design << ", so it keeps the default " << "(--keep-default)\n";
      continue;
    }
    table << cell << " = {";
    for (std::size_t i = 0; i < inputs.size(); ++i) {
      auto found = byPin.find({cell, inputs[i]});
      if (found == byPin.end())
        throw ActivityError(cell + " pin " + inputs[i] + " has no duty in " + design + ", though the cell is there");
      table << (i ? ", " : " ") << inputs[i] << " = " << format("%.3f", found->second->mean);
    }
    table << " }\n";
  }
  if (!absent.empty()) {
    std::string names;
    for (const auto& cell : absent) names += (names.empty() ? "" : ", ") + cell;
    throw ActivityError(design + " has no instance of " + names +
                        "; name them in --keep-default to keep the mission's default for them");
  }

  // THE FILE
  std::ostringstream out;
  out << "# Generated by " << command << "\n"
      << "# " << name << ": the pins' static probabilities are the mean duty of every instance in " << design
      << " under the workload " << workload << ", read from its VCD by OpenSTA. Stress, temperature and\n"
      << "# operating point are those of " << base.name << ". Fresh twin: " << kitCornerName(base.operating) << ".\n"
      << kept.str() << "[stress]\nlifetime_years = " << plain(base.lifetimeYears)
      << "\nvdd = " << plain(base.stressVdd) << "\n\n[temperature]\n";
  if (base.profile.kind == TemperatureProfile::Kind::Constant)
    out << "profile = \"constant\"\ntemp_c = " << plain(base.profile.tempC) << "\n";
  else
    out << "profile = \"sinusoid\"\ntref_c = " << plain(base.profile.trefC) << "\ntmax_c = " << plain(base.profile.tmaxC)
        << "\nfrequency_hz = " << plain(base.profile.frequencyHz) << "\n";
  out << "\n[operating]\nprocess = \"" << base.operating.process << "\"\nvdd = " << plain(base.operating.vdd)
      << "\ntemp_c = " << plain(base.operating.tempC) << "\n\n[probability]\ndefault = "
      << plain(base.defaultProbability) << "\n"
      << table.str();
  return out.str();
}

void checkVcdWhole(const std::string& vcdText, const std::string& vvpLog, const std::string& source) {
  // The last time stamp of the VCD
  long long last = -1;
  std::istringstream vcd(vcdText);
  for (std::string line; std::getline(vcd, line);) {
    if (line.size() < 2 || line[0] != '#') continue;
    char* end = nullptr;
    const long long stamp = std::strtoll(line.c_str() + 1, &end, 10);
    if (*end == '\0' || *end == '\r') last = stamp;
  }
  if (last < 0) throw ActivityError(source + ": the VCD holds no time stamp");

  // The time of $finish, as vvp prints it for $finish(1)
  const std::string mark = " called at ";
  const auto finishAt = vvpLog.rfind("$finish(");
  const auto at = finishAt == std::string::npos ? std::string::npos : vvpLog.find(mark, finishAt);
  if (at == std::string::npos)
    throw ActivityError(source + ": vvp printed no \"$finish(1) called at\", so the testbench must end with $finish(1)");
  char* end = nullptr;
  const long long finish = std::strtoll(vvpLog.c_str() + at + mark.size(), &end, 10);
  if (end == vvpLog.c_str() + at + mark.size()) throw ActivityError(source + ": vvp's finish time does not read");
  if (last != finish)
    throw ActivityError(source + ": the VCD ends at " + std::to_string(last) + ", but the run finished at " +
                        std::to_string(finish) + ", so the VCD is cut short");
}

// THE STEP
namespace {

void writeText(const std::string& path, const std::string& text) {
  const auto parent = std::filesystem::path(path).parent_path();
  if (!parent.empty()) std::filesystem::create_directories(parent);
  std::ofstream out(path, std::ios::binary);
  out << text;
  if (!out) throw ActivityError(path + ": cannot write");
}

}  // namespace

std::string ActivityOptions::command(const std::vector<Workload>& chosen) const {
  std::string text = commandHead;
  for (const auto& workload : chosen) text += " --workload " + workload.name + "=" + workload.testbench;
  return text + commandTail;
}

std::vector<WorkloadResult> runActivity(const ActivityOptions& options, std::ostream& log) {
  namespace fs = std::filesystem;
  for (const auto& path : {options.netlist, options.libraryPath})
    if (!fs::exists(path)) throw ActivityError("no file " + path);
  const std::string primitives = options.kitVerilog + "/primitives.v";
  const std::string models = options.kitVerilog + "/" + options.kit.library + ".v";
  for (const auto& path : {primitives, models})
    if (!fs::exists(path)) throw ActivityError("the kit's functional model " + path + " is not there");

  // THE CHARACTERISED CELLS' INPUTS, FROM THE KIT'S SUBCIRCUITS
  std::vector<std::pair<std::string, std::vector<std::string>>> cells;
  std::map<std::string, KitSubckt> subckts;
  for (const auto& cell : options.cells) {
    subckts[cell] = readSubckt(options.kit.spice, cell);
    cells.emplace_back(cell, subcktInputs(subckts[cell]));
  }
  for (const auto& cell : options.keepDefault)
    if (!subckts.count(cell)) throw ActivityError("--keep-default names " + cell + ", which is not characterised");

  std::vector<WorkloadResult> results;
  for (const auto& workload : options.workloads) {
    WorkloadResult result;
    result.workload = workload;
    const std::string work = fs::absolute(options.workDir + "/" + workload.name).string();
    fs::remove_all(work);
    fs::create_directories(work);
    if (!fs::exists(workload.testbench)) throw ActivityError("no testbench " + workload.testbench);
    const std::string bench = fs::path(workload.testbench).stem().string();

    // SIMULATION, THE VCD INTO THE WORK FOLDER
    const std::string compiled = work + "/" + bench + ".vvp";
    const std::string compileLog = runTool(
        "iverilog -DFUNCTIONAL -DUNIT_DELAY=#1 -s " + bench + " -o " + shellQuoted(compiled) + " " +
            shellQuoted(primitives) + " " + shellQuoted(models) + " " + shellQuoted(fs::absolute(options.netlist)) +
            " " + shellQuoted(fs::absolute(workload.testbench)),
        work + "/iverilog.log", "Icarus Verilog on " + workload.testbench);
    if (!compileLog.empty()) throw ActivityError("Icarus Verilog complained about " + workload.testbench + ":\n" + compileLog);
    const std::string vvpLog = runTool("cd " + shellQuoted(work) + " && vvp -n " + shellQuoted(compiled),
                                       work + "/vvp.log", "vvp on " + workload.testbench);
    const std::string vcd = work + "/" + bench + ".vcd";
    if (!fs::exists(vcd)) throw ActivityError(workload.testbench + " wrote no " + vcd);
    // OpenSTA reads a VCD cut among its changes without a word, so its end is checked here
    checkVcdWhole(readText(vcd), vvpLog, vcd);

    // OPENSTA'S DUTIES
    const std::string settings = work + "/pin_activity.sta.tcl";
    writeText(settings, "set lib_file " + fs::absolute(options.libraryPath).string() + "\nset netlist_file " +
                            fs::absolute(options.netlist).string() + "\nset top " + options.design +
                            "\nset vcd_file " + vcd + "\nset scope " + bench + "/dut\nsource " +
                            fs::absolute(options.staScript).string() + "\n");
    const std::string report = runTool("sta -no_init -no_splash -exit " + shellQuoted(settings),
                                       work + "/pin_activity.sta.log", "OpenSTA reading " + vcd);
    result.duties = parsePinDuties(report, work + "/pin_activity.sta.log");
    result.pins = summarisePins(result.duties);

    // THE MISSION FILE AND ITS SHIFTS
    result.missionName = activityMissionName(options.base, options.design, workload.name);
    result.missionPath = options.missionDir + "/" + result.missionName + ".toml";
    const std::string text = activityMissionText(options.base, result.missionName, result.pins, cells,
                                                 options.keepDefault, options.command({workload}), options.design,
                                                 workload.name);
    writeText(result.missionPath, text);
    const Mission mission = parseMission(text, result.missionPath);
    for (const auto& [cell, inputs] : cells) {
      bool present = false;
      for (const auto& pin : result.pins) present = present || pin.cell == cell;
      if (!present) result.kept.push_back(cell);
      const CellAgeing ageing = ageCell(mission, subckts[cell], inputs, &options.ageing);
      ShiftRange range;
      range.cell = cell;
      range.pfets = ageing.devices.size();
      range.lowestMv = ageing.devices.empty() ? 0 : ageing.devices.front().shiftMv;
      range.highestMv = range.lowestMv;
      for (const auto& device : ageing.devices) {
        range.lowestMv = std::min(range.lowestMv, device.shiftMv);
        range.highestMv = std::max(range.highestMv, device.shiftMv);
      }
      result.shifts.push_back(range);
    }
    log << result.missionPath << ": " << result.duties.size() << " instance pins of " << options.design << " under "
        << workload.name << "\n";
    results.push_back(result);
  }
  return results;
}

std::string activityReport(const std::vector<WorkloadResult>& results, const ActivityOptions& options) {
  std::ostringstream out;
  out << "# Signal probabilities from switching activity\n\n"
      << options.design << " is mapped onto " << options.libraryPath << " and simulated by Icarus Verilog with the "
      << "kit's functional models under each workload's testbench. OpenSTA reads the VCD, and each instance pin's "
      << "duty is its static probability P(pin = 1). The mission of each workload takes the mean duty of every "
      << "characterised cell's pins, with the stress, temperature and operating point of " << options.base.name
      << ". The lowest duty is the instance whose pfets see the gate low longest.\n\n"
      << "Made by `" << options.command(options.workloads) << "`." << (options.run.empty() ? "" : " " + options.run)
      << "\n";
  for (const auto& result : results) {
    out << "\n## " << result.workload.name << " (" << result.workload.testbench << ")\n\n"
        << "Mission " << result.missionName << ", " << result.duties.size() << " instance pins.\n\n"
        << "| Cell | Pin | Instances | Mean | Lowest | Its instance | Highest | Its instance |\n"
        << "|---|---|---|---|---|---|---|---|\n";
    for (const auto& pin : result.pins)
      out << "| " << pin.cell << " | " << pin.pin << " | " << pin.instances << " | " << format("%.3f", pin.mean)
          << " | " << format("%.3f", pin.lowest) << " | " << pin.lowestInstance << " | "
          << format("%.3f", pin.highest) << " | " << pin.highestInstance << " |\n";
    out << "\n| Cell | Pfets | Shift range at " << result.missionName << " (mV) | Probabilities |\n|---|---|---|---|\n";
    for (const auto& range : result.shifts) {
      const bool kept = std::find(result.kept.begin(), result.kept.end(), range.cell) != result.kept.end();
      out << "| " << range.cell << " | " << range.pfets << " | " << format("%.1f", range.lowestMv) << " to "
          << format("%.1f", range.highestMv) << " | "
          << (kept ? "the default, no instance in " + options.design : std::string("from the duties")) << " |\n";
    }
  }
  return out.str();
}

}  // namespace dc
