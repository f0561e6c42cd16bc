// Load-line solver tests
#include "harness.hpp"

#include "analysis/loadline.hpp"

#include <cmath>
#include <filesystem>
#include <string>
#include <vector>

#include <unistd.h>

using namespace acs;

namespace {

const double kStep = 0.125;

bool near(double value, double expected, double tolerance = 1e-9)
{
    return std::abs(value - expected) <= tolerance;
}

// Driver currents in uA at one grid step apiece, from first
analysis::DriverSweep driver_of(const std::vector<double>& microamps, double step = kStep, double first = 0)
{
    analysis::DriverSweep driver;
    for (std::size_t point = 0; point < microamps.size(); ++point) {
        driver.y.push_back(first + point * step);
        driver.amps.push_back(microamps[point] / 1e6);
    }
    return driver;
}

// Load currents in uA, one row for each VS level, on the grid of driver_of
analysis::LoadFamily family_of(const std::vector<double>& levels, const std::vector<std::vector<double>>& microamps,
                               double step = kStep, double first = 0)
{
    analysis::LoadFamily family;
    family.vs = levels;
    for (std::size_t point = 0; point < microamps.front().size(); ++point)
        family.y.push_back(first + point * step);
    for (const auto& row : microamps) {
        family.amps.emplace_back();
        for (double value : row)
            family.amps.back().push_back(value / 1e6);
    }
    return family;
}

// A load element whose current depends on VS - Y alone: element[k] uA at k grid steps, and a
// reverse current of 2 uA a step below zero. VS steps with the grid from 0 to 1 V.
analysis::LoadFamily element_family(const std::vector<double>& element)
{
    std::vector<double> levels;
    std::vector<std::vector<double>> rows;
    for (int level = 0; level < static_cast<int>(element.size()); ++level) {
        levels.push_back(level * kStep);
        rows.emplace_back();
        for (int point = 0; point < static_cast<int>(element.size()); ++point) {
            const int steps = level - point;
            rows.back().push_back(steps >= 0 ? element[steps] : 2.0 * steps);
        }
    }
    return family_of(levels, rows);
}

const std::vector<double> kWeak = {0, 10, 20, 12, 6, 4, 6, 9, 12};
const std::vector<double> kStrong = {0, 12, 24, 14, 7, 5, 7, 10, 14};

// Driver of 20 uA/V on 0, 0.5 and 1 V, under a load that is off at VS = 0 and delivers a flat
// load_microamps at VS = 1 V, so that the path moves from 0 to load_microamps / 20 volts
analysis::Prediction flat_load(double load_microamps, double jump = analysis::kDefaultJump)
{
    return analysis::solve(driver_of({0, 10, 20}, 0.5),
                           family_of({0, 1.0}, {{0, -1, -2}, {load_microamps, load_microamps, load_microamps}}, 0.5), jump);
}


const std::string kFamily = "0 0 0 0\n0.5 0 0.5 -1e-6\n1 0 1 -2e-6\n"
                            "0 1 0 3e-6\n0.5 1 0.5 2e-6\n1 1 1 1e-6\n";

}  // namespace

// The driver (peak 20 uA at 0.25 V) is weaker than the load (peak 24 uA). The path climbs 3/44 V a
// level to 9/44 V at VS = 0.375 V. At VS = 0.5 V the load gives more than the driver's peak, so Y
// jumps to 0.375 V, where both carry 12 uA, and follows the high branch: 0.575, 0.6964 and 0.8 V.
// At VS = 1 V, f on that branch is 18, 3 and -12 uA at Y = 0.75, 0.875 and 1 V, and from 0.8 V it
// crosses zero at Y = 0.875 + 0.125 * 3 / 15 = 0.9 V. The zero at Y = 0.125 V lies on the low branch
// and is passed over. The load peak at 9/44 V is 14 + 10 * 7/11 = 224/11 uA, at VS = 0.5 V.
TEST(stronger_load_folds_the_driver_high) {
    const auto prediction = analysis::solve(driver_of(kWeak), element_family(kStrong));
    CHECK(prediction.state == 1);
    CHECK(near(prediction.y_final, 0.9));
    CHECK(prediction.vs_high == 1.0);
    CHECK(prediction.fold.has_value());
    if (prediction.fold) {
        CHECK(prediction.fold->vs == 0.5);
        CHECK(near(prediction.fold->y_before, 9.0 / 44));
        CHECK(near(prediction.fold->y_after, 0.375));
    }
    CHECK(prediction.driver_peak.y == 0.25);
    CHECK(near(prediction.driver_peak.amps, 20e-6, 1e-15));
    CHECK(prediction.load_peak.vs == 0.5);
    CHECK(near(prediction.load_peak.y, 9.0 / 44));
    CHECK(near(prediction.load_peak.amps, 224.0 / 11 * 1e-6, 1e-15));
    CHECK(prediction.path.size() == 9);
    if (prediction.path.size() == 9) {
        CHECK(prediction.path[0].vs == 0 && prediction.path[0].y == 0 && prediction.path[0].amps == 0);
        CHECK(near(prediction.path[3].y, 9.0 / 44));
        CHECK(prediction.path[4].vs == 0.5);
        CHECK(near(prediction.path[4].amps, 12e-6, 1e-15));
        CHECK(near(prediction.path[7].y, 0.8));
        CHECK(near(prediction.path[8].amps, 9.6e-6, 1e-15));
    }
}

// The same elements in the other places: the load (peak 20 uA) folds first and Y stays low. At
// VS = 1 V, f falls from 12 uA at Y = 0 to -3 uA at 0.125 V, the path reaches that segment at
// 0.075 V, and Y = 0.125 * 12 / 15 = 0.1 V. No level moves Y by more than 0.075 V, so there is no
// fold, and the load peak is taken at 0.1 V: 12 + 0.8 * 8 = 18.4 uA, at VS = 0.375 V.
TEST(stronger_driver_holds_y_low) {
    const auto prediction = analysis::solve(driver_of(kStrong), element_family(kWeak));
    CHECK(prediction.state == 0);
    CHECK(near(prediction.y_final, 0.1));
    CHECK(!prediction.fold.has_value());
    CHECK(prediction.driver_peak.y == 0.25);
    CHECK(near(prediction.driver_peak.amps, 24e-6, 1e-15));
    CHECK(prediction.load_peak.vs == 0.375);
    CHECK(near(prediction.load_peak.y, 0.1));
    CHECK(near(prediction.load_peak.amps, 18.4e-6, 1e-15));
    CHECK(prediction.path.size() == 9);
    if (prediction.path.size() == 9) {
        CHECK(near(prediction.path[4].y, 0.125));
        CHECK(near(prediction.path[5].y, 0.05));
    }
}

// With a 0.07 V jump, the load's fall at VS = 0.625 V (0.125 V down to 0.05 V) is the first fold
TEST(smaller_jump_finds_the_fold_down) {
    const auto prediction = analysis::solve(driver_of(kStrong), element_family(kWeak), 0.07);
    CHECK(prediction.state == 0);
    CHECK(prediction.fold.has_value());
    if (prediction.fold) {
        CHECK(prediction.fold->vs == 0.625);
        CHECK(near(prediction.fold->y_before, 0.125));
        CHECK(near(prediction.fold->y_after, 0.05));
    }
    CHECK(prediction.load_peak.vs == 0.375);
    CHECK(near(prediction.load_peak.amps, 20e-6, 1e-15));
}

TEST(move_just_under_the_default_jump) {
    const auto prediction = flat_load(1.98);
    CHECK(near(prediction.y_final, 0.099));
    CHECK(!prediction.fold.has_value());
}

TEST(move_just_over_the_default_jump) {
    const auto prediction = flat_load(2.02);
    CHECK(near(prediction.y_final, 0.101));
    CHECK(prediction.fold.has_value());
    if (prediction.fold) {
        CHECK(prediction.fold->vs == 1.0);
        CHECK(prediction.fold->y_before == 0);
        CHECK(near(prediction.fold->y_after, 0.101));
    }
}

TEST(move_either_side_of_a_given_jump) {
    CHECK(!flat_load(4.98, 0.25).fold.has_value());
    CHECK(flat_load(5.02, 0.25).fold.has_value());
    CHECK(flat_load(4.98).fold.has_value());
}

TEST(jump_must_be_positive) {
    CHECK_THROWS_WITH(flat_load(2, 0), "the fold jump must be a positive voltage, not 0.0 V");
    CHECK_THROWS_WITH(flat_load(2, -0.1), "the fold jump must be a positive voltage");
    CHECK_THROWS_WITH(flat_load(2, NAN), "the fold jump must be a positive voltage");
}

TEST(state_either_side_of_the_0_level) {
    const auto low = flat_load(3.98);
    CHECK(near(low.y_final, 0.199));
    CHECK(low.state == 0);
    const auto between = flat_load(4.02);
    CHECK(near(between.y_final, 0.201));
    CHECK(between.state == -1);
}

TEST(state_either_side_of_the_1_level) {
    const auto between = flat_load(15.98);
    CHECK(near(between.y_final, 0.799));
    CHECK(between.state == -1);
    const auto high = flat_load(16.02);
    CHECK(near(high.y_final, 0.801));
    CHECK(high.state == 1);
}

// Half the VS high level was the old bound, and Y there is neither level
TEST(state_at_half_vs_high_is_x) {
    CHECK(flat_load(9.98).state == -1);
    CHECK(flat_load(10.02).state == -1);
    CHECK(analysis::state_text(-1) == "X");
    CHECK(analysis::state_text(0) == "0");
    CHECK(analysis::state_text(1) == "1");
}

// At VS = 1 V the load less the driver (kWeak) is 4, -4, -10, -4, 2, 3, 2, 1 and -1 uA, with a
// stable zero at 0.0625 V, an unstable one at 0.4583 V and a stable one at 0.9375 V. Which of the
// two the path takes is set by where it stands at the level before, not by which zero comes first
// in the sweep.
const std::vector<double> kBistableTop = {4, 6, 10, 8, 8, 7, 8, 10, 11};

TEST(two_stable_points_low_branch_followed_from_zero) {
    const auto family = family_of({0, 0.5, 1.0}, {{0, -1, -2, -3, -4, -5, -6, -7, -8}, {2, 2, 2, 2, 2, 2, 2, 2, 2}, kBistableTop});
    const auto prediction = analysis::solve(driver_of(kWeak), family);
    CHECK(prediction.path.size() == 3);
    if (prediction.path.size() == 3)
        CHECK(near(prediction.path[1].y, 0.025));
    CHECK(near(prediction.y_final, 0.0625));
    CHECK(prediction.state == 0);
    CHECK(!prediction.fold.has_value());
}

// The same top level after a level that folds Y to 0.7917 V: the path climbs to the upper zero
TEST(two_stable_points_high_branch_followed_after_a_fold) {
    const auto family =
        family_of({0, 0.5, 1.0}, {{0, -1, -2, -3, -4, -5, -6, -7, -8}, {25, 25, 25, 25, 25, 15, 8, 5, 2}, kBistableTop});
    const auto prediction = analysis::solve(driver_of(kWeak), family);
    CHECK(prediction.path.size() == 3);
    if (prediction.path.size() == 3)
        CHECK(near(prediction.path[1].y, 0.75 + 0.125 * 2 / 6));
    CHECK(near(prediction.y_final, 0.9375));
    CHECK(prediction.state == 1);
    CHECK(prediction.fold.has_value());
}

TEST(no_crossing_up_to_the_top) {
    CHECK_THROWS_WITH(flat_load(25), "no crossing at VS = 1.0 V: the load delivers more current than the driver side takes "
                                     "from Y = 0.0 V up to the top of the sweep, 1.0 V, where it exceeds it by 5.0 uA");
    CHECK(test::throws<analysis::NoCrossing>([] { flat_load(25); }));
}

TEST(no_crossing_at_y_zero) {
    const auto driver = driver_of({1, 10, 20}, 0.5);
    const auto family = family_of({0, 1.0}, {{0, -1, -2}, {5, 5, 5}}, 0.5);
    CHECK_THROWS_WITH(analysis::solve(driver, family),
                      "no crossing at VS = 0.0 V: the driver side takes more current than the load delivers from Y = 0.0 V "
                      "down to the bottom of the sweep, 0.0 V, where it exceeds it by 1.0 uA");
    CHECK(test::throws<analysis::NoCrossing>([&] { analysis::solve(driver, family); }));
}

TEST(no_crossing_down_to_y_zero) {
    const auto driver = driver_of({0, 10, 20}, 0.5);
    const auto family = family_of({0, 0.5, 1.0}, {{0, -1, -2}, {4, 4, 4}, {-5, -5, -5}}, 0.5);
    CHECK_THROWS_WITH(analysis::solve(driver, family), "no crossing at VS = 1.0 V: the driver side takes more current than the "
                                                       "load delivers from Y = 0.2 V down to the bottom of the sweep, 0.0 V, where "
                                                       "it exceeds it by 5.0 uA");
}

// A zero below Y = 0 is taken where the sweep reaches it: at VS = 1 V the path falls from 0.2 V
// through -5 uA at Y = 0 to +15 uA at Y = -0.5 V, so Y = -0.125 V
TEST(zero_below_y_zero_in_the_sweep_is_taken) {
    const auto driver = driver_of({-10, 0, 10, 20}, 0.5, -0.5);
    const auto family = family_of({0, 0.5, 1.0}, {{10, 0, -1, -2}, {4, 4, 4, 4}, {5, -5, -5, -5}}, 0.5, -0.5);
    const auto below = analysis::solve(driver, family);
    CHECK(near(below.y_final, -0.125));
    CHECK(below.state == 0);
    CHECK(below.fold.has_value());
}

TEST(no_crossing_down_to_the_bottom_of_the_sweep) {
    const auto driver = driver_of({-10, 0, 10, 20}, 0.5, -0.5);
    const auto family = family_of({0, 0.5, 1.0}, {{10, 0, -1, -2}, {4, 4, 4, 4}, {-15, -5, -5, -5}}, 0.5, -0.5);
    CHECK_THROWS_WITH(analysis::solve(driver, family), "no crossing at VS = 1.0 V: the driver side takes more current than the "
                                                       "load delivers from Y = 0.2 V down to the bottom of the sweep, -0.5 V");
}

TEST(sweep_starting_below_zero_starts_the_path_at_zero) {
    const auto driver = driver_of({-10, 0, 10, 20}, 0.5, -0.5);
    const auto family = family_of({0, 1.0}, {{10, 0, -1, -2}, {-2, -2, -2, -2}}, 0.5, -0.5);
    CHECK(near(analysis::solve(driver, family).y_final, -0.1));
    const auto rising = family_of({0, 1.0}, {{10, 0, -1, -2}, {4, 4, 4, 4}}, 0.5, -0.5);
    CHECK(near(analysis::solve(driver, rising).y_final, 0.2));
}

TEST(sweep_must_reach_down_to_zero) {
    const auto driver = driver_of({0, 10, 20}, 0.5, 0.5);
    const auto family = family_of({0, 1.0}, {{0, -1, -2}, {5, 5, 5}}, 0.5, 0.5);
    CHECK_THROWS_WITH(analysis::solve(driver, family), "the Y sweep runs from 0.5 V to 1.5 V, and the path needs Y = 0 and above");
    CHECK(test::throws<analysis::SweepError>([&] { analysis::solve(driver, family); }));
}

TEST(driver_peak_is_the_first_when_greater) {
    const auto peak = analysis::find_driver_peak(driver_of({0, 10, 4, 7, 2, 1, 3, 6}));
    CHECK(peak.y == 0.125);
    CHECK(peak.amps == 10e-6);
}

TEST(driver_peak_is_the_first_when_smaller) {
    const auto peak = analysis::find_driver_peak(driver_of({0, 7, 4, 10, 2, 1, 3, 6}));
    CHECK(peak.y == 0.125);
    CHECK(peak.amps == 7e-6);
}

TEST(driver_peak_of_a_curve_that_never_falls) {
    const auto peak = analysis::find_driver_peak(driver_of({0, 1, 3, 3, 5}));
    CHECK(peak.y == 0.5);
    CHECK(peak.amps == 5e-6);
}

TEST(driver_peak_ignores_y_below_zero) {
    const auto peak = analysis::find_driver_peak(driver_of({5, 0, 10, 4}, 0.5, -0.5));
    CHECK(peak.y == 0.5);
    CHECK(peak.amps == 10e-6);
}

TEST(load_peak_greatest_at_the_higher_vs) {
    const auto family = family_of({0, 0.5, 1.0}, {{0, 0, 0}, {0, 8, 0}, {0, 12, 0}}, 0.5);
    const auto peak = analysis::find_load_peak(family, 0.25);
    CHECK(peak.vs == 1.0);
    CHECK(peak.y == 0.25);
    CHECK(near(peak.amps, 6e-6, 1e-15));
}

TEST(load_peak_greatest_at_the_lower_vs) {
    const auto family = family_of({0, 0.5, 1.0}, {{0, 0, 0}, {0, 12, 0}, {0, 8, 0}}, 0.5);
    const auto peak = analysis::find_load_peak(family, 0.25);
    CHECK(peak.vs == 0.5);
    CHECK(near(peak.amps, 6e-6, 1e-15));
    CHECK_THROWS_WITH(analysis::find_load_peak(family, 1.25), "no load current at Y = 1.25 V, outside the sweep, 0.0 V to 1.0 V");
}

TEST(prediction_text_with_a_fold) {
    const auto text = analysis::prediction_text(analysis::solve(driver_of(kWeak), element_family(kStrong)));
    CHECK(text == "final Y = 0.9 V at VS high = 1.0 V\n"
                  "state = 1 (final Y at or above the 1 level, 0.8 V)\n"
                  "fold at VS = 0.5 V: Y 0.2045 V to 0.375 V (jump over 0.1 V)\n"
                  "driver peak = 20.0 uA at Y = 0.25 V\n"
                  "load peak = 20.36 uA at VS = 0.5 V, Y = 0.2045 V (before the fold)\n");
}

TEST(prediction_text_of_an_x) {
    const auto text = analysis::prediction_text(flat_load(10));
    CHECK(text.find("state = X (final Y between the 0 level, 0.2 V, and the 1 level, 0.8 V)\n") != std::string::npos);
}

TEST(prediction_text_without_a_fold) {
    const auto text = analysis::prediction_text(analysis::solve(driver_of(kStrong), element_family(kWeak)));
    CHECK(text.find("state = 0 (final Y at or below the 0 level, 0.2 V)\n") != std::string::npos);
    CHECK(text.find("fold: none (no move over 0.1 V)\n") != std::string::npos);
    CHECK(text.find("load peak = 18.4 uA at VS = 0.375 V, Y = 0.1 V (final Y)\n") != std::string::npos);
}

// Lines as ngspice 45 wrote them for a 10 kohm load and a 20 kohm driver, with a blank line
// added between the levels
TEST(reads_wrdata_sweeps) {
    const auto driver = analysis::parse_driver(" 0.00000000e+00  0.00000000e+00 \n"
                                               " 1.00000000e-01  5.00000000e-06 \n"
                                               " 2.00000000e-01  1.00000000e-05 \n",
                                               "driver.txt");
    const auto family = analysis::parse_family(" 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
                                               " 1.00000000e-01  0.00000000e+00  1.00000000e-01 -1.00000000e-05 \n"
                                               " 2.00000000e-01  0.00000000e+00  2.00000000e-01 -2.00000000e-05 \n"
                                               "\n"
                                               " 0.00000000e+00  1.00000000e-01  0.00000000e+00  1.00000000e-05 \n"
                                               " 1.00000000e-01  1.00000000e-01  1.00000000e-01  0.00000000e+00 \n"
                                               " 2.00000000e-01  1.00000000e-01  2.00000000e-01 -1.00000000e-05 \n"
                                               " 0.00000000e+00  2.00000000e-01  0.00000000e+00  2.00000000e-05 \n"
                                               " 1.00000000e-01  2.00000000e-01  1.00000000e-01  1.00000000e-05 \n"
                                               " 2.00000000e-01  2.00000000e-01  2.00000000e-01  0.00000000e+00 \n\n",
                                               "family.txt");
    CHECK(driver.y.size() == 3);
    CHECK(driver.amps[2] == 1e-5);
    CHECK(family.vs.size() == 3);
    CHECK(family.y.size() == 3);
    CHECK(family.vs[2] == 0.2);
    CHECK(family.amps[1][0] == 1e-5);
    CHECK(family.amps[2][1] == 1e-5);

    // Two thirds of VS falls on the 20 kohm driver
    const auto prediction = analysis::solve(driver, family);
    CHECK(near(prediction.path[1].y, 0.2 / 3));
    CHECK(near(prediction.y_final, 0.4 / 3));
    CHECK(prediction.state == 0);
}

TEST(missing_sweep_files) {
    const std::string path = (std::filesystem::temp_directory_path() / ("acs_unit_missing_" + std::to_string(getpid()))).string();
    CHECK_THROWS_WITH(analysis::read_driver(path), (path + ": no such file; ngspice wrote no driver sweep").c_str());
    CHECK_THROWS_WITH(analysis::read_family(path), (path + ": no such file; ngspice wrote no load family").c_str());
    CHECK(test::throws<analysis::SweepError>([&] { analysis::read_family(path); }));
}

TEST(empty_sweep_files) {
    const std::string path = test::scratch("empty_family.txt", "\n\n");
    CHECK_THROWS_WITH(analysis::read_family(path), (path + ": empty; ngspice wrote no load family").c_str());
    CHECK_THROWS_WITH(analysis::parse_driver("", "driver.txt"), "driver.txt: empty; ngspice wrote no driver sweep");
    std::filesystem::remove(path);
}

TEST(garbled_numbers_in_sweeps) {
    const std::string path = test::scratch("garbled_family.txt", "0 0 0 0\n0.5 0 0.5 -1e-6\n1 0 1 -2e-6\n0 1 0 3e-6\n0.5 1 0.5 2x-6\n");
    CHECK_THROWS_WITH(analysis::read_family(path), (path + ":5: column 4 '2x-6' is not a number").c_str());
    CHECK_THROWS_WITH(analysis::parse_driver("0 0\n0.1 1e-6\n0.2 1.2e-6a\n", "driver.txt"),
                      "driver.txt:3: column 2 '1.2e-6a' is not a number");
    CHECK_THROWS_WITH(analysis::parse_driver("0 nan\n", "driver.txt"), "driver.txt:1: column 2 'nan' is not a number");
    CHECK_THROWS_WITH(analysis::parse_family("0 O 0 0\n", "family.txt"), "family.txt:1: column 2 'O' is not a number");
    std::filesystem::remove(path);
}

TEST(wrong_column_counts) {
    CHECK_THROWS_WITH(analysis::parse_driver("0 0\n0.1 1e-6 0.1\n", "driver.txt"),
                      "driver.txt:2: expected 2 columns (Y, driver amps), found 3");
    CHECK_THROWS_WITH(analysis::parse_driver("0 0\n\n0.1 1e-6\n", "driver.txt"), "driver.txt:2: expected 2 columns");
    CHECK_THROWS_WITH(analysis::parse_family(kFamily + "0 2 0\n", "family.txt"),
                      "family.txt:7: expected 4 columns (Y, VS, Y, load amps), found 3");
}

TEST(truncated_last_level) {
    const std::string path = test::scratch("truncated_family.txt", "0 0 0 0\n0.5 0 0.5 -1e-6\n1 0 1 -2e-6\n\n0 1 0 3e-6\n0.5 1 0.5 2e-6\n");
    CHECK_THROWS_WITH(analysis::read_family(path),
                      (path + ":6: truncated: the last level, at VS = 1.0 V, ends after 2 of the 3 Y points").c_str());
    CHECK(test::throws<analysis::SweepError>([&] { analysis::read_family(path); }));
    std::filesystem::remove(path);
}

TEST(short_middle_level) {
    CHECK_THROWS_WITH(analysis::parse_family("0 0 0 0\n0.5 0 0.5 0\n1 0 1 0\n0 0.5 0 0\n0.5 0.5 0.5 0\n"
                                             "0 1 0 0\n0.5 1 0.5 0\n1 1 1 0\n",
                                             "family.txt"),
                      "family.txt:5: the level at VS = 0.5 V ends after 2 of the 3 Y points");
}

TEST(long_later_level) {
    CHECK_THROWS_WITH(analysis::parse_family(kFamily + "1.5 1 1.5 0\n", "family.txt"),
                      "family.txt:7: the level at VS = 1.0 V has more than the 3 Y points of the lowest level");
}

TEST(y_that_does_not_rise) {
    CHECK_THROWS_WITH(analysis::parse_driver("0 0\n0.1 1e-6\n0.1 2e-6\n", "driver.txt"),
                      "driver.txt:3: Y 0.1 does not rise from 0.1 on the line before");
    CHECK_THROWS_WITH(analysis::parse_family("0 0 0 0\n0.5 0 0.5 0\n0.25 0 0.25 0\n", "family.txt"),
                      "family.txt:3: Y 0.25 does not rise from 0.5 on the line before");
    CHECK_THROWS_WITH(analysis::parse_family("0 0 0 0\n0.5 0 0.5 0\n1 0 1 0\n0 1 0 0\n0.5 1 0.5 0\n0.5 1 0.5 0\n", "family.txt"),
                      "family.txt:6: Y 0.5 does not rise from 0.5 on the line before");
}

TEST(y_columns_that_differ) {
    CHECK_THROWS_WITH(analysis::parse_family("0 0 0 0\n0.5 0 0.25 0\n", "family.txt"),
                      "family.txt:2: the Y columns differ: 0.5 and 0.25");
}

TEST(vs_levels_that_do_not_rise) {
    CHECK_THROWS_WITH(analysis::parse_family("0 1 0 0\n0.5 1 0.5 0\n0 0.5 0 0\n0.5 0.5 0.5 0\n", "family.txt"),
                      "family.txt:3: VS 0.5 does not rise from the level before, 1.0 V");
    CHECK_THROWS_WITH(analysis::parse_family("0 0 0 0\n0.5 0 0.5 0\n\n0 0 0 0\n0.5 0 0.5 0\n", "family.txt"),
                      "family.txt:4: VS 0 does not rise from the level before, 0.0 V; a blank line or a new VS value starts a level");
}

TEST(one_vs_level_is_no_family) {
    CHECK_THROWS_WITH(analysis::parse_family("0 0 0 0\n0.5 0 0.5 0\n\n", "family.txt"),
                      "family.txt:2: one VS level, 0.0 V; a family needs at least two");
}

TEST(y_grid_that_moves_between_levels) {
    CHECK_THROWS_WITH(analysis::parse_family("0 0 0 0\n0.5 0 0.5 0\n0 1 0 0\n0.25 1 0.25 0\n", "family.txt"),
                      "family.txt:4: Y 0.25 differs from 0.5, point 2 of the lowest level");
}

TEST(driver_and_family_on_different_grids) {
    const std::string driver_path = test::scratch("grid_driver.txt", "0 0\n0.25 1e-6\n1 2e-6\n");
    const std::string family_path = test::scratch("grid_family.txt", kFamily);
    const auto driver = analysis::read_driver(driver_path);
    const auto family = analysis::read_family(family_path);
    CHECK_THROWS_WITH(analysis::solve(driver, family),
                      (family_path + " and " + driver_path + " hold different Y grids: point 2 is 0.5 V in the family and " +
                       "0.25 V in the driver sweep")
                          .c_str());
    CHECK(test::throws<analysis::SweepError>([&] { analysis::solve(driver, family); }));
    CHECK_THROWS_WITH(analysis::solve(analysis::parse_driver("0 0\n0.5 1e-6\n", "driver.txt"), family),
                      "hold different Y grids: 3 Y points a VS level against 2 in the driver sweep");
    std::filesystem::remove(driver_path);
    std::filesystem::remove(family_path);
}

TEST(hand_built_sweeps_are_checked) {
    auto family = family_of({0, 1.0}, {{0, 0, 0}, {1, 1}}, 0.5);
    CHECK_THROWS_WITH(analysis::solve(driver_of({0, 10, 20}, 0.5), family),
                      "load family: the curve at VS = 1.0 V has 2 currents for 3 Y points");
    family = family_of({1.0, 0.5}, {{0, 0, 0}, {1, 1, 1}}, 0.5);
    CHECK_THROWS_WITH(analysis::solve(driver_of({0, 10, 20}, 0.5), family), "load family: VS level 0.5 does not rise from 1.0");
    auto driver = driver_of({0, 10, 20}, 0.5);
    driver.amps.pop_back();
    CHECK_THROWS_WITH(analysis::find_driver_peak(driver), "driver sweep: 2 currents for 3 Y points");
}
