// Rule table tests
#include "harness.hpp"

#include "tech/rules.hpp"

#include <filesystem>
#include <fstream>
#include <utility>
#include <vector>

#include <unistd.h>

using namespace acs;

namespace {

const std::string kTable = std::string(ACS_SOURCE_DIR) + "/tech/sg13g2.rules";

}  // namespace

TEST(kit_table_has_every_rule) {
    tech::RuleTable rules = tech::RuleTable::load(kTable);

    // Expect each rule the layout generator uses, with its section
    const std::vector<std::pair<std::string, std::string>> expected{
        {"Act.a", "5.5"},   {"Act.b", "5.5"},   {"Gat.a", "5.8"},    {"Gat.b", "5.8"},    {"Gat.c", "5.8"},
        {"Gat.d", "5.8"},   {"Cnt.a", "5.14"},  {"Cnt.b", "5.14"},   {"Cnt.c", "5.14"},   {"Cnt.d", "5.14"},
        {"Cnt.e", "5.14"},  {"Cnt.f", "5.14"},  {"M1.a", "5.16"},    {"M1.b", "5.16"},    {"M1.c1", "5.16"},
        {"M1.d", "5.16"},   {"M1.e", "5.16"},   {"M2.a", "5.17"},    {"M2.b", "5.17"},    {"M2.c", "5.17"},
        {"M2.c1", "5.17"},  {"M2.d", "5.17"},   {"M2.e", "5.17"},    {"M3.a", "5.17"},    {"M3.b", "5.17"},
        {"M3.c", "5.17"},   {"M3.c1", "5.17"},  {"M3.d", "5.17"},    {"M3.e", "5.17"},    {"M4.a", "5.17"},
        {"M4.b", "5.17"},   {"M4.c", "5.17"},   {"M4.c1", "5.17"},   {"M4.d", "5.17"},    {"M4.e", "5.17"},
        {"M5.a", "5.17"},   {"M5.b", "5.17"},   {"M5.c", "5.17"},    {"M5.c1", "5.17"},   {"M5.d", "5.17"},
        {"M5.e", "5.17"},   {"V1.a", "5.19"},   {"V1.b", "5.19"},    {"V1.c", "5.19"},    {"V1.c1", "5.19"},
        {"V2.a", "5.20"},   {"V2.b", "5.20"},   {"V2.c", "5.20"},    {"V3.a", "5.20"},    {"V3.b", "5.20"},
        {"V3.c", "5.20"},   {"V4.a", "5.20"},   {"V4.b", "5.20"},    {"V4.c", "5.20"},    {"pSD.a", "5.10"},
        {"pSD.b", "5.10"},  {"pSD.c1", "5.10"}, {"pSD.d", "5.10"},   {"pSD.j", "5.10"},   {"NW.b", "5.1"},
        {"LU.b", "7.2"},    {"LU.d1", "7.2"},   {"npnG2.c", "6.1"}, {"npnG2.d", "6.1"},  {"npnG2.d1", "6.1"}, {"npnG2.e", "6.1"},
        {"TGO.a", "5.7"},   {"TGO.b", "5.7"},   {"TGO.c", "5.7"},    {"TGO.d", "5.7"},    {"TGO.e", "5.7"},
        {"TGO.f", "5.7"},   {"Gat.a3", "5.8"},  {"Gat.b1", "5.8"},   {"pSD.j1", "5.10"},
    };
    for (const auto& [name, section] : expected) {
        CHECK(rules.has(name));
        if (rules.has(name))
            CHECK(rules.rule(name).section == section);
    }
    CHECK(rules.size() >= expected.size());

    // Spot-check values in nanometres
    CHECK(rules["Act.b"] == 210);
    CHECK(rules["Gat.a"] == 130);
    CHECK(rules["Cnt.a"] == 160);
    CHECK(rules["M2.c"] == 5);
    CHECK(rules["LU.b"] == 20000);
    CHECK(rules["LU.d1"] == 6000);
    CHECK(rules["npnG2.c"] == 200);
    CHECK(rules["npnG2.d"] == 1210);
    CHECK(rules["npnG2.d1"] == 900);
    CHECK(rules["npnG2.e"] == 270);
    CHECK(rules["TGO.a"] == 270);
    CHECK(rules["TGO.c"] == 340);
    CHECK(rules["TGO.e"] == 860);
    CHECK(rules["Gat.a3"] == 450);
    CHECK(rules["pSD.j1"] == 400);
    CHECK(!rules.rule("Act.b").area);

    // Hold area rules in square nanometres
    CHECK(rules.rule("M1.d").area);
    CHECK(rules["M1.d"] == 90000);
    CHECK(rules["M2.d"] == 144000);
}

TEST(missing_rule_throws_naming_it) {
    tech::RuleTable rules = tech::RuleTable::load(kTable);
    CHECK(!rules.has("Act.zz"));
    CHECK_THROWS_WITH(rules.rule("Act.zz"), "Act.zz");
    CHECK_THROWS_WITH(rules["Act.zz"], "Act.zz");
}

TEST(unreadable_table_throws) {
    std::string path = std::string(ACS_SOURCE_DIR) + "/tech/nokit.rules";
    CHECK_THROWS_WITH(tech::RuleTable::load(path), "nokit.rules");
    CHECK_THROWS_WITH(tech::RuleTable::load(std::string(ACS_SOURCE_DIR) + "/tech"), "it is a folder");

    // Refuse a table of comments alone
    const std::string empty = (std::filesystem::temp_directory_path() / ("acs_unit_empty_" + std::to_string(getpid()) + ".rules")).string();
    std::ofstream(empty) << "# no rules\n";
    CHECK_THROWS_WITH(tech::RuleTable::load(empty), "holds no rules");
    std::filesystem::remove(empty);
}

TEST(parse_comments_and_spacing) {
    tech::RuleTable rules = tech::RuleTable::parse(
        "# title\n"
        "\n"
        "Act.a\t0.15 5.5   # width\n"
        "   Act.b 0.21\t5.5\n"
        "Act.d 0.122um2 5.5\n",
        "inline.rules");
    CHECK(rules.size() == 3);
    CHECK(rules["Act.a"] == 150);
    CHECK(rules["Act.b"] == 210);
    CHECK(rules["Act.d"] == 122000);
    CHECK(rules.rule("Act.d").area);
}

TEST(garbled_tables_throw) {
    // Reject a value that is not a number
    CHECK_THROWS_WITH(tech::RuleTable::parse("Act.a 0.15 5.5\nAct.b 0.2x 5.5\n", "bad.rules"),
                      "bad.rules:2:");
    CHECK_THROWS_WITH(tech::RuleTable::parse("Act.b wide 5.5\n", "bad.rules"), "not a number");
    CHECK_THROWS_WITH(tech::RuleTable::parse("Act.b 0x10 5.5\n", "bad.rules"), "not a number");

    // Reject a rule missing its section, and one with a field too many
    CHECK_THROWS_WITH(tech::RuleTable::parse("Act.a 0.15 5.5\n\nAct.b 0.21\n", "bad.rules"), "bad.rules:3:");
    CHECK_THROWS_WITH(tech::RuleTable::parse("Act.b 0.21 5.5 extra\n", "bad.rules"), "4 fields");
    CHECK_THROWS_WITH(tech::RuleTable::parse("Act.b 0.21 five\n", "bad.rules"), "section");

    // Reject values off the grid or below zero
    CHECK_THROWS_WITH(tech::RuleTable::parse("Act.b 0.212 5.5\n", "bad.rules"), "bad.rules:1: value '0.212'");
    CHECK_THROWS_WITH(tech::RuleTable::parse("Act.b 0.2105 5.5\n", "bad.rules"), "grid");
    CHECK_THROWS_WITH(tech::RuleTable::parse("M2.d 0.14401um2 5.17\n", "bad.rules"), "grid");
    CHECK_THROWS_WITH(tech::RuleTable::parse("Act.b -0.21 5.5\n", "bad.rules"), "negative");

    // Reject a duplicate name and say where the first one is
    CHECK_THROWS_WITH(tech::RuleTable::parse("Act.b 0.21 5.5\nAct.a 0.15 5.5\nAct.b 0.21 5.5\n", "bad.rules"),
                      "bad.rules:3: duplicate rule Act.b (first defined on line 1)");
}

TEST(grid_values_one_step_apart) {
    // Accept grid values either side of a rule value
    tech::RuleTable rules = tech::RuleTable::parse("Low 0.205 5.5\nHigh 0.215 5.5\nArea 0.144025um2 5.17\n", "steps.rules");
    CHECK(rules["Low"] == 205);
    CHECK(rules["High"] == 215);
    CHECK(rules["Area"] == 144025);

    // Refuse a value one nanometre off the grid on either side, and an area off its grid
    CHECK_THROWS_WITH(tech::RuleTable::parse("Low 0.204 5.5\n", "steps.rules"), "off the 0.005 um grid");
    CHECK_THROWS_WITH(tech::RuleTable::parse("High 0.216 5.5\n", "steps.rules"), "off the 0.005 um grid");
    CHECK_THROWS_WITH(tech::RuleTable::parse("Area 0.144024um2 5.17\n", "steps.rules"), "0.005 x 0.005 um2 grid");
}
