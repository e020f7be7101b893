#include "cli/cli.h"
#include "kit/liberty_parse.h"
#include "liberty/liberty.h"

#include <cstdio>
#include <iostream>
#include <memory>

namespace dc::cli {

Command addCompare(CLI::App& app, const std::string&) {
  struct Options {
    std::string referencePath, candidatePath;
  };
  auto o = std::make_shared<Options>();
  auto* compare = app.add_subcommand("compare", "every delay and slew table of one library against a reference");
  compare->add_option("--reference", o->referencePath)->required();
  compare->add_option("--candidate", o->candidatePath)->required();

  return {compare, [o]() {
    auto differences = compareTables(readLibertyFile(o->referencePath), readLibertyFile(o->candidatePath));
    std::cout << "| cell | arc | table | points | median abs. error | worst error | at slew (ns), load (pF) |\n"
              << "|---|---|---|---|---|---|---|\n";
    char line[512];
    for (const auto& d : differences) {
      const std::string arc = d.related + " to " + d.pin + (d.sense.empty() ? "" : " (" + d.sense + ")");
      std::snprintf(line, sizeof line, "| %s | %s | %s | %zu | %.3f %% | %+.3f %% | %g, %g |\n", d.cell.c_str(),
                    arc.c_str(), d.table.c_str(), d.points, d.medianAbsPct, d.worstPct, d.worstIndex1,
                    d.worstIndex2);
      std::cout << line;
    }
    return 0;
  }};
}

}  // namespace dc::cli
