#pragma once

#include "measure/measure.h"

namespace dc {

// A table's value at (x1, x2) as OpenSTA reads a two-axis table inside its
// grid: the grid cell that holds the point, then bilinear interpolation of its
// four corners. A point on an inner index value takes the interval above it,
// and the last index value the last interval. Throws MeasureError for a point
// outside the grid, an index that does not rise strictly or has fewer than two
// values, values that do not fill the index, and any value that is not finite.
double interpolate(const Table& table, double x1, double x2);

// The same, and outside the grid as OpenSTA reads a table there: the first or last interval of
// each axis, its line carried on past the index
double interpolateOrExtend(const Table& table, double x1, double x2);

}  // namespace dc
