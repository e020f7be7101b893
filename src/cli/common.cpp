#include "cli/cli.h"

#include "deck/deck.h"

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>

namespace dc::cli {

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

std::string withoutPrefix(const std::string& text, const std::string& prefix) {
  return text.rfind(prefix, 0) == 0 ? text.substr(prefix.size()) : text;
}

std::vector<std::string> words(const std::string& text) {
  std::istringstream in(text);
  std::vector<std::string> out;
  for (std::string word; in >> word;) out.push_back(word);
  return out;
}

Corner openCorner(const std::string& library, const std::string& missionPath) {
  Corner corner{findKit(library, environment("PDK_ROOT"), environment("PDK")), readMission(missionPath)};
  for (const auto& flag : corner.mission.flags) std::cerr << "warning: " << corner.mission.name << ": " << flag << "\n";
  return corner;
}

CharacteriseOptions benchOptions(const Corner& corner, const std::string& library, const BenchFiles& files) {
  CharacteriseOptions options;
  options.mission = corner.mission;
  options.cell = fullName(library, files.cell);
  options.kit = corner.kit;
  options.netlistPath = files.netlistPath;
  options.arcTemplate = files.arcTemplate;
  options.capacitanceTemplate = files.capacitanceTemplate;
  options.capacitance = readCapacitanceDefinition(files.capacitanceDefinition);
  options.spiceOptions = readSpiceOptions(files.spiceToml);
  return options;
}

}  // namespace dc::cli
