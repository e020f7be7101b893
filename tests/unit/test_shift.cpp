#include "checks/shift.h"
#include "kit/kit.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <stdexcept>
#include <string>
#include <vector>

using namespace dc;

namespace {

// LIBRARY TEXT

const std::vector<double> kSlews{0.01, 0.5, 1.5};     // ns
const std::vector<double> kLoads{0.001, 0.01, 0.1};   // pF

std::string list(const std::vector<double>& values) {
  std::string out;
  char text[40];
  for (std::size_t k = 0; k < values.size(); ++k) {
    std::snprintf(text, sizeof text, "%.10g", values[k]);
    out += (k ? ", " : "") + std::string(text);
  }
  return out;
}

std::string tableText(const std::string& kind, const std::vector<double>& slews, const std::vector<double>& loads,
                      const std::vector<double>& values) {
  std::string out = kind + " (\"del_1_7_7\") {\n  index_1(\"" + list(slews) + "\");\n  index_2(\"" + list(loads) +
                    "\");\n  values(";
  for (std::size_t i = 0; i < slews.size(); ++i) {
    std::vector<double> row(values.begin() + i * loads.size(), values.begin() + (i + 1) * loads.size());
    out += (i ? ", " : "") + std::string("\"") + list(row) + "\"";
  }
  return out + ");\n}\n";
}

std::string timingText(const std::string& related, const std::string& sense, const std::string& tables) {
  return "timing () {\n related_pin : \"" + related + "\";\n timing_sense : \"" + sense +
         "\";\n timing_type : \"combinational\";\n" + tables + "}\n";
}

std::string cellText(const std::string& cell, const std::string& pin, const std::string& timings) {
  return "cell (\"" + cell + "\") {\n pin (\"A\") { direction : \"input\"; }\n pin (\"" + pin +
         "\") {\n  direction : \"output\";\n" + timings + " }\n}\n";
}

struct Header {
  std::string timeUnit = "1ns";
  std::string voltage = "1.8";
  std::string capacitiveUnit = "1.0000000000, \"pf\"";
};

LibertyGroup library(const std::string& cells, const Header& header = Header{}) {
  return parseLiberty("library (\"twin\") {\n time_unit : \"" + header.timeUnit +
                          "\";\n capacitive_load_unit(" + header.capacitiveUnit + ");\n nom_process : 1.0;\n"
                          " nom_temperature : 25.0;\n nom_voltage : " + header.voltage + ";\n" + cells + "}\n",
                      "test library");
}

// SHIPPED CELLS

KitTiming shippedTiming(const std::string& related, const std::string& sense) {
  KitTiming timing;
  timing.relatedPin = related;
  timing.timingSense = sense;
  timing.timingType = "combinational";
  timing.tableTemplate = "del_1_7_7";
  timing.index1 = kSlews;
  timing.index2 = kLoads;
  return timing;
}

// One stage: A drives Y's pfet
ShiftCell inverter() {
  ShiftCell cell;
  cell.shipped.name = "cell_inv";
  cell.shipped.pins = {KitPin{"A", "input", "", "", {}},
                       KitPin{"Y", "output", "!A", "", {shippedTiming("A", "negative_unate")}}};
  cell.subckt = parseSubckt(".subckt cell_inv A VGND VNB VPB VPWR Y\n"
                            "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"
                            "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n.ends\n",
                            "cell_inv", "inverter");
  return cell;
}

// Two stages: A drives only the first
ShiftCell buffer() {
  ShiftCell cell;
  cell.shipped.name = "cell_buf";
  cell.shipped.pins = {KitPin{"A", "input", "", "", {}},
                       KitPin{"X", "output", "A", "", {shippedTiming("A", "positive_unate")}}};
  cell.subckt = parseSubckt(".subckt cell_buf A VGND VNB VPB VPWR X\n"
                            "X0 VGND mid X VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u\n"
                            "X1 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u\n"
                            "X2 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u\n"
                            "X3 VPWR mid X VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u\n.ends\n",
                            "cell_buf", "buffer");
  return cell;
}

// The cell's first arc with these cell_rise values; cell_fall holds other numbers so a mix-up shows
std::string oneArcCell(const ShiftCell& cell, const std::vector<double>& rise) {
  const KitPin& pin = cell.shipped.pins[1];
  const KitTiming& timing = pin.timing[0];
  std::vector<double> fall(rise.size(), 10.0);
  return cellText(cell.shipped.name, pin.name,
                  timingText(timing.relatedPin, timing.timingSense,
                             tableText("cell_rise", timing.index1, timing.index2, rise) +
                                 tableText("cell_fall", timing.index1, timing.index2, fall)));
}

// cell_inv with cell_rise only, on any grid
std::string inverterText(const std::vector<double>& slews, const std::vector<double>& loads,
                         const std::vector<double>& rise, const std::string& sense = "negative_unate") {
  return cellText("cell_inv", "Y", timingText("A", sense, tableText("cell_rise", slews, loads, rise)));
}

std::vector<double> flat(double value) { return std::vector<double>(kSlews.size() * kLoads.size(), value); }

// Aged values that give these ratios in ns: fresh + ratio * max(5 % of fresh, 2 ps)
std::vector<double> agedFor(const std::vector<double>& fresh, const std::vector<double>& ratios) {
  std::vector<double> aged;
  for (std::size_t k = 0; k < fresh.size(); ++k)
    aged.push_back(fresh[k] + ratios[k] * std::max(0.05 * fresh[k], 0.002));
  return aged;
}

ShiftOptions options(const std::string& pending = "") {
  return ShiftOptions{"whatif", "whatif_fresh", "aged.lib", "fresh.lib", pending, {}};
}

ShiftResult runOne(const ShiftCell& cell, const std::vector<double>& fresh, const std::vector<double>& aged,
                   const std::string& pending = "") {
  return checkShift(library(oneArcCell(cell, aged)), library(oneArcCell(cell, fresh)), {cell}, options(pending));
}

// Ratios of 3 everywhere but one point, row-major over slew then load
std::vector<double> threeExcept(std::size_t at, double ratio) {
  std::vector<double> ratios(9, 3.0);
  ratios[at] = ratio;
  return ratios;
}

std::string requiredEnv(const char* name) {
  const char* value = std::getenv(name);
  if (!value || !*value)
    throw std::runtime_error(std::string(name) +
                             " is not set: the stage tests read sky130_fd_sc_hd from $PDK_ROOT/$PDK");
  return value;
}

KitSubckt kitSubckt(const std::string& cell) {
  static const KitPaths paths = findKit("sky130_fd_sc_hd", requiredEnv("PDK_ROOT"), requiredEnv("PDK"));
  return readSubckt(paths.spice, "sky130_fd_sc_hd__" + cell);
}

}  // namespace

// MEDIAN

TEST(ShiftMedian, MustExceedTwo) {
  auto fresh = flat(0.1);
  auto result = runOne(inverter(), fresh, agedFor(fresh, {1, 1, 1, 1, 2.01, 3, 3, 3, 3}));
  ASSERT_EQ(result.arcs.size(), 1u);
  EXPECT_NEAR(result.arcs[0].median, 2.01, 1e-6);
  EXPECT_TRUE(result.passed());

  result = runOne(inverter(), fresh, agedFor(fresh, {3, 3, 3, 3, 1.99, 1, 1, 1, 1}));
  EXPECT_NEAR(result.arcs[0].median, 1.99, 1e-6);
  EXPECT_FALSE(result.arcs[0].medianMet);
  EXPECT_FALSE(result.passed());
}

TEST(ShiftMedian, HandWorkedEvenCount) {
  // Two slews by two loads, negative_unate arc; fresh and aged in ns, tolerance max(5 %, 0.002):
  //   0.100 -> 0.112  tolerance 0.005  ratio 0.012 / 0.005 = 2.4
  //   0.200 -> 0.230  tolerance 0.010  ratio 0.030 / 0.010 = 3.0
  //   0.040 -> 0.046  tolerance 0.002  ratio 0.006 / 0.002 = 3.0
  //   0.020 -> 0.025  tolerance 0.002  ratio 0.005 / 0.002 = 2.5  (5 % would be 0.001)
  // Sorted 2.4, 2.5, 3.0, 3.0, so the median is (2.5 + 3.0) / 2 = 2.75.
  // The positive_unate arc from the same pin and the cell_fall tables hold other numbers.
  std::vector<double> slews{0.01, 0.5}, loads{0.001, 0.01};
  KitTiming negative = shippedTiming("A", "negative_unate"), positive = shippedTiming("A", "positive_unate");
  for (KitTiming* timing : {&negative, &positive}) {
    timing->index1 = slews;
    timing->index2 = loads;
  }
  ShiftCell cell = inverter();
  cell.shipped.pins[1].timing = {positive, negative};

  auto text = [&](const std::vector<double>& rise) {
    return cellText("cell_inv", "Y",
                    timingText("A", "positive_unate",
                               tableText("cell_rise", slews, loads, {1.0, 1.0, 1.0, 1.0}) +
                                   tableText("cell_fall", slews, loads, {2, 2, 2, 2})) +
                        timingText("A", "negative_unate",
                                   tableText("cell_fall", slews, loads, {5, 5, 5, 5}) +
                                       tableText("cell_rise", slews, loads, rise)));
  };
  auto result = checkShift(library(text({0.112, 0.230, 0.046, 0.025})), library(text({0.100, 0.200, 0.040, 0.020})),
                           {cell}, options("build:check:shift:whatif/cell_inv/A/Y/positive_unate  flat test table\n"));
  ASSERT_EQ(result.arcs.size(), 2u);
  EXPECT_EQ(result.arcs[1].sense, "negative_unate");
  EXPECT_EQ(result.arcs[1].points, 4u);
  EXPECT_NEAR(result.arcs[1].median, 2.75, 1e-9);
  EXPECT_NEAR(result.arcs[1].least, 2.4, 1e-9);
  EXPECT_NEAR(result.arcs[0].median, 0.0, 1e-12);
  EXPECT_TRUE(result.arcs[0].listed);
  EXPECT_TRUE(result.passed());
}

TEST(ShiftMedian, TwoPicosecondFloor) {
  // fresh 0.030 ns: 5 % is 0.0015, below the floor, so the tolerance is 0.002 and
  // aged 0.0339 gives (0.0339 - 0.030) / 0.002 = 1.95, a miss, where 5 % would give 2.6
  auto result = runOne(inverter(), flat(0.030), flat(0.0339));
  EXPECT_NEAR(result.arcs[0].median, 1.95, 1e-9);
  EXPECT_FALSE(result.arcs[0].medianMet);

  // The same in ps: 30 -> 34.5 over a 2 ps floor is 2.25, and slews are read in ps
  ShiftCell cell = inverter();
  Header ps;
  ps.timeUnit = "1ps";
  auto inPs = [&](double value) {
    std::vector<double> slews;
    for (double slew : kSlews) slews.push_back(slew * 1000);
    return inverterText(slews, kLoads, flat(value));
  };
  result = checkShift(library(inPs(34.5), ps), library(inPs(30), ps), {cell}, options());
  EXPECT_NEAR(result.arcs[0].median, 2.25, 1e-9);
  EXPECT_DOUBLE_EQ(result.arcs[0].leastSlew, 0.01);   // reported in ns
  EXPECT_TRUE(result.passed());
}

TEST(ShiftMedian, ExactlyTwoIsAMissAndExactlyMinusOnePasses) {
  // In ps the floor is exactly 2: fresh 20 gives 5 % = 1, so 20 -> 24 is a ratio of exactly 2
  // and 20 -> 18 exactly -1
  ShiftCell cell = inverter();
  Header ps;
  ps.timeUnit = "1ps";
  std::vector<double> slews;
  for (double slew : kSlews) slews.push_back(slew * 1000);
  auto text = [&](const std::vector<double>& values) {
    return inverterText(slews, kLoads, values);
  };
  auto result = checkShift(library(text(flat(24)), ps), library(text(flat(20)), ps), {cell}, options());
  EXPECT_EQ(result.arcs[0].median, 2.0);
  EXPECT_FALSE(result.arcs[0].medianMet);

  auto aged = flat(26);
  aged[8] = 18;
  result = checkShift(library(text(aged), ps), library(text(flat(20)), ps), {cell}, options());
  EXPECT_EQ(result.arcs[0].limitLeast, -1.0);
  EXPECT_TRUE(result.arcs[0].noFasterMet);
  EXPECT_TRUE(result.passed());
}

// NO-FASTER LIMIT

TEST(ShiftNoFaster, JustPastOneToleranceOnDirectArcFails) {
  auto fresh = flat(0.1);
  auto result = runOne(inverter(), fresh, agedFor(fresh, threeExcept(8, -1.01)));   // slowest slew, heaviest load
  EXPECT_TRUE(result.arcs[0].everyPoint);
  EXPECT_TRUE(result.arcs[0].medianMet);
  EXPECT_FALSE(result.arcs[0].noFasterMet);
  EXPECT_NEAR(result.arcs[0].limitLeast, -1.01, 1e-6);
  EXPECT_FALSE(result.passed());
}

TEST(ShiftNoFaster, SlowSlewOnTwoStageArcPasses) {
  auto fresh = flat(0.1);
  auto result = runOne(buffer(), fresh, agedFor(fresh, threeExcept(8, -1.01)));
  EXPECT_FALSE(result.arcs[0].everyPoint);
  EXPECT_NEAR(result.arcs[0].least, -1.01, 1e-6);
  EXPECT_NEAR(result.arcs[0].limitLeast, 3.0, 1e-6);
  EXPECT_TRUE(result.passed());
}

TEST(ShiftNoFaster, FastestSlewOnTwoStageArcFails) {
  auto fresh = flat(0.1);
  auto result = runOne(buffer(), fresh, agedFor(fresh, threeExcept(2, -1.01)));   // fastest slew, heaviest load
  EXPECT_FALSE(result.arcs[0].noFasterMet);
  EXPECT_DOUBLE_EQ(result.arcs[0].limitSlew, 0.01);
  EXPECT_DOUBLE_EQ(result.arcs[0].limitLoad, 0.1);
  EXPECT_FALSE(result.passed());
}

TEST(ShiftNoFaster, JustInsideOneTolerancePasses) {
  auto fresh = flat(0.1);
  EXPECT_TRUE(runOne(inverter(), fresh, agedFor(fresh, threeExcept(8, -0.99))).passed());
  EXPECT_TRUE(runOne(buffer(), fresh, agedFor(fresh, threeExcept(0, -0.99))).passed());
}

// LEAST RATIO

TEST(ShiftLeast, RightValueAndPlaceInBothOrders) {
  auto fresh = flat(0.1);
  auto ratios = threeExcept(0, 2.5);
  ratios[8] = 2.7;
  auto result = runOne(inverter(), fresh, agedFor(fresh, ratios));
  EXPECT_NEAR(result.arcs[0].least, 2.5, 1e-6);
  EXPECT_DOUBLE_EQ(result.arcs[0].leastSlew, 0.01);
  EXPECT_DOUBLE_EQ(result.arcs[0].leastLoad, 0.001);

  ratios = threeExcept(0, 2.7);
  ratios[8] = 2.5;
  result = runOne(inverter(), fresh, agedFor(fresh, ratios));
  EXPECT_NEAR(result.arcs[0].least, 2.5, 1e-6);
  EXPECT_DOUBLE_EQ(result.arcs[0].leastSlew, 1.5);
  EXPECT_DOUBLE_EQ(result.arcs[0].leastLoad, 0.1);
}

// INPUTS THAT MUST FAIL

TEST(ShiftInputs, SwappedLibrariesFail) {
  ShiftCell cell = inverter();
  auto fresh = flat(0.1);
  LibertyGroup aged = library(oneArcCell(cell, agedFor(fresh, flat(3))));
  auto result = checkShift(library(oneArcCell(cell, fresh)), aged, {cell}, options());
  EXPECT_LT(result.arcs[0].median, 0);
  EXPECT_FALSE(result.passed());
}

TEST(ShiftInputs, MissingTableOrArcThrows) {
  ShiftCell cell = inverter();
  LibertyGroup fresh = library(oneArcCell(cell, flat(0.1)));
  std::string noRise = cellText("cell_inv", "Y",
                                timingText("A", "negative_unate", tableText("cell_fall", kSlews, kLoads, flat(0.2))));
  EXPECT_THROW(checkShift(library(noRise), fresh, {cell}, options()), ShiftCheckError);

  std::string otherSense = inverterText(kSlews, kLoads, flat(0.2), "positive_unate");
  EXPECT_THROW(checkShift(library(otherSense), fresh, {cell}, options()), ShiftCheckError);

  std::string arc = timingText("A", "negative_unate", tableText("cell_rise", kSlews, kLoads, flat(0.2)));
  std::string twice = cellText("cell_inv", "Y", arc + arc);
  EXPECT_THROW(checkShift(library(twice), fresh, {cell}, options()), ShiftCheckError);
}

TEST(ShiftInputs, MissingCellThrowsWithoutItsRow) {
  ShiftCell cell = inverter();
  LibertyGroup fresh = library(oneArcCell(cell, flat(0.1)));
  LibertyGroup empty = library("");
  EXPECT_THROW(checkShift(empty, fresh, {cell}, options()), ShiftCheckError);
  // A row for the other corner, or a bare key, excuses nothing
  EXPECT_THROW(checkShift(empty, fresh, {cell}, options("duty_corner:liberty:cell_inv/whatif_fresh/present  x\n")),
               ShiftCheckError);
  EXPECT_THROW(checkShift(empty, fresh, {cell}, options("duty_corner:liberty:cell_inv/whatif/present\n")),
               ShiftCheckError);
  EXPECT_THROW(checkShift(fresh, empty, {cell}, options("duty_corner:liberty:cell_inv/whatif/present  x\n")),
               ShiftCheckError);
}

TEST(ShiftInputs, MissingCellWithItsRowIsLeftOut) {
  ShiftCell absent = inverter(), present = buffer();
  auto fresh = flat(0.1);
  LibertyGroup agedLibrary = library(oneArcCell(present, agedFor(fresh, flat(3))));
  LibertyGroup freshLibrary = library(oneArcCell(absent, fresh) + oneArcCell(present, fresh));
  // The arc row of a left-out cell is not stale
  auto result = checkShift(agedLibrary, freshLibrary, {absent, present},
                           options("duty_corner:liberty:cell_inv/whatif/present  delay d_3 did not cross\n"
                                   "build:check:shift:whatif/cell_inv/A/Y/negative_unate  waits for the cell\n"));
  EXPECT_EQ(result.leftOut, std::vector<std::string>{"cell_inv"});
  ASSERT_EQ(result.arcs.size(), 1u);
  EXPECT_EQ(result.arcs[0].cell, "cell_buf");
  EXPECT_TRUE(result.passed());

  // The project's own row serves as well
  result = checkShift(agedLibrary, freshLibrary, {absent, present},
                      options("build:liberty:cell_inv/whatif/present  delay between points -6.7 %\n"));
  EXPECT_EQ(result.leftOut, std::vector<std::string>{"cell_inv"});
  EXPECT_TRUE(result.passed());

  // Nothing compared is no pass
  result = checkShift(library(""), freshLibrary, {absent},
                      options("duty_corner:liberty:cell_inv/whatif/present  delay d_3 did not cross\n"));
  EXPECT_FALSE(result.passed());
}

// A row of a configuration outside the names excuses nothing
TEST(ShiftInputs, RowOfAnotherConfigurationDoesNotExcuse) {
  ShiftCell absent = inverter(), present = buffer();
  auto fresh = flat(0.1);
  LibertyGroup agedLibrary = library(oneArcCell(present, agedFor(fresh, flat(3))));
  LibertyGroup freshLibrary = library(oneArcCell(absent, fresh) + oneArcCell(present, fresh));
  ShiftOptions sample = options("library_nbti:liberty:cell_inv/whatif/present  own median past the bound\n");
  sample.pendingNames = {"duty_corner", "build"};
  EXPECT_THROW(checkShift(agedLibrary, freshLibrary, {absent, present}, sample), ShiftCheckError);
  ShiftOptions whole = sample;
  whole.pendingNames = {"library_nbti", "build"};
  auto result = checkShift(agedLibrary, freshLibrary, {absent, present}, whole);
  EXPECT_EQ(result.leftOut, std::vector<std::string>{"cell_inv"});
  EXPECT_TRUE(result.passed());
}

TEST(ShiftInputs, GarbledLibraryThrows) {
  ShiftCell cell = inverter();
  LibertyGroup fresh = library(oneArcCell(cell, flat(0.1)));
  EXPECT_THROW(library(oneArcCell(cell, flat(0.1)) + "cell (\"broken\") {\n"), KitError);

  std::string shortRow = oneArcCell(cell, flat(0.2));
  shortRow.replace(shortRow.find("\"0.2, 0.2, 0.2\""), 15, "\"0.2, 0.2\"");
  EXPECT_THROW(checkShift(library(shortRow), fresh, {cell}, options()), ShiftCheckError);

  std::string badNumber = oneArcCell(cell, flat(0.2));
  badNumber.replace(badNumber.find("0.2,"), 3, "0.x");
  EXPECT_THROW(checkShift(library(badNumber), fresh, {cell}, options()), ShiftCheckError);

  // Every shipped slew is there, but out of order
  std::string unordered = oneArcCell(cell, flat(0.2));
  unordered.replace(unordered.find("0.01, 0.5, 1.5"), 14, "0.5, 0.01, 1.5");
  EXPECT_THROW(checkShift(library(unordered), fresh, {cell}, options()), ShiftCheckError);
}

TEST(ShiftInputs, LibrariesThatAreNotTwinsThrow) {
  ShiftCell cell = inverter();
  std::string text = oneArcCell(cell, flat(0.1));
  Header lower;
  lower.voltage = "1.62";
  EXPECT_THROW(checkShift(library(text, lower), library(text), {cell}, options()), ShiftCheckError);
}

TEST(ShiftInputs, UnknownOrMixedUnitsThrow) {
  ShiftCell cell = inverter();
  std::string text = oneArcCell(cell, flat(0.1));
  Header us, ps, femto;
  us.timeUnit = "1us";
  ps.timeUnit = "1ps";
  femto.capacitiveUnit = "1, \"ff\"";
  EXPECT_THROW(checkShift(library(text, us), library(text, us), {cell}, options()), ShiftCheckError);
  // The same numbers under 1ps and 1ns, so only the units tell them apart
  std::vector<double> slewsPs;
  for (double slew : kSlews) slewsPs.push_back(slew * 1000);
  std::string textPs = inverterText(slewsPs, kLoads, flat(100));
  EXPECT_THROW(checkShift(library(textPs, ps), library(textPs), {cell}, options()), ShiftCheckError);
  EXPECT_THROW(checkShift(library(text, femto), library(text), {cell}, options()), ShiftCheckError);
  EXPECT_THROW(checkShift(library(text), library(text, femto), {cell}, options()), ShiftCheckError);
}

TEST(ShiftInputs, FreshValueNotAboveZeroThrows) {
  ShiftCell cell = inverter();
  auto fresh = flat(0.1);
  fresh[4] = 0;
  EXPECT_THROW(runOne(cell, fresh, flat(0.2)), ShiftCheckError);
}

TEST(ShiftInputs, NoCellsOrNoCornerThrows) {
  ShiftCell cell = inverter();
  LibertyGroup twin = library(oneArcCell(cell, flat(0.1)));
  EXPECT_THROW(checkShift(twin, twin, {}, options()), ShiftCheckError);
  ShiftOptions unnamed = options();
  unnamed.agedCorner.clear();
  EXPECT_THROW(checkShift(twin, twin, {cell}, unnamed), ShiftCheckError);
}

// REFINED TABLES

TEST(ShiftRefined, ComparesShippedPointsOnly) {
  // An added slew and load whose aged values are far faster; only the 9 shipped points count
  std::vector<double> slews{0.01, 0.2, 0.5, 1.5}, loads{0.001, 0.005, 0.01, 0.1};
  auto values = [&](bool aged) {
    std::vector<double> out;
    for (double slew : slews)
      for (double load : loads) {
        bool shipped = std::count(kSlews.begin(), kSlews.end(), slew) && std::count(kLoads.begin(), kLoads.end(), load);
        out.push_back(!aged ? 0.1 : shipped ? 0.115 : 0.01);
      }
    return out;
  };
  auto text = [&](bool aged) {
    return inverterText(slews, loads, values(aged));
  };
  auto result = checkShift(library(text(true)), library(text(false)), {inverter()}, options());
  EXPECT_EQ(result.arcs[0].points, 9u);
  EXPECT_NEAR(result.arcs[0].least, 3.0, 1e-6);
  EXPECT_TRUE(result.passed());
}

TEST(ShiftRefined, ShippedPointAbsentThrows) {
  std::vector<double> slews{0.01, 0.2, 1.5};   // lacks the shipped 0.5
  std::string text = inverterText(slews, kLoads, flat(0.1));
  ShiftCell cell = inverter();
  EXPECT_THROW(checkShift(library(text), library(oneArcCell(cell, flat(0.1))), {cell}, options()), ShiftCheckError);
  EXPECT_THROW(checkShift(library(oneArcCell(cell, flat(0.1))), library(text), {cell}, options()), ShiftCheckError);
}

// PENDING ROWS

TEST(ShiftPending, MissWithItsRowIsListed) {
  auto fresh = flat(0.1);
  auto result = runOne(inverter(), fresh, agedFor(fresh, flat(1.5)),
                       "# misses\n\nbuild:check:shift:whatif/cell_inv/A/Y/negative_unate  field factor under review\n");
  EXPECT_TRUE(result.arcs[0].listed);
  EXPECT_EQ(result.arcs[0].reason, "field factor under review");
  EXPECT_TRUE(result.passed());
}

TEST(ShiftPending, MissWithoutItsRowFails) {
  auto fresh = flat(0.1);
  // The row of another corner, another sense, or a bare key does not list the miss
  for (const char* pending : {"build:check:shift:other/cell_inv/A/Y/negative_unate  other corner\n",
                              "build:check:shift:whatif/cell_inv/A/Y/positive_unate  other sense\n",
                              "build:check:shift:whatif/cell_inv/A/Y/negative_unate\n"}) {
    auto result = runOne(inverter(), fresh, agedFor(fresh, flat(1.5)), pending);
    EXPECT_FALSE(result.arcs[0].listed) << pending;
    EXPECT_FALSE(result.passed()) << pending;
  }
}

TEST(ShiftPending, StaleRowFails) {
  auto fresh = flat(0.1);
  auto aged = agedFor(fresh, flat(3));
  auto result = runOne(inverter(), fresh, aged, "build:check:shift:whatif/cell_inv/A/Y/negative_unate  was slow\n");
  EXPECT_TRUE(result.arcs[0].met());
  ASSERT_EQ(result.failures.size(), 1u);
  EXPECT_NE(result.failures[0].find("stale"), std::string::npos);

  result = runOne(inverter(), fresh, aged, "build:check:shift:whatif/cell_nand/A/Y/negative_unate  no such cell\n");
  EXPECT_FALSE(result.passed());

  // A bare key is no row, and the list must not hold it either
  result = runOne(inverter(), fresh, aged, "build:check:shift:whatif/cell_inv/A/Y/negative_unate\n");
  EXPECT_FALSE(result.passed());
}

// OUTPUT STAGE

TEST(ShiftStage, RealKitCells) {
  KitSubckt a221oi = kitSubckt("a221oi_1");
  for (const char* input : {"A1", "A2", "B1", "B2", "C1"}) EXPECT_TRUE(drivesOutputStage(a221oi, input, "Y")) << input;
  KitSubckt clkinv = kitSubckt("clkinv_8");
  EXPECT_TRUE(drivesOutputStage(clkinv, "A", "Y"));
  // X's pfet sits on VPWR, and the walk must not go on through VPWR to the first stage
  KitSubckt buf = kitSubckt("buf_1");
  EXPECT_FALSE(drivesOutputStage(buf, "A", "X"));
}

TEST(ShiftStage, UnknownPortThrows) {
  EXPECT_THROW(drivesOutputStage(inverter().subckt, "B", "Y"), ShiftCheckError);
  EXPECT_THROW(drivesOutputStage(inverter().subckt, "A", "X"), ShiftCheckError);
}

// REPORT

TEST(ShiftReport, NamesLibrariesCommandAndVerdicts) {
  auto fresh = flat(0.1);
  ShiftCell cell = buffer();
  auto result = runOne(cell, fresh, agedFor(fresh, flat(1.5)),
                       "build:check:shift:whatif/cell_buf/A/X/positive_unate  slow | fast\n");
  std::string report = shiftReport(result, options(), "duty-corner shift --aged aged.lib --fresh fresh.lib");
  EXPECT_NE(report.find("aged.lib"), std::string::npos);
  EXPECT_NE(report.find("fresh.lib"), std::string::npos);
  EXPECT_NE(report.find("`duty-corner shift --aged aged.lib --fresh fresh.lib`"), std::string::npos);
  EXPECT_NE(report.find("field factor"), std::string::npos);
  const std::string row = "| cell_buf | A to X, positive_unate | 9 | 1.50 | 1.50 | 0.01, 0.001 | fastest slew | "
                          "listed miss (slow \\| fast)";
  EXPECT_NE(report.find(row), std::string::npos) << report;
  EXPECT_NE(report.find("The check passes"), std::string::npos);
}
