#include "mission/mission.h"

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

TEST(Mission, NbtiMissionWaitsForTheEngine) {
  const std::string text =
      "[stress]\nlifetime_years = 10\nvdd = 1.8\n[operating]\nprocess = \"tt\"\nvdd = 1.8\ntemp_c = 25\n";
  EXPECT_THROW(dc::parseMission(text, "hot_10y.toml"), dc::MissionError);
}
