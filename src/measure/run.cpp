#include "measure/run.h"

#include "measure/measure.h"
#include "measure/tables.h"

#include <chrono>
#include <cstdio>
#include <filesystem>
#include <iomanip>
#include <mutex>
#include <sstream>

namespace dc {

BenchValues runBench(const BenchPlan& plan, BenchSetup setup, const BenchRun& run, std::ostream& log) {
  const auto started = std::chrono::steady_clock::now();
  const std::string baseDir = std::filesystem::absolute(".").string();

  // DECKS
  struct Place {
    bool arc;
    std::size_t deck;
  };
  std::vector<Job> jobs;
  std::vector<Place> places;
  std::vector<std::size_t> pointsOf;
  auto addDecks = [&](const std::vector<std::vector<BenchPoint>>& decks, bool arc) {
    for (std::size_t w = 0; w < decks.size(); ++w) {
      const auto& points = decks[w];
      if (points.empty()) continue;
      const std::string kind = arc ? "arc" : "capacitance";
      setup.title = "duty-corner " + kind + " bench, " + run.what + ", part " + std::to_string(w + 1);
      Job job;
      job.name = run.jobPrefix + kind + "-" + std::to_string(w + 1);
      job.deckText = benchDeck(arc ? run.arcTemplate : run.capacitanceTemplate, setup, points,
                               arc ? run.arcSource : run.capacitanceSource);
      job.baseDir = baseDir;
      for (std::size_t k = 0; k < points.size(); ++k)
        for (const std::string& name : benchMeasurements(arc, k, points[k].chargeToOutput))
          job.expected.push_back(name);
      job.allowMissing = arc;
      jobs.push_back(job);
      places.push_back({arc, w});
      pointsOf.push_back(points.size());
    }
  };
  addDecks(plan.arcDecks, true);
  addDecks(plan.capacitanceDecks, false);
  log << run.what << ": " << plan.arcSlots.size() << " arc transients and " << plan.capacitanceSlots.size()
      << " capacitance transients in " << jobs.size() << " decks on " << run.pool.workers << " workers"
      << std::endl;

  // PROGRESS
  // Lines come from the pool's threads, so they share one lock; endl flushes each.
  std::mutex logMutex;
  std::size_t finished = 0;
  PoolOptions poolOptions = run.pool;
  poolOptions.onFinished = [&](std::size_t n, const JobResult& result) {
    std::lock_guard<std::mutex> lock(logMutex);
    ++finished;
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    log << "  " << run.what << ": deck " << jobs[n].name << " (" << pointsOf[n] << " transients";
    if (!result.missing.empty()) log << ", " << result.missing.size() << " measurements missed";
    log << ") " << (result.fromCache ? "from cache" : result.ok ? "run" : "failed") << ", " << finished << " of "
        << jobs.size() << " decks done at " << std::fixed << std::setprecision(1) << seconds << " s"
        << std::defaultfloat << std::endl;
  };

  Pool pool(poolOptions);
  std::vector<JobResult> results = pool.run(jobs);
  for (std::size_t n = 0; n < results.size(); ++n)
    if (!results[n].ok)
      throw MeasureError(run.what + ": deck " + jobs[n].name + " failed: " + results[n].error + " (deck " +
                         results[n].deckPath + ", log " + results[n].logPath + ")");

  BenchValues values;
  values.arcDecks.resize(plan.arcDecks.size());
  values.capacitanceDecks.resize(plan.capacitanceDecks.size());
  for (std::size_t n = 0; n < results.size(); ++n)
    (places[n].arc ? values.arcDecks : values.capacitanceDecks)[places[n].deck] = std::move(results[n].values);

  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  log << run.what << ": " << plan.transients() << " transients in " << std::fixed << std::setprecision(1) << seconds
      << " s wall" << std::defaultfloat << std::endl;
  return values;
}

std::vector<StateResult> arcSlotResults(const BenchPlan& plan, const BenchValues& values, const BenchSetup& setup,
                                        BenchRun run, int retries, double factor, std::ostream& log) {
  std::vector<StateResult> results = slotResults(plan, values, setup.vdd);
  const std::string prefix = run.jobPrefix;
  BenchPlan last = plan;
  std::vector<std::size_t> origin(plan.arcSlots.size());   // slot of the first plan, per slot of the last
  for (std::size_t n = 0; n < origin.size(); ++n) origin[n] = n;
  std::vector<StateResult> lastResults = results;
  for (int retry = 1; retry <= retries; ++retry) {
    std::vector<std::size_t> missed = missedSlots(lastResults);
    if (missed.empty()) break;
    log << run.what << ": " << missed.size() << " points missed a crossing; run again with the settle time widened "
        << factor << " times more" << std::endl;
    std::vector<std::size_t> nextOrigin;
    for (std::size_t n : missed) nextOrigin.push_back(origin[n]);
    last = widenedPlan(last, missed, factor, static_cast<int>(last.arcDecks.size()));
    origin = nextOrigin;
    run.jobPrefix = prefix + "wider-" + std::to_string(retry) + "-";
    lastResults = slotResults(last, runBench(last, setup, run, log), setup.vdd);
    for (std::size_t n = 0; n < lastResults.size(); ++n) results[origin[n]] = lastResults[n];
  }
  return results;
}

}  // namespace dc
