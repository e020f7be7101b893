#include "kit/cell_list.h"

#include <algorithm>
#include <cctype>
#include <set>

namespace dc {

namespace {

const std::vector<std::string> ordinarySupplies{"VPWR", "VGND", "VPB", "VNB"};
const std::vector<std::string> sequentialGroups{"ff", "latch", "ff_bank", "latch_bank", "statetable"};

void addOnce(std::vector<std::string>& list, const std::string& item) {
  if (std::find(list.begin(), list.end(), item) == list.end()) list.push_back(item);
}

std::string joined(const std::vector<std::string>& items, const std::string& separator) {
  std::string text;
  for (const auto& item : items) text += (text.empty() ? "" : separator) + item;
  return text;
}

std::string firstName(const LibertyGroup& group) { return group.names.empty() ? "" : group.names.front(); }

bool hasCombinationalTiming(const LibertyGroup& cell) {
  for (const auto* pin : cell.children("pin")) {
    const std::string* direction = pin->find("direction");
    if (!direction || *direction != "output") continue;
    for (const auto* timing : pin->children("timing")) {
      const std::string* type = timing->find("timing_type");
      if (!type || *type == "combinational") return true;
    }
  }
  return false;
}

// REASONS

std::vector<std::string> reasonsToLeaveOut(const LibertyGroup& cell) {
  std::vector<std::string> supplies, storage, threeState, reasons;
  for (const auto* pin : cell.children("pg_pin"))
    if (std::find(ordinarySupplies.begin(), ordinarySupplies.end(), firstName(*pin)) == ordinarySupplies.end())
      addOnce(supplies, firstName(*pin));
  for (const auto& group : cell.groups)
    if (std::find(sequentialGroups.begin(), sequentialGroups.end(), group.type) != sequentialGroups.end())
      addOnce(storage, group.type);
  for (const auto* pin : cell.children("pin"))
    if (pin->find("three_state")) addOnce(threeState, firstName(*pin));

  if (!supplies.empty()) reasons.push_back("other supplies (" + joined(supplies, ", ") + ")");
  if (!storage.empty()) reasons.push_back("sequential (" + joined(storage, ", ") + ")");
  if (!threeState.empty()) reasons.push_back("three-state (" + joined(threeState, ", ") + ")");
  if (!hasCombinationalTiming(cell)) reasons.push_back("no timing");
  return reasons;
}

}  // namespace

std::string ListedCell::reason() const { return joined(reasons, "; "); }

std::string cellFamily(const std::string& shortName) {
  const auto underscore = shortName.rfind('_');
  if (underscore == std::string::npos || underscore == 0 || underscore + 1 == shortName.size()) return shortName;
  const bool digits = std::all_of(shortName.begin() + underscore + 1, shortName.end(),
                                  [](unsigned char c) { return std::isdigit(c) != 0; });
  return digits ? shortName.substr(0, underscore) : shortName;
}

std::vector<ListedCell> listCells(const LibertyGroup& library, const std::string& libraryName,
                                  const std::string& source) {
  const std::string prefix = libraryName + "__";
  std::vector<ListedCell> cells;
  std::set<std::string> seen;
  for (const auto* group : library.children("cell")) {
    const std::string where = source + ":" + std::to_string(group->line);
    if (group->names.size() != 1 || group->names.front().empty())
      throw KitError(where + ": a cell group must have exactly one name");
    const std::string& name = group->names.front();
    if (name.rfind(prefix, 0) != 0 || name.size() == prefix.size())
      throw KitError(where + ": cell " + name + " is not of library " + libraryName);
    if (!seen.insert(name).second) throw KitError(where + ": cell " + name + " appears twice");

    ListedCell cell;
    cell.name = name;
    cell.shortName = name.substr(prefix.size());
    cell.family = cellFamily(cell.shortName);
    cell.reasons = reasonsToLeaveOut(*group);
    cells.push_back(std::move(cell));
  }
  if (cells.empty()) throw KitError(source + ": no cell group");
  return cells;
}

std::vector<ListedCell> cellsOfFamilies(const std::vector<ListedCell>& cells,
                                        const std::vector<std::string>& families) {
  std::vector<ListedCell> chosen;
  std::vector<std::string> unknown;
  for (const auto& family : families) {
    const bool found = std::any_of(cells.begin(), cells.end(),
                                   [&](const ListedCell& cell) { return cell.qualifies() && cell.family == family; });
    if (!found) addOnce(unknown, family);
  }
  if (!unknown.empty())
    throw KitError(std::string("no qualifying cell in ") + (unknown.size() > 1 ? "families " : "family ") +
                   joined(unknown, ", "));
  for (const auto& cell : cells)
    if (cell.qualifies() && std::find(families.begin(), families.end(), cell.family) != families.end())
      chosen.push_back(cell);
  return chosen;
}

std::string cellsToml(const std::vector<ListedCell>& cells, const std::vector<std::string>& comments) {
  if (cells.empty()) throw KitError("no cell to write into the TOML list");
  std::string text;
  for (const auto& comment : comments) {
    if (comment.find('\n') != std::string::npos) throw KitError("a TOML comment line holds a line break");
    text += "# " + comment + "\n";
  }
  text += "\n[library]\ncells = [\n";

  // Three names a line. A quote or backslash would end or escape the TOML string, so such a name is refused.
  constexpr std::size_t perLine = 3;
  for (std::size_t i = 0; i < cells.size(); ++i) {
    const std::string& name = cells.at(i).name;
    if (name.find_first_of("\"\\") != std::string::npos)
      throw KitError("cell name " + name + " cannot be written as a TOML string");
    text += (i % perLine == 0 ? "  " : " ") + ("\"" + name + "\",");
    if (i % perLine == perLine - 1 || i + 1 == cells.size()) text += "\n";
  }
  return text + "]\n";
}

}  // namespace dc
