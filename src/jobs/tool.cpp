#include "jobs/tool.h"

#include <cstdlib>
#include <fstream>
#include <sstream>

namespace dc {

std::string shellQuoted(const std::string& text) {
  std::string out = "'";
  for (char c : text) out += c == '\'' ? std::string("'\\''") : std::string(1, c);
  return out + "'";
}

std::string runTool(const std::string& command, const std::string& logPath, const std::string& what) {
  const int status = std::system((command + " > " + shellQuoted(logPath) + " 2>&1").c_str());
  std::ifstream in(logPath, std::ios::binary);
  std::stringstream text;
  text << in.rdbuf();
  const std::string log = text.str();
  if (status != 0) {
    const std::string tail = log.size() > 1500 ? log.substr(log.size() - 1500) : log;
    throw ToolError(what + " failed (exit status " + std::to_string(status) + "), " + logPath + ":\n" + tail);
  }
  return log;
}

std::vector<std::string> complaints(const std::string& log) {
  std::vector<std::string> lines;
  std::istringstream in(log);
  for (std::string line; std::getline(in, line);)
    if (line.find("Warning") != std::string::npos || line.find("Error") != std::string::npos ||
        line.find("ERROR") != std::string::npos)
      lines.push_back(line);
  return lines;
}

}  // namespace dc
