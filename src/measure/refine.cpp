#include "measure/refine.h"

#include "measure/interpolate.h"

#include <array>
#include <cmath>
#include <iomanip>
#include <limits>
#include <map>
#include <set>
#include <sstream>

namespace dc {

double centreBound(double spiceNs) { return std::max(0.05 * std::fabs(spiceNs), 0.002); }

double slewShare(double tableNs, double leastNs, double greatestNs) {
  if (!(leastNs <= greatestNs)) throw MeasureError("slew range: the least slew lies above the greatest");
  if (tableNs < leastNs) return (leastNs - tableNs) / centreBound(leastNs);
  if (tableNs > greatestNs) return (tableNs - greatestNs) / centreBound(greatestNs);
  return 0;
}

AxisShares axisShares(const EdgeTables& tables, std::size_t i, std::size_t j) {
  const std::size_t rows = tables.delay.index1.size(), columns = tables.delay.index2.size();
  if (i + 1 >= rows || j + 1 >= columns) throw MeasureError("axis shares: the grid cell lies outside the table");
  std::vector<const std::vector<double>*> figures{&tables.delay.values, &tables.slew.values};
  std::vector<std::vector<double>> levels;
  if (!tables.waveforms.empty()) {
    levels.assign(tables.waveforms.front().size(), std::vector<double>(rows * columns));
    for (std::size_t k = 0; k < rows * columns; ++k)
      for (std::size_t level = 0; level < levels.size(); ++level) levels[level][k] = tables.waveforms.at(k).at(level);
    for (const auto& level : levels) figures.push_back(&level);
  }

  // Share of the bound from the second divided difference over three neighbours along one axis
  auto along = [&](const std::vector<double>& index, std::size_t cell, auto value) {
    if (index.size() < 3) return std::numeric_limits<double>::infinity();
    const double h = index[cell + 1] - index[cell];
    double worst = 0;
    for (std::size_t a = cell == 0 ? 0 : cell - 1; a <= cell && a + 2 < index.size(); ++a) {
      const double x0 = index[a], x1 = index[a + 1], x2 = index[a + 2];
      const double f0 = value(a), f1 = value(a + 1), f2 = value(a + 2);
      const double divided = ((f2 - f1) / (x2 - x1) - (f1 - f0) / (x1 - x0)) / (x2 - x0);
      worst = std::max(worst, h * h * std::fabs(divided) / 4 / centreBound(value(cell)));
    }
    return worst;
  };
  AxisShares shares;
  for (const auto* values : figures)
    for (std::size_t edge = 0; edge < 2; ++edge) {
      shares.slew = std::max(shares.slew, along(tables.delay.index1, i, [&](std::size_t k) {
        return (*values)[k * columns + j + edge];
      }));
      shares.load = std::max(shares.load, along(tables.delay.index2, j, [&](std::size_t k) {
        return (*values)[(i + edge) * columns + k];
      }));
    }
  return shares;
}

SplitAxes splitAxes(const AxisShares& shares, double centreShare) {
  SplitAxes axes;
  // An axis without an estimate splits, and the other on its own share of the centre's
  if (!std::isfinite(shares.slew) || !std::isfinite(shares.load)) {
    axes.slew = !std::isfinite(shares.slew) || shares.slew >= axisFraction * centreShare;
    axes.load = !std::isfinite(shares.load) || shares.load >= axisFraction * centreShare;
    return axes;
  }
  if (shares.slew + shares.load < axisFraction * centreShare) return axes;
  const double larger = std::max(shares.slew, shares.load);
  axes.slew = shares.slew >= axisFraction * larger;
  axes.load = shares.load >= axisFraction * larger;
  return axes;
}

std::optional<std::size_t> midpointCell(const std::vector<double>& index, double value) {
  if (std::find(index.begin(), index.end(), value) != index.end()) return std::nullopt;
  auto above = std::upper_bound(index.begin(), index.end(), value);
  if (above == index.begin() || above == index.end()) return std::nullopt;
  const std::size_t k = static_cast<std::size_t>(above - index.begin()) - 1;
  // Checked reads, so that a slip in the bounds above fails rather than reads past the index
  if (0.5 * (index.at(k) + index.at(k + 1)) != value) return std::nullopt;
  return k;
}

std::string EdgeRefinement::what() const {
  return related + " to " + output + " (" + sense + ") " + (outputRises ? "rise" : "fall");
}

namespace {

using CellKey = std::array<double, 4>;   // slew from, slew to, load from, load to

// One edge while it is refined
struct Work {
  std::size_t g;
  bool rises;
  EdgeGrid* grid;
  EdgeRefinement* out;
  std::vector<std::string> labels;
  std::map<CellKey, CentreCheck> known;
  std::map<CellKey, std::map<std::size_t, StateResult>> centreResults;   // per state simulated there
  bool done = false;
};

// The grid cell of an older grid whose centre a point of a grown grid is, where both of its index
// values were added as midpoints; null otherwise
const std::map<std::size_t, StateResult>* centreAt(const Work& work, const std::vector<double>& index1,
                                                  const std::vector<double>& index2, double slewNs, double loadPf) {
  const std::optional<std::size_t> i = midpointCell(index1, slewNs), j = midpointCell(index2, loadPf);
  if (!i || !j) return nullptr;
  const CellKey key{index1[*i], index1[*i + 1], index2[*j], index2[*j + 1]};
  auto found = work.centreResults.find(key);
  return found == work.centreResults.end() ? nullptr : &found->second;
}

// A centre being simulated: its grid cell and the requests that serve it
struct Pending {
  Work* work;
  CellKey key;
  double slewNs, loadPf;
  std::vector<std::size_t> states;
  std::size_t first;          // its first request
  std::array<std::size_t, 4> corners;   // the slowest state at each corner
};

CellKey cellKey(const EdgeGrid& grid, std::size_t i, std::size_t j) {
  return {grid.index1[i], grid.index1[i + 1], grid.index2[j], grid.index2[j + 1]};
}

std::string pointText(double slewNs, double loadPf) {
  std::ostringstream out;
  out << "slew " << slewNs << " ns, load " << loadPf << " pF";
  return out.str();
}

EdgeTables tablesOf(const Work& work, double slewDerate, const std::string& what) {
  return pickSlowest(work.grid->states, work.labels, work.grid->index1, work.grid->index2, slewDerate,
                     what + " " + work.out->what());
}

std::vector<double> withMidpoints(const std::vector<double>& index, const std::set<double>& added) {
  std::set<double> all(index.begin(), index.end());
  all.insert(added.begin(), added.end());
  return {all.begin(), all.end()};
}

}  // namespace

std::vector<EdgeRefinement> refineGrids(const std::vector<ArcGroup>& groups, ArcResults& arcs, double slewDerate,
                                        const ArcRunner& run, std::ostream& log, const std::string& what) {
  if (arcs.rise.size() != groups.size() || arcs.fall.size() != groups.size())
    throw MeasureError(what + ": arc results do not match the groups");
  std::vector<EdgeRefinement> edges;
  edges.reserve(groups.size() * 2);
  std::vector<Work> works;
  works.reserve(groups.size() * 2);
  for (std::size_t g = 0; g < groups.size(); ++g) {
    for (bool rises : {true, false}) {
      EdgeGrid& grid = (rises ? arcs.rise : arcs.fall)[g];
      if (grid.index1.size() < 2 || grid.index2.size() < 2)
        throw MeasureError(what + ": a grid needs two values on each axis to have centres");
      EdgeRefinement edge;
      edge.group = g;
      edge.related = groups[g].related;
      edge.output = groups[g].output;
      edge.sense = groups[g].timingSense;
      edge.outputRises = rises;
      edge.shippedRows = edge.rows = grid.index1.size();
      edge.shippedColumns = edge.columns = grid.index2.size();
      edge.gridTransients = grid.states.size() * grid.index1.size() * grid.index2.size();
      edges.push_back(edge);
      Work work{g, rises, &grid, &edges.back(), {}, {}, {}, false};
      for (const auto& state : groups[g].states) work.labels.push_back(state.label());
      works.push_back(work);
    }
  }

  for (int pass = 0;; ++pass) {
    // CENTRES of grid cells not yet checked
    std::vector<ArcRequest> requests;
    std::vector<Pending> pending;
    std::map<Work*, EdgeTables> tables;
    for (auto& work : works) {
      const EdgeGrid& grid = *work.grid;
      tables[&work] = tablesOf(work, slewDerate, what);
      const auto& slowest = tables[&work].slowest;
      const std::size_t columns = grid.index2.size();
      for (std::size_t i = 0; i + 1 < grid.index1.size(); ++i) {
        for (std::size_t j = 0; j + 1 < columns; ++j) {
          CellKey key = cellKey(grid, i, j);
          if (work.known.count(key)) continue;
          const std::array<std::size_t, 4> corners{slowest[i * columns + j], slowest[i * columns + j + 1],
                                                   slowest[(i + 1) * columns + j], slowest[(i + 1) * columns + j + 1]};
          std::set<std::size_t> states(corners.begin(), corners.end());
          Pending p{&work, key, 0.5 * (key[0] + key[1]), 0.5 * (key[2] + key[3]), {states.begin(), states.end()},
                    requests.size(), corners};
          for (std::size_t s : p.states) requests.push_back({work.g, s, work.rises, p.slewNs, p.loadPf});
          pending.push_back(p);
        }
      }
    }
    if (!requests.empty()) {
      log << what << ": " << pending.size() << " grid-cell centres, " << requests.size() << " transients, pass "
          << pass << std::endl;
      std::vector<StateResult> results = run(requests, "centres-" + std::to_string(pass));
      if (results.size() != requests.size()) throw MeasureError(what + ": the centre run lost results");
      for (const auto& p : pending) {
        std::size_t best = p.states.size();
        double least = 0, greatest = 0;
        for (std::size_t k = 0; k < p.states.size(); ++k) {
          const StateResult& r = results[p.first + k];
          if (!r.present)
            throw MeasureError(what + " " + p.work->out->what() + ": centre at " + pointText(p.slewNs, p.loadPf) +
                               " [" + p.work->labels[p.states[k]] + "]: " + r.why);
          if (!(r.slew > 0)) throw MeasureError(what + " " + p.work->out->what() + ": a slew of zero or less");
          if (best == p.states.size() || r.delay > results[p.first + best].delay) best = k;
          least = k ? std::min(least, r.slew) : r.slew;
          greatest = k ? std::max(greatest, r.slew) : r.slew;
        }
        const StateResult& chosen = results[p.first + best];
        const EdgeTables& t = tables[p.work];
        CentreCheck check;
        check.slewNs = p.slewNs;
        check.loadPf = p.loadPf;
        check.state = p.work->labels[p.states[best]];
        check.delaySpiceNs = chosen.delay * 1e9;
        check.slewSpiceNs = chosen.slew / slewDerate * 1e9;
        check.delayTableNs = interpolate(t.delay, p.slewNs, p.loadPf);
        check.slewTableNs = interpolate(t.slew, p.slewNs, p.loadPf);
        check.delayShare = std::fabs(check.delayTableNs - check.delaySpiceNs) / centreBound(check.delaySpiceNs);
        check.slewLeastNs = least / slewDerate * 1e9;
        check.slewGreatestNs = greatest / slewDerate * 1e9;
        check.slewShare = slewShare(check.slewTableNs, check.slewLeastNs, check.slewGreatestNs);
        for (std::size_t corner : p.corners) check.cornerStates.push_back(p.work->labels[corner]);
        // Each ECSM level against the slowest state's crossing, which the playback check compares with too
        std::size_t worstLevel = 0;
        for (std::size_t j = 0; j < ecsmLevels().size(); ++j) {
          Table level;
          level.index1 = t.delay.index1;
          level.index2 = t.delay.index2;
          for (const auto& waveform : t.waveforms) level.values.push_back(waveform.at(j));
          double table = interpolate(level, p.slewNs, p.loadPf);
          if (chosen.crossings.size() != ecsmLevels().size())
            throw MeasureError(what + " " + p.work->out->what() + ": a centre's waveform lacks levels");
          const double lo = chosen.crossings[j] * 1e9, hi = lo;
          double share = std::fabs(table - lo) / centreBound(lo);
          if (j == 0 || share > check.waveformShare) {
            worstLevel = j;
            check.waveformShare = share;
            check.waveformLevel = crossingOrder(p.work->rises)[j];
            check.waveformTableNs = table;
            check.waveformLeastNs = lo;
            check.waveformGreatestNs = hi;
          }
        }
        for (std::size_t k = 0; k < p.states.size(); ++k)
          check.levelCrossings.push_back(
              {p.work->labels[p.states[k]], results[p.first + k].crossings.at(worstLevel) * 1e9});
        p.work->known[p.key] = check;
        for (std::size_t k = 0; k < p.states.size(); ++k)
          p.work->centreResults[p.key][p.states[k]] = results[p.first + k];
        p.work->out->centreTransients += p.states.size();
        if (pass == 0) p.work->out->before.push_back(check);
      }
    }
    if (pass == refinePasses + waveformPasses) break;

    // WAVEFORM PASSES after the last ordinary one, for the edges whose waveform still misses at a
    // centre that one state rules. A miss at a state switch is left to its row, since no grid follows
    // a jump.
    const bool waveformPass = pass >= refinePasses;
    std::set<Work*> waveformEdges;
    if (waveformPass) {
      for (auto& work : works) {
        const EdgeGrid& grid = *work.grid;
        for (std::size_t i = 0; i + 1 < grid.index1.size(); ++i)
          for (std::size_t j = 0; j + 1 < grid.index2.size(); ++j) {
            const CentreCheck& check = work.known.at(cellKey(grid, i, j));
            if (check.wantsWaveformPass()) waveformEdges.insert(&work);
          }
      }
      if (waveformEdges.empty()) break;
    }

    // ADDED ROWS AND COLUMNS where a centre missed refineShare of the bound
    requests.clear();
    struct Added {
      Work* work;
      std::size_t point, state, request;
    };
    std::vector<Added> added;
    std::size_t reused = 0;
    for (auto& work : works) {
      if (waveformPass ? !waveformEdges.count(&work) : work.done) continue;
      EdgeGrid& grid = *work.grid;
      std::set<double> slews, loads;
      for (std::size_t i = 0; i + 1 < grid.index1.size(); ++i)
        for (std::size_t j = 0; j + 1 < grid.index2.size(); ++j) {
          const CentreCheck& check = work.known.at(cellKey(grid, i, j));
          if (waveformPass ? !check.waveformMet() : check.splits()) {
            // Only the axes whose bend the grid shows, so that a line across the whole table is added
            // where it helps
            const SplitAxes axes = splitAxes(axisShares(tables[&work], i, j),
                                             waveformPass ? check.waveformShare : check.worstShare());
            if (axes.slew) slews.insert(check.slewNs);
            if (axes.load) loads.insert(check.loadPf);
          }
        }
      if (slews.empty() && loads.empty()) {
        if (!waveformPass) work.done = true;
        continue;
      }
      const auto& slowest = tables[&work].slowest;
      std::set<std::size_t> slowSomewhere(slowest.begin(), slowest.end());
      std::vector<double> index1 = withMidpoints(grid.index1, slews);
      std::vector<double> index2 = withMidpoints(grid.index2, loads);
      std::vector<std::vector<StateResult>> states(grid.states.size(),
                                                   std::vector<StateResult>(index1.size() * index2.size()));
      for (std::size_t i = 0; i < index1.size(); ++i) {
        auto oldI = std::find(grid.index1.begin(), grid.index1.end(), index1[i]);
        for (std::size_t j = 0; j < index2.size(); ++j) {
          auto oldJ = std::find(grid.index2.begin(), grid.index2.end(), index2[j]);
          const std::size_t point = i * index2.size() + j;
          // A point on an added row and an added column is an old grid cell's centre, whose
          // states were simulated there at the same slew and load
          const auto* centre = centreAt(work, grid.index1, grid.index2, index1[i], index2[j]);
          for (std::size_t s = 0; s < states.size(); ++s) {
            if (oldI != grid.index1.end() && oldJ != grid.index2.end()) {
              std::size_t oldPoint = (oldI - grid.index1.begin()) * grid.index2.size() + (oldJ - grid.index2.begin());
              states[s][point] = grid.states[s][oldPoint];
            } else if (centre && centre->count(s)) {
              states[s][point] = centre->at(s);
              ++reused;
            } else if (slowSomewhere.count(s)) {
              added.push_back({&work, point, s, requests.size()});
              requests.push_back({work.g, s, work.rises, index1[i], index2[j]});
            } else {
              states[s][point].skipped = true;
            }
          }
        }
      }
      log << what << " " << work.out->what() << ": " << (waveformPass ? "waveform pass " : "pass ") << pass + 1
          << " grows the grid from "
          << grid.index1.size() << "x" << grid.index2.size() << " to " << index1.size() << "x" << index2.size()
          << std::endl;
      grid.index1 = index1;
      grid.index2 = index2;
      grid.states = states;
      work.out->rows = index1.size();
      work.out->columns = index2.size();
      work.out->passes = pass + 1;
      if (waveformPass) ++work.out->waveformPasses;
    }
    if (reused)
      log << what << ": " << reused << " points of added rows and columns taken from the centres, pass " << pass + 1
          << std::endl;
    if (requests.empty()) continue;
    log << what << ": " << requests.size() << " transients in added rows and columns, pass " << pass + 1
        << std::endl;
    std::vector<StateResult> results = run(requests, "points-" + std::to_string(pass + 1));
    if (results.size() != requests.size()) throw MeasureError(what + ": the added-point run lost results");
    for (const auto& a : added) {
      a.work->grid->states[a.state][a.point] = results[a.request];
      ++a.work->out->addedTransients;
    }
  }

  // FINAL GRID: every grid cell's centre is known
  for (auto& work : works) {
    const EdgeGrid& grid = *work.grid;
    for (std::size_t i = 0; i + 1 < grid.index1.size(); ++i)
      for (std::size_t j = 0; j + 1 < grid.index2.size(); ++j) work.out->after.push_back(work.known.at(cellKey(grid, i, j)));
  }
  return edges;
}

double shareOf(const CentreCheck& check, Figure figure) {
  switch (figure) {
    case Figure::Delay: return check.delayShare;
    case Figure::Slew: return check.slewShare;
    case Figure::Waveform: return check.waveformShare;
  }
  return 0;
}

WorstCentre worstCentre(const std::vector<EdgeRefinement>& edges, bool after, bool withWaveform) {
  WorstCentre worst;
  double share = -1;
  for (const auto& edge : edges)
    for (const auto& check : after ? edge.after : edge.before)
      for (Figure figure : {Figure::Delay, Figure::Slew, Figure::Waveform})
        if ((withWaveform || figure != Figure::Waveform) && shareOf(check, figure) > share) {
          share = shareOf(check, figure);
          worst = {&edge, &check, figure};
        }
  return worst;
}

namespace {

// The worst share of one figure over some centres, with its point
struct Worst {
  double share = 0;
  const CentreCheck* at = nullptr;
};
Worst worstOf(const std::vector<CentreCheck>& checks, Figure figure) {
  Worst worst;
  for (const auto& check : checks)
    if (!worst.at || shareOf(check, figure) > worst.share) worst = {shareOf(check, figure), &check};
  return worst;
}

}  // namespace

std::string unseenTable(const std::vector<EdgeRefinement>& edges) {
  std::ostringstream out;
  out << "related\toutput\tsense\tedge\tshipped_rows\tshipped_columns\trows\tcolumns\tpasses\tgrid_transients"
         "\tadded_transients\tcentre_transients\tdelay_share_before\tslew_share_before\tdelay_share_after"
         "\tslew_share_after\tworst_after_slew_ns\tworst_after_load_pf\twaveform_share_before\twaveform_share_after\n";
  for (const auto& e : edges) {
    Worst db = worstOf(e.before, Figure::Delay), sb = worstOf(e.before, Figure::Slew);
    Worst wb = worstOf(e.before, Figure::Waveform);
    Worst da = worstOf(e.after, Figure::Delay), sa = worstOf(e.after, Figure::Slew);
    Worst wa = worstOf(e.after, Figure::Waveform);
    const CentreCheck* worst = da.at;
    double worstShare = da.share;
    for (const Worst& w : {sa, wa})
      if (w.share > worstShare) {
        worstShare = w.share;
        worst = w.at;
      }
    out << e.related << "\t" << e.output << "\t" << e.sense << "\t" << (e.outputRises ? "rise" : "fall") << "\t"
        << e.shippedRows << "\t" << e.shippedColumns << "\t" << e.rows << "\t" << e.columns << "\t" << e.passes
        << "\t" << e.gridTransients << "\t" << e.addedTransients << "\t" << e.centreTransients << "\t"
        << std::setprecision(4) << db.share << "\t" << sb.share << "\t" << da.share << "\t" << sa.share << "\t"
        << std::setprecision(6) << (worst ? worst->slewNs : 0) << "\t" << (worst ? worst->loadPf : 0) << "\t"
        << std::setprecision(4) << wb.share << "\t" << wa.share << "\n";
  }
  return out.str();
}

std::string centresTable(const std::vector<EdgeRefinement>& edges) {
  std::ostringstream out;
  out << "related\toutput\tsense\tedge\tgrid\tslew_ns\tload_pf\tstate\tdelay_spice_ns\tdelay_table_ns\tdelay_share"
         "\tslew_spice_ns\tslew_table_ns\tslew_share\tslew_least_ns\tslew_greatest_ns\twaveform_share\twaveform_level\n";
  out << std::setprecision(7);
  for (const auto& e : edges)
    for (bool after : {false, true})
      for (const auto& c : after ? e.after : e.before)
        out << e.related << "\t" << e.output << "\t" << e.sense << "\t" << (e.outputRises ? "rise" : "fall") << "\t"
            << (after ? "final" : "shipped") << "\t" << c.slewNs << "\t" << c.loadPf << "\t" << c.state << "\t"
            << c.delaySpiceNs << "\t" << c.delayTableNs << "\t" << c.delayShare << "\t" << c.slewSpiceNs << "\t"
            << c.slewTableNs << "\t" << c.slewShare << "\t" << c.slewLeastNs << "\t" << c.slewGreatestNs << "\t"
            << c.waveformShare << "\t" << c.waveformLevel << "\n";
  return out.str();
}

std::string missKind(const CentreCheck& check) {
  std::ostringstream out;
  out << std::setprecision(4);
  if (check.sameState()) {
    out << "same state: [" << check.state << "] is slowest at the centre and its four corners";
  } else {
    out << "state switch: the slowest states at the four corners are";
    for (std::size_t k = 0; k < check.cornerStates.size(); ++k)
      out << (k ? ", [" : " [") << check.cornerStates[k] << "]";
    out << " and at the centre [" << check.state << "]";
  }
  out << "; crossings at that level:";
  for (std::size_t k = 0; k < check.levelCrossings.size(); ++k)
    out << (k ? ", [" : " [") << check.levelCrossings[k].first << "] " << check.levelCrossings[k].second * 1e3 << " ps";
  return out.str();
}

std::vector<std::string> ecsmLeftOut(const std::vector<EdgeRefinement>& edges, const std::string& what) {
  std::vector<std::string> out;
  for (const auto& edge : edges) {
    const CentreCheck* worst = nullptr;
    for (const auto& check : edge.after)
      if (!check.waveformMet() && (!worst || check.waveformShare > worst->waveformShare)) worst = &check;
    if (!worst) continue;
    std::string line = centreMiss({&edge, worst, Figure::Waveform}, what);
    if (edge.waveformPasses) line += " after " + std::to_string(edge.waveformPasses) + " waveform passes";
    out.push_back(line + "; " + missKind(*worst));
  }
  return out;
}

std::string centreMiss(const WorstCentre& worst, const std::string& what) {
  if (!worst.edge) return what + ": no centre was checked";
  const CentreCheck& c = *worst.centre;
  const bool rises = worst.edge->outputRises;
  double table = c.delayTableNs, least = c.delaySpiceNs, greatest = c.delaySpiceNs;
  std::ostringstream figure;
  if (worst.figure == Figure::Delay) {
    figure << (rises ? "cell_rise" : "cell_fall");
  } else if (worst.figure == Figure::Slew) {
    figure << (rises ? "rise_transition" : "fall_transition");
    table = c.slewTableNs, least = c.slewLeastNs, greatest = c.slewGreatestNs;
  } else {
    figure << (rises ? "rise_transition" : "fall_transition") << " ECSM waveform at " << c.waveformLevel << " of vdd";
    table = c.waveformTableNs, least = c.waveformLeastNs, greatest = c.waveformGreatestNs;
  }
  const double spice = table < least ? least : greatest;
  std::ostringstream out;
  out << what << ": " << worst.edge->related << " to " << worst.edge->output << " (" << worst.edge->sense << ") "
      << figure.str() << " at the grid-cell centre slew " << std::setprecision(4) << c.slewNs << " ns, load "
      << c.loadPf * 1e3 << " fF [" << c.state << "] gives " << table * 1e3 << " ps from the table against "
      << spice * 1e3 << " ps from ngspice" << (least < greatest ? " (the nearer end of the states' range)" : "")
      << ", " << std::showpos << std::fixed << std::setprecision(1) << (table - spice) / std::fabs(spice) * 100
      << std::noshowpos << " %, " << std::setprecision(2) << shareOf(c, worst.figure) << " of the bound (5 % or 2 ps)";
  return out.str();
}

}  // namespace dc
