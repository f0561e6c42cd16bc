// MOBILE load-line solver
#include "analysis/loadline.hpp"

#include "analysis/plot.hpp"
#include "sim/gates.hpp"
#include "text/text.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace acs::analysis {

namespace {

// Take voltages within 1 nV as one value, because a node voltage carries the solver's rounding
const double kSameVolts = 1e-9;

std::string volts_text(double volts)
{
    return figure_text(volts) + " V";
}

std::string microamps_text(double amps)
{
    return figure_text(amps * 1e6) + " uA";
}

std::string level_text(int state)
{
    if (state == 1)
        return "at or above the 1 level, " + volts_text(sim::kLowestHigh);
    if (state == 0)
        return "at or below the 0 level, " + volts_text(sim::kHighestLow);
    return "between the 0 level, " + volts_text(sim::kHighestLow) + ", and the 1 level, " + volts_text(sim::kLowestHigh);
}

[[noreturn]] void fail(const std::string& origin, int line, const std::string& message)
{
    throw SweepError(origin + ":" + std::to_string(line) + ": " + message);
}

std::vector<std::string> split(const std::string& content)
{
    std::istringstream splitter(content);
    std::vector<std::string> fields;
    for (std::string field; splitter >> field;)
        fields.push_back(field);
    return fields;
}

std::vector<double> numbers(const std::vector<std::string>& fields, const std::string& origin, int line)
{
    std::vector<double> values(fields.size());
    for (std::size_t column = 0; column < fields.size(); ++column)
        if (!text::parse_number(fields[column], values[column]))
            fail(origin, line, "column " + std::to_string(column + 1) + " '" + fields[column] + "' is not a number");
    return values;
}

std::string read_sweep(const std::string& path, const std::string& what)
{
    try {
        return text::read_file(path);
    } catch (const std::runtime_error& error) {
        throw SweepError(std::string(error.what()) + "; ngspice wrote no " + what);
    }
}

// Linear between the two grid points around y, which must lie within the grid
double value_at(const std::vector<double>& grid, const std::vector<double>& values, double y)
{
    const std::size_t above = std::lower_bound(grid.begin(), grid.end(), y) - grid.begin();
    if (grid[above] == y)
        return values[above];
    const std::size_t below = above - 1;
    const double fraction = (y - grid[below]) / (grid[above] - grid[below]);
    return values[below] + fraction * (values[above] - values[below]);
}

void check_rising(const std::vector<double>& values, const std::string& origin, const std::string& what)
{
    for (std::size_t index = 1; index < values.size(); ++index)
        if (!(values[index] > values[index - 1]))
            throw SweepError(origin + ": " + what + " " + figure_text(values[index]) + " does not rise from " +
                             figure_text(values[index - 1]));
}

void check_driver(const DriverSweep& driver)
{
    if (driver.y.size() < 2)
        throw SweepError(driver.origin + ": " + std::to_string(driver.y.size()) + " Y points; a sweep needs at least two");
    if (driver.amps.size() != driver.y.size())
        throw SweepError(driver.origin + ": " + std::to_string(driver.amps.size()) + " currents for " +
                         std::to_string(driver.y.size()) + " Y points");
    check_rising(driver.y, driver.origin, "Y");
}

void check_family(const LoadFamily& family)
{
    if (family.y.size() < 2)
        throw SweepError(family.origin + ": " + std::to_string(family.y.size()) + " Y points; a sweep needs at least two");
    if (family.vs.size() < 2)
        throw SweepError(family.origin + ": " + std::to_string(family.vs.size()) + " VS levels; a family needs at least two");
    if (family.amps.size() != family.vs.size())
        throw SweepError(family.origin + ": " + std::to_string(family.amps.size()) + " curves for " +
                         std::to_string(family.vs.size()) + " VS levels");
    for (std::size_t level = 0; level < family.vs.size(); ++level)
        if (family.amps[level].size() != family.y.size())
            throw SweepError(family.origin + ": the curve at VS = " + volts_text(family.vs[level]) + " has " +
                             std::to_string(family.amps[level].size()) + " currents for " +
                             std::to_string(family.y.size()) + " Y points");
    check_rising(family.y, family.origin, "Y");
    check_rising(family.vs, family.origin, "VS level");
}

void check_grids(const DriverSweep& driver, const LoadFamily& family)
{
    const std::string both = family.origin + " and " + driver.origin;
    if (family.y.size() != driver.y.size())
        throw SweepError(both + " hold different Y grids: " + std::to_string(family.y.size()) + " Y points a VS level against " +
                         std::to_string(driver.y.size()) + " in the driver sweep");
    for (std::size_t point = 0; point < driver.y.size(); ++point)
        if (std::abs(family.y[point] - driver.y[point]) > kSameVolts)
            throw SweepError(both + " hold different Y grids: point " + std::to_string(point + 1) + " is " +
                             volts_text(family.y[point]) + " in the family and " + volts_text(driver.y[point]) +
                             " in the driver sweep");
    if (!(driver.y.front() <= 0 && driver.y.back() > 0))
        throw SweepError(both + ": the Y sweep runs from " + volts_text(driver.y.front()) + " to " +
                         volts_text(driver.y.back()) + ", and the path needs Y = 0 and above");
}

// Zero of the line through two points of f. Keep it between them, so that rounding can't put it
// past the end of the sweep.
double zero_between(double from, double from_difference, double to, double to_difference)
{
    const double zero = from + from_difference * (to - from) / (from_difference - to_difference);
    return std::clamp(zero, std::min(from, to), std::max(from, to));
}

// Move from start in the direction of f to its first zero, with f linear between grid points
double settle(const std::vector<double>& grid, const std::vector<double>& difference, double start, double vs)
{
    double from = start;
    double from_difference = value_at(grid, difference, start);
    const std::string level = "no crossing at VS = " + volts_text(vs) + ": ";

    // Climb while the load delivers more than the driver side takes
    if (from_difference > 0) {
        for (std::size_t point = std::upper_bound(grid.begin(), grid.end(), start) - grid.begin(); point < grid.size();
             ++point) {
            if (difference[point] <= 0)
                return zero_between(from, from_difference, grid[point], difference[point]);
            from = grid[point];
            from_difference = difference[point];
        }
        throw NoCrossing(level + "the load delivers more current than the driver side takes from Y = " + volts_text(start) +
                         " up to the top of the sweep, " + volts_text(grid.back()) + ", where it exceeds it by " +
                         microamps_text(from_difference));
    }

    // Fall while the driver side takes more, down to the bottom of the sweep
    if (from_difference < 0) {
        std::size_t point = std::lower_bound(grid.begin(), grid.end(), start) - grid.begin();
        while (point > 0) {
            --point;
            if (difference[point] >= 0)
                return zero_between(from, from_difference, grid[point], difference[point]);
            from = grid[point];
            from_difference = difference[point];
        }
        throw NoCrossing(level + "the driver side takes more current than the load delivers from Y = " + volts_text(start) +
                         " down to the bottom of the sweep, " + volts_text(grid.front()) + ", where it exceeds it by " +
                         microamps_text(-from_difference));
    }
    return start;
}

}  // namespace

DriverSweep parse_driver(const std::string& text, const std::string& origin)
{
    DriverSweep driver;
    driver.origin = origin;
    std::istringstream input(text);
    std::string content;
    int line = 0;

    while (std::getline(input, content)) {
        ++line;

        // Read Y and the driver current
        const auto fields = split(content);
        if (fields.size() != 2)
            fail(origin, line, "expected 2 columns (Y, driver amps), found " + std::to_string(fields.size()));
        const auto values = numbers(fields, origin, line);

        // Hold Y rising strictly
        if (!driver.y.empty() && !(values[0] > driver.y.back()))
            fail(origin, line, "Y " + fields[0] + " does not rise from " + figure_text(driver.y.back()) + " on the line before");
        driver.y.push_back(values[0]);
        driver.amps.push_back(values[1]);
    }
    if (driver.y.empty())
        throw SweepError(origin + ": empty; ngspice wrote no driver sweep");
    return driver;
}

DriverSweep read_driver(const std::string& path)
{
    return parse_driver(read_sweep(path, "driver sweep"), path);
}

LoadFamily parse_family(const std::string& text, const std::string& origin)
{
    LoadFamily family;
    family.origin = origin;
    std::istringstream input(text);
    std::string content;
    int line = 0;
    int last_line = 0;
    bool blank = false;
    std::size_t points = 0;
    double previous = 0;

    while (std::getline(input, content)) {
        ++line;

        // Skip the blank lines that ngspice may put between VS levels
        const auto fields = split(content);
        if (fields.empty()) {
            blank = true;
            continue;
        }

        // Read the four columns and hold the two Y columns to one value
        if (fields.size() != 4)
            fail(origin, line, "expected 4 columns (Y, VS, Y, load amps), found " + std::to_string(fields.size()));
        const auto values = numbers(fields, origin, line);
        const double y = values[0];
        const double vs = values[1];
        if (values[0] != values[2])
            fail(origin, line, "the Y columns differ: " + fields[0] + " and " + fields[2]);

        // Close the level before at a blank line or a new VS value
        if (!family.vs.empty() && (blank || std::abs(vs - family.vs.back()) > kSameVolts)) {
            if (points < family.y.size())
                fail(origin, last_line, "the level at VS = " + volts_text(family.vs.back()) + " ends after " +
                                            std::to_string(points) + " of the " + std::to_string(family.y.size()) + " Y points");
            if (!(vs > family.vs.back()))
                fail(origin, line, "VS " + fields[1] + " does not rise from the level before, " + volts_text(family.vs.back()) +
                                       "; a blank line or a new VS value starts a level");
            points = 0;
        }
        if (points == 0) {
            family.vs.push_back(vs);
            family.amps.emplace_back();
        }
        blank = false;

        // Hold Y rising within the level, and on the grid of the lowest level
        if (points > 0 && !(y > previous))
            fail(origin, line, "Y " + fields[0] + " does not rise from " + figure_text(previous) + " on the line before");
        if (family.vs.size() == 1) {
            family.y.push_back(y);
        } else {
            if (points == family.y.size())
                fail(origin, line, "the level at VS = " + volts_text(vs) + " has more than the " +
                                       std::to_string(family.y.size()) + " Y points of the lowest level");
            if (std::abs(y - family.y[points]) > kSameVolts)
                fail(origin, line, "Y " + fields[0] + " differs from " + figure_text(family.y[points]) + ", point " +
                                       std::to_string(points + 1) + " of the lowest level");
        }
        family.amps.back().push_back(values[3]);
        previous = y;
        ++points;
        last_line = line;
    }

    // Refuse an empty file, a cut-off last level and a single level
    if (family.vs.empty())
        throw SweepError(origin + ": empty; ngspice wrote no load family");
    if (points < family.y.size())
        fail(origin, last_line, "truncated: the last level, at VS = " + volts_text(family.vs.back()) + ", ends after " +
                                    std::to_string(points) + " of the " + std::to_string(family.y.size()) + " Y points");
    if (family.vs.size() < 2)
        fail(origin, last_line, "one VS level, " + volts_text(family.vs.front()) + "; a family needs at least two");
    return family;
}

LoadFamily read_family(const std::string& path)
{
    return parse_family(read_sweep(path, "load family"), path);
}

DriverPeak find_driver_peak(const DriverSweep& driver)
{
    check_driver(driver);
    const auto& amps = driver.amps;
    const std::size_t first = std::lower_bound(driver.y.begin(), driver.y.end(), 0.0) - driver.y.begin();
    if (first == driver.y.size())
        throw SweepError(driver.origin + ": no driver current at Y = 0 or above; the sweep ends at " +
                         volts_text(driver.y.back()));

    // Stop at the first fall, or run to the end of the sweep
    std::size_t last = first;
    while (last + 1 < amps.size() && !(amps[last + 1] < amps[last]))
        ++last;
    const std::size_t greatest = std::max_element(amps.begin() + first, amps.begin() + last + 1) - amps.begin();
    return DriverPeak{driver.y[greatest], amps[greatest]};
}

LoadPeak find_load_peak(const LoadFamily& family, double y)
{
    check_family(family);
    if (!(y >= family.y.front() && y <= family.y.back()))
        throw SweepError(family.origin + ": no load current at Y = " + volts_text(y) + ", outside the sweep, " +
                         volts_text(family.y.front()) + " to " + volts_text(family.y.back()));
    LoadPeak peak{family.vs.front(), y, value_at(family.y, family.amps.front(), y)};
    for (std::size_t level = 1; level < family.vs.size(); ++level) {
        const double amps = value_at(family.y, family.amps[level], y);
        if (amps > peak.amps)
            peak = LoadPeak{family.vs[level], y, amps};
    }
    return peak;
}

Prediction solve(const DriverSweep& driver, const LoadFamily& family, double jump)
{
    if (!(jump > 0 && std::isfinite(jump)))
        throw LoadLineError("the fold jump must be a positive voltage, not " + figure_text(jump) + " V");
    check_driver(driver);
    check_family(family);
    check_grids(driver, family);
    const auto& grid = driver.y;

    Prediction prediction;
    prediction.jump = jump;
    prediction.vs_high = family.vs.back();

    // Step VS upward from Y = 0, and note the first move past the jump
    double y = 0;
    std::vector<double> difference(grid.size());
    for (std::size_t level = 0; level < family.vs.size(); ++level) {
        const double vs = family.vs[level];
        for (std::size_t point = 0; point < grid.size(); ++point)
            difference[point] = family.amps[level][point] - driver.amps[point];
        const double next = settle(grid, difference, y, vs);
        if (!prediction.fold && std::abs(next - y) > jump)
            prediction.fold = Fold{vs, y, next};
        y = next;
        prediction.path.push_back(PathPoint{vs, y, value_at(grid, driver.amps, y)});
    }

    // Name the state and the two peaks that decided it
    prediction.y_final = y;
    prediction.state = sim::logic_level(y);
    prediction.driver_peak = find_driver_peak(driver);
    prediction.load_peak = find_load_peak(family, prediction.fold ? prediction.fold->y_before : y);
    return prediction;
}

std::string state_text(int state)
{
    return state < 0 ? "X" : std::to_string(state);
}

std::string prediction_text(const Prediction& prediction)
{
    std::ostringstream text;
    const auto& driver = prediction.driver_peak;
    const auto& load = prediction.load_peak;
    text << "final Y = " << volts_text(prediction.y_final) << " at VS high = " << volts_text(prediction.vs_high) << "\n";
    text << "state = " << state_text(prediction.state) << " (final Y " << level_text(prediction.state) << ")\n";
    if (prediction.fold)
        text << "fold at VS = " << volts_text(prediction.fold->vs) << ": Y " << volts_text(prediction.fold->y_before)
             << " to " << volts_text(prediction.fold->y_after) << " (jump over " << volts_text(prediction.jump) << ")\n";
    else
        text << "fold: none (no move over " << volts_text(prediction.jump) << ")\n";
    text << "driver peak = " << microamps_text(driver.amps) << " at Y = " << volts_text(driver.y) << "\n";
    text << "load peak = " << microamps_text(load.amps) << " at VS = " << volts_text(load.vs) << ", Y = " << volts_text(load.y)
         << (prediction.fold ? " (before the fold)" : " (final Y)") << "\n";
    return text.str();
}

}  // namespace acs::analysis
