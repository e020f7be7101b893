#include "kit/kit.h"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

namespace fs = std::filesystem;

namespace dc {

namespace {

std::string readText(const std::string& path, const std::string& what) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw KitError("cannot open " + what + " " + path);
  std::ostringstream buffer;
  buffer << in.rdbuf();
  if (in.bad()) throw KitError("cannot read " + what + " " + path);
  return buffer.str();
}

bool sameWord(const std::string& a, const char* b) {
  std::size_t i = 0;
  for (; i < a.size() && b[i]; ++i)
    if (std::tolower(static_cast<unsigned char>(a[i])) != std::tolower(static_cast<unsigned char>(b[i])))
      return false;
  return i == a.size() && !b[i];
}

std::vector<std::string> splitWords(const std::string& text) {
  std::vector<std::string> words;
  std::istringstream in(text);
  for (std::string word; in >> word;) words.push_back(word);
  return words;
}

double singleNumber(const std::string& text, const std::string& where) {
  std::vector<double> numbers = parseNumberList(text, where);
  if (numbers.size() != 1) throw KitError(where + ": expected one number, found \"" + text + "\"");
  return numbers.front();
}

}  // namespace

// PATHS

std::string KitPaths::liberty(const std::string& cornerName) const {
  return libertyDir + "/" + library + "__" + cornerName + ".lib";
}

KitPaths findKit(const std::string& library, const std::string& pdkRoot, const std::string& pdk) {
  if (pdkRoot.empty()) throw KitError("PDK root is empty (set PDK_ROOT)");
  if (pdk.empty()) throw KitError("PDK name is empty (set PDK)");
  if (library.empty()) throw KitError("standard-cell library name is empty");

  std::string pdkDir = pdkRoot + "/" + pdk;
  std::string libraryDir = pdkDir + "/libs.ref/" + library;
  if (!fs::is_directory(libraryDir))
    throw KitError("library " + library + " not found: no folder " + libraryDir);

  KitPaths paths;
  paths.library = library;
  paths.spice = libraryDir + "/spice/" + library + ".spice";
  paths.lef = libraryDir + "/lef/" + library + ".lef";
  paths.libertyDir = libraryDir + "/lib";
  paths.models = pdkDir + "/libs.tech/combined/sky130.lib.spice";
  paths.magDir = libraryDir + "/mag";
  paths.magicrc = pdkDir + "/libs.tech/magic/" + pdk + ".magicrc";

  for (const std::string* file : {&paths.spice, &paths.lef, &paths.models})
    if (!fs::is_regular_file(*file)) throw KitError("kit file missing: " + *file);
  if (!fs::is_directory(paths.libertyDir)) throw KitError("kit folder missing: " + paths.libertyDir);
  return paths;
}

// SPICE

bool KitDevice::isPfet() const { return model.find("pfet") != std::string::npos; }
bool KitDevice::isNfet() const { return model.find("nfet") != std::string::npos; }

double spiceValue(const std::string& text, const std::string& where) {
  // strtod also reads hexadecimal, inf and nan, which ngspice does not
  const char* begin = text.c_str();
  const std::size_t lead = text.find_first_not_of("+-");
  if (lead == std::string::npos || lead > 1 || !(std::isdigit(static_cast<unsigned char>(text[lead])) || text[lead] == '.') ||
      text.find_first_of("xX") != std::string::npos)
    throw KitError(where + ": \"" + text + "\" is not a number");
  char* end = nullptr;
  double value = std::strtod(begin, &end);
  if (end == begin) throw KitError(where + ": \"" + text + "\" is not a number");
  std::string suffix(end);
  for (char& c : suffix) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  static const std::vector<std::pair<std::string, double>> scales = {
      {"", 1},     {"t", 1e12}, {"g", 1e9},  {"meg", 1e6}, {"k", 1e3},
      {"m", 1e-3}, {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}};
  for (const auto& [name, scale] : scales) {
    if (suffix != name) continue;
    if (!std::isfinite(value * scale)) throw KitError(where + ": \"" + text + "\" is not finite");
    return value * scale;
  }
  throw KitError(where + ": \"" + text + "\" has the unknown suffix \"" + std::string(end) + "\"");
}

double KitDevice::parameter(const std::string& key) const {
  std::istringstream in(parameters);
  for (std::string word; in >> word;) {
    std::size_t equals = word.find('=');
    if (equals == std::string::npos) continue;
    std::string name = word.substr(0, equals);
    for (char& c : name) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    if (name == key) return spiceValue(word.substr(equals + 1), this->name + " " + key);
  }
  throw KitError("device " + this->name + " has no parameter " + key + " (" + parameters + ")");
}

namespace {

struct SpiceLine {
  std::string text;
  int line = 0;   // where the first physical line starts
};

std::vector<SpiceLine> joinContinuations(const std::string& text) {
  std::vector<SpiceLine> lines;
  std::istringstream in(text);
  std::string physical;
  for (int number = 1; std::getline(in, physical); ++number) {
    if (!physical.empty() && physical.back() == '\r') physical.pop_back();
    if (!physical.empty() && physical[0] == '+' && !lines.empty()) {
      std::size_t first = physical.find_first_not_of(" \t", 1);
      if (first != std::string::npos) lines.back().text += ' ' + physical.substr(first);
    } else {
      lines.push_back({physical, number});
    }
  }
  return lines;
}

KitDevice readDevice(const SpiceLine& line, const std::string& source) {
  auto fail = [&](const std::string& why) -> KitError {
    return KitError(source + ":" + std::to_string(line.line) + ": " + why + ": " + line.text);
  };

  // Positional fields come first, then name=value parameters.
  std::vector<std::string> fields;
  std::size_t parametersAt = std::string::npos;
  std::size_t pos = 0;
  const std::string& text = line.text;
  while (true) {
    pos = text.find_first_not_of(" \t", pos);
    if (pos == std::string::npos) break;
    std::size_t stop = text.find_first_of(" \t", pos);
    std::string field = text.substr(pos, stop == std::string::npos ? std::string::npos : stop - pos);
    if (field.find('=') != std::string::npos) {
      if (parametersAt == std::string::npos) parametersAt = pos;
    } else if (parametersAt != std::string::npos) {
      throw fail("node or model after the parameters");
    } else {
      fields.push_back(field);
    }
    pos = stop;
  }

  if (fields.size() < 6) throw fail("device needs four nodes and a model");
  if (fields.size() > 6) throw fail("not a four-terminal device");

  KitDevice device;
  device.name = fields[0];
  device.drain = fields[1];
  device.gate = fields[2];
  device.source = fields[3];
  device.bulk = fields[4];
  device.model = fields[5];
  if (parametersAt != std::string::npos) {
    device.parameters = text.substr(parametersAt);
    device.parameters.erase(device.parameters.find_last_not_of(" \t") + 1);
  }
  return device;
}

KitCapacitor readCapacitor(const SpiceLine& line, const std::string& source) {
  std::vector<std::string> fields = splitWords(line.text);
  const std::string where = source + ":" + std::to_string(line.line);
  if (fields.size() != 4) throw KitError(where + ": a capacitor needs two nodes and a value: " + line.text);
  KitCapacitor capacitor{fields[0], fields[1], fields[2], fields[3], 0};
  capacitor.farads = spiceValue(fields[3], where + ": " + fields[0]);
  if (capacitor.farads < 0) throw KitError(where + ": " + fields[0] + " has a negative value " + fields[3]);
  return capacitor;
}

// The subcircuit whose .subckt line is lines[index]
KitSubckt subcktAt(const std::vector<SpiceLine>& lines, std::size_t index, const std::string& source) {
  std::vector<std::string> opening = splitWords(lines.at(index).text);
  KitSubckt subckt;
  subckt.name = opening.at(1);
  subckt.ports.assign(opening.begin() + 2, opening.end());
  const std::string& cell = subckt.name;

  int opened = lines[index].line;
  for (const std::string& port : subckt.ports)
    if (port.find('=') != std::string::npos)
      throw KitError(source + ":" + std::to_string(opened) + ": subcircuit parameters are not supported");

  // DEVICES
  for (++index; index < lines.size(); ++index) {
    const SpiceLine& line = lines[index];
    std::size_t first = line.text.find_first_not_of(" \t");
    if (first == std::string::npos || line.text[first] == '*') continue;

    char lead = static_cast<char>(std::tolower(static_cast<unsigned char>(line.text[first])));
    if (lead == '.') {
      std::vector<std::string> words = splitWords(line.text);
      if (sameWord(words[0], ".ends")) return subckt;
      if (sameWord(words[0], ".subckt")) break;
      throw KitError(source + ":" + std::to_string(line.line) + ": unexpected " + words[0] +
                     " in subcircuit " + cell);
    }
    if (lead == 'c') {
      subckt.capacitors.push_back(readCapacitor(line, source));
      continue;
    }
    if (lead != 'x' && lead != 'm')
      throw KitError(source + ":" + std::to_string(line.line) + ": not a transistor or capacitor: " + line.text);
    subckt.devices.push_back(readDevice(line, source));
  }
  throw KitError(source + ":" + std::to_string(opened) + ": subcircuit " + cell + " has no .ends");
}

}  // namespace

KitSubckt parseSubckt(const std::string& text, const std::string& cell, const std::string& source) {
  std::vector<SpiceLine> lines = joinContinuations(text);
  for (std::size_t index = 0; index < lines.size(); ++index) {
    std::vector<std::string> words = splitWords(lines.at(index).text);
    if (words.size() >= 2 && sameWord(words[0], ".subckt") && words[1] == cell) return subcktAt(lines, index, source);
  }
  throw KitError("subcircuit " + cell + " not found in " + source);
}

KitSubckt readSubckt(const std::string& spicePath, const std::string& cell) {
  return parseSubckt(readText(spicePath, "SPICE file"), cell, spicePath);
}

// SPICE FILE READ ONCE

KitSpice::KitSpice(const std::string& path) : path_(path) {
  const std::vector<SpiceLine> lines = joinContinuations(readText(path, "SPICE file"));
  bool inside = false;
  for (std::size_t index = 0; index < lines.size(); ++index) {
    const SpiceLine& line = lines[index];
    std::vector<std::string> words = splitWords(line.text);
    if (words.empty() || words[0][0] == '*') continue;
    const std::string where = path + ":" + std::to_string(line.line);
    if (sameWord(words[0], ".subckt")) {
      if (words.size() < 2) throw KitError(where + ": .subckt without a name");
      inside = true;
      // The first subcircuit of a name is the one readSubckt finds
      const std::string& cell = words[1];
      if (subckts_.count(cell) || unreadable_.count(cell)) continue;
      try {
        subckts_.emplace(cell, subcktAt(lines, index, path));
      } catch (const KitError& error) {
        unreadable_.emplace(cell, error.what());
      }
      continue;
    }
    if (sameWord(words[0], ".ends")) {
      inside = false;
      continue;
    }
    if (!inside && words[0][0] != '.') throw KitError(where + ": a line outside every subcircuit: " + line.text);
  }
  if (subckts_.empty() && unreadable_.empty()) throw KitError("SPICE file " + path + " holds no .subckt");
}

KitSubckt KitSpice::subckt(const std::string& cell) const {
  if (auto found = subckts_.find(cell); found != subckts_.end()) return found->second;
  if (auto found = unreadable_.find(cell); found != unreadable_.end()) throw KitError(found->second);
  throw KitError("subcircuit " + cell + " not found in " + path_);
}

// LIBERTY HEADER

namespace {

double headerNumber(const LibertyGroup& library, const std::string& key, const std::string& source) {
  const std::string* text = library.find(key);
  if (!text) throw KitError(source + ": library has no " + key);
  return singleNumber(*text, source + ": " + key);
}

// A percentage of vdd as a fraction. Thresholds at 0 or 100 % cannot be crossed reliably.
double headerFraction(const LibertyGroup& library, const std::string& key, const std::string& source) {
  double percent = headerNumber(library, key, source);
  if (!(percent > 0 && percent < 100))
    throw KitError(source + ": " + key + " must lie between 0 and 100, found " + *library.find(key));
  return percent / 100;
}

std::string lowerCase(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

double timeUnit(const LibertyGroup& library, const std::string& source) {
  const std::string* text = library.find("time_unit");
  if (!text) throw KitError(source + ": library has no time_unit");

  static const std::vector<std::pair<std::string, double>> scales = {
      {"ms", 1e-3}, {"us", 1e-6}, {"ns", 1e-9}, {"ps", 1e-12}, {"fs", 1e-15}, {"s", 1.0}};
  std::string lower = lowerCase(*text);
  for (const auto& [unit, scale] : scales) {
    if (lower.size() <= unit.size() || lower.compare(lower.size() - unit.size(), unit.size(), unit) != 0)
      continue;
    double value = singleNumber(text->substr(0, text->size() - unit.size()), source + ": time_unit");
    if (!(value > 0)) throw KitError(source + ": time_unit must be positive");
    return value * scale;
  }
  throw KitError(source + ": time_unit \"" + *text + "\" is not a number with s, ms, us, ns, ps or fs");
}

double capUnit(const LibertyGroup& library, const std::string& source) {
  const std::vector<std::string>* arguments = library.findComplex("capacitive_load_unit");
  if (!arguments) throw KitError(source + ": library has no capacitive_load_unit");
  if (arguments->size() != 2)
    throw KitError(source + ": capacitive_load_unit needs a number and a unit");

  std::string unit = lowerCase((*arguments)[1]);
  double scale = unit == "pf" ? 1e-12 : unit == "ff" ? 1e-15 : 0;
  if (scale == 0)
    throw KitError(source + ": capacitive_load_unit unit \"" + (*arguments)[1] + "\" is not ff or pf");

  double value = singleNumber((*arguments)[0], source + ": capacitive_load_unit");
  if (!(value > 0)) throw KitError(source + ": capacitive_load_unit must be positive");
  return value * scale;
}

}  // namespace

KitHeader readHeader(const LibertyGroup& library, const std::string& source) {
  if (library.type != "library")
    throw KitError(source + ": top group is " + library.type + ", not library");

  KitHeader header;
  header.library.type = library.type;
  header.library.names = library.names;
  header.library.simple = library.simple;
  header.library.complex = library.complex;
  header.library.line = library.line;
  for (const LibertyGroup& group : library.groups)
    if (group.type != "cell") header.library.groups.push_back(group);

  header.vdd = headerNumber(library, "nom_voltage", source);
  if (!(header.vdd > 0)) throw KitError(source + ": nom_voltage must be positive");

  header.slewLowerRise = headerFraction(library, "slew_lower_threshold_pct_rise", source);
  header.slewUpperRise = headerFraction(library, "slew_upper_threshold_pct_rise", source);
  header.slewLowerFall = headerFraction(library, "slew_lower_threshold_pct_fall", source);
  header.slewUpperFall = headerFraction(library, "slew_upper_threshold_pct_fall", source);
  if (!(header.slewLowerRise < header.slewUpperRise))
    throw KitError(source + ": slew thresholds for rise are not lower below upper");
  if (!(header.slewLowerFall < header.slewUpperFall))
    throw KitError(source + ": slew thresholds for fall are not lower below upper");

  header.inputRise = headerFraction(library, "input_threshold_pct_rise", source);
  header.inputFall = headerFraction(library, "input_threshold_pct_fall", source);
  header.outputRise = headerFraction(library, "output_threshold_pct_rise", source);
  header.outputFall = headerFraction(library, "output_threshold_pct_fall", source);

  header.slewDerate = headerNumber(library, "slew_derate_from_library", source);
  if (!(header.slewDerate > 0)) throw KitError(source + ": slew_derate_from_library must be positive");

  header.timeUnit = timeUnit(library, source);
  header.capUnit = capUnit(library, source);
  return header;
}

// LIBERTY CELLS

KitLiberty::KitLiberty(const std::string& path) : path_(path), library_(readLibertyFile(path)) {
  header_ = readHeader(library_, path_);
  for (std::size_t i = 0; i < library_.groups.size(); ++i) {
    const LibertyGroup& group = library_.groups[i];
    if (group.type != "cell") continue;
    if (group.names.size() != 1)
      throw KitError(path_ + ":" + std::to_string(group.line) + ": cell group needs exactly one name");
    if (!cells_.emplace(group.names[0], i).second)
      throw KitError(path_ + ":" + std::to_string(group.line) + ": cell " + group.names[0] +
                     " appears twice");
  }
}

namespace {

KitTiming readTiming(const LibertyGroup& group, const std::string& where, const std::string& owner) {
  std::string at = where + ":" + std::to_string(group.line) + ": " + owner;
  KitTiming timing;

  const std::string* related = group.find("related_pin");
  if (!related) throw KitError(at + ": timing group has no related_pin");
  timing.relatedPin = *related;
  if (const std::string* sense = group.find("timing_sense")) timing.timingSense = *sense;
  const std::string* type = group.find("timing_type");
  timing.timingType = type ? *type : "combinational";
  timing.hasWhen = group.find("when") != nullptr;

  std::vector<const LibertyGroup*> rise = group.children("cell_rise");
  if (rise.empty()) throw KitError(at + ": timing group has no cell_rise");
  if (rise.size() > 1) throw KitError(at + ": timing group has more than one cell_rise");
  const LibertyGroup& table = *rise.front();
  std::string tableAt = where + ":" + std::to_string(table.line) + ": " + owner;
  if (table.names.size() != 1) throw KitError(tableAt + ": cell_rise needs one template name");
  timing.tableTemplate = table.names[0];

  auto index = [&](const char* key) {
    const std::vector<std::string>* arguments = table.findComplex(key);
    if (!arguments) throw KitError(tableAt + ": cell_rise has no " + key);
    std::string joined;
    for (const std::string& argument : *arguments) joined += (joined.empty() ? "" : ", ") + argument;
    return parseNumberList(joined, tableAt + ": " + key);
  };
  timing.index1 = index("index_1");
  timing.index2 = index("index_2");

  // Each table on the cell_rise grid, its values row by row; empty where the group has none
  auto values = [&](const char* name) {
    std::vector<const LibertyGroup*> tables = group.children(name);
    if (tables.empty()) return std::vector<double>{};
    if (tables.size() > 1) throw KitError(at + ": timing group has more than one " + name);
    const LibertyGroup& t = *tables.front();
    std::string tAt = where + ":" + std::to_string(t.line) + ": " + owner + " " + name;
    for (const char* key : {"index_1", "index_2"}) {
      const std::vector<std::string>* arguments = t.findComplex(key);
      if (!arguments) continue;
      std::string joined;
      for (const std::string& argument : *arguments) joined += (joined.empty() ? "" : ", ") + argument;
      if (parseNumberList(joined, tAt) != (std::string(key) == "index_1" ? timing.index1 : timing.index2))
        throw KitError(tAt + ": " + key + " differs from cell_rise's");
    }
    const std::vector<std::string>* rows = t.findComplex("values");
    if (!rows) throw KitError(tAt + ": no values");
    std::vector<double> out;
    for (const std::string& row : *rows)
      for (double v : parseNumberList(row, tAt)) out.push_back(v);
    if (out.size() != timing.index1.size() * timing.index2.size())
      throw KitError(tAt + ": the values do not fill the grid");
    return out;
  };
  timing.riseDelay = values("cell_rise");
  timing.fallDelay = values("cell_fall");
  timing.riseSlew = values("rise_transition");
  timing.fallSlew = values("fall_transition");
  return timing;
}

}  // namespace

KitCell KitLiberty::cell(const std::string& name) const {
  auto found = cells_.find(name);
  if (found == cells_.end()) throw KitError("cell " + name + " not found in " + path_);
  const LibertyGroup& group = library_.groups[found->second];

  KitCell cell;
  cell.name = name;
  for (const LibertyGroup& member : group.groups) {
    std::string at = path_ + ":" + std::to_string(member.line);
    if (member.type == "bus" || member.type == "bundle")
      throw KitError(at + ": " + member.type + " pins are not supported (cell " + name + ")");
    if (member.type != "pin") continue;
    if (member.names.empty()) throw KitError(at + ": pin group without a name");

    KitPin pin;
    const std::string* direction = member.find("direction");
    if (!direction) throw KitError(at + ": pin has no direction");
    pin.direction = *direction;
    if (const std::string* function = member.find("function")) pin.function = *function;
    if (const std::string* threeState = member.find("three_state")) pin.threeState = *threeState;
    if (pin.direction == "output" || pin.direction == "inout")
      for (const LibertyGroup* timing : member.children("timing"))
        pin.timing.push_back(readTiming(*timing, path_, name + " pin " + member.names[0]));

    // One group may declare several pins alike.
    for (const std::string& pinName : member.names) {
      cell.pins.push_back(pin);
      cell.pins.back().name = pinName;
    }
  }
  return cell;
}

const KitPin* KitCell::pin(const std::string& pinName) const {
  for (const KitPin& candidate : pins)
    if (candidate.name == pinName) return &candidate;
  return nullptr;
}

// LEF

double lefArea(const std::string& lefPath, const std::string& cell) {
  std::string text = readText(lefPath, "LEF file");

  // Words with # comments dropped, each with its line.
  std::vector<std::pair<std::string, int>> words;
  {
    std::istringstream in(text);
    std::string line;
    for (int number = 1; std::getline(in, line); ++number) {
      std::size_t hash = line.find('#');
      if (hash != std::string::npos) line.erase(hash);
      for (std::string& word : splitWords(line)) words.emplace_back(std::move(word), number);
    }
  }

  std::size_t i = 0;
  while (i + 1 < words.size() && !(sameWord(words[i].first, "MACRO") && words[i + 1].first == cell)) ++i;
  if (i + 1 >= words.size()) throw KitError("macro " + cell + " not found in " + lefPath);

  int opened = words[i].second;
  for (i += 2; i < words.size(); ++i) {
    const std::string& word = words[i].first;
    if (sameWord(word, "MACRO") || (sameWord(word, "END") && i + 1 < words.size() && words[i + 1].first == cell))
      break;
    if (!sameWord(word, "SIZE")) continue;

    std::string at = lefPath + ":" + std::to_string(words[i].second);
    if (i + 4 >= words.size() || !sameWord(words.at(i + 2).first, "BY") || words.at(i + 4).first != ";")
      throw KitError(at + ": SIZE of " + cell + " is not 'SIZE w BY h ;'");
    double width = singleNumber(words.at(i + 1).first, at + ": SIZE width");
    double height = singleNumber(words.at(i + 3).first, at + ": SIZE height");
    if (!(width > 0 && height > 0)) throw KitError(at + ": SIZE of " + cell + " is not positive");
    return width * height;
  }
  throw KitError(lefPath + ":" + std::to_string(opened) + ": macro " + cell + " has no SIZE");
}

}  // namespace dc
