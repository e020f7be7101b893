#include "jobs/jobs.h"

#include <openssl/evp.h>

#include <unistd.h>

#include <atomic>
#include <cctype>
#include <cerrno>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string_view>

namespace dc {

namespace fs = std::filesystem;

namespace {

constexpr int kMaxIncludeDepth = 20;

// HASHING
class Sha256 {
 public:
  Sha256() : context_(EVP_MD_CTX_new()) {
    if (context_ == nullptr || EVP_DigestInit_ex(context_, EVP_sha256(), nullptr) != 1) {
      EVP_MD_CTX_free(context_);
      throw JobError("sha256: cannot set up an OpenSSL digest context");
    }
  }
  ~Sha256() { EVP_MD_CTX_free(context_); }
  Sha256(const Sha256&) = delete;
  Sha256& operator=(const Sha256&) = delete;

  void update(std::string_view bytes) {
    if (EVP_DigestUpdate(context_, bytes.data(), bytes.size()) != 1)
      throw JobError("sha256: digest update failed");
  }

  std::string hex() {
    unsigned char digest[EVP_MAX_MD_SIZE];
    unsigned int length = 0;
    if (EVP_DigestFinal_ex(context_, digest, &length) != 1)
      throw JobError("sha256: digest final failed");
    static const char digits[] = "0123456789abcdef";
    std::string text;
    text.reserve(2 * length);
    for (unsigned int i = 0; i < length; ++i) {
      text += digits[digest[i] >> 4];
      text += digits[digest[i] & 0x0f];
    }
    return text;
  }

 private:
  EVP_MD_CTX* context_;
};

// TEXT HELPERS
bool isBlank(char c) { return c == ' ' || c == '\t' || c == '\r'; }

std::string_view trim(std::string_view text) {
  while (!text.empty() && isBlank(text.front())) text.remove_prefix(1);
  while (!text.empty() && isBlank(text.back())) text.remove_suffix(1);
  return text;
}

std::string lower(std::string_view text) {
  std::string out(text);
  for (char& c : out) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return out;
}

bool sameName(std::string_view a, std::string_view b) { return lower(a) == lower(b); }

// Splits a line into whitespace-separated words; a word in double or single
// quotes may hold spaces and loses its quotes.
std::vector<std::string> words(std::string_view line, const std::string& source) {
  std::vector<std::string> out;
  size_t i = 0;
  while (i < line.size()) {
    while (i < line.size() && isBlank(line[i])) ++i;
    if (i == line.size()) break;
    if (line[i] == '"' || line[i] == '\'') {
      char quote = line[i];
      size_t end = line.find(quote, i + 1);
      if (end == std::string_view::npos)
        throw JobError("unterminated quote in \"" + std::string(trim(line)) + "\" in " + source);
      out.emplace_back(line.substr(i + 1, end - i - 1));
      i = end + 1;
    } else {
      size_t start = i;
      while (i < line.size() && !isBlank(line[i])) ++i;
      out.emplace_back(line.substr(start, i - start));
    }
  }
  return out;
}

std::string resolve(const std::string& file, const std::string& baseDir) {
  fs::path path(file);
  if (path.is_relative()) path = fs::path(baseDir) / path;
  return fs::absolute(path).lexically_normal().string();
}

bool readWhole(const std::string& path, std::string& bytes) {
  std::ifstream in(path, std::ios::binary);
  if (!in) return false;
  std::ostringstream buffer;
  buffer << in.rdbuf();
  if (in.bad()) return false;
  bytes = buffer.str();
  return true;
}

void writeWhole(const fs::path& path, const std::string& bytes) {
  std::ofstream out(path, std::ios::binary | std::ios::trunc);
  out << bytes;
  out.close();
  if (!out) throw JobError("cannot write " + path.string());
}

// MEASUREMENT LINES
bool isNameStart(char c) { return std::isalpha(static_cast<unsigned char>(c)) || c == '_'; }
bool isNameChar(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; }
bool isDigit(char c) { return c >= '0' && c <= '9'; }

// A decimal C float such as -1.5e-10. Words like nan and inf are refused.
bool parseNumber(std::string_view text, double& value) {
  size_t i = 0, digits = 0;
  if (i < text.size() && (text[i] == '+' || text[i] == '-')) ++i;
  while (i < text.size() && isDigit(text[i])) ++i, ++digits;
  if (i < text.size() && text[i] == '.') {
    ++i;
    while (i < text.size() && isDigit(text[i])) ++i, ++digits;
  }
  if (digits == 0) return false;
  if (i < text.size() && (text[i] == 'e' || text[i] == 'E')) {
    ++i;
    if (i < text.size() && (text[i] == '+' || text[i] == '-')) ++i;
    size_t exponentDigits = 0;
    while (i < text.size() && isDigit(text[i])) ++i, ++exponentDigits;
    if (exponentDigits == 0) return false;
  }
  if (i != text.size()) return false;

  // from_chars takes no leading plus and ignores the locale
  if (text.front() == '+') text.remove_prefix(1);
  auto [end, error] = std::from_chars(text.data(), text.data() + text.size(), value);
  return error == std::errc() && end == text.data() + text.size() && std::isfinite(value);
}

bool parseValueLine(std::string_view line, std::string& name, double& value) {
  line = trim(line);
  if (line.empty() || !isNameStart(line.front())) return false;
  size_t i = 1;
  while (i < line.size() && isNameChar(line[i])) ++i;
  std::string_view rest = trim(line.substr(i));
  if (rest.empty() || rest.front() != '=') return false;
  if (!parseNumber(trim(rest.substr(1)), value)) return false;
  name.assign(line.substr(0, i));
  return true;
}

bool isPlainKey(const std::string& key) {
  if (key.empty()) return false;
  for (char c : key)
    if (!std::isalnum(static_cast<unsigned char>(c))) return false;
  return true;
}

}  // namespace

std::string sha256Hex(const std::string& bytes) {
  Sha256 hash;
  hash.update(bytes);
  return hash.hex();
}

// MODEL DIGEST
std::string ModelHasher::modelDigest(const std::string& deckText, const std::string& baseDir) {
  std::string out;
  follow(deckText, "the deck", baseDir, "", out, 0);
  return out;
}

const std::string& ModelHasher::fileBytes(const std::string& path, const std::string& source) {
  {
    std::lock_guard<std::mutex> lock(mutex_);
    auto found = bytes_.find(path);
    if (found != bytes_.end()) return found->second;
  }

  std::error_code error;
  std::string bytes;
  if (!fs::is_regular_file(path, error) || !readWhole(path, bytes))
    throw JobError("model file " + path + " named in " + source + " cannot be read");

  // map nodes never move, so the reference stays valid after the lock is gone
  std::lock_guard<std::mutex> lock(mutex_);
  return bytes_.emplace(path, std::move(bytes)).first->second;
}

void ModelHasher::follow(const std::string& text, const std::string& source,
                         const std::string& baseDir, const std::string& section,
                         std::string& out, int depth) {
  if (depth > kMaxIncludeDepth)
    throw JobError("more than " + std::to_string(kMaxIncludeDepth) +
                   " levels of .include or .lib at " + source);

  // Lines between ".lib NAME" and ".endl" belong to section NAME and count only
  // when that section is asked for; outside any section they count otherwise.
  bool inSection = false;
  bool sectionFound = false;
  std::string current;

  std::istringstream lines(text);
  std::string line;
  while (std::getline(lines, line)) {
    std::string_view body = trim(line);
    if (body.empty() || body.front() != '.') continue;
    std::vector<std::string> parts = words(body, source);
    std::string keyword = lower(parts.front());

    if (keyword == ".endl") {
      inSection = false;
      current.clear();
      continue;
    }
    bool isLib = keyword == ".lib";
    bool isInclude = keyword == ".include" || keyword == ".inc";
    if (!isLib && !isInclude) continue;
    if (parts.size() < 2)
      throw JobError("\"" + std::string(body) + "\" without a file in " + source);

    if (isLib && parts.size() == 2) {
      inSection = true;
      current = parts[1];
      if (!section.empty() && sameName(current, section)) sectionFound = true;
      continue;
    }

    bool active = section.empty() ? !inSection : (inSection && sameName(current, section));
    if (!active) continue;

    std::string path = resolve(parts[1], baseDir);
    std::string wanted = isLib ? parts[2] : std::string();
    const std::string& bytes = fileBytes(path, source);
    out += path;
    out += '\0';
    out += wanted;
    out += '\0';
    out += bytes;
    follow(bytes, path, fs::path(path).parent_path().string(), wanted, out, depth + 1);
  }

  if (!section.empty() && !sectionFound)
    throw JobError("library " + source + " has no section " + section);
}

std::string cacheKey(const std::string& deckText, const std::string& modelDigest,
                     const std::string& versionText, const std::string& spiceinit) {
  const std::string_view separator("\0", 1);
  Sha256 hash;
  hash.update(deckText);
  hash.update(separator);
  hash.update(modelDigest);
  hash.update(separator);
  hash.update(versionText);
  hash.update(separator);
  hash.update(spiceinit);
  return hash.hex();
}

std::map<std::string, double> parseMeasurements(const std::string& output) {
  std::map<std::string, double> values;
  std::istringstream lines(output);
  std::string line, name;
  double value = 0;
  while (std::getline(lines, line))
    if (parseValueLine(line, name, value)) values[name] = value;
  return values;
}

// CACHE
Cache::Cache(std::string root) : root_(std::move(root)) {
  if (root_.empty()) throw JobError("cache: no root folder given");
}

std::string Cache::entryPath(const std::string& key) const {
  if (!isPlainKey(key)) throw JobError("cache: key \"" + key + "\" is not plain letters and digits");
  return (fs::path(root_) / key).string();
}

std::optional<std::map<std::string, double>> Cache::lookup(const std::string& key) {
  const fs::path entry = entryPath(key);
  std::error_code error;
  if (!fs::exists(entry, error)) return std::nullopt;

  auto discard = [&](const std::string& why) {
    std::cerr << "cache: garbled entry " << key << " removed: " << why << "\n";
    std::error_code ignored;
    fs::remove_all(entry, ignored);
    return std::nullopt;
  };

  const fs::path file = entry / "measurements";
  std::string text;
  if (!fs::is_directory(entry, error)) return discard("not a folder");
  if (!fs::is_regular_file(file, error) || !readWhole(file.string(), text))
    return discard("no measurements file");
  if (!text.empty() && text.back() != '\n') return discard("last line of measurements is cut off");

  std::map<std::string, double> values;
  std::string name;
  double value = 0;
  size_t start = 0, number = 0;
  while (start < text.size()) {
    size_t end = text.find('\n', start);
    ++number;
    std::string_view line(text.data() + start, end - start);
    if (!parseValueLine(line, name, value))
      return discard("measurements line " + std::to_string(number) + " \"" + std::string(line) +
                     "\" is not name = number");
    values[name] = value;
    start = end + 1;
  }
  return values;
}

void Cache::store(const std::string& key, const std::string& log,
                  const std::map<std::string, double>& values) {
  const fs::path entry = entryPath(key);
  std::string measurements;
  for (const auto& [name, value] : values) {
    double check = 0;
    std::string ignored;
    char digits[64];
    auto result = std::to_chars(digits, digits + sizeof digits, value);
    std::string line = name + " = " + std::string(digits, result.ptr);
    if (!parseValueLine(line, ignored, check))
      throw JobError("cache: measurement \"" + line + "\" cannot be stored");
    measurements += line + "\n";
  }

  // Build the entry beside its final place and rename it in, so that a reader
  // or a killed run never sees half an entry.
  static std::atomic<unsigned long> counter{0};
  fs::create_directories(root_);
  const fs::path temp = fs::path(root_) / (".tmp-" + key + "-" + std::to_string(getpid()) + "-" +
                                           std::to_string(counter++));
  std::error_code ignored;
  try {
    fs::remove_all(temp, ignored);
    fs::create_directory(temp);
    writeWhole(temp / "log", log);
    writeWhole(temp / "measurements", measurements);
  } catch (...) {
    fs::remove_all(temp, ignored);
    throw;
  }

  if (std::rename(temp.c_str(), entry.c_str()) != 0) {
    int error = errno;
    fs::remove_all(temp, ignored);
    if (error == EEXIST || error == ENOTEMPTY) return;  // another worker stored it first
    throw JobError("cache: cannot rename " + temp.string() + " to " + entry.string() + ": " +
                   std::strerror(error));
  }
}

}  // namespace dc
