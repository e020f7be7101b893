#!/usr/bin/env bash
# Builds duty-corner and the unit tests in build/fault for the planted-fault runs. Those run in
# copies of the project, where build/cmake still names the original folder, so this folder is
# made afresh whenever its cache belongs to another place. Arguments: the targets to build.
set -euo pipefail
dir=build/fault
if [ -f "$dir/CMakeCache.txt" ] && ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$PWD" "$dir/CMakeCache.txt"; then
  rm -rf "$dir"
fi
cmake -S . -B "$dir" -DCMAKE_BUILD_TYPE=Release > /dev/null
cmake --build "$dir" -j"$(nproc)" --target "$@" > /dev/null
