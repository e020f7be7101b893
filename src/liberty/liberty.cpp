#include "liberty/liberty.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <regex>
#include <set>
#include <sstream>

namespace dc {

namespace {

std::string number(double value) {
  char text[40];
  std::snprintf(text, sizeof text, "%.10g", value);
  return text;
}

bool isNumber(const std::string& text) {
  static const std::regex pattern(R"(^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$)");
  return std::regex_match(text, pattern);
}

std::string quoted(const std::string& text) { return isNumber(text) ? text : "\"" + text + "\""; }

std::string list(const std::vector<double>& values) {
  std::string out;
  for (std::size_t k = 0; k < values.size(); ++k) out += (k ? ", " : "") + number(values[k]);
  return out;
}

// A transition table carries one ecsm_waveform group per index point, in row-major
// order: the output levels in the order the edge crosses them, and the times in ns
// from the input's threshold crossing to each.
void writeTable(std::ostream& out, const std::string& pad, const std::string& group, const std::string& templ,
                const Table& table, const std::vector<std::vector<double>>* waveforms = nullptr,
                bool outputRises = true) {
  if (table.values.size() != table.index1.size() * table.index2.size() || table.values.empty())
    throw LibertyError(group + ": the table does not fill its index");
  if (waveforms && waveforms->empty()) waveforms = nullptr;   // left out where they missed their bound
  if (waveforms && waveforms->size() != table.values.size())
    throw LibertyError(group + ": the waveforms do not fill its index");
  out << pad << group << " (\"" << templ << "\") {\n";
  out << pad << "    index_1(\"" << list(table.index1) << "\");\n";
  out << pad << "    index_2(\"" << list(table.index2) << "\");\n";
  out << pad << "    values(";
  for (std::size_t i = 0; i < table.index1.size(); ++i) {
    std::vector<double> row(table.values.begin() + i * table.index2.size(),
                            table.values.begin() + (i + 1) * table.index2.size());
    out << (i ? ", \\\n" + pad + "        " : "") << "\"" << list(row) << "\"";
  }
  out << ");\n";
  if (waveforms) {
    const std::string levels = list(crossingOrder(outputRises));
    for (std::size_t n = 0; n < waveforms->size(); ++n) {
      if ((*waveforms)[n].size() != ecsmLevels().size())
        throw LibertyError(group + ": waveform " + std::to_string(n) + " does not have one time per level");
      out << pad << "    ecsm_waveform (" << n << ") {\n"
          << pad << "        index_1(\"" << levels << "\");\n"
          << pad << "        values(\"" << list((*waveforms)[n]) << "\");\n"
          << pad << "    }\n";
    }
  }
  out << pad << "}\n";
}

struct Supply {
  const char* pgType;
  const char* relatedBias;
};
const std::map<std::string, Supply>& supplyKinds() {
  static const std::map<std::string, Supply> kinds{
      {"VGND", {"primary_ground", "VNB"}},
      {"VNB", {"pwell", nullptr}},
      {"VPB", {"nwell", nullptr}},
      {"VPWR", {"primary_power", "VPB"}},
  };
  return kinds;
}

void writeGroup(std::ostream& out, const LibertyGroup& group, const std::string& pad) {
  out << pad << group.type << " (";
  for (std::size_t k = 0; k < group.names.size(); ++k) out << (k ? ", " : "") << "\"" << group.names[k] << "\"";
  out << ") {\n";
  for (const auto& [key, value] : group.simple) out << pad << "    " << key << " : " << quoted(value) << ";\n";
  for (const auto& [key, values] : group.complex) {
    out << pad << "    " << key << "(";
    for (std::size_t k = 0; k < values.size(); ++k) out << (k ? ", " : "") << quoted(values[k]);
    out << ");\n";
  }
  for (const auto& child : group.groups) writeGroup(out, child, pad + "    ");
  out << pad << "}\n";
}

// A refined grid's template, in the kit's form: del_1_ROWS_COLUMNS
bool refinedTemplate(const std::string& name, LibertyGroup& group) {
  static const std::regex pattern(R"(^del_1_(\d+)_(\d+)$)");
  std::smatch match;
  if (!std::regex_match(name, match, pattern)) return false;
  auto ordinals = [](int count) {
    std::string out;
    for (int k = 1; k <= count; ++k) out += (k > 1 ? ", " : "") + std::to_string(k);
    return out;
  };
  group.type = "lu_table_template";
  group.names = {name};
  group.simple = {{"variable_1", "input_net_transition"}, {"variable_2", "total_output_net_capacitance"}};
  group.complex = {{"index_1", {ordinals(std::stoi(match[1]))}}, {"index_2", {ordinals(std::stoi(match[2]))}}};
  return true;
}

}  // namespace

std::string writeFragment(const CellModel& cell) {
  std::ostringstream out;
  const std::string pad = "    ";
  for (const auto& note : cell.notes) out << pad << "/* " << note << " */\n";
  out << pad << "cell (\"" << cell.name << "\") {\n";
  if (!(cell.areaUm2 > 0)) throw LibertyError(cell.name + ": no area");
  out << pad << "    area : " << number(cell.areaUm2) << ";\n";
  out << pad << "    cell_footprint : \"" << cell.name.substr(0, cell.name.rfind('_')) << "\";\n";

  // SUPPLY PINS
  for (const auto& supply : cell.supplies) {
    auto kind = supplyKinds().find(supply);
    if (kind == supplyKinds().end()) throw LibertyError(cell.name + ": unknown supply port " + supply);
    out << pad << "    pg_pin (\"" << supply << "\") {\n";
    out << pad << "        pg_type : \"" << kind->second.pgType << "\";\n";
    if (kind->second.relatedBias)
      out << pad << "        related_bias_pin : \"" << kind->second.relatedBias << "\";\n";
    else
      out << pad << "        physical_connection : \"device_layer\";\n";
    out << pad << "        voltage_name : \"" << supply << "\";\n";
    out << pad << "    }\n";
  }

  // SIGNAL PINS
  for (const auto& pin : cell.pins) {
    out << pad << "    pin (\"" << pin.name << "\") {\n";
    out << pad << "        direction : \"" << pin.direction << "\";\n";
    if (pin.direction == "input") {
      if (!(pin.riseCapacitancePf > 0 && pin.fallCapacitancePf > 0))
        throw LibertyError(cell.name + "/" + pin.name + ": no capacitance");
      out << pad << "        capacitance : " << number((pin.riseCapacitancePf + pin.fallCapacitancePf) / 2) << ";\n";
      out << pad << "        rise_capacitance : " << number(pin.riseCapacitancePf) << ";\n";
      out << pad << "        fall_capacitance : " << number(pin.fallCapacitancePf) << ";\n";
      out << pad << "        max_transition : " << number(pin.maxTransitionNs) << ";\n";
    } else {
      out << pad << "        function : \"" << pin.function << "\";\n";
      out << pad << "        max_capacitance : " << number(pin.maxCapacitancePf) << ";\n";
    }
    out << pad << "        related_ground_pin : \"VGND\";\n";
    out << pad << "        related_power_pin : \"VPWR\";\n";
    for (const auto& timing : pin.timing) {
      const std::string inner = pad + "        ";
      out << inner << "timing () {\n";
      out << inner << "    related_pin : \"" << timing.related << "\";\n";
      out << inner << "    timing_sense : \"" << timing.timingSense << "\";\n";
      out << inner << "    timing_type : \"" << timing.timingType << "\";\n";
      writeTable(out, inner + "    ", "cell_rise", timing.riseTemplate, timing.rise.delay);
      writeTable(out, inner + "    ", "rise_transition", timing.riseTemplate, timing.rise.slew,
                 &timing.rise.waveforms, true);
      writeTable(out, inner + "    ", "cell_fall", timing.fallTemplate, timing.fall.delay);
      writeTable(out, inner + "    ", "fall_transition", timing.fallTemplate, timing.fall.slew,
                 &timing.fall.waveforms, false);
      out << inner << "}\n";
    }
    out << pad << "    }\n";
  }
  out << pad << "}\n";
  return out.str();
}

std::vector<std::string> fragmentTemplates(const std::string& fragmentText) {
  static const std::regex pattern(R"((cell_rise|cell_fall|rise_transition|fall_transition)\s*\(\s*"([^"]+)\")");
  std::vector<std::string> names;
  for (auto it = std::sregex_iterator(fragmentText.begin(), fragmentText.end(), pattern);
       it != std::sregex_iterator(); ++it) {
    std::string name = (*it)[2];
    bool seen = false;
    for (const auto& known : names) seen = seen || known == name;
    if (!seen) names.push_back(name);
  }
  return names;
}

std::string writeHeader(const KitHeader& kit, const HeaderSpec& spec) {
  static const std::set<std::string> replaced{"default_operating_conditions", "default_wire_load",
                                              "default_wire_load_mode", "nom_voltage", "nom_temperature",
                                              "nom_process"};
  static const std::set<std::string> droppedGroups{"wire_load", "wire_load_selection", "power_lut_template",
                                                   "lu_table_template", "operating_conditions", "cell"};
  const LibertyGroup& library = kit.library;
  std::ostringstream out;
  for (const auto& comment : spec.comments) out << "/* " << comment << " */\n";
  out << "library (\"" << spec.libraryName << "\") {\n";

  // ATTRIBUTES
  for (const auto& [key, values] : library.complex) {
    if (key != "define") continue;
    out << "    define(" << values.at(0);
    for (std::size_t k = 1; k < values.size(); ++k) out << "," << values[k];
    out << ");\n";
  }
  for (const auto& [key, value] : library.simple)
    if (!replaced.count(key)) out << "    " << key << " : " << quoted(value) << ";\n";
  out << "    default_operating_conditions : \"" << spec.corner << "\";\n";
  out << "    nom_process : 1.0;\n";
  out << "    nom_temperature : " << number(spec.tempC) << ";\n";
  out << "    nom_voltage : " << number(spec.vdd) << ";\n";
  for (const auto& [key, values] : library.complex) {
    if (key == "define") continue;
    std::vector<std::string> written = values;
    // Supplies follow the mission's voltage; grounds stay at zero
    if (key == "voltage_map" && written.size() == 2 && std::stod(written[1]) != 0) written[1] = number(spec.vdd);
    out << "    " << key << "(";
    for (std::size_t k = 0; k < written.size(); ++k) out << (k ? ", " : "") << quoted(written[k]);
    out << ");\n";
  }
  out << "    operating_conditions (\"" << spec.corner << "\") {\n";
  out << "        voltage : " << number(spec.vdd) << ";\n";
  out << "        process : 1.0;\n";
  out << "        temperature : " << number(spec.tempC) << ";\n";
  out << "        tree_type : \"balanced_tree\";\n";
  out << "    }\n";

  // TEMPLATES
  std::vector<std::string> templates = spec.templates;
  for (const auto* group : library.children("normalized_driver_waveform")) {
    if (group->names.empty()) continue;
    bool listed = false;
    for (const auto& name : templates) listed = listed || name == group->names[0];
    if (!listed) templates.push_back(group->names[0]);
  }
  for (const auto& name : templates) {
    if (const LibertyGroup* shipped = library.child("lu_table_template", name)) {
      writeGroup(out, *shipped, "    ");
      continue;
    }
    LibertyGroup made;
    if (!refinedTemplate(name, made))
      throw LibertyError("table template " + name + " is neither in the kit header nor a del_1_ROWS_COLUMNS grid");
    writeGroup(out, made, "    ");
  }
  for (const auto& group : library.groups)
    if (!droppedGroups.count(group.type)) writeGroup(out, group, "    ");
  return out.str();
}

namespace {

const LibertyGroup& findPin(const LibertyGroup& library, const std::string& cell, const std::string& pin) {
  const LibertyGroup* cellGroup = library.child("cell", cell);
  if (!cellGroup) throw LibertyError("the library has no cell " + cell);
  const LibertyGroup* pinGroup = cellGroup->child("pin", pin);
  if (!pinGroup) throw LibertyError(cell + " has no pin " + pin);
  return *pinGroup;
}

struct TableText {
  std::vector<double> index1, index2, values;
};

TableText readTable(const LibertyGroup& group, const std::string& where) {
  const auto* index1 = group.findComplex("index_1");
  const auto* index2 = group.findComplex("index_2");
  const auto* values = group.findComplex("values");
  if (!index1 || !index2 || !values || index1->size() != 1 || index2->size() != 1)
    throw LibertyError(where + ": index or values missing");
  TableText table{parseNumberList(index1->front(), where), parseNumberList(index2->front(), where), {}};
  if (values->size() != table.index1.size()) throw LibertyError(where + ": rows do not fill index_1");
  for (const auto& row : *values) {
    auto numbers = parseNumberList(row, where);
    if (numbers.size() != table.index2.size()) throw LibertyError(where + ": a row does not fill index_2");
    table.values.insert(table.values.end(), numbers.begin(), numbers.end());
  }
  return table;
}

}  // namespace

const LibertyGroup* matchingTiming(const LibertyGroup& pin, const std::string& related, const std::string& sense) {
  const LibertyGroup* found = nullptr;
  for (const auto* timing : pin.children("timing")) {
    const std::string* relatedPin = timing->find("related_pin");
    if (!relatedPin || *relatedPin != related) continue;
    const std::string* timingSense = timing->find("timing_sense");
    if (!sense.empty() && (!timingSense || *timingSense != sense)) continue;
    if (found)
      throw LibertyError("more than one timing group of pin " + pin.names.front() + " from " + related +
                         (sense.empty() ? ", and no sense given to choose" : " with sense " + sense));
    found = timing;
  }
  return found;
}

namespace {

// One table of a timing group in a written library, read whole
TableText timingTable(const LibertyGroup& library, const std::string& cell, const std::string& pin,
                      const std::string& related, const std::string& table, const std::string& sense,
                      const std::string& where) {
  const LibertyGroup* timing = matchingTiming(findPin(library, cell, pin), related, sense);
  if (!timing) throw LibertyError(where + ": no such table");
  auto tables = timing->children(table);
  if (tables.size() != 1) throw LibertyError(where + ": not exactly one such table");
  return readTable(*tables.front(), where);
}

// Index values are written to ten digits, so one part in a million tells them apart
std::size_t indexPosition(const std::vector<double>& index, double wanted, const std::string& where,
                          const std::string& axis) {
  for (std::size_t k = 0; k < index.size(); ++k)
    if (std::fabs(index[k] - wanted) <= 1e-6 * std::max(std::fabs(index[k]), std::fabs(wanted))) return k;
  throw LibertyError(where + ": " + axis + " lacks " + number(wanted));
}

}  // namespace

TablePoint libraryTablePoint(const LibertyGroup& library, const std::string& cell, const std::string& pin,
                             const std::string& related, const std::string& table, std::size_t row,
                             std::size_t column, const std::string& sense) {
  const std::string where = cell + " " + related + " to " + pin + " " + table + (sense.empty() ? "" : " " + sense);
  TableText text = timingTable(library, cell, pin, related, table, sense, where);
  if (row >= text.index1.size() || column >= text.index2.size())
    throw LibertyError(where + ": position outside the table");
  return {text.index1[row], text.index2[column], text.values[row * text.index2.size() + column]};
}

TablePoint libraryTableAt(const LibertyGroup& library, const std::string& cell, const std::string& pin,
                          const std::string& related, const std::string& table, double index1, double index2,
                          const std::string& sense) {
  const std::string where = cell + " " + related + " to " + pin + " " + table + (sense.empty() ? "" : " " + sense);
  TableText text = timingTable(library, cell, pin, related, table, sense, where);
  std::size_t row = indexPosition(text.index1, index1, where, "index_1");
  std::size_t column = indexPosition(text.index2, index2, where, "index_2");
  return {text.index1[row], text.index2[column], text.values[row * text.index2.size() + column]};
}

Table libraryTable(const LibertyGroup& library, const std::string& cell, const std::string& pin,
                   const std::string& related, const std::string& table, const std::string& sense) {
  const std::string where = cell + " " + related + " to " + pin + " " + table + (sense.empty() ? "" : " " + sense);
  TableText text = timingTable(library, cell, pin, related, table, sense, where);
  return {text.index1, text.index2, text.values};
}

double libraryValue(const LibertyGroup& library, const std::string& cell, const std::string& pin,
                    const std::string& attribute) {
  const std::string* text = findPin(library, cell, pin).find(attribute);
  if (!text) throw LibertyError(cell + "/" + pin + " has no " + attribute);
  auto numbers = parseNumberList(*text, cell + "/" + pin + " " + attribute);
  if (numbers.size() != 1) throw LibertyError(cell + "/" + pin + " " + attribute + " is not one number");
  return numbers.front();
}

std::vector<TableDifference> compareTables(const LibertyGroup& reference, const LibertyGroup& candidate) {
  std::vector<TableDifference> differences;
  for (const auto* cell : reference.children("cell")) {
    const std::string cellName = cell->names.front();
    const LibertyGroup* otherCell = candidate.child("cell", cellName);
    if (!otherCell) throw LibertyError("the candidate has no cell " + cellName);
    for (const auto* pin : cell->children("pin")) {
      const LibertyGroup* otherPin = otherCell->child("pin", pin->names.front());
      for (const auto* timing : pin->children("timing")) {
        const std::string* related = timing->find("related_pin");
        if (!related) throw LibertyError(cellName + ": a timing group without related_pin");
        const std::string* senseText = timing->find("timing_sense");
        const std::string sense = senseText ? *senseText : "";
        const LibertyGroup* otherTiming = otherPin ? matchingTiming(*otherPin, *related, sense) : nullptr;
        for (const char* kind : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}) {
          const std::string where =
              cellName + " " + *related + " to " + pin->names.front() + (sense.empty() ? "" : " " + sense) + " " + kind;
          auto mine = timing->children(kind);
          auto theirs = otherTiming ? otherTiming->children(kind) : std::vector<const LibertyGroup*>{};
          if (mine.size() != 1 || theirs.size() != 1) throw LibertyError(where + ": not one table on each side");
          TableText a = readTable(*mine.front(), where);
          TableText b = readTable(*theirs.front(), where);
          // A refined candidate holds every reference index value among its own
          std::vector<std::size_t> rows, columns;
          for (double x : a.index1) rows.push_back(indexPosition(b.index1, x, where, "the candidate's index_1"));
          for (double x : a.index2) columns.push_back(indexPosition(b.index2, x, where, "the candidate's index_2"));
          TableDifference difference{cellName, pin->names.front(), *related, sense, kind, a.values.size(), 0, 0, 0, 0};
          std::vector<double> magnitudes;
          for (std::size_t k = 0; k < a.values.size(); ++k) {
            if (a.values[k] == 0) throw LibertyError(where + ": a reference value of zero");
            double candidateValue = b.values[rows[k / a.index2.size()] * b.index2.size() + columns[k % a.index2.size()]];
            double pct = (candidateValue - a.values[k]) / a.values[k] * 100;
            magnitudes.push_back(std::fabs(pct));
            if (std::fabs(pct) > std::fabs(difference.worstPct) || k == 0) {
              difference.worstPct = pct;
              difference.worstIndex1 = a.index1[k / a.index2.size()];
              difference.worstIndex2 = a.index2[k % a.index2.size()];
            }
          }
          std::sort(magnitudes.begin(), magnitudes.end());
          std::size_t n = magnitudes.size();
          difference.medianAbsPct = n % 2 ? magnitudes[n / 2] : (magnitudes[n / 2 - 1] + magnitudes[n / 2]) / 2;
          differences.push_back(difference);
        }
      }
    }
  }
  if (differences.empty()) throw LibertyError("the reference holds no timing table");
  return differences;
}

PendingRows readPendingRows(const std::string& pendingText) {
  PendingRows rows;
  std::istringstream lines(pendingText);
  std::string line;
  while (std::getline(lines, line)) {
    auto start = line.find_first_not_of(" \t\r");
    if (start == std::string::npos || line[start] == '#') continue;
    auto end = line.find_first_of(" \t\r", start);
    std::string key = line.substr(start, end == std::string::npos ? std::string::npos : end - start);
    auto reasonAt = end == std::string::npos ? std::string::npos : line.find_first_not_of(" \t\r", end);
    if (reasonAt == std::string::npos) {
      rows.bare.push_back(key);
      continue;
    }
    std::string reason = line.substr(reasonAt);
    reason.erase(reason.find_last_not_of(" \t\r") + 1);
    rows.reasons.emplace(key, reason);
  }
  return rows;
}

std::string withholdingRow(const PendingRows& rows, const std::string& cell, const std::string& corner,
                           const std::vector<std::string>& names) {
  const std::string item = ":liberty:" + cell + "/" + corner + "/present";
  for (const auto& [row, reason] : rows.reasons) {
    if (row.size() <= item.size() || row.compare(row.size() - item.size(), item.size(), item) != 0 ||
        row.find(':') != row.size() - item.size())
      continue;
    const std::string name = row.substr(0, row.size() - item.size());
    if (names.empty() || std::find(names.begin(), names.end(), name) != names.end()) return row;
  }
  return "";
}

bool pendingHasRow(const std::string& pendingText, const std::string& key) {
  return readPendingRows(pendingText).reasons.count(key) > 0;
}

std::string ecsmPendingKey(const std::string& corner, const std::string& cell, const std::string& related,
                           const std::string& output, const std::string& sense, bool outputRises) {
  return "build:ecsm:" + corner + "/" + cell + "/" + related + "/" + output + "/" + sense + "/" +
         (outputRises ? "rise" : "fall");
}

LibertyGroup readFragment(const std::string& fragmentText, const std::string& cell, const std::string& source) {
  // A fragment is a bare cell group, so it is read inside a library group of one line
  LibertyGroup wrapper = parseLiberty("library (fragment) {\n" + fragmentText + "}\n", source);
  const LibertyGroup* cellGroup = wrapper.child("cell", cell);
  if (!cellGroup || wrapper.groups.size() != 1) throw LibertyError(source + " does not hold cell " + cell + " alone");
  LibertyGroup group = *cellGroup;
  return group;
}

std::string withholdWaveforms(const std::string& fragmentText, const std::string& cell, const std::string& corner,
                              const PendingRows& rows, std::vector<std::string>& withheld) {
  const LibertyGroup cellGroup = readFragment(fragmentText, cell, cell + " fragment");
  std::vector<std::string> lines;
  std::istringstream stream(fragmentText);
  for (std::string line; std::getline(stream, line);) lines.push_back(line);
  std::vector<bool> dropped(lines.size(), false);
  std::map<std::size_t, std::string> notes;   // line index to the comment written before it

  for (const auto* pin : cellGroup.children("pin"))
    for (const auto* timing : pin->children("timing")) {
      const std::string* related = timing->find("related_pin");
      const std::string* sense = timing->find("timing_sense");
      if (!related || !sense) throw LibertyError(cell + ": a timing group without related_pin or timing_sense");
      for (bool rises : {true, false}) {
        const std::string key = ecsmPendingKey(corner, cell, *related, pin->names.front(), *sense, rises);
        if (!rows.reasons.count(key)) continue;
        bool any = false;
        for (const auto* transition : timing->children(rises ? "rise_transition" : "fall_transition"))
          for (const auto* waveform : transition->children("ecsm_waveform")) {
            // Lines count from the wrapper's line, and the writer gives each group four lines
            const std::size_t first = static_cast<std::size_t>(waveform->line) - 2;
            if (first + 3 >= lines.size() || lines[first].find("ecsm_waveform") == std::string::npos ||
                lines[first + 3].find_first_not_of(" ") == std::string::npos ||
                lines[first + 3].substr(lines[first + 3].find_first_not_of(" ")) != "}")
              throw LibertyError(cell + " fragment line " + std::to_string(first + 1) +
                                 ": an ecsm_waveform group not written as four lines");
            if (!any) notes[first] = lines[first].substr(0, lines[first].find("ecsm_waveform")) +
                                     "/* ECSM waveforms withheld by the row " + key + " on signoff/pending */";
            any = true;
            for (std::size_t k = first; k < first + 4; ++k) dropped[k] = true;
          }
        if (any) withheld.push_back(key);
      }
    }

  std::string out;
  for (std::size_t k = 0; k < lines.size(); ++k) {
    if (notes.count(k)) out += notes[k] + "\n";
    if (!dropped[k]) out += lines[k] + "\n";
  }
  return out;
}

std::string fragmentNetlistKind(const std::string& fragmentText, const std::string& source) {
  const std::string lead = "/* netlist kind: ";
  const std::size_t at = fragmentText.find(lead);
  if (at == std::string::npos) throw LibertyError(source + " names no netlist kind");
  if (fragmentText.find(lead, at + 1) != std::string::npos)
    throw LibertyError(source + " names its netlist kind more than once");
  const std::size_t start = at + lead.size();
  const std::size_t stop = fragmentText.find_first_of(", */\n", start);
  const std::string kind = fragmentText.substr(start, stop == std::string::npos ? std::string::npos : stop - start);
  if (kind != "plain" && kind != "extracted")
    throw LibertyError(source + " names the netlist kind \"" + kind + "\", which is neither plain nor extracted");
  return kind;
}

std::string libraryNetlistKind(const std::string& libraryText, const std::string& source) {
  const std::string lead = "netlist kind: ";
  std::string kind;
  for (std::size_t at = libraryText.find(lead); at != std::string::npos; at = libraryText.find(lead, at + 1)) {
    const std::size_t start = at + lead.size();
    const std::size_t stop = libraryText.find_first_of(", */\n", start);
    const std::string found = libraryText.substr(start, stop == std::string::npos ? std::string::npos : stop - start);
    if (found != "plain" && found != "extracted")
      throw LibertyError(source + " names the netlist kind \"" + found + "\", which is neither plain nor extracted");
    if (!kind.empty() && found != kind) throw LibertyError(source + " names both netlist kinds");
    kind = found;
  }
  if (kind.empty()) throw LibertyError(source + " names no netlist kind");
  return kind;
}

MergeResult mergeLibrary(const KitHeader& kit, HeaderSpec spec, const MergeInput& input) {
  MergeResult result;
  const PendingRows rows = readPendingRows(input.pendingText);
  std::vector<std::string> fragments;
  for (const auto& cell : input.cells) {
    // A cell whose model missed is withheld by its row even when its fragment exists. The row is
    // NAME:liberty:CELL/CORNER/present, NAME the signoff configuration that names the corner, or
    // build for a corner that none names.
    const std::string item = ":liberty:" + cell + "/" + spec.corner + "/present";
    const std::string key = input.pendingName + item;
    std::ifstream in(input.fragmentDir + "/" + cell + ".lib");
    if (!withholdingRow(rows, cell, spec.corner, input.pendingNames).empty()) {
      result.missing.push_back(cell);
      continue;
    }
    if (!in)
      throw LibertyError(cell + " has no fragment at corner " + spec.corner + " and signoff/pending has no row " + key);
    std::stringstream text;
    text << in.rdbuf();
    if (text.str().find("cell (\"" + cell + "\")") == std::string::npos)
      throw LibertyError(input.fragmentDir + "/" + cell + ".lib does not hold cell " + cell);
    // Every fragment names the kind of netlist it was characterised on, and one library holds one kind
    const std::string kind = fragmentNetlistKind(text.str(), input.fragmentDir + "/" + cell + ".lib");
    if (result.netlistKind.empty()) result.netlistKind = kind;
    if (kind != result.netlistKind)
      throw LibertyError(cell + " at " + spec.corner + " was characterised on the " + kind + " netlist and " +
                         result.written.front() + " on the " + result.netlistKind +
                         " one; the two kinds are never merged into one library");
    fragments.push_back(withholdWaveforms(text.str(), cell, spec.corner, rows, result.withheldWaveforms));
    result.written.push_back(cell);
    for (const auto& name : fragmentTemplates(text.str())) {
      bool listed = false;
      for (const auto& known : spec.templates) listed = listed || known == name;
      if (!listed) spec.templates.push_back(name);
    }
  }
  if (!result.netlistKind.empty())
    spec.comments.push_back("netlist kind: " + result.netlistKind + ", every cell characterised on " +
                            (result.netlistKind == "plain" ? "the kit's SPICE netlist, without layout parasitics"
                                                           : "magic's C-only extraction of the kit's layout"));
  if (!result.missing.empty()) {
    std::string names;
    for (const auto& cell : result.missing) names += " " + cell;
    spec.comments.push_back("left out, each with a pending row:" + names);
  }
  std::string text = writeHeader(kit, spec);
  for (const auto& fragment : fragments) text += fragment;
  text += "}\n";
  result.text = text;
  return result;
}

}  // namespace dc
