#pragma once

#include "kit/kit.h"
#include "test_paths.h"

#include <cstdlib>
#include <stdexcept>
#include <string>

// Paths into the project and the shipped kit, for tests that read real cells
namespace kit_inputs {

inline std::string source(const std::string& relative) { return std::string(DC_SOURCE_DIR) + "/" + relative; }

inline std::string requiredEnv(const char* name) {
  const char* value = std::getenv(name);
  if (!value || !*value)
    throw std::runtime_error(std::string(name) + " is not set: the ageing tests read the kit from $PDK_ROOT/$PDK");
  return value;
}

inline const dc::KitPaths& shippedKit() {
  static const dc::KitPaths paths = dc::findKit("sky130_fd_sc_hd", requiredEnv("PDK_ROOT"), requiredEnv("PDK"));
  return paths;
}

}  // namespace kit_inputs
