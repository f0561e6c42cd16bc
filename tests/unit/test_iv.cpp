// I-V measurement tests
#include "harness.hpp"

#include "analysis/iv.hpp"

#include <filesystem>
#include <vector>

#include <unistd.h>

using namespace acs;

namespace {

const double kStep = 0.125;

// Currents in uA at one sweep step apiece, from 0 V, with no bias current
analysis::Curve curve_of(const std::vector<double>& microamps)
{
    analysis::Curve curve;
    for (std::size_t index = 0; index < microamps.size(); ++index) {
        curve.volts.push_back(index * kStep);
        curve.anode.push_back(microamps[index] / 1e6);
        curve.bias.push_back(0);
    }
    return curve;
}

// Peak at 0.25 V, valley at 1 V, sweep to 2.25 V
analysis::Curve window_curve()
{
    std::vector<double> microamps;
    for (int index = 0; index <= 18; ++index)
        microamps.push_back(index <= 2 ? index * 5.0 : index <= 8 ? 10 - (index - 2) * 1.5 : 1 + (index - 8) * 0.5);
    return curve_of(microamps);
}


}  // namespace

TEST(greater_of_two_peaks_is_ip_when_first) {
    const auto curve = curve_of({0, 10, 4, 7, 2, 1, 3, 6});
    const auto peak = analysis::find_peak(curve);
    CHECK(peak.index == 1);
    CHECK(peak.volts == 0.125);
    CHECK(peak.amps == 10e-6);
    const auto valley = analysis::find_valley(curve, peak);
    CHECK(valley.index == 5);
    CHECK(valley.volts == 0.625);
}

TEST(greater_of_two_peaks_is_ip_when_second) {
    const auto curve = curve_of({0, 7, 4, 10, 2, 1, 3, 6});
    const auto peak = analysis::find_peak(curve);
    CHECK(peak.index == 3);
    CHECK(peak.volts == 0.375);
    CHECK(peak.amps == 10e-6);
    CHECK(analysis::find_valley(curve, peak).index == 5);
}

TEST(monotonic_curves_have_no_peak) {
    const auto rising = curve_of({0, 1, 2, 3, 4, 5});
    const auto falling = curve_of({5, 4, 3, 2, 1, 0});
    CHECK_THROWS_WITH(analysis::find_peak(rising), "no peak: the greatest anode current, 5 uA at 0.625 V, is at the last point");
    CHECK_THROWS_WITH(analysis::find_peak(falling), "no peak: the greatest anode current, 5 uA at 0 V, is at the first point");
    CHECK(test::throws<analysis::NoPeak>([&] { analysis::find_peak(rising); }));
    CHECK(test::throws<analysis::NoPeak>([&] { analysis::measure(falling, 0.25); }));
    CHECK(test::throws<analysis::NoPeak>([] { analysis::find_peak(analysis::Curve{}); }));
}

TEST(curve_still_falling_at_the_end_has_no_valley) {
    const auto curve = curve_of({0, 10, 8, 6, 4, 2});
    const auto peak = analysis::find_peak(curve);
    CHECK(peak.index == 1);
    CHECK_THROWS_WITH(analysis::find_valley(curve, peak), "no valley: the least anode current past the peak, 2 uA at 0.625 V, "
                                                          "is at the last point");
    CHECK(test::throws<analysis::NoValley>([&] { analysis::measure(curve, 0.5); }));
}

TEST(flat_end_has_no_valley) {
    const auto curve = curve_of({0, 10, 8, 2, 2, 2});
    CHECK_THROWS_WITH(analysis::measure(curve, 0.5), "no valley: the anode current never rises");
}

TEST(vs_high_against_twice_vp) {
    const auto curve = window_curve();
    const auto inside = analysis::measure(curve, 0.5 + kStep);
    CHECK(inside.peak.volts == 0.25);
    CHECK(inside.valley.volts == 1.0);
    CHECK(inside.window.below == kStep);
    CHECK(inside.window.inside());
    CHECK(!analysis::measure(curve, 0.5 - kStep).window.inside());
    const auto edge = analysis::measure(curve, 0.5);
    CHECK(edge.window.below == 0);
    CHECK(!edge.window.inside());
}

TEST(vs_high_against_twice_vv) {
    const auto curve = window_curve();
    const auto inside = analysis::measure(curve, 2.0 - kStep);
    CHECK(inside.window.above == kStep);
    CHECK(inside.window.inside());
    CHECK(!analysis::measure(curve, 2.0 + kStep).window.inside());
    const auto edge = analysis::measure(curve, 2.0);
    CHECK(edge.window.above == 0);
    CHECK(!edge.window.inside());
}

TEST(window_sides) {
    const auto window = analysis::vs_window(0.2, 0.7, 0.8);
    CHECK(window.below > 0.39999 && window.below < 0.40001);
    CHECK(window.above > 0.59999 && window.above < 0.60001);
    CHECK(window.inside());
}

TEST(bias_current_between_points) {
    analysis::Curve curve;
    curve.volts = {0, 0.5, 1.0};
    curve.anode = {0, 0, 0};
    curve.bias = {0, 2e-6, 6e-6};
    CHECK(analysis::bias_at(curve, 0.75) > 3.9999e-6 && analysis::bias_at(curve, 0.75) < 4.0001e-6);
    CHECK(analysis::bias_at(curve, 0.25) > 0.9999e-6 && analysis::bias_at(curve, 0.25) < 1.0001e-6);
    CHECK(analysis::bias_at(curve, 0.5) == 2e-6);
    CHECK(analysis::bias_at(curve, 1.0) == 6e-6);
}

TEST(vs_high_outside_the_sweep) {
    const auto curve = window_curve();
    CHECK_THROWS_WITH(analysis::bias_at(curve, 2.5), "no bias current at 2.5 V: outside the sweep, 0 V to 2.25 V");
    CHECK_THROWS_WITH(analysis::bias_at(curve, -0.125), "outside the sweep");
    CHECK(test::throws<analysis::OutsideSweep>([&] { analysis::measure(curve, 2.5); }));
}

TEST(reads_a_wrdata_curve) {
    const auto curve = analysis::parse_curve(" 0.0000000000e+00 -2.0e-06  0.0000000000e+00  3.4e-08 \n"
                                             " 2.0000000000e-03  1.5e-05  2.0000000000e-03  3.3e-08 \n",
                                             "curve.txt");
    CHECK(curve.volts.size() == 2);
    CHECK(curve.volts[1] == 2e-3);
    CHECK(curve.anode[0] == -2e-6);
    CHECK(curve.bias[1] == 3.3e-8);
}

TEST(missing_curve_file) {
    const std::string path = (std::filesystem::temp_directory_path() / ("acs_unit_missing_" + std::to_string(getpid()))).string();
    CHECK_THROWS_WITH(analysis::read_curve(path), (path + ": no such file").c_str());
    CHECK(test::throws<analysis::CurveError>([&] { analysis::read_curve(path); }));
}

TEST(empty_curve_file) {
    const std::string path = test::scratch("empty.txt", "");
    CHECK_THROWS_WITH(analysis::read_curve(path), (path + ": empty").c_str());
    CHECK(test::throws<analysis::CurveError>([&] { analysis::read_curve(path); }));
    std::filesystem::remove(path);
}

TEST(garbled_number_in_curve) {
    const std::string path = test::scratch("garbled.txt", "0 1e-6 0 2e-6\n0.1 1.2x-6 0.1 2e-6\n");
    CHECK_THROWS_WITH(analysis::read_curve(path), (path + ":2: column 2 '1.2x-6' is not a number").c_str());
    CHECK_THROWS_WITH(analysis::parse_curve("0 nan 0 1\n", "curve.txt"), "curve.txt:1: column 2 'nan' is not a number");
    CHECK_THROWS_WITH(analysis::parse_curve("0 0x1 0 1\n", "curve.txt"), "curve.txt:1: column 2 '0x1' is not a number");
    CHECK_THROWS_WITH(analysis::parse_curve("0 1e999 0 1\n", "curve.txt"), "curve.txt:1: column 2 '1e999' is not a number");
    std::filesystem::remove(path);
}

TEST(truncated_curve_line) {
    const std::string path = test::scratch("truncated.txt", "0 1e-6 0 2e-6\n0.1 1e-6 0.1");
    CHECK_THROWS_WITH(analysis::read_curve(path), (path + ":2: expected 4 columns (volts, anode amps, volts, bias amps), found 3").c_str());
    CHECK_THROWS_WITH(analysis::parse_curve("0 1 0 1\n\n0.1 1 0.1 1\n", "curve.txt"), "curve.txt:2: expected 4 columns");
    std::filesystem::remove(path);
}

TEST(voltage_that_does_not_rise) {
    CHECK_THROWS_WITH(analysis::parse_curve("0 1 0 1\n0.1 1 0.1 1\n0.1 1 0.1 1\n", "curve.txt"),
                      "curve.txt:3: the voltage 0.1 does not rise from 0.1");
    CHECK_THROWS_WITH(analysis::parse_curve("0 1 0 1\n0.1 1 0.1 1\n0.05 1 0.05 1\n", "curve.txt"),
                      "curve.txt:3: the voltage 0.05 does not rise");
    CHECK(test::throws<analysis::CurveError>([] { analysis::parse_curve("0 1 0 1\n0 1 0 1\n", "curve.txt"); }));
}

TEST(mismatched_voltage_columns) {
    CHECK_THROWS_WITH(analysis::parse_curve("0 1 0 1\n0.1 1 0.2 1\n", "curve.txt"),
                      "curve.txt:2: the voltage columns differ: 0.1 and 0.2");
}
