// NDR element I-V figures
#pragma once

#include <cstddef>
#include <stdexcept>
#include <string>
#include <vector>

namespace acs::analysis {

// An anode sweep: the anode voltage, and the currents into the anode and the bias line, in A
struct Curve {
    std::vector<double> volts;
    std::vector<double> anode;
    std::vector<double> bias;
};

struct IvError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// A curve file that can't be read, or holds no rising sweep
struct CurveError : IvError {
    using IvError::IvError;
};

// The greatest current is at an end of the sweep, or nothing falls after it
struct NoPeak : IvError {
    using IvError::IvError;
};

// The least current past the peak is at the end of the sweep, or nothing rises after it
struct NoValley : IvError {
    using IvError::IvError;
};

// A voltage asked of the curve lies outside its sweep
struct OutsideSweep : IvError {
    using IvError::IvError;
};

// Reads the four columns that ngspice's wrdata writes for the vectors anode and bias:
// volts, anode amps, volts, bias amps. Throws CurveError naming the origin and line.
Curve parse_curve(const std::string& text, const std::string& origin);
Curve read_curve(const std::string& path);

struct Point {
    std::size_t index = 0;
    double volts = 0;
    double amps = 0;
};

struct Window {
    double below = 0;   // VS high less 2 Vp
    double above = 0;   // 2 Vv less VS high
    bool inside() const { return below > 0 && above > 0; }
};

struct Figures {
    Point peak;
    Point valley;
    double vs_high = 0;
    Window window;
    double bias_high = 0;
};

Point find_peak(const Curve& curve);
Point find_valley(const Curve& curve, const Point& peak);
Window vs_window(double vp, double vv, double vs_high);
// Linear between the two sweep points around volts
double bias_at(const Curve& curve, double volts);
Figures measure(const Curve& curve, double vs_high);

}  // namespace acs::analysis
