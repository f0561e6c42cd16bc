// Corner and ngspice log tests
#include "harness.hpp"

#include "sim/corners.hpp"
#include "sim/ngspice.hpp"

#include <string>
#include <vector>

using namespace acs;

namespace {

const std::string kLimits = std::string(ACS_SOURCE_DIR) + "/signoff/acslice.limits.toml";

}  // namespace

TEST(project_limits_have_three_corners) {
    const auto corners = sim::read_corners(kLimits);
    CHECK(corners.size() == 3);
    if (corners.size() != 3)
        return;
    CHECK(corners[0].name == "typ");
    CHECK(corners[0].summary() == "tt, 1.2 V, 25 C");
    CHECK(corners[1].name == "slow");
    CHECK(corners[1].summary() == "ss, 1.08 V, 125 C");
    CHECK(corners[1].res == "wcs");
    CHECK(corners[2].name == "fast");
    CHECK(corners[2].summary() == "ff, 1.32 V, -40 C");
    CHECK(corners[2].hbt == "bcs");
}

TEST(corner_reader_takes_its_subset) {
    const auto corners = sim::parse_corners("# corners\nkit = \"ihp-sg13g2\"\n\n[[corner]]  # first\nname = \"a\"  # name\n"
                                            "process = \"tt\"\nvdd = 1.2\ntemp = -4e1\n",
                                            "limits.toml");
    CHECK(corners.size() == 1);
    if (corners.size() == 1) {
        CHECK(corners[0].temp == -40);
        CHECK(corners[0].res == "typ");
    }
}

TEST(corner_reader_names_the_line) {
    const std::string head = "[[corner]]\nname = \"a\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 25\n";
    CHECK_THROWS_WITH(sim::parse_corners(head + "[spec]\n", "limits.toml"), "limits.toml:6: acslice reads only");
    CHECK_THROWS_WITH(sim::parse_corners(head + "lib = [\"a\"]\n", "limits.toml"), "limits.toml:6: acslice reads only");
    CHECK_THROWS_WITH(sim::parse_corners(head + "vdd = 1.3\n", "limits.toml"), "limits.toml:6: vdd given twice");
    CHECK_THROWS_WITH(sim::parse_corners(head + "corner = 1\n", "limits.toml"), "limits.toml:6: a corner takes no number corner");
    CHECK_THROWS_WITH(sim::parse_corners(head + "res = \"high\"\n", "limits.toml"), "limits.toml:1: corner a: res is one of");
    CHECK_THROWS_WITH(sim::parse_corners(head + "temp2 = 0x10\n", "limits.toml"), "limits.toml:6: acslice reads only");
    CHECK_THROWS_WITH(sim::parse_corners(head + head, "limits.toml"), "limits.toml:6: corner a given twice");
    CHECK_THROWS_WITH(sim::parse_corners("[[corner]]\nname = \"a\"\nvdd = 1.2\ntemp = 25\n", "limits.toml"),
                      "limits.toml:1: the [[corner]] of line 1 has no process");
    CHECK_THROWS_WITH(sim::parse_corners("kit = \"nokit\"\n" + head, "limits.toml"), "limits.toml:1: kit nokit");
    CHECK_THROWS_WITH(sim::parse_corners("kind = \"cells\"\n", "limits.toml"), "limits.toml: no [[corner]]");
}

TEST(models_follow_signoff_sections) {
    const auto corners = sim::read_corners(kLimits);
    const std::string models = "/kit/libs.tech/ngspice/models/";
    const std::vector<std::string> slow{
        ".lib " + models + "cornerMOSlv.lib mos_ss", ".lib " + models + "cornerMOShv.lib mos_ss",
        ".lib " + models + "cornerRES.lib res_wcs",  ".lib " + models + "cornerCAP.lib cap_wcs",
        ".lib " + models + "cornerHBT.lib hbt_wcs",  ".lib " + models + "cornerDIO.lib dio_ss",
        ".include " + models + "sg13g2_bondpad.lib"};
    CHECK(sim::model_lines(corners.at(1), "/kit") == slow);
    sim::Corner skewed = corners.at(0);
    skewed.process = "sf";
    CHECK(sim::model_lines(skewed, "/kit").at(5) == ".lib " + models + "cornerDIO.lib dio_tt");
    const std::string header = sim::deck_header(corners.at(2), "/kit");
    CHECK(header.find(".option seed=1\n.temp -40\n.param vdd=1.32\n") != std::string::npos);
}

TEST(log_errors_as_signoff_flags_them) {
    CHECK(sim::log_errors("Circuit: x\nNo. of Data Rows : 651\nvs_high = 0.8\n").empty());
    CHECK(sim::log_errors("Error: no such vector a\n").size() == 1);
    CHECK(sim::log_errors("Timestep too small; time = 1e-9\n").size() == 1);
    CHECK(sim::log_errors("Unable to open input file deck.sp\n").size() == 1);
    CHECK(sim::log_errors("Error = 3\n").empty());
    const auto joined = sim::log_errors("Error on line 12 or its substitute:\n  xdut a b c acs_ndr_1\n"
                                        "Too few parameters for subcircuit type\n");
    CHECK(joined.size() == 1);
    if (joined.size() == 1)
        CHECK(joined[0] == "Error: Too few parameters for subcircuit type: xdut a b c acs_ndr_1");

    // A failed measure and the undefined parameter that follows it are not errors
    CHECK(sim::log_errors("meas dc found_vv min_at anode from=0.2 to=1.3 failed!\nUndefined parameter [found_vv]\n").empty());
    CHECK(sim::log_errors("Error: measure  found_vv  :\n").empty());
    CHECK(sim::log_errors("Undefined parameter [vdd]\n").size() == 1);
}

TEST(printed_values_of_the_deck) {
    const std::string log = "vs_high = 0.8\nvggd = 1.02\nip = 15.4492\nbad = 0.8x\n";
    CHECK(sim::printed_value(log, "vs_high", "ngspice.log") == 0.8);
    CHECK(sim::printed_value(log, "vggd", "ngspice.log") == 1.02);
    CHECK_THROWS_WITH(sim::printed_value(log, "vv", "ngspice.log"), "ngspice.log: the deck printed no line 'vv = ...'");
    CHECK_THROWS_WITH(sim::printed_value(log, "bad", "ngspice.log"), "ngspice.log: 'bad = 0.8x' holds no number");
    CHECK_THROWS_WITH(sim::printed_value(log + "vggd = 1.1\n", "vggd", "ngspice.log"), "printed 'vggd = ...' 2 times");
}
