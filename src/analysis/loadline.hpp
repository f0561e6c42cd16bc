// MOBILE load-line solver
#pragma once

#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace acs::analysis {

constexpr double kDefaultJump = 0.1;

struct LoadLineError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// A sweep file that can't be read, or sweeps that don't fit together
struct SweepError : LoadLineError {
    using LoadLineError::LoadLineError;
};

// The path finds no stable point between the bottom and the top of the sweep at some VS level
struct NoCrossing : LoadLineError {
    using LoadLineError::LoadLineError;
};

// Current from Y into the driver side for one input pattern, in A, at each rising Y
struct DriverSweep {
    std::string origin = "driver sweep";
    std::vector<double> y;
    std::vector<double> amps;
};

// Load current from VS into Y, in A: one curve for each rising VS level, all on one rising Y grid
struct LoadFamily {
    std::string origin = "load family";
    std::vector<double> y;
    std::vector<double> vs;
    std::vector<std::vector<double>> amps;  // amps[level][point]
};

// One VS level of the path: its stable Y and the series current there
struct PathPoint {
    double vs = 0;
    double y = 0;
    double amps = 0;
};

struct Fold {
    double vs = 0;
    double y_before = 0;
    double y_after = 0;
};

struct DriverPeak {
    double y = 0;
    double amps = 0;
};

struct LoadPeak {
    double vs = 0;
    double y = 0;
    double amps = 0;
};

struct Prediction {
    double jump = kDefaultJump;
    double vs_high = 0;
    double y_final = 0;
    int state = 0;  // as sim::logic_level reads y_final: 1, 0, or -1 for X
    std::optional<Fold> fold;
    DriverPeak driver_peak;
    LoadPeak load_peak;
    std::vector<PathPoint> path;
};

// Two columns a line, as wrdata writes one vector of a Y sweep: Y, driver amps.
// Throws SweepError naming the origin and line.
DriverSweep parse_driver(const std::string& text, const std::string& origin);
DriverSweep read_driver(const std::string& path);

// Four columns a line, as wrdata writes the vectors vs and load current of a nested sweep with Y
// inner and VS outer: Y, VS, Y, load amps. A blank line or a new VS value starts the next level.
// Throws SweepError naming the origin and line.
LoadFamily parse_family(const std::string& text, const std::string& origin);
LoadFamily read_family(const std::string& path);

// The greatest driver current from Y = 0 up to the curve's first fall, or over the whole curve
// when it never falls
DriverPeak find_driver_peak(const DriverSweep& driver);

// The greatest load current over every VS level at one Y, linear between grid points
LoadPeak find_load_peak(const LoadFamily& family, double y);

// Follows the stable Y from Y = 0 through every VS level. A move of more than jump volts at one
// level is a fold. Y may settle below 0 where the sweep reaches there, since both elements carry a
// reverse current at VS = 0. Throws SweepError for sweeps that don't share one Y grid holding 0,
// and NoCrossing for a level with no stable point inside the sweep.
Prediction solve(const DriverSweep& driver, const LoadFamily& family, double jump = kDefaultJump);

// "1", "0", or "X" for a state of -1
std::string state_text(int state);

// One figure a line, in V and uA
std::string prediction_text(const Prediction& prediction);

}  // namespace acs::analysis
