#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace dc {

struct ToolError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// A word quoted for the shell
std::string shellQuoted(const std::string& text);

// Runs a command line through the shell with its output into a log, and returns the
// log. A non-zero exit throws ToolError with the log's last lines.
std::string runTool(const std::string& command, const std::string& logPath, const std::string& what);

// The lines of a tool's output that warn or report an error
std::vector<std::string> complaints(const std::string& log);

}  // namespace dc
