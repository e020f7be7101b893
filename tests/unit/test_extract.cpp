#include "kit/extract.h"
#include "kit/kit.h"
#include "kit_inputs.h"
#include "test_paths.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

using namespace dc;
namespace fs = std::filesystem;

namespace {

using kit_inputs::shippedKit;

const std::string a221oi = "sky130_fd_sc_hd__a221oi_1";

// Each test extracts into its own folder, since ctest may run them side by side
std::string runFolder(const std::string& name) {
  return (fs::path(DC_BINARY_DIR) / "extract_runs" / name).string();
}

const KitSubckt& plainA221oi() {
  static const KitSubckt subckt = readSubckt(shippedKit().spice, a221oi);
  return subckt;
}

// magic's own output file, read back after a live extraction
std::string liveMagicText(const std::string& folder) {
  extractCell(shippedKit(), a221oi, runFolder(folder), {});
  const std::string path = runFolder(folder) + "/" + a221oi + ".spice";
  std::ifstream in(path);
  if (!in) throw std::runtime_error("no " + path);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

std::vector<std::string> lines(const std::string& text) {
  std::vector<std::string> out;
  std::istringstream in(text);
  for (std::string line; std::getline(in, line);) out.push_back(line);
  return out;
}

std::string joinedLines(const std::vector<std::string>& text) {
  std::string out;
  for (const auto& line : text) out += line + "\n";
  return out;
}

// The first line that starts with PREFIX. It throws when there is none, so that a test never
// passes on a text that the garbling missed.
std::size_t firstLine(const std::vector<std::string>& text, const std::string& prefix,
                      const std::string& containing = "") {
  for (std::size_t index = 0; index < text.size(); ++index)
    if (text[index].rfind(prefix, 0) == 0 && text[index].find(containing) != std::string::npos) return index;
  throw std::runtime_error("no line starting " + prefix + " and holding " + containing);
}

std::vector<std::string> words(const std::string& line) {
  std::istringstream in(line);
  std::vector<std::string> out;
  for (std::string word; in >> word;) out.push_back(word);
  return out;
}

std::string spaced(const std::vector<std::string>& text) {
  std::string out;
  for (const auto& word : text) out += (out.empty() ? "" : " ") + word;
  return out;
}

std::string messageOf(const std::string& magicText) {
  try {
    checkExtraction(magicText, plainA221oi(), "garbled.spice");
  } catch (const ExtractError& error) {
    return error.what();
  }
  return "";
}

}  // namespace

// LIVE EXTRACTION

TEST(Extract, A221oiMatchesTheKit) {
  const Extraction extraction = extractCell(shippedKit(), a221oi, runFolder("live"), {"first note"});
  EXPECT_EQ(extraction.subckt.devices.size(), 10u);
  EXPECT_EQ(extraction.subckt.ports, plainA221oi().ports);
  EXPECT_FALSE(extraction.subckt.capacitors.empty());
  EXPECT_EQ(extraction.netlist.rfind("* first note\n.subckt " + a221oi + " ", 0), 0u) << extraction.netlist;
}

// CAPACITOR ORDER

// magic lists the same capacitors in another order on each run; a second extraction must write
// the same netlist
TEST(Extract, TwoExtractionsWriteTheSameNetlist) {
  const Extraction first = extractCell(shippedKit(), a221oi, runFolder("order_first"), {});
  const Extraction second = extractCell(shippedKit(), a221oi, runFolder("order_second"), {});
  EXPECT_EQ(first.netlist, second.netlist);
}

TEST(Extract, CapacitorsAreSortedByNetsAndValue) {
  const std::string head = ".subckt cell A Y VGND\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n";
  const std::string expected = head +
                               "C0 A Y 0.002f\n"
                               "C1 A Y 0.01f\n"
                               "C2 VGND Y 0.1f\n"
                               ".ends\n";
  // Both orders of the lines, and a pair written high net first
  EXPECT_EQ(sortedCapacitors(head + "C7 Y VGND 0.1f\nC3 A Y 0.01f\nC0 Y A 0.002f\n.ends\n", "x"), expected);
  EXPECT_EQ(sortedCapacitors(head + "C0 A Y 0.002f\nC3 Y A 0.01f\nC7 VGND Y 0.1f\n.ends\n", "x"), expected);
  EXPECT_EQ(sortedCapacitors(head + ".ends\n", "x"), head + ".ends\n");
}

// magic writes this on probe_p_8's floating metal 5
TEST(Extract, InlineCommentOfAFloatingNetIsDropped) {
  const std::string head = ".subckt cell A Y VNB\n";
  EXPECT_EQ(sortedCapacitors(head + "C26 m5_250_389# VNB 0 $ **FLOATING\nC3 A Y 0.01f\n.ends\n", "x"),
            head + "C0 A Y 0.01f\nC1 VNB m5_250_389# 0\n.ends\n");
  EXPECT_THROW(sortedCapacitors(head + "C26 m5_250_389# $ VNB 0\n.ends\n", "x"), ExtractError);
}

TEST(Extract, GarbledCapacitorLineFails) {
  const std::string head = ".subckt cell A Y\n";
  for (const std::string line : {"C0 A 0.01f", "C0 A Y 0.01f extra", "C0"}) {
    try {
      sortedCapacitors(head + line + "\n.ends\n", "x.spice");
      ADD_FAILURE() << line << ": accepted";
    } catch (const ExtractError& error) {
      EXPECT_NE(std::string(error.what()).find("is not a name, two nets and a value"), std::string::npos)
          << error.what();
    }
  }
}

// PORT ORDER

TEST(Extract, SwappedPortsGiveBothOrders) {
  std::vector<std::string> text = lines(liveMagicText("swapped_ports"));
  ASSERT_EQ(messageOf(joinedLines(text)), "");

  const std::size_t header = firstLine(text, ".subckt ");
  std::vector<std::string> fields = words(text[header]);
  ASSERT_EQ(spaced(fields), ".subckt " + a221oi + " A1 A2 B1 B2 C1 VGND VNB VPB VPWR Y");
  std::swap(fields[2], fields[3]);
  text[header] = spaced(fields);

  const std::string message = messageOf(joinedLines(text));
  EXPECT_NE(message.find("A2 A1 B1 B2 C1 VGND VNB VPB VPWR Y"), std::string::npos) << message;
  EXPECT_NE(message.find("A1 A2 B1 B2 C1 VGND VNB VPB VPWR Y"), std::string::npos) << message;
}

// MISSING VIEW

TEST(Extract, MissingViewNamesTheCell) {
  KitPaths kit = shippedKit();
  kit.magDir = runFolder("empty_mag");
  fs::remove_all(kit.magDir);
  fs::create_directories(kit.magDir);
  try {
    extractCell(kit, a221oi, runFolder("empty_mag_run"), {});
    ADD_FAILURE() << "an empty mag folder was accepted";
  } catch (const ExtractError& error) {
    EXPECT_NE(std::string(error.what()).find(a221oi), std::string::npos) << error.what();
  }

  const std::string madeUp = "sky130_fd_sc_hd__nocell_1";
  try {
    extractCell(shippedKit(), madeUp, runFolder("nocell"), {});
    ADD_FAILURE() << "a made-up cell was accepted";
  } catch (const ExtractError& error) {
    EXPECT_NE(std::string(error.what()).find(madeUp), std::string::npos) << error.what();
  }
}

// GARBLED OUTPUT

TEST(Extract, GarbledOutputFails) {
  const std::string good = liveMagicText("garbled");
  ASSERT_EQ(messageOf(good), "");
  const std::vector<std::string> text = lines(good);

  struct Case {
    std::string name, text, expected;   // expected is a piece of the message
  };
  std::vector<Case> cases;
  cases.push_back({"empty text", "", "0 subcircuits"});

  const std::size_t ends = firstLine(text, ".ends");
  cases.push_back({"cut before .ends", joinedLines({text.begin(), text.begin() + ends}), "no .ends"});

  {
    std::vector<std::string> garbled = text;
    const std::size_t device = firstLine(garbled, "X");
    std::vector<std::string> fields = words(garbled[device]);
    fields.erase(fields.begin() + 4);   // the bulk
    garbled[device] = spaced(fields);
    cases.push_back({"device line with a field missing", joinedLines(garbled), "four nodes and a model"});
  }
  {
    std::vector<std::string> garbled = text;
    const std::size_t capacitor = firstLine(garbled, "C");
    std::vector<std::string> fields = words(garbled[capacitor]);
    fields[3] = "abc";
    garbled[capacitor] = spaced(fields);
    cases.push_back({"capacitor value not a number", joinedLines(garbled), fields[0] + ": \"abc\" is not a number"});
  }
  {
    std::vector<std::string> garbled = text;
    for (std::size_t index = firstLine(text, ".subckt "); index <= ends; ++index) garbled.push_back(text[index]);
    cases.push_back({"second .subckt", joinedLines(garbled), "2 subcircuits"});
  }
  {
    std::vector<std::string> garbled = text;
    const std::size_t pfet = firstLine(garbled, "X", "pfet");
    std::vector<std::string> fields = words(garbled[pfet]);
    ASSERT_EQ(fields.back(), "l=0.15");
    ASSERT_EQ(fields[fields.size() - 2], "w=1");
    fields[fields.size() - 2] = "w=0.42";
    garbled[pfet] = spaced(fields);
    cases.push_back({"changed w", joinedLines(garbled), "transistor " + fields[0] + " ("});
  }
  {
    std::vector<std::string> garbled = text;
    const std::size_t pfet = firstLine(garbled, "X", "pfet");
    std::vector<std::string> fields = words(garbled[pfet]);
    ASSERT_EQ(fields[4], "VPB");
    fields[4] = "VPWR";
    garbled[pfet] = spaced(fields);
    cases.push_back({"body on another net", joinedLines(garbled), "transistor " + fields[0] + " ("});
  }
  {
    std::vector<std::string> garbled = text;
    garbled.erase(garbled.begin() + firstLine(garbled, "X"));
    cases.push_back({"dropped transistor", joinedLines(garbled), "has no partner in the extraction"});
  }

  for (const auto& garbled : cases) {
    const std::string message = messageOf(garbled.text);
    EXPECT_NE(message, "") << garbled.name << " was accepted";
    EXPECT_NE(message.find(garbled.expected), std::string::npos) << garbled.name << ": " << message;
  }
}

// CAPACITANCE PER NET

TEST(Extract, NetCapacitanceCountsBothNets) {
  const std::string text =
      ".subckt inverter A Y VGND VNB VPB VPWR\n"
      "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
      "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
      "C0 A Y 0.11f\n"
      "C1 Y 0 2.3f\n"
      "C2 A VPWR 0.045f\n"
      "C3 VGND Y 0\n"
      "C4 VPB VNB 0.7f\n"
      "C5 Y VPWR 1.25e-15\n"
      ".ends\n";
  const auto total = netCapacitance(parseSubckt(text, "inverter", "hand"));

  // Sums of the capacitors above, in fF
  const std::map<std::string, double> expected{
      {"A", 0.11 + 0.045}, {"Y", 0.11 + 2.3 + 0 + 1.25}, {"0", 2.3},  {"VPWR", 0.045 + 1.25},
      {"VGND", 0},         {"VPB", 0.7},                 {"VNB", 0.7}};
  ASSERT_EQ(total.size(), expected.size());
  for (const auto& [net, femtofarads] : expected) {
    ASSERT_TRUE(total.count(net)) << net;
    EXPECT_NEAR(total.at(net) * 1e15, femtofarads, 1e-12) << net;
  }
}

// SPICE VALUES

TEST(Extract, SpiceValueSuffixes) {
  const std::vector<std::pair<std::string, double>> values{
      {"2f", 2e-15},  {"2F", 2e-15},   {"3p", 3e-12},   {"3P", 3e-12},   {"4n", 4e-9},  {"4N", 4e-9},
      {"5u", 5e-6},   {"5U", 5e-6},    {"6m", 6e-3},    {"6M", 6e-3},    {"7k", 7e3},   {"7K", 7e3},
      {"8meg", 8e6},  {"8MEG", 8e6},   {"8Meg", 8e6},   {"1e+06u", 1},   {"0.15", 0.15}};
  for (const auto& [text, value] : values) EXPECT_DOUBLE_EQ(spiceValue(text, "test"), value) << text;

  for (const std::string bad : {"", "abc", "f", "1x", "2ff", "3 p", "inf", "nan", "1e999", "-inf", "1e308meg", "1e300t", "0x10",
                                 "0x1p-50f", "+-1"})
    EXPECT_THROW(spiceValue(bad, "test"), KitError) << bad;
}
