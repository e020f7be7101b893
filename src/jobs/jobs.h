#pragma once

#include <cstddef>
#include <functional>
#include <map>
#include <mutex>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace dc {

struct JobError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// SHA-256 of a byte string, lower-case hex.
std::string sha256Hex(const std::string& bytes);

// Hashes of the files a deck reaches through .lib and .include, memoised per process.
class ModelHasher {
 public:
  // Every file reached from the deck text, recursively and in order: for a
  // .lib FILE SECTION only that section of FILE is followed. Relative paths are
  // taken from the folder of the file that names them (baseDir for the deck).
  // Each entry is "path\0section\0bytes" in that order. Throws JobError on a missing file.
  std::string modelDigest(const std::string& deckText, const std::string& baseDir);
 private:
  const std::string& fileBytes(const std::string& path, const std::string& source);
  void follow(const std::string& text, const std::string& source, const std::string& baseDir,
              const std::string& section, std::string& out, int depth);
  std::map<std::string, std::string> bytes_;
  std::mutex mutex_;
};

// The cache key: SHA-256 of the deck text, then the model digest, then the whole
// `ngspice --version` output, then the .spiceinit text.
std::string cacheKey(const std::string& deckText, const std::string& modelDigest,
                     const std::string& versionText, const std::string& spiceinit);

// Lines "name = number" of ngspice output. Other lines are ignored.
std::map<std::string, double> parseMeasurements(const std::string& output);

// build/cache/KEY/ holds log and measurements. Entries are written to a
// temporary folder and renamed, so a killed run leaves none.
class Cache {
 public:
  explicit Cache(std::string root);
  // A present entry that does not parse is reported on stderr, removed, and
  // answered as absent.
  std::optional<std::map<std::string, double>> lookup(const std::string& key);
  void store(const std::string& key, const std::string& log,
             const std::map<std::string, double>& values);
  std::string entryPath(const std::string& key) const;
 private:
  std::string root_;
};

struct Job {
  std::string name;                       // file stem in the run folder
  std::string deckText;                   // with the placeholder line "* CACHE_KEY" in .control
  std::string baseDir;                    // where relative .include paths start
  std::vector<std::string> expected;      // measurement names that must be present
  bool allowMissing = false;              // a missing expected name is listed, not a failure
};

struct JobResult {
  bool ok = false;
  bool fromCache = false;
  std::string error;                      // why it failed
  std::string deckPath, logPath;          // kept for reading when it failed
  std::map<std::string, double> values;
  std::vector<std::string> missing;       // expected names absent, where the job allows it
};

struct PoolOptions {
  std::string runRoot;                    // build/runs/CORNER/CELL
  int workers = 2;
  std::string cacheRoot;                  // empty: no cache
  std::string ngspice = "ngspice";
  // Called from a worker thread as each job ends, with its index; the caller locks
  std::function<void(std::size_t, const JobResult&)> onFinished;
};

// The .spiceinit each worker folder gets.
std::string spiceinitText();

// The whole output of `ngspice --version`; throws JobError when it cannot run.
std::string ngspiceVersion(const std::string& ngspice);

// Runs decks on a fixed number of workers, each in its own fresh folder
// runRoot/worker-N with a .spiceinit of num_threads=1. Each deck has its
// placeholder replaced by `echo cache_key KEY`, and output without that line is
// rejected. A non-zero exit or a missing expected measurement fails the job.
class Pool {
 public:
  explicit Pool(PoolOptions options);
  std::vector<JobResult> run(const std::vector<Job>& jobs);
 private:
  PoolOptions options_;
  ModelHasher hasher_;
};

}  // namespace dc
