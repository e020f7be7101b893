#include "test_paths.h"

namespace dc_test {
const char* sourceDir() { return DC_SOURCE_PATH; }
const char* binaryDir() { return DC_BINARY_PATH; }
}  // namespace dc_test
