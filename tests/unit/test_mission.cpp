#include "mission/mission.h"
#include "nbti/nbti.h"
#include "test_paths.h"

#include <gtest/gtest.h>

namespace {

std::string cases(const std::string& name) { return std::string(DC_SOURCE_DIR) + "/tests/cases/missions/" + name; }
std::string missions(const std::string& name) { return std::string(DC_SOURCE_DIR) + "/missions/" + name; }

}  // namespace

TEST(Mission, FreshCorner) {
  auto mission = dc::readMission(missions("tt_025C_1v80.toml"));
  EXPECT_EQ(mission.name, "tt_025C_1v80");
  EXPECT_EQ(mission.kind, dc::MissionKind::Fresh);
  EXPECT_EQ(dc::kitCornerName(mission.operating), "tt_025C_1v80");
  EXPECT_EQ(dc::pfetShift(mission, "X2"), 0.0);
  EXPECT_TRUE(mission.flags.empty());
}

TEST(Mission, WhatIfShiftInVolts) {
  auto mission = dc::readMission(missions("whatif_pfet_50mv.toml"));
  EXPECT_EQ(mission.name, "whatif_pfet_50mv");
  EXPECT_EQ(mission.kind, dc::MissionKind::WhatIf);
  EXPECT_DOUBLE_EQ(dc::pfetShift(mission, "X2"), 0.050);
}

TEST(Mission, KitCornerNames) {
  EXPECT_EQ(dc::kitCornerName({"ss", 1.6, -40}), "ss_n40C_1v60");
  EXPECT_EQ(dc::kitCornerName({"ff", 1.95, 100}), "ff_100C_1v95");
  EXPECT_EQ(dc::kitCornerName({"tt", 1.8, 25}), "tt_025C_1v80");
}

TEST(Mission, ExtrapolationFlagAtTheLimits) {
  EXPECT_FALSE(dc::isExtrapolated(125.0));
  EXPECT_FALSE(dc::isExtrapolated(-40.0));
  EXPECT_TRUE(dc::isExtrapolated(125.01));
  EXPECT_TRUE(dc::isExtrapolated(-40.01));
  EXPECT_TRUE(dc::readMission(cases("edge_operating.toml")).flags.empty());
  EXPECT_EQ(dc::readMission(cases("hot_operating.toml")).flags.size(), 1u);
}

TEST(Mission, MissingGarbledOrUnknownFails) {
  EXPECT_THROW(dc::readMission(cases("absent.toml")), dc::MissionError);
  EXPECT_THROW(dc::readMission(cases("garbled.toml")), dc::MissionError);
  EXPECT_THROW(dc::readMission(cases("unknown_key.toml")), dc::MissionError);
}

TEST(Mission, ValuesOutOfRangeFail) {
  const std::string operating = "\n[operating]\nprocess = \"tt\"\nvdd = 1.8\ntemp_c = 25\n";
  EXPECT_THROW(dc::parseMission("[shift]\npfet_mv = -1\n" + operating, "negative.toml"), dc::MissionError);
  EXPECT_THROW(dc::parseMission("[shift]\npfet_mv = 1000\n" + operating, "huge.toml"), dc::MissionError);
  EXPECT_NO_THROW(dc::parseMission("[shift]\npfet_mv = 999\n" + operating, "large.toml"));
  EXPECT_THROW(dc::parseMission("[stress]\nlifetime_years = -1\n" + operating, "past.toml"), dc::MissionError);
  EXPECT_THROW(dc::parseMission("[shift]\npfet_mv = 5\n[operating]\nprocess = \"xx\"\nvdd = 1.8\ntemp_c = 25\n",
                                "process.toml"),
               dc::MissionError);
}

TEST(Mission, NbtiMissionReadsItsProfileButAgesNothingYet) {
  const std::string operating = "[operating]\nprocess = \"tt\"\nvdd = 1.8\ntemp_c = 25\n";
  const std::string stress = "[stress]\nlifetime_years = 10\nvdd = 1.8\n";
  auto mission = dc::parseMission(stress + "[temperature]\nprofile = \"sinusoid\"\ntref_c = 25\ntmax_c = 125\n"
                                  "frequency_hz = 0.001\n" + operating, "hot_10y.toml");
  EXPECT_EQ(mission.kind, dc::MissionKind::Nbti);
  EXPECT_EQ(mission.profile.kind, dc::TemperatureProfile::Kind::Sinusoid);
  EXPECT_TRUE(mission.flags.empty());
  EXPECT_THROW(dc::pfetShift(mission, "X2"), dc::MissionError);

  auto hot = dc::parseMission(stress + "[temperature]\nprofile = \"sinusoid\"\ntref_c = 25\ntmax_c = 125.01\n"
                              "frequency_hz = 0.001\n" + operating, "hot.toml");
  EXPECT_EQ(hot.flags.size(), 1u);
  auto cold = dc::parseMission(stress + "[temperature]\nprofile = \"constant\"\ntemp_c = -40.01\n" + operating,
                               "cold.toml");
  EXPECT_EQ(cold.flags.size(), 1u);
  auto edge = dc::parseMission(stress + "[temperature]\nprofile = \"constant\"\ntemp_c = -40\n" + operating,
                               "edge.toml");
  EXPECT_TRUE(edge.flags.empty());
  EXPECT_THROW(dc::parseMission(stress + "[temperature]\nprofile = \"square\"\n" + operating, "square.toml"),
               dc::MissionError);
  EXPECT_THROW(dc::parseMission(stress + operating, "no_profile.toml"), dc::MissionError);
}

TEST(Mission, PinProbabilitiesFromDefaultAndCellTable) {
  auto mission = dc::readMission(cases("stress_review.toml"));
  auto mux = dc::pinProbabilities(mission, "sky130_fd_sc_hd__mux2i_2", {"A0", "A1", "S"});
  EXPECT_DOUBLE_EQ(mux.at("S"), 0.9);
  EXPECT_DOUBLE_EQ(mux.at("A0"), 0.5);
  auto other = dc::pinProbabilities(mission, "sky130_fd_sc_hd__a221oi_1", {"A1"});
  EXPECT_DOUBLE_EQ(other.at("A1"), 0.5);
  EXPECT_THROW(dc::pinProbabilities(mission, "sky130_fd_sc_hd__mux2i_2", {"A0", "A1"}), dc::MissionError);
}

TEST(Mission, ProbabilityOutsideZeroToOneFails) {
  const std::string head = "[shift]\npfet_mv = 5\n[operating]\nprocess = \"tt\"\nvdd = 1.8\ntemp_c = 25\n[probability]\n";
  EXPECT_NO_THROW(dc::parseMission(head + "default = 1\n", "one.toml"));
  EXPECT_THROW(dc::parseMission(head + "default = 1.01\n", "over.toml"), dc::MissionError);
  EXPECT_THROW(dc::parseMission(head + "cell = { A = -0.01 }\n", "under.toml"), dc::MissionError);
  EXPECT_THROW(dc::parseMission(head + "cell = 0.5\n", "flat.toml"), dc::MissionError);
}
