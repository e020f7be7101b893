#include "jobs/jobs.h"
#include "test_paths.h"

#include <gtest/gtest.h>

#include <unistd.h>

#include <atomic>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <thread>

namespace fs = std::filesystem;

namespace {

// HELPERS
std::string casePath(const std::string& name) {
  return std::string(DC_SOURCE_DIR) + "/tests/cases/jobs/" + name;
}

std::string readText(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error("cannot read " + path);
  std::ostringstream buffer;
  buffer << in.rdbuf();
  return buffer.str();
}

void writeText(const fs::path& path, const std::string& text) {
  std::ofstream out(path, std::ios::binary | std::ios::trunc);
  out << text;
  if (!out) throw std::runtime_error("cannot write " + path.string());
}

// An empty folder of its own for each test.
fs::path freshDir(const std::string& name) {
  fs::path dir = fs::path(DC_BINARY_DIR) / "test-jobs" / name;
  fs::remove_all(dir);
  fs::create_directories(dir);
  return dir;
}

std::string replaceOnce(std::string text, const std::string& from, const std::string& to) {
  size_t at = text.find(from);
  if (at == std::string::npos) throw std::runtime_error("\"" + from + "\" not in text");
  return text.replace(at, from.size(), to);
}

// The rc deck with another resistor value.
std::string rcDeck(const std::string& resistance) {
  return replaceOnce(readText(casePath("rc.sp")), "R1 in out 1k", "R1 in out " + resistance);
}

// Output of a ramp of rise time T through R and C, once the ramp is over, is
// 1 - (RC/T)(exp(T/RC) - 1)exp(-t/RC), so it crosses one half at this time.
double rcHalfTime(double rc, double rise) {
  return rc * std::log(2.0 * (rc / rise) * (std::exp(rise / rc) - 1.0));
}

dc::Job rcJob(const std::string& name, const std::string& deckText) {
  return dc::Job{name, deckText, casePath(""), {"t50"}};
}

dc::PoolOptions options(const fs::path& runRoot, int workers, const std::string& cacheRoot = "") {
  dc::PoolOptions result;
  result.runRoot = runRoot.string();
  result.workers = workers;
  result.cacheRoot = cacheRoot;
  return result;
}

double soloT50(const std::string& name, const std::string& deckText) {
  dc::Pool pool(options(freshDir("solo-" + name), 1));
  auto results = pool.run({rcJob(name, deckText)});
  if (!results.at(0).ok) throw std::runtime_error("solo run failed: " + results[0].error);
  return results[0].values.at("t50");
}

std::string keyOf(const std::string& deck, const fs::path& baseDir,
                  const std::string& version = "ngspice-45", const std::string& init = dc::spiceinitText()) {
  dc::ModelHasher hasher;  // a new hasher each time, since bytes are memoised
  return dc::cacheKey(deck, hasher.modelDigest(deck, baseDir.string()), version, init);
}

std::string kitLibrary() {
  const char* root = std::getenv("PDK_ROOT");
  const char* pdk = std::getenv("PDK");
  if (root == nullptr || pdk == nullptr)
    throw std::runtime_error("PDK_ROOT and PDK must be set to find the sky130 kit");
  return std::string(root) + "/" + pdk + "/libs.tech/combined/sky130.lib.spice";
}

}  // namespace

// SHA-256
TEST(JobsSha256, KnownDigests) {
  EXPECT_EQ(dc::sha256Hex(""), "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
  EXPECT_EQ(dc::sha256Hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
  EXPECT_NE(dc::sha256Hex(std::string("a\0b", 3)), dc::sha256Hex(std::string("a\0c", 3)));
}

// CACHE KEY
TEST(JobsCacheKey, SameInputsGiveSameKey) {
  fs::path dir = freshDir("key-same");
  writeText(dir / "model.spice", "* model\n.param rsheet=1\n");
  std::string deck = readText(casePath("rc.sp")) + ".include model.spice\n";
  std::string first = keyOf(deck, dir);
  EXPECT_EQ(first.size(), 64u);
  EXPECT_EQ(keyOf(deck, dir), first);
}

TEST(JobsCacheKey, ChangesWithDeckText) {
  fs::path dir = freshDir("key-deck");
  EXPECT_NE(keyOf(rcDeck("1k"), dir), keyOf(rcDeck("2k"), dir));
}

TEST(JobsCacheKey, ChangesWithIncludedModelBytes) {
  fs::path dir = freshDir("key-include");
  std::string deck = readText(casePath("rc.sp")) + ".include \"model.spice\"\n";
  writeText(dir / "model.spice", ".param rsheet=1\n");
  std::string before = keyOf(deck, dir);
  writeText(dir / "model.spice", ".param rsheet=2\n");
  EXPECT_NE(keyOf(deck, dir), before);
}

TEST(JobsCacheKey, ChangesWithFileIncludedFromIncludedFile) {
  fs::path dir = freshDir("key-nested");
  fs::create_directories(dir / "models");
  writeText(dir / "models" / "top.spice", ".INC inner.spice\n");  // relative to models/
  std::string deck = readText(casePath("rc.sp")) + ".include models/top.spice\n";
  writeText(dir / "models" / "inner.spice", ".param vth=0.4\n");
  std::string before = keyOf(deck, dir);
  writeText(dir / "models" / "inner.spice", ".param vth=0.5\n");
  EXPECT_NE(keyOf(deck, dir), before);
}

TEST(JobsCacheKey, ChangesWithModelReachedThroughLibSection) {
  fs::path dir = freshDir("key-lib");
  writeText(dir / "corners.lib",
            "* two corners\n.lib tt\n.include tt.spice\n.endl tt\n.lib ff\n.include ff.spice\n.endl ff\n");
  writeText(dir / "tt.spice", ".param corner=1\n");
  writeText(dir / "ff.spice", ".param corner=2\n");
  std::string deck = readText(casePath("rc.sp")) + ".lib corners.lib tt\n";
  std::string before = keyOf(deck, dir);
  writeText(dir / "tt.spice", ".param corner=3\n");
  EXPECT_NE(keyOf(deck, dir), before);
}

TEST(JobsCacheKey, OtherLibSectionIsNotFollowed) {
  fs::path dir = freshDir("key-other-section");
  writeText(dir / "corners.lib",
            ".lib tt\n.include tt.spice\n.endl tt\n.lib ff\n.include ff.spice\n.endl ff\n");
  writeText(dir / "tt.spice", ".param corner=1\n");
  writeText(dir / "ff.spice", ".param corner=2\n");
  std::string deck = readText(casePath("rc.sp")) + ".LIB \"corners.lib\" TT\n";
  std::string before = keyOf(deck, dir);
  writeText(dir / "ff.spice", ".param corner=4\n");
  EXPECT_EQ(keyOf(deck, dir), before);

  // ff.spice may even vanish while tt is used
  fs::remove(dir / "ff.spice");
  EXPECT_EQ(keyOf(deck, dir), before);
}

TEST(JobsCacheKey, ChangesWithVersionText) {
  fs::path dir = freshDir("key-version");
  std::string deck = readText(casePath("rc.sp"));
  EXPECT_NE(keyOf(deck, dir, "ngspice-45"), keyOf(deck, dir, "ngspice-44"));
}

TEST(JobsCacheKey, ChangesWithSpiceinit) {
  fs::path dir = freshDir("key-spiceinit");
  std::string deck = readText(casePath("rc.sp"));
  EXPECT_NE(keyOf(deck, dir, "v", dc::spiceinitText()),
            keyOf(deck, dir, "v", dc::spiceinitText() + "set num_threads=4\n"));
}

TEST(JobsCacheKey, FieldsDoNotRunTogether) {
  EXPECT_NE(dc::cacheKey("ab", "c", "v", "i"), dc::cacheKey("a", "bc", "v", "i"));
  EXPECT_NE(dc::cacheKey("d", "m", "v1", "i"), dc::cacheKey("d", "m", "v", "1i"));
}

// MODEL DIGEST
TEST(JobsModelDigest, EntriesHoldPathSectionAndBytes) {
  fs::path dir = freshDir("digest-entries");
  writeText(dir / "corners.lib", ".lib tt\n.include tt.spice\n.endl tt\n");
  writeText(dir / "tt.spice", ".param corner=1\n");
  writeText(dir / "extra.spice", ".param extra=1\n");
  dc::ModelHasher hasher;
  std::string digest = hasher.modelDigest(
      "title\n  .inc extra.spice\n* .include commented.spice\n.lib corners.lib tt\n.end\n",
      dir.string());

  std::string lib = (dir / "corners.lib").string(), tt = (dir / "tt.spice").string(),
              extra = (dir / "extra.spice").string();
  std::string expected;
  expected += extra + std::string(1, '\0') + std::string(1, '\0') + ".param extra=1\n";
  expected += lib + std::string(1, '\0') + "tt" + std::string(1, '\0') + readText(lib);
  expected += tt + std::string(1, '\0') + std::string(1, '\0') + ".param corner=1\n";
  EXPECT_EQ(digest, expected);
}

TEST(JobsModelDigest, MissingIncludeThrowsNamingIt) {
  fs::path dir = freshDir("digest-missing");
  dc::ModelHasher hasher;
  try {
    hasher.modelDigest(".include gone.spice\n", dir.string());
    FAIL() << "no JobError for a missing include";
  } catch (const dc::JobError& error) {
    EXPECT_NE(std::string(error.what()).find("gone.spice"), std::string::npos) << error.what();
  }
}

TEST(JobsModelDigest, MissingFileInsideLibSectionThrows) {
  fs::path dir = freshDir("digest-missing-in-section");
  writeText(dir / "corners.lib", ".lib tt\n.include tt.spice\n.endl tt\n");
  dc::ModelHasher hasher;
  EXPECT_THROW(hasher.modelDigest(".lib corners.lib tt\n", dir.string()), dc::JobError);
  EXPECT_THROW(hasher.modelDigest(".lib absent.lib tt\n", dir.string()), dc::JobError);
}

TEST(JobsModelDigest, MissingLibSectionThrows) {
  fs::path dir = freshDir("digest-missing-section");
  writeText(dir / "corners.lib", ".lib tt\n.endl tt\n");
  dc::ModelHasher hasher;
  EXPECT_THROW(hasher.modelDigest(".lib corners.lib ss\n", dir.string()), dc::JobError);
}

TEST(JobsModelDigest, GarbledDirectiveThrows) {
  fs::path dir = freshDir("digest-garbled");
  dc::ModelHasher hasher;
  EXPECT_THROW(hasher.modelDigest(".include\n", dir.string()), dc::JobError);
  EXPECT_THROW(hasher.modelDigest(".include \"open.spice\n", dir.string()), dc::JobError);
}

TEST(JobsModelDigest, DepthOverTwentyThrows) {
  fs::path dir = freshDir("digest-depth");

  // a chain of twenty includes is allowed
  for (int i = 1; i < 20; ++i)
    writeText(dir / ("level" + std::to_string(i) + ".spice"),
              ".include level" + std::to_string(i + 1) + ".spice\n");
  writeText(dir / "level20.spice", ".param last=1\n");
  dc::ModelHasher hasher;
  EXPECT_NO_THROW(hasher.modelDigest(".include level1.spice\n", dir.string()));

  // one more level is not
  writeText(dir / "level20.spice", ".include level21.spice\n");
  writeText(dir / "level21.spice", ".param last=1\n");
  dc::ModelHasher fresh;
  EXPECT_THROW(fresh.modelDigest(".include level1.spice\n", dir.string()), dc::JobError);

  writeText(dir / "self.spice", ".include self.spice\n");
  EXPECT_THROW(fresh.modelDigest(".include self.spice\n", dir.string()), dc::JobError);
}

TEST(JobsModelDigest, KitTtSectionReachesItsOwnFilesOnly) {
  std::string library;
  try {
    library = kitLibrary();
  } catch (const std::exception& error) {
    FAIL() << error.what();
  }
  ASSERT_TRUE(fs::is_regular_file(library)) << "no sky130 combined library at " << library;

  dc::ModelHasher hasher;
  std::string digest = hasher.modelDigest(".lib \"" + library + "\" tt\n", ".");
  EXPECT_NE(digest.find("/continuous/parameters_fet_tt.spice"), std::string::npos);
  EXPECT_NE(digest.find("/continuous/models_fet.spice"), std::string::npos);
  EXPECT_EQ(digest.find("/continuous/parameters_fet_ff.spice"), std::string::npos);
  EXPECT_NE(dc::sha256Hex(digest), dc::sha256Hex(hasher.modelDigest(".lib \"" + library + "\" ff\n", ".")));
}

// MEASUREMENT PARSING
TEST(JobsParse, NgspiceLikeOutput) {
  auto values = dc::parseMeasurements(readText(casePath("ngspice_output.txt")));
  std::map<std::string, double> expected = {
      {"t50", 1.234472e-09}, {"t_half", 5e-10}, {"slew_out", 2.5e-10}, {"count", 42}};
  EXPECT_EQ(values, expected);
}

TEST(JobsParse, RefusesWhatIsNotNameEqualsNumber) {
  EXPECT_TRUE(dc::parseMeasurements("t = nan\nu = inf\nv = -inf\nw = infinity\n").empty());
  EXPECT_TRUE(dc::parseMeasurements("d1 = 1e-10 targ= 2e-10 trig= 1e-10\n").empty());
  EXPECT_TRUE(dc::parseMeasurements("x = 0x1p3\ny = 1e999\nz = .\nq = 1,5\n").empty());
  EXPECT_TRUE(dc::parseMeasurements("").empty());
  auto values = dc::parseMeasurements("a = -.5\r\nb=+3.\nc\t=\t1E+2\n");
  EXPECT_EQ(values, (std::map<std::string, double>{{"a", -0.5}, {"b", 3.0}, {"c", 100.0}}));
}

// CACHE
TEST(JobsCache, AbsentEntryIsNullopt) {
  dc::Cache cache(freshDir("cache-absent").string());
  EXPECT_FALSE(cache.lookup("00ff").has_value());
}

TEST(JobsCache, StoreThenLookup) {
  fs::path root = freshDir("cache-roundtrip") / "cache";  // store makes the root
  dc::Cache cache(root.string());
  std::map<std::string, double> values = {{"t50", 1.234472e-09}, {"slew", -3.5e-11}, {"n", 0}};
  cache.store("abc123", "the log\n", values);
  EXPECT_EQ(cache.lookup("abc123"), values);
  EXPECT_EQ(readText((fs::path(cache.entryPath("abc123")) / "log").string()), "the log\n");
}

TEST(JobsCache, KilledWriteLeavesNoEntry) {
  fs::path root = freshDir("cache-killed");
  const std::string key = dc::sha256Hex("killed");

  // what a store killed before its rename leaves behind
  fs::path partial = root / (".tmp-" + key + "-99999-0");
  fs::create_directories(partial);
  writeText(partial / "log", "Circuit: half a lo");
  writeText(partial / "measurements", "t50 = 1.2");

  dc::Cache cache(root.string());
  EXPECT_FALSE(cache.lookup(key).has_value());
  EXPECT_FALSE(fs::exists(cache.entryPath(key)));

  cache.store(key, "whole log\n", {{"t50", 1.5e-9}});
  EXPECT_EQ(cache.lookup(key), (std::map<std::string, double>{{"t50", 1.5e-9}}));
}

TEST(JobsCache, EntryAppearsWhole) {
  fs::path root = freshDir("cache-whole");
  dc::Cache cache(root.string());
  const std::string key = dc::sha256Hex("whole");
  const fs::path entry = cache.entryPath(key);
  const std::string log(16 << 20, 'x');

  // A watcher sees the entry either absent or complete, never while it fills.
  std::atomic<bool> done{false};
  std::atomic<int> partialSightings{0}, wholeSightings{0};
  std::thread watcher([&] {
    while (!done) {
      std::error_code error;
      if (!fs::exists(entry, error)) continue;
      bool whole = fs::file_size(entry / "log", error) == log.size() && !error &&
                   fs::exists(entry / "measurements", error);
      ++(whole ? wholeSightings : partialSightings);
    }
  });
  cache.store(key, log, {{"t50", 1e-9}});
  std::this_thread::sleep_for(std::chrono::milliseconds(20));
  done = true;
  watcher.join();

  EXPECT_EQ(partialSightings, 0);
  EXPECT_GT(wholeSightings, 0);
  for (const auto& item : fs::directory_iterator(root))
    EXPECT_EQ(item.path().filename().string(), key) << "left behind: " << item.path();
}

TEST(JobsCache, SecondStoreKeepsFirstEntry) {
  fs::path root = freshDir("cache-twice");
  dc::Cache cache(root.string());
  cache.store("k1", "first\n", {{"t50", 1e-9}});
  cache.store("k1", "second\n", {{"t50", 2e-9}});
  EXPECT_EQ(cache.lookup("k1"), (std::map<std::string, double>{{"t50", 1e-9}}));
  int count = 0;
  for (const auto& item : fs::directory_iterator(root)) {
    (void)item;
    ++count;
  }
  EXPECT_EQ(count, 1);
}

TEST(JobsCache, GarbledEntryIsReportedAndRemoved) {
  fs::path root = freshDir("cache-garbled");
  dc::Cache cache(root.string());
  cache.store("bad1", "log\n", {{"d1", 1e-9}});
  writeText(fs::path(cache.entryPath("bad1")) / "measurements", "d1 = abc\n");

  testing::internal::CaptureStderr();
  EXPECT_FALSE(cache.lookup("bad1").has_value());
  std::string report = testing::internal::GetCapturedStderr();
  EXPECT_NE(report.find("cache: garbled entry bad1 removed: "), std::string::npos) << report;
  EXPECT_FALSE(fs::exists(cache.entryPath("bad1")));
  EXPECT_FALSE(cache.lookup("bad1").has_value());
}

TEST(JobsCache, CutOffMeasurementsAreGarbled) {
  fs::path root = freshDir("cache-cut");
  dc::Cache cache(root.string());
  cache.store("cut1", "log\n", {{"t50", 1.234472e-09}});
  writeText(fs::path(cache.entryPath("cut1")) / "measurements", "t50 = 1.23");

  testing::internal::CaptureStderr();
  EXPECT_FALSE(cache.lookup("cut1").has_value());
  EXPECT_NE(testing::internal::GetCapturedStderr().find("garbled entry cut1"), std::string::npos);
  EXPECT_FALSE(fs::exists(cache.entryPath("cut1")));
}

TEST(JobsCache, EntryWithoutMeasurementsIsReportedAndRemoved) {
  fs::path root = freshDir("cache-no-measurements");
  dc::Cache cache(root.string());
  fs::create_directories(cache.entryPath("bad2"));
  writeText(fs::path(cache.entryPath("bad2")) / "log", "log\n");

  testing::internal::CaptureStderr();
  EXPECT_FALSE(cache.lookup("bad2").has_value());
  std::string report = testing::internal::GetCapturedStderr();
  EXPECT_NE(report.find("cache: garbled entry bad2 removed: "), std::string::npos) << report;
  EXPECT_FALSE(fs::exists(cache.entryPath("bad2")));
}

TEST(JobsCache, KeyThatIsNotPlainThrows) {
  dc::Cache cache(freshDir("cache-key").string());
  EXPECT_THROW(cache.lookup("../escape"), dc::JobError);
  EXPECT_THROW(cache.lookup(""), dc::JobError);
  EXPECT_THROW(dc::Cache{""}, dc::JobError);
}

// NGSPICE
TEST(JobsNgspice, SpiceinitText) {
  EXPECT_EQ(dc::spiceinitText(), "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n");
}

TEST(JobsNgspice, VersionOutput) {
  std::string version = dc::ngspiceVersion("ngspice");
  EXPECT_NE(version.find("ngspice"), std::string::npos) << version;
  EXPECT_EQ(dc::ngspiceVersion("ngspice"), version);
}

TEST(JobsNgspice, VersionOfMissingProgramThrows) {
  fs::path dir = freshDir("version-missing");
  EXPECT_THROW(dc::ngspiceVersion((dir / "ngspice").string()), dc::JobError);
  EXPECT_THROW(dc::ngspiceVersion("false"), dc::JobError);
}

// POOL
TEST(JobsPool, TwoJobsOnTwoWorkersGiveRcDelay) {
  fs::path runRoot = freshDir("pool-two");
  dc::Pool pool(options(runRoot, 2));
  std::string deck = readText(casePath("rc.sp"));
  auto results = pool.run({rcJob("first", deck), rcJob("second", deck)});

  ASSERT_EQ(results.size(), 2u);
  double expected = rcHalfTime(1e-9, 1e-9);
  for (const auto& result : results) {
    ASSERT_TRUE(result.ok) << result.error;
    EXPECT_FALSE(result.fromCache);
    EXPECT_NEAR(result.values.at("t50"), expected, 0.01 * expected);
  }
  EXPECT_EQ(readText((runRoot / "worker-1" / ".spiceinit").string()), dc::spiceinitText());
  EXPECT_EQ(readText((runRoot / "worker-2" / ".spiceinit").string()), dc::spiceinitText());
}

TEST(JobsPool, ResultsComeBackInJobOrder) {
  dc::Pool pool(options(freshDir("pool-order"), 2));
  const std::vector<std::pair<std::string, double>> resistors = {
      {"2k", 2e-9}, {"500", 0.5e-9}, {"1k", 1e-9}, {"3k", 3e-9}, {"700", 0.7e-9}};
  std::vector<dc::Job> jobs;
  for (const auto& [value, rc] : resistors) jobs.push_back(rcJob("r" + value, rcDeck(value)));
  auto results = pool.run(jobs);

  ASSERT_EQ(results.size(), resistors.size());
  for (size_t i = 0; i < resistors.size(); ++i) {
    ASSERT_TRUE(results[i].ok) << results[i].error;
    double expected = rcHalfTime(resistors[i].second, 1e-9);
    EXPECT_NEAR(results[i].values.at("t50"), expected, 0.01 * expected) << resistors[i].first;
  }
}

TEST(JobsPool, WorkerFoldersStartFresh) {
  fs::path runRoot = freshDir("pool-fresh");
  fs::create_directories(runRoot / "worker-1");
  writeText(runRoot / "worker-1" / "stale.log", "t50 = 9\n");
  writeText(runRoot / "worker-1" / ".spiceinit", "set num_threads=8\n");
  dc::Pool pool(options(runRoot, 1));
  auto results = pool.run({rcJob("rc", readText(casePath("rc.sp")))});
  ASSERT_TRUE(results[0].ok) << results[0].error;
  EXPECT_FALSE(fs::exists(runRoot / "worker-1" / "stale.log"));
  EXPECT_EQ(readText((runRoot / "worker-1" / ".spiceinit").string()), dc::spiceinitText());
  EXPECT_EQ(results[0].deckPath, (runRoot / "worker-1" / "rc.sp").string());
  EXPECT_NE(readText(results[0].deckPath).find("\necho cache_key "), std::string::npos);
}

TEST(JobsPool, DeckWithoutPlaceholderFails) {
  dc::Pool pool(options(freshDir("pool-no-key"), 1));
  auto results = pool.run({rcJob("nokey", readText(casePath("rc_no_key.sp")))});
  EXPECT_FALSE(results[0].ok);
  EXPECT_NE(results[0].error.find("* CACHE_KEY"), std::string::npos) << results[0].error;
}

TEST(JobsPool, OutputWithoutEchoedKeyIsRejected) {
  dc::Pool pool(options(freshDir("pool-key-skipped"), 1));
  auto results = pool.run({rcJob("skipped", readText(casePath("rc_key_skipped.sp")))});
  EXPECT_FALSE(results[0].ok);
  EXPECT_NE(results[0].error.find("lacks the line"), std::string::npos) << results[0].error;
  EXPECT_TRUE(fs::exists(results[0].deckPath));
  EXPECT_NE(readText(results[0].logPath).find("t50 = "), std::string::npos);
}

TEST(JobsPool, MeasurementThatDoesNotCrossFails) {
  fs::path root = freshDir("pool-no-cross");
  dc::Pool pool(options(root / "runs", 1, (root / "cache").string()));
  dc::Job job = rcJob("nocross", readText(casePath("rc_no_cross.sp")));
  job.expected = {"t50", "t200"};
  auto results = pool.run({job});
  EXPECT_FALSE(results[0].ok);
  EXPECT_NE(results[0].error.find("t200"), std::string::npos) << results[0].error;
  EXPECT_TRUE(fs::exists(results[0].logPath));
  EXPECT_FALSE(fs::exists(root / "cache")) << "a failed job was cached";
}

TEST(JobsPool, NonZeroExitFails) {
  dc::Pool pool(options(freshDir("pool-exit"), 1));
  auto results = pool.run({rcJob("quits", readText(casePath("rc_exit_status.sp")))});
  EXPECT_FALSE(results[0].ok);
  EXPECT_NE(results[0].error.find("status 3"), std::string::npos) << results[0].error;
}

TEST(JobsPool, MissingIncludeFailsJob) {
  dc::Pool pool(options(freshDir("pool-missing-include"), 1));
  auto results = pool.run({rcJob("missing", readText(casePath("rc_missing_include.sp"))),
                           rcJob("fine", readText(casePath("rc.sp")))});
  EXPECT_FALSE(results[0].ok);
  EXPECT_NE(results[0].error.find("no_such_model.spice"), std::string::npos) << results[0].error;
  EXPECT_TRUE(results[1].ok) << results[1].error;
}

TEST(JobsPool, NgspiceThatCannotStartFailsEveryJob) {
  fs::path root = freshDir("pool-no-ngspice");
  dc::PoolOptions settings = options(root / "runs", 2);
  settings.ngspice = (root / "no-ngspice-here").string();
  dc::Pool pool(settings);
  std::string deck = readText(casePath("rc.sp"));
  auto results = pool.run({rcJob("a", deck), rcJob("b", deck)});
  for (const auto& result : results) {
    EXPECT_FALSE(result.ok);
    EXPECT_NE(result.error.find("no-ngspice-here"), std::string::npos) << result.error;
  }
}

TEST(JobsPool, BadJobNamesFail) {
  dc::Pool pool(options(freshDir("pool-names"), 2));
  std::string deck = readText(casePath("rc.sp"));
  auto results = pool.run({rcJob("same", deck), rcJob("same", deck), rcJob("../up", deck)});
  EXPECT_TRUE(results[0].ok) << results[0].error;
  EXPECT_FALSE(results[1].ok);
  EXPECT_NE(results[1].error.find("used twice"), std::string::npos) << results[1].error;
  EXPECT_FALSE(results[2].ok);
}

TEST(JobsPool, BadOptionsThrow) {
  fs::path root = freshDir("pool-options");
  EXPECT_THROW(dc::Pool{options(root, 0)}, dc::JobError);
  EXPECT_THROW(dc::Pool{options("", 1)}, dc::JobError);
}

TEST(JobsPool, SecondRunComesFromCache) {
  fs::path root = freshDir("pool-cache");
  std::string deck = readText(casePath("rc.sp"));
  std::vector<dc::Job> jobs = {rcJob("rc", deck)};

  auto first = dc::Pool(options(root / "runs", 1, (root / "cache").string())).run(jobs);
  ASSERT_TRUE(first[0].ok) << first[0].error;
  EXPECT_FALSE(first[0].fromCache);

  auto second = dc::Pool(options(root / "runs", 1, (root / "cache").string())).run(jobs);
  ASSERT_TRUE(second[0].ok) << second[0].error;
  EXPECT_TRUE(second[0].fromCache);
  EXPECT_EQ(second[0].values, first[0].values);
  EXPECT_FALSE(fs::exists(root / "runs" / "worker-1" / "rc.log")) << "ngspice ran again";

  // an entry without an expected name is run again
  jobs[0].expected.push_back("t90");
  auto third = dc::Pool(options(root / "runs", 1, (root / "cache").string())).run(jobs);
  EXPECT_FALSE(third[0].fromCache);
  EXPECT_FALSE(third[0].ok);
}

TEST(JobsPool, TwoPoolsAtOnceKeepTheirOwnResults) {
  fs::path root = freshDir("pool-parallel");
  const std::string fastDeck = rcDeck("1k"), slowDeck = rcDeck("2k");
  const double fastSolo = soloT50("fast", fastDeck), slowSolo = soloT50("slow", slowDeck);
  ASSERT_NE(fastSolo, slowSolo);

  // Both pools use the same job names, so shared run folders would mix them.
  auto jobsOf = [](const std::string& deck) {
    std::vector<dc::Job> jobs;
    for (int i = 0; i < 4; ++i) jobs.push_back(rcJob("job" + std::to_string(i), deck));
    return jobs;
  };
  auto runInThread = [&](const std::string& name, const std::string& deck,
                         std::vector<dc::JobResult>& results, std::string& error) {
    return std::thread([&, name] {
      try {
        results = dc::Pool(options(root / name, 2)).run(jobsOf(deck));
      } catch (const std::exception& caught) {
        error = caught.what();
      }
    });
  };
  std::vector<dc::JobResult> fast, slow;
  std::string fastError, slowError;
  std::thread fastThread = runInThread("fast", fastDeck, fast, fastError);
  std::thread slowThread = runInThread("slow", slowDeck, slow, slowError);
  fastThread.join();
  slowThread.join();
  ASSERT_EQ(fastError, "");
  ASSERT_EQ(slowError, "");

  ASSERT_EQ(fast.size(), 4u);
  ASSERT_EQ(slow.size(), 4u);
  for (size_t i = 0; i < 4; ++i) {
    ASSERT_TRUE(fast[i].ok) << fast[i].error;
    ASSERT_TRUE(slow[i].ok) << slow[i].error;
    EXPECT_EQ(fast[i].values.at("t50"), fastSolo);
    EXPECT_EQ(slow[i].values.at("t50"), slowSolo);
  }
}

TEST(JobsPool, EveryJobIsReportedOnceAsItEnds) {
  dc::PoolOptions poolOptions = options(freshDir("pool-progress"), 2);
  std::vector<int> seen(4, 0);
  std::vector<bool> okSeen(4, false);
  poolOptions.onFinished = [&](std::size_t n, const dc::JobResult& result) {
    seen.at(n) += 1;
    okSeen.at(n) = result.ok;
  };
  dc::Pool pool(poolOptions);
  std::string deck = readText(casePath("rc.sp"));
  auto results = pool.run({rcJob("one", deck), rcJob("quits", readText(casePath("rc_exit_status.sp"))),
                           rcJob("two", deck), rcJob("two", deck)});
  EXPECT_EQ(seen, std::vector<int>({1, 1, 1, 1}));
  for (std::size_t n = 0; n < results.size(); ++n) EXPECT_EQ(okSeen[n], results[n].ok) << n;
  EXPECT_TRUE(results[0].ok);
  EXPECT_FALSE(results[1].ok);
  EXPECT_FALSE(results[3].ok);   // the name is used twice
}

TEST(JobsPool, AllowedMissingMeasurementIsListedAndCachedAsItIs) {
  fs::path root = freshDir("pool-allow-missing");
  dc::Pool pool(options(root / "runs", 1, (root / "cache").string()));
  dc::Job job = rcJob("nocross", readText(casePath("rc_no_cross.sp")));
  job.expected = {"t50", "t200"};
  job.allowMissing = true;
  auto results = pool.run({job});
  ASSERT_TRUE(results[0].ok) << results[0].error;
  EXPECT_EQ(results[0].missing, std::vector<std::string>({"t200"}));
  EXPECT_TRUE(results[0].values.count("t50"));
  auto again = pool.run({job});
  ASSERT_TRUE(again[0].ok);
  EXPECT_TRUE(again[0].fromCache);
  EXPECT_EQ(again[0].missing, std::vector<std::string>({"t200"}));

  // The same deck without leave to miss still fails, cache or not
  job.allowMissing = false;
  EXPECT_FALSE(pool.run({job})[0].ok);
}
