#include "checks/shift.h"

#include "liberty/liberty.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <sstream>

namespace dc {

namespace {

const double kMedianLimit = 2;       // tolerances of slowing, strictly exceeded
const double kFasterLimit = -1;      // tolerances of speeding up, at most
const double kRelativeTolerance = 0.05;
const double kIndexMatch = 1e-6;     // the writer prints 10 significant digits

std::string number(double value, const char* format = "%g") {
  char text[40];
  std::snprintf(text, sizeof text, format, value);
  return text;
}

// A reason may hold a bar, which would split a table cell
std::string cellText(const std::string& text) {
  std::string out;
  for (char c : text) out += c == '|' ? std::string("\\|") : std::string(1, c);
  return out;
}

std::string lowerCase(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

// LIBRARY HEADERS

// Written as exact constants so that a ratio on a limit stays on it
struct TimeUnit {
  std::string text;
  double floor = 0;          // 2 ps
  double perNanosecond = 0;  // shipped slews are in ns
};

TimeUnit timeUnit(const LibertyGroup& library, const std::string& source) {
  const std::string* text = library.find("time_unit");
  if (!text) throw ShiftCheckError(source + ": library has no time_unit");
  std::string unit = lowerCase(*text);
  if (unit == "1ns") return {unit, 0.002, 1};
  if (unit == "1ps") return {unit, 2, 1000};
  throw ShiftCheckError(source + ": time_unit \"" + *text + "\" is neither 1ns nor 1ps");
}

// Loads are matched against the shipped grid, which is in pF.
void requirePicofarads(const LibertyGroup& library, const std::string& source) {
  const auto* unit = library.findComplex("capacitive_load_unit");
  if (!unit || unit->size() != 2) throw ShiftCheckError(source + ": library has no capacitive_load_unit");
  auto scale = parseNumberList((*unit)[0], source + ": capacitive_load_unit");
  if (scale.size() != 1 || scale.front() != 1 || lowerCase((*unit)[1]) != "pf")
    throw ShiftCheckError(source + ": capacitive_load_unit is not 1 pf");
}

double nominal(const LibertyGroup& library, const std::string& key, const std::string& source) {
  const std::string* text = library.find(key);
  if (!text) throw ShiftCheckError(source + ": library has no " + key);
  auto numbers = parseNumberList(*text, source + ": " + key);
  if (numbers.size() != 1) throw ShiftCheckError(source + ": " + key + " is not one number");
  return numbers.front();
}

// TABLES

struct TableText {
  std::vector<double> index1, index2, values;
};

std::vector<double> readIndex(const LibertyGroup& table, const char* key, const std::string& where) {
  const auto* arguments = table.findComplex(key);
  if (!arguments || arguments->size() != 1) throw ShiftCheckError(where + ": no " + key);
  auto numbers = parseNumberList(arguments->front(), where + " " + key);
  for (std::size_t k = 1; k < numbers.size(); ++k)
    if (!(numbers[k] > numbers[k - 1])) throw ShiftCheckError(where + ": " + key + " does not rise");
  return numbers;
}

TableText readTable(const LibertyGroup& table, const std::string& where) {
  TableText text{readIndex(table, "index_1", where), readIndex(table, "index_2", where), {}};
  const auto* rows = table.findComplex("values");
  if (!rows) throw ShiftCheckError(where + ": no values");
  if (rows->size() != text.index1.size()) throw ShiftCheckError(where + ": the rows do not fill index_1");
  for (const auto& row : *rows) {
    auto numbers = parseNumberList(row, where + " values");
    if (numbers.size() != text.index2.size()) throw ShiftCheckError(where + ": a row does not fill index_2");
    text.values.insert(text.values.end(), numbers.begin(), numbers.end());
  }
  return text;
}

std::size_t findIndex(const std::vector<double>& index, double wanted, const std::string& where) {
  for (std::size_t k = 0; k < index.size(); ++k)
    if (std::fabs(index[k] - wanted) <= kIndexMatch * std::max(std::fabs(index[k]), std::fabs(wanted))) return k;
  throw ShiftCheckError(where + ": the table lacks the shipped index value " + number(wanted, "%.10g"));
}

// The one cell_rise table of the arc with this related pin and sense
TableText arcTable(const LibertyGroup& cell, const std::string& pin, const KitTiming& timing,
                   const std::string& source) {
  const std::string where = source + ": " + cell.names.front() + " " + timing.relatedPin + " to " + pin + " " +
                            timing.timingSense;
  const LibertyGroup* pinGroup = cell.child("pin", pin);
  if (!pinGroup) throw ShiftCheckError(where + ": no pin " + pin);
  if (timing.timingSense.empty()) throw ShiftCheckError(where + ": the shipped group has no timing_sense");
  const LibertyGroup* found = nullptr;
  try {
    found = matchingTiming(*pinGroup, timing.relatedPin, timing.timingSense);
  } catch (const LibertyError& error) {
    throw ShiftCheckError(where + ": " + error.what());
  }
  if (!found) throw ShiftCheckError(where + ": no timing group");
  auto tables = found->children("cell_rise");
  if (tables.size() != 1) throw ShiftCheckError(where + ": not exactly one cell_rise table");
  return readTable(*tables.front(), where + " cell_rise");
}

// PENDING ROWS

// The rows under one prefix
PendingRows pendingRows(const std::string& text, const std::string& prefix) {
  PendingRows all = readPendingRows(text), rows;
  for (const auto& [key, reason] : all.reasons)
    if (key.compare(0, prefix.size(), prefix) == 0) rows.reasons.emplace(key, reason);
  for (const auto& key : all.bare)
    if (key.compare(0, prefix.size(), prefix) == 0) rows.bare.push_back(key);
  return rows;
}

// The row of a configuration that judges the libraries, or the project's own
bool hasPresenceRow(const ShiftOptions& options, const std::string& cell, const std::string& corner) {
  return !withholdingRow(readPendingRows(options.pendingText), cell, corner, options.pendingNames).empty();
}

double median(std::vector<double> values) {
  std::sort(values.begin(), values.end());
  std::size_t n = values.size();
  return n % 2 ? values[n / 2] : (values[n / 2 - 1] + values[n / 2]) / 2;
}

// ONE ARC

ShiftArc compareArc(const LibertyGroup& agedCell, const LibertyGroup& freshCell, const ShiftCell& cell,
                    const KitPin& pin, const KitTiming& timing, const TimeUnit& unit, const ShiftOptions& options) {
  ShiftArc arc;
  arc.cell = cell.shipped.name;
  arc.pin = pin.name;
  arc.related = timing.relatedPin;
  arc.sense = timing.timingSense;
  arc.everyPoint = drivesOutputStage(cell.subckt, timing.relatedPin, pin.name);

  TableText aged = arcTable(agedCell, pin.name, timing, options.agedSource);
  TableText fresh = arcTable(freshCell, pin.name, timing, options.freshSource);
  const std::string where = arc.cell + " " + arc.related + " to " + arc.pin + " " + arc.sense;
  if (timing.index1.empty() || timing.index2.empty()) throw ShiftCheckError(where + ": the shipped grid is empty");

  const double fastest = *std::min_element(timing.index1.begin(), timing.index1.end());
  std::vector<double> ratios;
  bool limited = false;
  for (double slew : timing.index1) {
    const double librarySlew = slew * unit.perNanosecond;
    std::size_t agedRow = findIndex(aged.index1, librarySlew, options.agedSource + ": " + where + " index_1");
    std::size_t freshRow = findIndex(fresh.index1, librarySlew, options.freshSource + ": " + where + " index_1");
    for (double load : timing.index2) {
      std::size_t agedColumn = findIndex(aged.index2, load, options.agedSource + ": " + where + " index_2");
      std::size_t freshColumn = findIndex(fresh.index2, load, options.freshSource + ": " + where + " index_2");
      double agedValue = aged.values[agedRow * aged.index2.size() + agedColumn];
      double freshValue = fresh.values[freshRow * fresh.index2.size() + freshColumn];
      if (!(freshValue > 0))
        throw ShiftCheckError(options.freshSource + ": " + where + ": cell_rise " + number(freshValue) + " at slew " +
                              number(slew) + " ns, load " + number(load) + " pF is not above zero");

      double ratio = (agedValue - freshValue) / std::max(kRelativeTolerance * freshValue, unit.floor);
      if (ratios.empty() || ratio < arc.least) {
        arc.least = ratio;
        arc.leastSlew = slew;
        arc.leastLoad = load;
      }
      if ((arc.everyPoint || slew == fastest) && (!limited || ratio < arc.limitLeast)) {
        arc.limitLeast = ratio;
        arc.limitSlew = slew;
        arc.limitLoad = load;
        limited = true;
      }
      ratios.push_back(ratio);
    }
  }

  arc.points = ratios.size();
  arc.median = median(ratios);
  arc.medianMet = arc.median > kMedianLimit;
  arc.noFasterMet = arc.limitLeast >= kFasterLimit;
  return arc;
}

std::string missText(const ShiftArc& arc) {
  std::string text;
  if (!arc.medianMet) text = "median " + number(arc.median, "%.3f") + " is not above 2";
  if (!arc.noFasterMet)
    text += std::string(text.empty() ? "" : ", ") + "ratio " + number(arc.limitLeast, "%.3f") + " at slew " +
            number(arc.limitSlew) + " ns, load " + number(arc.limitLoad) + " pF is below -1";
  return text;
}

}  // namespace

// STAGE WALK

bool drivesOutputStage(const KitSubckt& subckt, const std::string& input, const std::string& output) {
  for (const std::string* port : {&input, &output})
    if (std::find(subckt.ports.begin(), subckt.ports.end(), *port) == subckt.ports.end())
      throw ShiftCheckError(subckt.name + " has no port " + *port);

  auto isRail = [](const std::string& node) { return node == "VPWR" || node == "VGND"; };
  std::set<std::string> seen{output};
  std::vector<std::string> frontier{output};
  while (!frontier.empty()) {
    std::string node = frontier.back();
    frontier.pop_back();
    for (const auto& device : subckt.devices) {
      if (!device.isPfet()) continue;
      std::string other;
      if (device.drain == node) other = device.source;
      else if (device.source == node) other = device.drain;
      else continue;
      if (device.gate == input) return true;
      if (!isRail(other) && seen.insert(other).second) frontier.push_back(other);
    }
  }
  return false;
}

std::string shiftPendingKey(const std::string& agedCorner, const ShiftArc& arc) {
  return "build:check:shift:" + agedCorner + "/" + arc.cell + "/" + arc.related + "/" + arc.pin + "/" + arc.sense;
}

// THE CHECK

ShiftResult checkShift(const LibertyGroup& aged, const LibertyGroup& fresh, const std::vector<ShiftCell>& cells,
                       const ShiftOptions& options) {
  if (options.agedCorner.empty() || options.freshCorner.empty())
    throw ShiftCheckError("the shift check needs both corner names");
  if (cells.empty()) throw ShiftCheckError("the shift check was given no cells");

  ShiftResult result;
  const std::string prefix = "build:check:shift:" + options.agedCorner + "/";
  PendingRows rows = pendingRows(options.pendingText, prefix);
  std::set<std::string> judged;   // keys of every arc compared or left out

  try {
    // TWINS
    for (const auto* library : {&aged, &fresh})
      if (library->type != "library")
        throw ShiftCheckError((library == &aged ? options.agedSource : options.freshSource) + ": top group is " +
                              library->type + ", not library");
    TimeUnit unit = timeUnit(aged, options.agedSource);
    if (timeUnit(fresh, options.freshSource).text != unit.text)
      throw ShiftCheckError(options.agedSource + " and " + options.freshSource + " differ in time_unit");
    requirePicofarads(aged, options.agedSource);
    requirePicofarads(fresh, options.freshSource);
    for (const char* key : {"nom_process", "nom_voltage", "nom_temperature"})
      if (nominal(aged, key, options.agedSource) != nominal(fresh, key, options.freshSource))
        throw ShiftCheckError(options.agedSource + " and " + options.freshSource + " differ in " + key +
                              ", so they are not twins");

    // ARCS
    for (const auto& cell : cells) {
      const std::string& name = cell.shipped.name;
      const LibertyGroup* agedCell = aged.child("cell", name);
      const LibertyGroup* freshCell = fresh.child("cell", name);
      bool excused = (agedCell || hasPresenceRow(options, name, options.agedCorner)) &&
                     (freshCell || hasPresenceRow(options, name, options.freshCorner));
      if (!excused)
        throw ShiftCheckError(name + " is absent from " + (agedCell ? options.freshSource : options.agedSource) +
                              " and signoff/pending has no row NAME:liberty:" + name + "/" +
                              (agedCell ? options.freshCorner : options.agedCorner) + "/present");

      for (const auto& pin : cell.shipped.pins) {
        for (const auto& timing : pin.timing) {
          if (!agedCell || !freshCell) {
            ShiftArc skipped;
            skipped.cell = name;
            skipped.pin = pin.name;
            skipped.related = timing.relatedPin;
            skipped.sense = timing.timingSense;
            judged.insert(shiftPendingKey(options.agedCorner, skipped));
            continue;
          }
          ShiftArc arc = compareArc(*agedCell, *freshCell, cell, pin, timing, unit, options);
          const std::string key = shiftPendingKey(options.agedCorner, arc);
          if (!judged.insert(key).second) throw ShiftCheckError(key + " names two shipped arcs");
          auto row = rows.reasons.find(key);
          if (arc.met() && row != rows.reasons.end()) {
            result.failures.push_back("stale pending row " + key + ": the arc passes");
          } else if (!arc.met() && row != rows.reasons.end()) {
            arc.listed = true;
            arc.reason = row->second;
          } else if (!arc.met()) {
            result.failures.push_back(arc.cell + " " + arc.related + " to " + arc.pin + " " + arc.sense + ": " +
                                      missText(arc) + ", and signoff/pending has no row " + key);
          }
          result.arcs.push_back(arc);
        }
      }
      if (!agedCell || !freshCell) result.leftOut.push_back(name);
    }
  } catch (const KitError& error) {
    throw ShiftCheckError(error.what());
  }

  // STALE ROWS
  for (const auto& [key, reason] : rows.reasons)
    if (!judged.count(key)) result.failures.push_back("stale pending row " + key + ": it names no shipped arc");
  for (const auto& key : rows.bare)
    result.failures.push_back("pending key " + key + " has no reason, so it is no row");
  if (result.arcs.empty()) result.failures.push_back("no arc was compared");
  return result;
}

// REPORT

std::string shiftReport(const ShiftResult& result, const ShiftOptions& options, const std::string& command) {
  std::ostringstream out;
  out << "# Shift check of corner " << options.agedCorner << "\n\n";
  out << "We compared the cell_rise tables of the aged library " << options.agedSource << " (corner "
      << options.agedCorner << ") with its fresh twin " << options.freshSource << " (corner " << options.freshCorner
      << ", every shift 0 V). The command was `" << command << "`.\n\n";
  out << "At each shipped grid point the ratio is (aged - fresh) / max(5 % of fresh, 2 ps). "
         "An arc passes when the median ratio exceeds 2 and no ratio falls below -1 where the no-faster limit "
         "applies. That is every point when the related input drives a pfet of the output's own stage, and "
         "otherwise only the fastest shipped slew. "
         "It tests that the ageing is real and slows the cells. The field factor and the other model "
         "choices are not judged here.\n\n";

  std::size_t passed = 0, listed = 0;
  for (const auto& arc : result.arcs) {
    passed += arc.met();
    listed += !arc.met() && arc.listed;
  }
  out << "The check " << (result.passed() ? "passes" : "fails") << ". We compared " << result.arcs.size()
      << (result.arcs.size() == 1 ? " arc" : " arcs") << ", of which " << passed << " pass and " << listed
      << " are listed misses.\n\n";

  if (!result.arcs.empty()) {
    out << "| cell | arc | points | median ratio | least ratio | at slew (ns), load (pF) | no-faster limit "
           "| verdict |\n";
    out << "|---|---|---|---|---|---|---|---|\n";
    for (const auto& arc : result.arcs) {
      std::string verdict = arc.met() ? "pass" : arc.listed ? "listed miss (" + cellText(arc.reason) + ")" : "miss";
      if (!arc.met()) verdict += ", " + missText(arc);
      out << "| " << arc.cell << " | " << arc.related << " to " << arc.pin << ", " << arc.sense << " | "
          << arc.points << " | " << number(arc.median, "%.2f") << " | " << number(arc.least, "%.2f") << " | "
          << number(arc.leastSlew) << ", " << number(arc.leastLoad) << " | "
          << (arc.everyPoint ? "every point" : "fastest slew") << " | " << verdict << " |\n";
    }
    out << "\n";
  }

  out << "## Cells left out\n\n";
  if (result.leftOut.empty()) {
    out << "None. Every cell was in both libraries.\n\n";
  } else {
    out << "These cells are absent from a library and have their pending row, so they were not compared.\n\n";
    for (const auto& cell : result.leftOut) out << "- " << cell << "\n";
    out << "\n";
  }

  out << "## Failures\n\n";
  if (result.failures.empty()) out << "None.\n";
  for (const auto& failure : result.failures) out << "- " << failure << "\n";
  return out.str();
}

}  // namespace dc
