#include "measure/interpolate.h"

#include <cmath>
#include <sstream>

namespace dc {

namespace {

void checkIndex(const std::vector<double>& index, const char* name) {
  if (index.size() < 2) throw MeasureError(std::string("interpolation: ") + name + " has fewer than two values");
  for (std::size_t k = 0; k < index.size(); ++k) {
    if (!std::isfinite(index[k])) throw MeasureError(std::string("interpolation: ") + name + " holds a non-number");
    if (k && !(index[k] > index[k - 1]))
      throw MeasureError(std::string("interpolation: ") + name + " does not rise strictly");
  }
}

// The lower index of the interval that holds x, or outside the index the nearest interval
std::size_t interval(const std::vector<double>& index, double x, const char* name, bool extend) {
  if (extend && std::isfinite(x)) {
    if (x < index.front()) return 0;
    if (x > index.back()) return index.size() - 2;
  }
  if (!std::isfinite(x) || x < index.front() || x > index.back()) {
    std::ostringstream message;
    message << "interpolation: " << x << " lies outside " << name << " (" << index.front() << " to "
            << index.back() << ")";
    throw MeasureError(message.str());
  }
  std::size_t k = 0;
  while (k + 2 < index.size() && x >= index[k + 1]) ++k;
  return k;
}

double lookup(const Table& table, double x1, double x2, bool extend) {
  checkIndex(table.index1, "index_1");
  checkIndex(table.index2, "index_2");
  if (table.values.size() != table.index1.size() * table.index2.size())
    throw MeasureError("interpolation: the values do not fill the index");
  for (double v : table.values)
    if (!std::isfinite(v)) throw MeasureError("interpolation: the table holds a non-number");

  const std::size_t i = interval(table.index1, x1, "index_1", extend);
  const std::size_t j = interval(table.index2, x2, "index_2", extend);
  const double d1 = (x1 - table.index1[i]) / (table.index1[i + 1] - table.index1[i]);
  const double d2 = (x2 - table.index2[j]) / (table.index2[j + 1] - table.index2[j]);
  return (1 - d1) * (1 - d2) * table.at(i, j) + d1 * (1 - d2) * table.at(i + 1, j) +
         (1 - d1) * d2 * table.at(i, j + 1) + d1 * d2 * table.at(i + 1, j + 1);
}

}  // namespace

double interpolate(const Table& table, double x1, double x2) { return lookup(table, x1, x2, false); }

double interpolateOrExtend(const Table& table, double x1, double x2) { return lookup(table, x1, x2, true); }

}  // namespace dc
