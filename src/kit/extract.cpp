#include "kit/extract.h"

#include "jobs/tool.h"

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <tuple>
#include <vector>

namespace fs = std::filesystem;

namespace dc {

namespace {

std::string joined(const std::vector<std::string>& words) {
  std::string out;
  for (const auto& word : words) out += (out.empty() ? "" : " ") + word;
  return out;
}

std::string fixed(double value, int digits) {
  char text[64];
  std::snprintf(text, sizeof text, "%.*f", digits, value);
  return text;
}

// What identifies a transistor across the two netlists: model, gate, channel nets in a fixed
// order, and w and l to a tenth of a nanometre under the models' scale
using DeviceKey =
    std::tuple<std::string, std::string, std::string, std::string, std::string, long long, long long>;

DeviceKey deviceKey(const KitDevice& device) {
  auto [low, high] = std::minmax(device.drain, device.source);
  auto tenths = [&](const char* key) { return static_cast<long long>(device.parameter(key) * 1e4 + 0.5); };
  return {device.model, device.gate, low, high, device.bulk, tenths("w"), tenths("l")};
}

std::string describe(const KitDevice& device) {
  return device.name + " (" + device.model + ", gate " + device.gate + ", channel " + device.drain + " " +
         device.source + ", " + device.parameters + ")";
}

}  // namespace

std::string magicScript(const std::string& view, const std::string& spiceName) {
  return "load " + view + "\n"
         "extract do local\n"
         "extract all\n"
         "ext2spice lvs\n"
         "ext2spice cthresh 0\n"
         "ext2spice -o " + spiceName + "\n"
         "quit -noprompt\n";
}

std::string subcktBlock(const std::string& magicText, const std::string& cell, const std::string& source) {
  std::istringstream in(magicText);
  std::string block;
  int subckts = 0;
  bool inside = false, closed = false;
  for (std::string line; std::getline(in, line);) {
    std::istringstream words(line);
    std::string first, second;
    words >> first >> second;
    std::string lower = first;
    for (char& c : lower) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    if (lower == ".subckt") {
      ++subckts;
      if (second != cell) throw ExtractError(source + ": holds subcircuit " + second + ", not " + cell);
      inside = true;
    }
    if (inside) block += line + "\n";
    if (inside && lower == ".ends") {
      inside = false;
      closed = true;
    }
  }
  if (subckts != 1)
    throw ExtractError(source + ": holds " + std::to_string(subckts) + " subcircuits, not exactly one " + cell);
  if (!closed) throw ExtractError(source + ": subcircuit " + cell + " has no .ends");
  return block;
}

KitSubckt checkExtraction(const std::string& magicText, const KitSubckt& kit, const std::string& source) {
  const std::string block = subcktBlock(magicText, kit.name, source);
  KitSubckt extracted;
  try {
    extracted = parseSubckt(block, kit.name, source);
  } catch (const KitError& error) {
    throw ExtractError(error.what());
  }
  if (extracted.ports != kit.ports)
    throw ExtractError(source + ": the ports of " + kit.name + " come in the order " + joined(extracted.ports) +
                       ", and the kit's SPICE subcircuit has " + joined(kit.ports));
  if (extracted.devices.empty()) throw ExtractError(source + ": " + kit.name + " has no transistor");

  std::multimap<DeviceKey, const KitDevice*> unmatched;
  try {
    for (const auto& device : kit.devices) unmatched.emplace(deviceKey(device), &device);
    for (const auto& device : extracted.devices) {
      auto found = unmatched.find(deviceKey(device));
      if (found == unmatched.end())
        throw ExtractError(source + ": transistor " + describe(device) + " of " + kit.name +
                           " has no partner in the kit's SPICE netlist");
      unmatched.erase(found);
    }
  } catch (const KitError& error) {
    throw ExtractError(source + ": " + error.what());
  }
  if (!unmatched.empty())
    throw ExtractError(source + ": the kit's transistor " + describe(*unmatched.begin()->second) + " of " + kit.name +
                       " has no partner in the extraction");
  return extracted;
}

std::string sortedCapacitors(const std::string& block, const std::string& source) {
  using Capacitor = std::tuple<std::string, std::string, std::string>;   // low net, high net, value
  std::vector<std::string> lines;
  std::vector<Capacitor> capacitors;
  std::size_t first = std::string::npos;
  std::istringstream in(block);
  for (std::string line; std::getline(in, line);) {
    std::istringstream words(line);
    std::vector<std::string> fields;
    for (std::string word; words >> word;) fields.push_back(word);
    if (fields.empty() || std::toupper(static_cast<unsigned char>(fields[0][0])) != 'C') {
      lines.push_back(line);
      continue;
    }
    // magic marks a capacitor on a floating net with an inline comment ($ **FLOATING), which
    // ngspice ignores from the word that starts with $
    const auto comment = std::find_if(fields.begin(), fields.end(), [](const std::string& word) { return word[0] == '$'; });
    fields.erase(comment, fields.end());
    if (fields.size() != 4)
      throw ExtractError(source + ": capacitor line '" + line + "' is not a name, two nets and a value");
    auto [low, high] = std::minmax(fields[1], fields[2]);
    capacitors.emplace_back(low, high, fields[3]);
    if (first == std::string::npos) first = lines.size();
  }
  std::sort(capacitors.begin(), capacitors.end());

  std::ostringstream out;
  for (std::size_t index = 0; index <= lines.size(); ++index) {
    if (index == first)
      for (std::size_t n = 0; n < capacitors.size(); ++n) {
        const auto& [low, high, value] = capacitors[n];
        out << "C" << n << " " << low << " " << high << " " << value << "\n";
      }
    if (index < lines.size()) out << lines[index] << "\n";
  }
  return out.str();
}

std::map<std::string, double> netCapacitance(const KitSubckt& subckt) {
  std::map<std::string, double> total;
  for (const auto& device : subckt.devices)
    for (const auto* net : {&device.drain, &device.gate, &device.source, &device.bulk}) total[*net] += 0;
  for (const auto& capacitor : subckt.capacitors) {
    total[capacitor.a] += capacitor.farads;
    if (capacitor.b != capacitor.a) total[capacitor.b] += capacitor.farads;
  }
  return total;
}

Extraction extractCell(const KitPaths& kit, const std::string& cell, const std::string& runFolder,
                       const std::vector<std::string>& comments) {
  // magic runs inside the folder, so the log and the output are named by absolute paths
  if (runFolder.empty()) throw ExtractError("no run folder for the extraction of " + cell);
  const std::string runDir = fs::absolute(runFolder).lexically_normal().string();
  const std::string view = kit.magDir + "/" + cell + ".mag";
  if (!fs::is_regular_file(view)) throw ExtractError(cell + " has no layout view: no file " + view);
  if (!fs::is_regular_file(kit.magicrc)) throw ExtractError("the kit has no magicrc: no file " + kit.magicrc);
  const KitSubckt plain = readSubckt(kit.spice, cell);

  fs::remove_all(runDir);
  fs::create_directories(runDir);
  const std::string spiceName = cell + ".spice";
  {
    std::ofstream script(runDir + "/extract.tcl");
    // The view is loaded by its path, so magic reads the file checked above and not the first
    // one that the magicrc's search path finds
    script << magicScript(fs::absolute(kit.magDir + "/" + cell).lexically_normal().string(), spiceName);
    if (!script) throw ExtractError(runDir + "/extract.tcl: cannot write");
  }
  const std::string command = "cd " + shellQuoted(runDir) + " && magic -dnull -noconsole -rcfile " +
                              shellQuoted(kit.magicrc) + " extract.tcl < /dev/null";
  runTool(command, runDir + "/magic.log", "magic's extraction of " + cell);
  const std::string output = runDir + "/" + spiceName;
  std::ifstream in(output, std::ios::binary);
  if (!in) throw ExtractError("magic wrote no " + output + " for " + cell + " (see " + runDir + "/magic.log)");
  std::stringstream text;
  text << in.rdbuf();

  Extraction result;
  const std::string block = sortedCapacitors(subcktBlock(text.str(), cell, output), output);
  result.subckt = checkExtraction(block, plain, output);
  std::ostringstream netlist;
  for (const auto& line : comments) netlist << "* " << line << "\n";
  netlist << block;
  result.netlist = netlist.str();

  std::size_t pfets = 0, nfets = 0;
  double sum = 0;
  for (const auto& device : result.subckt.devices) (device.isPfet() ? pfets : nfets) += 1;
  for (const auto& capacitor : result.subckt.capacitors) sum += capacitor.farads;
  std::ostringstream report;
  report << "# " << cell << ", extracted\n\n";
  for (const auto& line : comments) report << line << "\n";
  report << "\n| Figure | Value |\n|---|---|\n"
         << "| Ports | " << joined(result.subckt.ports) << " |\n"
         << "| Transistors | " << result.subckt.devices.size() << " (" << pfets << " pfets, " << nfets
         << " nfets), each matched to the kit's SPICE netlist by model, gate, channel nets, w and l |\n"
         << "| Capacitors | " << result.subckt.capacitors.size() << ", " << fixed(sum * 1e15, 5) << " fF in all |\n\n"
         << "Capacitance on each net, every capacitor counted on both its nets:\n\n"
         << "| Net | C (fF) |\n|---|---|\n";
  for (const auto& [net, farads] : netCapacitance(result.subckt))
    report << "| " << net << " | " << fixed(farads * 1e15, 5) << " |\n";
  result.report = report.str();
  return result;
}

}  // namespace dc
