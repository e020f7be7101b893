#include "kit/kit.h"
#include "liberty/liberty.h"
#include "test_paths.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>

namespace {

namespace fs = std::filesystem;

std::string caseFile(const std::string& name) { return std::string(DC_SOURCE_DIR) + "/tests/cases/merge/" + name; }

dc::Table grid(std::size_t rows, std::size_t columns, double base) {
  dc::Table table;
  for (std::size_t i = 0; i < rows; ++i) table.index1.push_back(0.01 * (i + 1));
  for (std::size_t j = 0; j < columns; ++j) table.index2.push_back(0.001 * (j + 1));
  for (std::size_t k = 0; k < rows * columns; ++k) table.values.push_back(base + 0.001 * k);
  return table;
}

dc::CellModel inverter(const std::string& name, const std::string& templ, std::size_t rows, std::size_t columns) {
  dc::CellModel cell;
  cell.name = name;
  cell.areaUm2 = 3.75;
  cell.supplies = {"VGND", "VNB", "VPB", "VPWR"};
  cell.notes.push_back("netlist kind: plain, the kit's SPICE netlist, without layout parasitics");
  dc::PinModel input;
  input.name = "A";
  input.direction = "input";
  input.riseCapacitancePf = 0.0021;
  input.fallCapacitancePf = 0.0019;
  input.maxTransitionNs = 1.5;
  dc::PinModel output;
  output.name = "Y";
  output.direction = "output";
  output.function = "!A";
  output.maxCapacitancePf = 0.05;
  dc::TimingModel timing;
  timing.related = "A";
  timing.timingSense = "negative_unate";
  timing.riseTemplate = timing.fallTemplate = templ;
  timing.rise.delay = grid(rows, columns, 0.1);
  timing.rise.slew = grid(rows, columns, 0.2);
  timing.fall.delay = grid(rows, columns, 0.3);
  timing.fall.slew = grid(rows, columns, 0.4);
  for (auto* edge : {&timing.rise, &timing.fall})
    for (std::size_t k = 0; k < rows * columns; ++k) {
      std::vector<double> times;
      for (double level : dc::ecsmLevels()) times.push_back(edge->delay.values[k] + (level - 0.5) * 0.1);
      edge->waveforms.push_back(times);
    }
  output.timing.push_back(timing);
  cell.pins = {input, output};
  return cell;
}

struct MergeFolder {
  fs::path root;
  explicit MergeFolder(const std::string& name) : root(fs::path(DC_BINARY_DIR) / "test-liberty" / name) {
    fs::remove_all(root);
    fs::create_directories(root);
  }
  void fragment(const dc::CellModel& cell) const {
    std::ofstream(root / (cell.name + ".lib")) << dc::writeFragment(cell);
  }
};

dc::HeaderSpec spec() {
  dc::HeaderSpec spec;
  spec.libraryName = "sky130_fd_sc_hd__whatif";
  spec.corner = "whatif";
  spec.process = "tt";
  spec.vdd = 1.8;
  spec.tempC = 25;
  return spec;
}

}  // namespace

TEST(LibertyWriter, FragmentParsesBackWithItsNumbers) {
  std::string text = "library (\"x\") {\n" + dc::writeFragment(inverter("cell_a", "del_1_7_7", 2, 3)) + "}\n";
  dc::LibertyGroup library = dc::parseLiberty(text, "fragment");
  const dc::LibertyGroup* cell = library.child("cell", "cell_a");
  ASSERT_NE(cell, nullptr);
  const dc::LibertyGroup* input = cell->child("pin", "A");
  ASSERT_NE(input, nullptr);
  EXPECT_DOUBLE_EQ(std::stod(*input->find("rise_capacitance")), 0.0021);
  EXPECT_DOUBLE_EQ(std::stod(*input->find("fall_capacitance")), 0.0019);
  EXPECT_DOUBLE_EQ(std::stod(*input->find("capacitance")), 0.002);
  const dc::LibertyGroup* timing = cell->child("pin", "Y")->children("timing").front();
  const dc::LibertyGroup* fall = timing->children("cell_fall").front();
  const auto* values = fall->findComplex("values");
  ASSERT_EQ(values->size(), 2u);
  EXPECT_EQ((*values)[1], "0.303, 0.304, 0.305");  // second row, not swapped with rise
  EXPECT_EQ(dc::fragmentTemplates(text), std::vector<std::string>{"del_1_7_7"});
}

TEST(LibertyWriter, TableThatDoesNotFillItsIndexFails) {
  auto cell = inverter("cell_a", "del_1_7_7", 2, 3);
  cell.pins[1].timing[0].fall.slew.values.pop_back();
  EXPECT_THROW(dc::writeFragment(cell), dc::LibertyError);
}

TEST(LibertyWriter, InputWithoutCapacitanceFails) {
  auto cell = inverter("cell_a", "del_1_7_7", 2, 3);
  cell.pins[0].fallCapacitancePf = 0;
  EXPECT_THROW(dc::writeFragment(cell), dc::LibertyError);
}

TEST(LibertyMerge, WritesPresentCellsAndRefinedTemplates) {
  dc::KitLiberty kit(caseFile("header.lib"));
  MergeFolder folder("refined");
  folder.fragment(inverter("cell_a", "del_1_7_7", 7, 7));
  folder.fragment(inverter("cell_b", "del_1_9_8", 9, 8));
  dc::MergeInput input{{"cell_a", "cell_b"}, folder.root.string(), "", "duty_corner", {}};
  auto result = dc::mergeLibrary(kit.header(), spec(), input);
  EXPECT_EQ(result.written.size(), 2u);

  dc::LibertyGroup library = dc::parseLiberty(result.text, "merged");
  EXPECT_EQ(library.names.front(), "sky130_fd_sc_hd__whatif");
  EXPECT_NE(library.child("lu_table_template", "del_1_7_7"), nullptr);
  const dc::LibertyGroup* refined = library.child("lu_table_template", "del_1_9_8");
  ASSERT_NE(refined, nullptr);
  EXPECT_EQ(refined->findComplex("index_1")->front(), "1, 2, 3, 4, 5, 6, 7, 8, 9");
  EXPECT_EQ(refined->findComplex("index_2")->front(), "1, 2, 3, 4, 5, 6, 7, 8");
  EXPECT_NE(library.child("lu_table_template", "driver_waveform_template"), nullptr);
  EXPECT_EQ(library.child("lu_table_template", "vio_3_3_1"), nullptr);
  EXPECT_TRUE(library.children("wire_load").empty());
  EXPECT_TRUE(library.children("power_lut_template").empty());
  EXPECT_EQ(library.find("default_wire_load"), nullptr);
  EXPECT_EQ(*library.find("default_operating_conditions"), "whatif");
  EXPECT_NE(library.child("operating_conditions", "whatif"), nullptr);
  EXPECT_EQ(library.children("cell").size(), 2u);
}

// Two libraries of one corner, each judged by its own configuration: a row withholds the cell
// only from the merge whose names include its NAME
TEST(LibertyMerge, RowOfAnotherConfigurationDoesNotWithhold) {
  dc::KitLiberty kit(caseFile("header.lib"));
  MergeFolder folder("scoped_rows");
  folder.fragment(inverter("cell_a", "del_1_7_7", 7, 7));
  folder.fragment(inverter("cell_b", "del_1_7_7", 7, 7));
  const std::string pending = "library_tt:liberty:cell_b/whatif/present  own median past the bound\n";
  dc::MergeInput sample{{"cell_a", "cell_b"}, folder.root.string(), pending, "duty_corner", {"duty_corner", "build"}};
  EXPECT_EQ(dc::mergeLibrary(kit.header(), spec(), sample).written.size(), 2u);
  dc::MergeInput library{{"cell_a", "cell_b"}, folder.root.string(), pending, "library_tt", {"library_tt", "build"}};
  auto result = dc::mergeLibrary(kit.header(), spec(), library);
  EXPECT_EQ(result.written, std::vector<std::string>{"cell_a"});
  EXPECT_EQ(result.missing, std::vector<std::string>{"cell_b"});
}

TEST(LibertyMerge, HeaderNamesTheNetlistKind) {
  dc::KitLiberty kit(caseFile("header.lib"));
  MergeFolder folder("kind_named");
  auto cell = inverter("cell_a", "del_1_7_7", 7, 7);
  cell.notes = {"netlist kind: extracted, magic's C-only extraction of the kit's layout (duty-corner extract)"};
  folder.fragment(cell);
  dc::MergeInput input{{"cell_a"}, folder.root.string(), "", "duty_corner", {}};
  auto result = dc::mergeLibrary(kit.header(), spec(), input);
  EXPECT_EQ(result.netlistKind, "extracted");
  EXPECT_NE(result.text.find("netlist kind: extracted, every cell characterised on magic's C-only extraction"),
            std::string::npos);
}

// The two kinds are never merged into one library, in either order
TEST(LibertyMerge, PlainAndExtractedFragmentsAreNotMerged) {
  dc::KitLiberty kit(caseFile("header.lib"));
  for (bool extractedFirst : {true, false}) {
    MergeFolder folder(extractedFirst ? "kinds_ep" : "kinds_pe");
    auto first = inverter("cell_a", "del_1_7_7", 7, 7);
    auto second = inverter("cell_b", "del_1_7_7", 7, 7);
    (extractedFirst ? first : second).notes = {"netlist kind: extracted, magic's extraction"};
    folder.fragment(first);
    folder.fragment(second);
    dc::MergeInput input{{"cell_a", "cell_b"}, folder.root.string(), "", "duty_corner", {}};
    try {
      dc::mergeLibrary(kit.header(), spec(), input);
      ADD_FAILURE() << "merged two kinds";
    } catch (const dc::LibertyError& error) {
      EXPECT_NE(std::string(error.what()).find("never merged"), std::string::npos) << error.what();
    }
  }
}

TEST(LibertyMerge, FragmentWithoutOrWithAGarbledKindFails) {
  dc::KitLiberty kit(caseFile("header.lib"));
  for (const std::vector<std::string>& notes :
       {std::vector<std::string>{}, std::vector<std::string>{"netlist kind: rc, a third kind"},
        std::vector<std::string>{"netlist kind: plain", "netlist kind: plain"}}) {
    MergeFolder folder("kind_garbled");
    auto cell = inverter("cell_a", "del_1_7_7", 7, 7);
    cell.notes = notes;
    folder.fragment(cell);
    dc::MergeInput input{{"cell_a"}, folder.root.string(), "", "duty_corner", {}};
    EXPECT_THROW(dc::mergeLibrary(kit.header(), spec(), input), dc::LibertyError) << notes.size();
  }
}

TEST(LibertyMerge, MissingCellWithoutPendingRowFails) {
  dc::KitLiberty kit(caseFile("header.lib"));
  MergeFolder folder("without_row");
  folder.fragment(inverter("cell_a", "del_1_7_7", 7, 7));
  dc::MergeInput input{{"cell_a", "cell_b"}, folder.root.string(), "duty_corner:liberty:cell_a/whatif/present  other cell\n",
                       "duty_corner", {}};
  EXPECT_THROW(dc::mergeLibrary(kit.header(), spec(), input), dc::LibertyError);
  // A bare key without its reason is no row either
  input.pendingText = "duty_corner:liberty:cell_b/whatif/present\n";
  EXPECT_THROW(dc::mergeLibrary(kit.header(), spec(), input), dc::LibertyError);
}

TEST(LibertyMerge, MissingCellWithPendingRowIsLeftOut) {
  dc::KitLiberty kit(caseFile("header.lib"));
  MergeFolder folder("with_row");
  folder.fragment(inverter("cell_a", "del_1_7_7", 7, 7));
  dc::MergeInput input{{"cell_a", "cell_b"}, folder.root.string(),
                       "# comment\nduty_corner:liberty:cell_b/whatif/present  delay d_3 did not cross\n", "duty_corner", {}};
  auto result = dc::mergeLibrary(kit.header(), spec(), input);
  EXPECT_EQ(result.written, std::vector<std::string>{"cell_a"});
  EXPECT_EQ(result.missing, std::vector<std::string>{"cell_b"});
  dc::LibertyGroup library = dc::parseLiberty(result.text, "merged");
  EXPECT_EQ(library.children("cell").size(), 1u);
}

TEST(LibertyMerge, PendingRowWithholdsAFragmentThatExists) {
  dc::KitLiberty kit(caseFile("header.lib"));
  MergeFolder folder("withheld");
  folder.fragment(inverter("cell_a", "del_1_7_7", 7, 7));
  folder.fragment(inverter("cell_b", "del_1_7_7", 7, 7));
  dc::MergeInput input{{"cell_a", "cell_b"}, folder.root.string(),
                       "duty_corner:liberty:cell_a/whatif/present  delay between points -10.8 %\n", "duty_corner", {}};
  auto result = dc::mergeLibrary(kit.header(), spec(), input);
  EXPECT_EQ(result.written, std::vector<std::string>{"cell_b"});
  EXPECT_EQ(result.missing, std::vector<std::string>{"cell_a"});
  dc::LibertyGroup library = dc::parseLiberty(result.text, "merged");
  ASSERT_EQ(library.children("cell").size(), 1u);
  EXPECT_EQ(library.children("cell").front()->names.front(), "cell_b");

  // The project's own row serves a corner outside the signoff configuration
  input.pendingText = "build:liberty:cell_a/whatif/present  delay between points -6.7 %\n";
  EXPECT_EQ(dc::mergeLibrary(kit.header(), spec(), input).written, std::vector<std::string>{"cell_b"});
  // So does the row of a second signoff configuration; a row of another corner or cell does not
  input.pendingText = "duty_corner_ss:liberty:cell_a/whatif/present  a miss at the slow corner\n";
  EXPECT_EQ(dc::mergeLibrary(kit.header(), spec(), input).written, std::vector<std::string>{"cell_b"});
  input.pendingText = "duty_corner_ss:liberty:cell_a/other/present  another corner\n"
                      "duty_corner:liberty:cell_ab/whatif/present  another cell\n";
  EXPECT_EQ(dc::mergeLibrary(kit.header(), spec(), input).written, (std::vector<std::string>{"cell_a", "cell_b"}));

  // The row of another corner withholds nothing here
  input.pendingText = "duty_corner:liberty:cell_a/othercorner/present  delay between points -10.8 %\n";
  EXPECT_EQ(dc::mergeLibrary(kit.header(), spec(), input).written.size(), 2u);
}

TEST(LibertyMerge, EcsmRowWithholdsTheWaveformsOfItsTable) {
  dc::KitLiberty kit(caseFile("header.lib"));
  MergeFolder folder("ecsm_withheld");
  folder.fragment(inverter("cell_a", "del_1_7_7", 7, 7));
  folder.fragment(inverter("cell_b", "del_1_7_7", 7, 7));
  const std::string key = "build:ecsm:whatif/cell_a/A/Y/negative_unate/rise";
  dc::MergeInput input{{"cell_a", "cell_b"}, folder.root.string(), key + "  the receiver misses in a test\n",
                       "duty_corner", {}};
  auto result = dc::mergeLibrary(kit.header(), spec(), input);
  EXPECT_EQ(result.written, (std::vector<std::string>{"cell_a", "cell_b"}));
  EXPECT_EQ(result.withheldWaveforms, std::vector<std::string>{key});
  dc::LibertyGroup library = dc::parseLiberty(result.text, "merged");
  auto waveforms = [&](const char* cell, const char* table) {
    return library.child("cell", cell)->child("pin", "Y")->children("timing").front()->children(table).front()
        ->children("ecsm_waveform").size();
  };
  EXPECT_EQ(waveforms("cell_a", "rise_transition"), 0u);
  EXPECT_EQ(waveforms("cell_a", "fall_transition"), 49u);
  EXPECT_EQ(waveforms("cell_b", "rise_transition"), 49u);
}

TEST(LibertyMerge, FragmentOfAnotherCellFails) {
  dc::KitLiberty kit(caseFile("header.lib"));
  MergeFolder folder("wrong_cell");
  std::ofstream(folder.root / "cell_a.lib") << dc::writeFragment(inverter("cell_b", "del_1_7_7", 7, 7));
  dc::MergeInput input{{"cell_a"}, folder.root.string(), "", "duty_corner", {}};
  EXPECT_THROW(dc::mergeLibrary(kit.header(), spec(), input), dc::LibertyError);
}

TEST(LibertyMerge, UnknownTemplateFails) {
  dc::KitLiberty kit(caseFile("header.lib"));
  MergeFolder folder("unknown_template");
  folder.fragment(inverter("cell_a", "tmg_ntin_oload_7x7", 7, 7));
  dc::MergeInput input{{"cell_a"}, folder.root.string(), "", "duty_corner", {}};
  EXPECT_THROW(dc::mergeLibrary(kit.header(), spec(), input), dc::LibertyError);
}

namespace {

dc::LibertyGroup libraryOf(const dc::CellModel& cell) {
  return dc::parseLiberty("library (\"x\") {\n" + dc::writeFragment(cell) + "}\n", "in memory");
}

}  // namespace

TEST(CompareTables, EqualLibrariesDifferByNothing) {
  auto cell = inverter("cell_a", "del_1_7_7", 2, 3);
  auto differences = dc::compareTables(libraryOf(cell), libraryOf(cell));
  ASSERT_EQ(differences.size(), 4u);
  for (const auto& d : differences) {
    EXPECT_EQ(d.points, 6u);
    EXPECT_EQ(d.worstPct, 0.0);
    EXPECT_EQ(d.medianAbsPct, 0.0);
  }
}

TEST(CompareTables, WorstIsTheLargestMagnitudeInBothOrders) {
  auto reference = inverter("cell_a", "del_1_7_7", 2, 3);
  auto candidate = reference;
  auto& values = candidate.pins[1].timing[0].fall.delay.values;   // cell_fall, 0.300 to 0.305
  values[1] *= 1.02;   // +2 % at (0.01, 0.002)
  values[4] *= 0.97;   // -3 % at (0.02, 0.002)
  auto differences = dc::compareTables(libraryOf(reference), libraryOf(candidate));
  const auto& fall = differences[2];
  EXPECT_EQ(fall.table, "cell_fall");
  EXPECT_NEAR(fall.worstPct, -3.0, 1e-6);
  EXPECT_DOUBLE_EQ(fall.worstIndex1, 0.02);
  EXPECT_DOUBLE_EQ(fall.worstIndex2, 0.002);

  // The larger error now comes first and is positive
  candidate = reference;
  auto& swapped = candidate.pins[1].timing[0].fall.delay.values;
  swapped[1] *= 1.03;
  swapped[4] *= 0.98;
  differences = dc::compareTables(libraryOf(reference), libraryOf(candidate));
  EXPECT_NEAR(differences[2].worstPct, 3.0, 1e-6);
  EXPECT_DOUBLE_EQ(differences[2].worstIndex1, 0.01);
  EXPECT_NEAR(differences[2].medianAbsPct, 0.0, 1e-12);
  EXPECT_EQ(differences[0].worstPct, 0.0);   // cell_rise untouched, so rise and fall are not mixed up
}

TEST(CompareTables, MissingTableDifferentGridOrZeroFails) {
  auto reference = inverter("cell_a", "del_1_7_7", 2, 3);
  EXPECT_THROW(dc::compareTables(libraryOf(reference), libraryOf(inverter("cell_b", "del_1_7_7", 2, 3))),
               dc::LibertyError);
  // A candidate whose grid lacks a reference row fails; one that holds the reference grid among its own compares
  EXPECT_THROW(dc::compareTables(libraryOf(inverter("cell_a", "del_1_7_7", 3, 3)), libraryOf(reference)),
               dc::LibertyError);
  auto grown = dc::compareTables(libraryOf(reference), libraryOf(inverter("cell_a", "del_1_7_7", 3, 3)));
  EXPECT_EQ(grown[0].points, 6u);
  EXPECT_EQ(grown[0].worstPct, 0.0);
  auto zero = reference;
  zero.pins[1].timing[0].rise.delay.values[0] = 0;
  EXPECT_THROW(dc::compareTables(libraryOf(zero), libraryOf(reference)), dc::LibertyError);
  auto noTiming = reference;
  noTiming.pins[1].timing.clear();
  EXPECT_THROW(dc::compareTables(libraryOf(reference), libraryOf(noTiming)), dc::LibertyError);
  EXPECT_THROW(dc::compareTables(libraryOf(noTiming), libraryOf(noTiming)), dc::LibertyError);
}

TEST(CompareTables, GarbledRowFails) {
  std::string text = "library (\"x\") {\n" + dc::writeFragment(inverter("cell_a", "del_1_7_7", 2, 3)) + "}\n";
  std::string garbled = text;
  garbled.replace(garbled.find("0.303"), 5, "0.3x3");
  EXPECT_THROW(dc::compareTables(dc::parseLiberty(text, "a"), dc::parseLiberty(garbled, "b")), std::exception);
}

TEST(LibraryLookup, ReadsOnePointAndOneAttribute) {
  auto library = libraryOf(inverter("cell_a", "del_1_7_7", 2, 3));
  auto point = dc::libraryTablePoint(library, "cell_a", "Y", "A", "cell_fall", 1, 2);
  EXPECT_DOUBLE_EQ(point.index1, 0.02);
  EXPECT_DOUBLE_EQ(point.index2, 0.003);
  EXPECT_DOUBLE_EQ(point.value, 0.305);   // row 1, column 2 of cell_fall, not of cell_rise
  EXPECT_DOUBLE_EQ(dc::libraryValue(library, "cell_a", "A", "rise_capacitance"), 0.0021);
}

TEST(LibraryLookup, ByIndexValuesFindsTheGridPoint) {
  auto library = libraryOf(inverter("cell_a", "del_1_7_7", 3, 3));
  auto point = dc::libraryTableAt(library, "cell_a", "Y", "A", "cell_fall", 0.02, 0.003);
  EXPECT_DOUBLE_EQ(point.value, 0.305);
  // Axes the other way round find another point
  EXPECT_DOUBLE_EQ(dc::libraryTableAt(library, "cell_a", "Y", "A", "cell_fall", 0.03, 0.002).value, 0.307);
  EXPECT_THROW(dc::libraryTableAt(library, "cell_a", "Y", "A", "cell_fall", 0.015, 0.003), dc::LibertyError);
  EXPECT_THROW(dc::libraryTableAt(library, "cell_a", "Y", "A", "cell_fall", 0.02, 0.0025), dc::LibertyError);
  EXPECT_THROW(dc::libraryTableAt(library, "cell_a", "Y", "A", "cell_more", 0.02, 0.003), dc::LibertyError);
}

// An index value matches within one part in a million of the larger value. 999999 lies exactly
// that far from 1e6 in doubles, and the next double below it lies past.
TEST(LibraryLookup, IndexMatchesUpToOnePartInAMillion) {
  auto cell = inverter("cell_a", "del_1_7_7", 2, 3);
  for (auto* edge : {&cell.pins[1].timing[0].rise, &cell.pins[1].timing[0].fall})
    edge->delay.index1 = edge->slew.index1 = {1.0, 1e6};
  auto library = libraryOf(cell);
  EXPECT_DOUBLE_EQ(dc::libraryTableAt(library, "cell_a", "Y", "A", "cell_fall", 999999.0, 0.002).value, 0.304);
  EXPECT_DOUBLE_EQ(dc::libraryTableAt(library, "cell_a", "Y", "A", "cell_fall", 1e6, 0.002 * (1 + 1e-6)).value,
                   0.304);
  try {
    dc::libraryTableAt(library, "cell_a", "Y", "A", "cell_fall", std::nextafter(999999.0, 0.0), 0.002);
    ADD_FAILURE() << "a value just past one part in a million matched";
  } catch (const dc::LibertyError& error) {
    EXPECT_NE(std::string(error.what()).find("cell_a A to Y cell_fall: index_1 lacks"), std::string::npos)
        << error.what();
  }
}

TEST(LibraryLookup, MissingOrOutsideFails) {
  auto library = libraryOf(inverter("cell_a", "del_1_7_7", 2, 3));
  EXPECT_THROW(dc::libraryTablePoint(library, "cell_a", "Y", "A", "cell_fall", 2, 0), dc::LibertyError);
  EXPECT_THROW(dc::libraryTablePoint(library, "cell_a", "Y", "A", "cell_fall", 0, 3), dc::LibertyError);
  EXPECT_THROW(dc::libraryTablePoint(library, "cell_a", "Y", "B", "cell_fall", 0, 0), dc::LibertyError);
  EXPECT_THROW(dc::libraryTablePoint(library, "cell_b", "Y", "A", "cell_fall", 0, 0), dc::LibertyError);
  EXPECT_THROW(dc::libraryValue(library, "cell_a", "A", "max_capacitance"), dc::LibertyError);
  EXPECT_THROW(dc::libraryValue(library, "cell_a", "Z", "capacitance"), dc::LibertyError);
}

namespace {

// An xor-like cell: A reaches Y through one group of each sense
dc::CellModel bothSenses() {
  auto cell = inverter("cell_x", "del_1_7_7", 2, 3);
  auto positive = cell.pins[1].timing[0];
  positive.timingSense = "positive_unate";
  positive.rise.delay = grid(2, 3, 0.5);
  positive.fall.delay = grid(2, 3, 0.7);
  cell.pins[1].timing.push_back(positive);
  cell.pins[1].function = "A^B";
  return cell;
}

}  // namespace

TEST(LibraryLookup, GroupsOfBothSensesAreToldApartBySense) {
  auto library = libraryOf(bothSenses());
  EXPECT_DOUBLE_EQ(dc::libraryTablePoint(library, "cell_x", "Y", "A", "cell_fall", 1, 2, "negative_unate").value,
                   0.305);
  EXPECT_DOUBLE_EQ(dc::libraryTablePoint(library, "cell_x", "Y", "A", "cell_fall", 1, 2, "positive_unate").value,
                   0.705);
  EXPECT_THROW(dc::libraryTablePoint(library, "cell_x", "Y", "A", "cell_fall", 1, 2), dc::LibertyError);
  EXPECT_THROW(dc::libraryTablePoint(library, "cell_x", "Y", "A", "cell_fall", 1, 2, "non_unate"), dc::LibertyError);
}

TEST(CompareTables, GroupsOfBothSensesAreComparedWithTheirOwnSense) {
  auto reference = bothSenses();
  auto candidate = reference;
  candidate.pins[1].timing[1].rise.delay.values[2] *= 1.04;   // positive group only
  auto differences = dc::compareTables(libraryOf(reference), libraryOf(candidate));
  ASSERT_EQ(differences.size(), 8u);
  for (const auto& d : differences) {
    bool changed = d.sense == "positive_unate" && d.table == "cell_rise";
    EXPECT_NEAR(d.worstPct, changed ? 4.0 : 0.0, 1e-6) << d.sense << " " << d.table;
  }

  // The same groups written in the other order still pair by sense
  auto swapped = candidate;
  std::swap(swapped.pins[1].timing[0], swapped.pins[1].timing[1]);
  differences = dc::compareTables(libraryOf(reference), libraryOf(swapped));
  for (const auto& d : differences) {
    bool changed = d.sense == "positive_unate" && d.table == "cell_rise";
    EXPECT_NEAR(d.worstPct, changed ? 4.0 : 0.0, 1e-6) << d.sense << " " << d.table;
  }

  // A candidate missing the positive group fails
  auto missing = reference;
  missing.pins[1].timing.pop_back();
  EXPECT_THROW(dc::compareTables(libraryOf(reference), libraryOf(missing)), dc::LibertyError);
}

// WITHHOLDING ROWS
TEST(WithholdingRow, AnyConfigurationOrBuildWithholdsTheCellAtItsCorner) {
  const auto rows = dc::readPendingRows(
      "duty_corner_ss:liberty:sky130_fd_sc_hd__fa_1/ss_100C_1v60/present  median past the bound\n"
      "build:liberty:sky130_fd_sc_hd__xor3_1/ss_100C_1v60/present  median past the bound\n");
  EXPECT_EQ(dc::withholdingRow(rows, "sky130_fd_sc_hd__fa_1", "ss_100C_1v60"),
            "duty_corner_ss:liberty:sky130_fd_sc_hd__fa_1/ss_100C_1v60/present");
  EXPECT_EQ(dc::withholdingRow(rows, "sky130_fd_sc_hd__xor3_1", "ss_100C_1v60"),
            "build:liberty:sky130_fd_sc_hd__xor3_1/ss_100C_1v60/present");
}

TEST(WithholdingRow, OnlyTheNamedConfigurationsWithholdWhenNamesAreGiven) {
  const auto rows = dc::readPendingRows(
      "library_tt:liberty:sky130_fd_sc_hd__buf_1/tt_025C_1v80/present  own median past the bound\n"
      "build:liberty:sky130_fd_sc_hd__xor3_1/tt_025C_1v80/present  median past the bound\n");
  const std::vector<std::string> sample{"duty_corner", "build"}, library{"library_tt", "build"};
  EXPECT_EQ(dc::withholdingRow(rows, "sky130_fd_sc_hd__buf_1", "tt_025C_1v80", sample), "");
  EXPECT_EQ(dc::withholdingRow(rows, "sky130_fd_sc_hd__buf_1", "tt_025C_1v80", library),
            "library_tt:liberty:sky130_fd_sc_hd__buf_1/tt_025C_1v80/present");
  EXPECT_EQ(dc::withholdingRow(rows, "sky130_fd_sc_hd__xor3_1", "tt_025C_1v80", sample),
            "build:liberty:sky130_fd_sc_hd__xor3_1/tt_025C_1v80/present");
  EXPECT_EQ(dc::withholdingRow(rows, "sky130_fd_sc_hd__buf_1", "tt_025C_1v80", {"library"}), "");
}

TEST(WithholdingRow, OtherCornerCellBareRowOrLongerKeyDoNot) {
  const auto rows = dc::readPendingRows(
      "duty_corner:liberty:sky130_fd_sc_hd__fa_1/tt_025C_1v80/present  reason\n"
      "build:liberty:sky130_fd_sc_hd__fa_1/ss_100C_1v60/present\n"
      "a:b:liberty:sky130_fd_sc_hd__nand2_1/ss_100C_1v60/present  reason\n"
      "build:liberty:sky130_fd_sc_hd__fa_1x/ss_100C_1v60/present  reason\n");
  EXPECT_EQ(dc::withholdingRow(rows, "sky130_fd_sc_hd__fa_1", "ss_100C_1v60"), "");
  EXPECT_EQ(dc::withholdingRow(rows, "sky130_fd_sc_hd__nand2_1", "ss_100C_1v60"), "");
  EXPECT_EQ(dc::withholdingRow(rows, "sky130_fd_sc_hd__xor3_1", "tt_025C_1v80"), "");
}

TEST(LibraryNetlistKind, OneKindReadsAndNoneBothOrAnotherFail) {
  EXPECT_EQ(dc::libraryNetlistKind("/* netlist kind: extracted, x */\n/* netlist kind: extracted, y */\n", "t"),
            "extracted");
  EXPECT_EQ(dc::libraryNetlistKind("/* netlist kind: plain */\n", "t"), "plain");
  EXPECT_THROW(dc::libraryNetlistKind("library (x) {\n}\n", "t"), dc::LibertyError);
  EXPECT_THROW(dc::libraryNetlistKind("/* netlist kind: plain */\n/* netlist kind: extracted */\n", "t"),
               dc::LibertyError);
  EXPECT_THROW(dc::libraryNetlistKind("/* netlist kind: extracted */\n/* netlist kind: plain */\n", "t"),
               dc::LibertyError);
  EXPECT_THROW(dc::libraryNetlistKind("/* netlist kind: rc */\n", "t"), dc::LibertyError);
}
