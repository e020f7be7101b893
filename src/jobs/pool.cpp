#include "jobs/jobs.h"

#include <fcntl.h>
#include <spawn.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <atomic>
#include <cerrno>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>
#include <string_view>
#include <thread>

extern char** environ;

namespace dc {

namespace fs = std::filesystem;

namespace {

const char* const kPlaceholder = "* CACHE_KEY";

// CHILD PROCESSES
struct Exit {
  int startError = 0;  // errno when the program could not be started
  int status = 0;      // as returned by waitpid
};

std::string describe(const Exit& exit) {
  if (exit.startError != 0) return std::string("could not be started: ") + std::strerror(exit.startError);
  if (WIFEXITED(exit.status)) return "exited with status " + std::to_string(WEXITSTATUS(exit.status));
  if (WIFSIGNALED(exit.status)) return "was killed by signal " + std::to_string(WTERMSIG(exit.status));
  return "ended with wait status " + std::to_string(exit.status);
}

bool succeeded(const Exit& exit) {
  return exit.startError == 0 && WIFEXITED(exit.status) && WEXITSTATUS(exit.status) == 0;
}

// Starts a program with stdin from /dev/null and both stdout and stderr on
// outputFd. posix_spawn is used rather than fork because other threads may
// hold locks a forked child would inherit.
pid_t spawn(const std::string& program, const std::vector<std::string>& arguments,
            const std::string& workDir, int outputFd, int& startError) {
  // a path with a slash would otherwise be taken from the child's new folder
  std::string executable = program;
  if (executable.find('/') != std::string::npos) {
    std::error_code error;
    fs::path absolute = fs::absolute(executable, error);
    if (!error) executable = absolute.string();
  }

  std::vector<char*> argv;
  argv.push_back(executable.data());
  std::vector<std::string> copies(arguments);
  for (std::string& argument : copies) argv.push_back(argument.data());
  argv.push_back(nullptr);

  posix_spawn_file_actions_t actions;
  posix_spawn_file_actions_init(&actions);
  posix_spawn_file_actions_addopen(&actions, 0, "/dev/null", O_RDONLY, 0);
  posix_spawn_file_actions_adddup2(&actions, outputFd, 1);
  posix_spawn_file_actions_adddup2(&actions, outputFd, 2);
  if (!workDir.empty()) posix_spawn_file_actions_addchdir_np(&actions, workDir.c_str());

  pid_t pid = -1;
  startError = posix_spawnp(&pid, executable.c_str(), &actions, nullptr, argv.data(), environ);
  posix_spawn_file_actions_destroy(&actions);
  return startError == 0 ? pid : -1;
}

int waitFor(pid_t pid) {
  int status = 0;
  while (waitpid(pid, &status, 0) < 0) {
    if (errno != EINTR) throw JobError(std::string("waitpid failed: ") + std::strerror(errno));
  }
  return status;
}

Exit runToFile(const std::string& program, const std::vector<std::string>& arguments,
               const std::string& workDir, const std::string& outputPath) {
  Exit exit;
  int fd = open(outputPath.c_str(), O_WRONLY | O_CREAT | O_TRUNC | O_CLOEXEC, 0644);
  if (fd < 0) throw JobError("cannot open " + outputPath + ": " + std::strerror(errno));
  pid_t pid = spawn(program, arguments, workDir, fd, exit.startError);
  close(fd);
  if (pid > 0) exit.status = waitFor(pid);
  return exit;
}

// FILES
std::string readText(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw JobError("cannot read " + path);
  std::ostringstream buffer;
  buffer << in.rdbuf();
  return buffer.str();
}

void writeText(const std::string& path, const std::string& text) {
  std::ofstream out(path, std::ios::binary | std::ios::trunc);
  out << text;
  out.close();
  if (!out) throw JobError("cannot write " + path);
}

std::string_view trimmed(std::string_view text) {
  auto blank = [](char c) { return c == ' ' || c == '\t' || c == '\r'; };
  while (!text.empty() && blank(text.front())) text.remove_prefix(1);
  while (!text.empty() && blank(text.back())) text.remove_suffix(1);
  return text;
}

// DECK AND OUTPUT
bool replacePlaceholder(const std::string& deck, const std::string& replacement, std::string& out) {
  bool found = false;
  size_t start = 0;
  while (start < deck.size()) {
    size_t end = deck.find('\n', start);
    if (end == std::string::npos) end = deck.size();
    std::string_view line(deck.data() + start, end - start);
    if (trimmed(line) == kPlaceholder) {
      out += replacement;
      found = true;
    } else {
      out += line;
    }
    if (end < deck.size()) out += '\n';
    start = end + 1;
  }
  return found;
}

bool hasLine(const std::string& output, const std::string& wanted) {
  std::istringstream lines(output);
  std::string line;
  while (std::getline(lines, line))
    if (trimmed(line) == wanted) return true;
  return false;
}

std::vector<std::string> absentNames(const std::vector<std::string>& expected,
                                     const std::map<std::string, double>& values) {
  std::vector<std::string> absent;
  for (const std::string& name : expected)
    if (values.count(name) == 0) absent.push_back(name);
  return absent;
}

std::string joined(const std::vector<std::string>& names) {
  std::string text;
  for (const std::string& name : names) text += (text.empty() ? "" : ", ") + name;
  return text;
}

bool isPlainName(const std::string& name) {
  return !name.empty() && name != "." && name != ".." && name.find('/') == std::string::npos;
}

}  // namespace

std::string spiceinitText() {
  return "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n";
}

std::string ngspiceVersion(const std::string& ngspice) {
  int fds[2];
  if (pipe2(fds, O_CLOEXEC) != 0)
    throw JobError(std::string("cannot make a pipe for ngspice --version: ") + std::strerror(errno));

  Exit exit;
  pid_t pid = spawn(ngspice, {"--version"}, "", fds[1], exit.startError);
  close(fds[1]);

  std::string output;
  char buffer[4096];
  for (;;) {
    ssize_t count = read(fds[0], buffer, sizeof buffer);
    if (count > 0) {
      output.append(buffer, static_cast<size_t>(count));
    } else if (count == 0 || errno != EINTR) {
      break;
    }
  }
  close(fds[0]);
  if (pid > 0) exit.status = waitFor(pid);

  if (!succeeded(exit)) throw JobError("`" + ngspice + " --version` " + describe(exit));
  if (output.empty()) throw JobError("`" + ngspice + " --version` printed nothing");
  return output;
}

// POOL
Pool::Pool(PoolOptions options) : options_(std::move(options)) {
  if (options_.runRoot.empty()) throw JobError("pool: no run folder given");
  if (options_.workers < 1)
    throw JobError("pool: " + std::to_string(options_.workers) + " workers asked for, at least 1 needed");
}

std::vector<JobResult> Pool::run(const std::vector<Job>& jobs) {
  std::vector<JobResult> results(jobs.size());
  const std::string spiceinit = spiceinitText();

  // fresh worker folders
  std::vector<std::string> folders;
  try {
    for (int k = 1; k <= options_.workers; ++k) {
      fs::path folder = fs::path(options_.runRoot) / ("worker-" + std::to_string(k));
      fs::remove_all(folder);
      fs::create_directories(folder);
      writeText((folder / ".spiceinit").string(), spiceinit);
      folders.push_back(folder.string());
    }
  } catch (const fs::filesystem_error& error) {
    throw JobError(std::string("pool: cannot set up worker folders: ") + error.what());
  }
  if (jobs.empty()) return results;

  // An ngspice that does not answer --version fails every job, because no
  // cache key can be formed without its version text.
  std::string version;
  try {
    version = ngspiceVersion(options_.ngspice);
  } catch (const JobError& error) {
    for (JobResult& result : results) result.error = error.what();
    return results;
  }

  // names double as file stems in a shared folder
  std::vector<bool> runnable(jobs.size(), true);
  std::set<std::string> names;
  for (size_t i = 0; i < jobs.size(); ++i) {
    if (!isPlainName(jobs[i].name)) {
      results[i].error = "job name \"" + jobs[i].name + "\" cannot be a file name";
      runnable[i] = false;
    } else if (!names.insert(jobs[i].name).second) {
      results[i].error = "job name " + jobs[i].name + " is used twice";
      runnable[i] = false;
    }
  }

  std::optional<Cache> cache;
  if (!options_.cacheRoot.empty()) cache.emplace(options_.cacheRoot);

  auto runJob = [&](const Job& job, const std::string& folder, JobResult& result) {
    const std::string key =
        cacheKey(job.deckText, hasher_.modelDigest(job.deckText, job.baseDir), version, spiceinit);
    std::string deck;
    if (!replacePlaceholder(job.deckText, "echo cache_key " + key, deck))
      throw JobError("deck of job " + job.name + " has no line \"" + kPlaceholder + "\"");

    if (cache) {
      auto cached = cache->lookup(key);
      std::vector<std::string> absent = cached ? absentNames(job.expected, *cached) : std::vector<std::string>{};
      if (cached && (job.allowMissing || absent.empty())) {
        result.ok = true;
        result.fromCache = true;
        result.logPath = (fs::path(cache->entryPath(key)) / "log").string();
        result.values = std::move(*cached);
        result.missing = std::move(absent);
        return;
      }
    }

    result.deckPath = (fs::path(folder) / (job.name + ".sp")).string();
    result.logPath = (fs::path(folder) / (job.name + ".log")).string();
    writeText(result.deckPath, deck);
    Exit exit = runToFile(options_.ngspice, {"-b", job.name + ".sp"}, folder, result.logPath);
    if (!succeeded(exit)) throw JobError("ngspice " + describe(exit) + " (log " + result.logPath + ")");

    const std::string log = readText(result.logPath);
    if (!hasLine(log, "cache_key " + key))
      throw JobError("ngspice output lacks the line \"cache_key " + key + "\" (log " + result.logPath + ")");
    std::map<std::string, double> values = parseMeasurements(log);
    std::vector<std::string> absent = absentNames(job.expected, values);
    if (!absent.empty() && !job.allowMissing)
      throw JobError("measurements missing from ngspice output: " + joined(absent) + " (log " + result.logPath + ")");

    if (cache) cache->store(key, log, values);
    result.values = std::move(values);
    result.ok = true;
    result.missing = std::move(absent);
  };

  // Workers take jobs in order from a shared counter; worker k always runs in
  // its own folder, so two decks never share a run folder.
  std::atomic<size_t> next{0};
  auto work = [&](const std::string& folder) {
    for (size_t i = next++; i < jobs.size(); i = next++) {
      if (runnable[i]) {
        try {
          runJob(jobs[i], folder, results[i]);
        } catch (const std::exception& error) {
          results[i].ok = false;
          results[i].error = error.what();
        }
      }
      if (options_.onFinished) options_.onFinished(i, results[i]);
    }
  };

  size_t threadCount = std::min(folders.size(), jobs.size());
  std::vector<std::thread> threads;
  try {
    for (size_t k = 0; k < threadCount; ++k) threads.emplace_back(work, folders[k]);
  } catch (...) {
    next = jobs.size();
    for (std::thread& thread : threads) thread.join();
    throw;
  }
  for (std::thread& thread : threads) thread.join();
  return results;
}

}  // namespace dc
