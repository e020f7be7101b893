#pragma once

// The checkout's source and build folders, compiled into test_paths.cpp alone, so that a test
// source holds no path of this checkout and a copy elsewhere reuses its cached object
namespace dc_test {
const char* sourceDir();
const char* binaryDir();
}  // namespace dc_test

#define DC_SOURCE_DIR dc_test::sourceDir()
#define DC_BINARY_DIR dc_test::binaryDir()
