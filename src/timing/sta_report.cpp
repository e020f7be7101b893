#include "timing/sta_report.h"

#include <cmath>
#include <cstdlib>
#include <sstream>

namespace dc {

namespace {

std::vector<std::string> tokens(const std::string& line) {
  std::istringstream in(line);
  std::vector<std::string> out;
  for (std::string word; in >> word;) out.push_back(word);
  return out;
}

bool number(const std::string& text, double& value) {
  char* end = nullptr;
  value = std::strtod(text.c_str(), &end);
  return !text.empty() && end == text.c_str() + text.size() && std::isfinite(value);
}

bool startsWith(const std::string& text, const std::string& prefix) { return text.rfind(prefix, 0) == 0; }

// The description after the numbers: "clock network delay (ideal)", "data arrival time" ...
std::string description(const std::vector<std::string>& words, std::size_t from) {
  std::string text;
  for (std::size_t i = from; i < words.size(); ++i) text += (text.empty() ? "" : " ") + words[i];
  return text;
}

struct Block {
  std::string name;
  std::vector<std::pair<int, std::string>> lines;   // line number, text
};

StaReport parseBlock(const Block& block, const std::string& source) {
  StaReport report;
  report.name = block.name;
  bool arrived = false, sawNoPaths = false;
  auto fail = [&](int line, const std::string& why) {
    return StaReportError(source + ":" + std::to_string(line) + ": " + why);
  };
  for (const auto& [number_, line] : block.lines) {
    const auto words = tokens(line);
    if (words.empty()) continue;
    if (line.find("No paths found.") != std::string::npos) {
      sawNoPaths = true;
      continue;
    }
    if (startsWith(words[0], "Startpoint:") || startsWith(words[0], "Endpoint:")) {
      if (words.size() < 2) throw fail(number_, "a start or end point without a name");
      if (line.find("port") == std::string::npos) throw fail(number_, "the path does not run between ports: " + line);
      (words[0] == "Startpoint:" ? report.path.start : report.path.end) = words[1];
      continue;
    }
    if (startsWith(words[0], "Path") || words[0] == "Cap" || startsWith(words[0], "---")) continue;

    // TABLE ROWS: numbers, an edge, then a description
    std::vector<double> values;
    std::size_t at = 0;
    for (double value = 0; at < words.size() && number(words[at], value); ++at) values.push_back(value);
    std::string edge;
    if (at < words.size() && (words[at] == "^" || words[at] == "v")) edge = words[at++];
    const std::string text = description(words, at);
    if (values.empty() || text.empty()) throw fail(number_, "unread line: " + line);

    if (text == "data arrival time") {
      if (arrived) continue;
      arrived = true;
      report.path.arrivalNs = values.back();
      continue;
    }
    // Clock lines, and the required-time half of the report after the arrival
    const bool known = startsWith(text, "clock ") || text == "input external delay" ||
                       text == "output external delay" || text == "data required time" || startsWith(text, "slack (");
    if (known) continue;
    if (arrived) throw fail(number_, "unread line after the arrival: " + line);

    // A PIN OF THE PATH
    if (edge.empty() || words.size() - at != 2 || words.back().front() != '(' || words.back().back() != ')' ||
        (values.size() != 3 && values.size() != 4))
      throw fail(number_, "unread line: " + line);
    StaPoint point;
    point.pin = words[at];
    point.cell = words.back().substr(1, words.back().size() - 2);
    point.rises = edge == "^";
    std::size_t k = 0;
    if (values.size() == 4) point.capPf = values[k++];
    point.slewNs = values[k++];
    point.delayNs = values[k++];
    point.timeNs = values[k++];
    report.path.points.push_back(point);
  }

  if (sawNoPaths) {
    if (!report.path.points.empty()) throw StaReportError(source + ": " + block.name + " holds a path and no path");
    return report;
  }
  if (!arrived || report.path.points.size() < 2 || report.path.start.empty() || report.path.end.empty())
    throw StaReportError(source + ": " + block.name + " has no whole path");
  report.found = true;

  // ENDS, STAGES AND SUMS
  StaPath& path = report.path;
  const StaPoint& first = path.points.front();
  const StaPoint& last = path.points.back();
  if (first.cell != "in" || first.pin != path.start || last.cell != "out" || last.pin != path.end)
    throw StaReportError(source + ": " + block.name + " does not run from its start port to its end port");
  path.startRises = first.rises;
  path.endRises = last.rises;
  double time = first.timeNs;
  for (std::size_t i = 1; i < path.points.size(); ++i) {
    time += path.points[i].delayNs;
    if (std::fabs(time - path.points[i].timeNs) > 1e-5)
      throw StaReportError(source + ": " + block.name + ": the increments do not add up at " + path.points[i].pin);
  }
  if (std::fabs(last.timeNs - path.arrivalNs) > 1e-5)
    throw StaReportError(source + ": " + block.name + ": the arrival differs from the end port's time");
  for (std::size_t i = 1; i + 1 < path.points.size(); i += 2) {
    const StaPoint& in = path.points[i];
    const StaPoint& out = path.points[i + 1];
    const auto slash = in.pin.rfind('/');
    const auto outSlash = out.pin.rfind('/');
    if (slash == std::string::npos || outSlash == std::string::npos ||
        in.pin.substr(0, slash) != out.pin.substr(0, outSlash) || in.cell != out.cell)
      throw StaReportError(source + ": " + block.name + ": " + in.pin + " and " + out.pin + " are not one stage");
    StaStage stage;
    stage.instance = in.pin.substr(0, slash);
    stage.cell = in.cell;
    stage.inputPin = in.pin.substr(slash + 1);
    stage.outputPin = out.pin.substr(outSlash + 1);
    stage.inputRises = in.rises;
    stage.outputRises = out.rises;
    stage.inputSlewNs = in.slewNs;
    stage.outputSlewNs = out.slewNs;
    stage.loadPf = out.capPf;
    stage.delayNs = out.delayNs;
    path.stages.push_back(stage);
  }
  if (path.points.size() % 2 != 0)
    throw StaReportError(source + ": " + block.name + ": a stage without its output pin");
  return report;
}

}  // namespace

std::vector<StaReport> parseStaReports(const std::string& text, const std::string& source) {
  std::vector<Block> blocks;
  std::istringstream in(text);
  int lineNumber = 0;
  for (std::string line; std::getline(in, line);) {
    ++lineNumber;
    if (startsWith(line, "PATH ")) {
      blocks.push_back(Block{line.substr(5), {}});
      continue;
    }
    if (blocks.empty()) {
      if (tokens(line).empty()) continue;
      throw StaReportError(source + ":" + std::to_string(lineNumber) + ": text before the first PATH line: " + line);
    }
    blocks.back().lines.emplace_back(lineNumber, line);
  }
  std::vector<StaReport> reports;
  for (const auto& block : blocks) reports.push_back(parseBlock(block, source));
  return reports;
}

}  // namespace dc
