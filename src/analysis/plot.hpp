// I-V curve views
#pragma once

#include <string>

#include "analysis/iv.hpp"

namespace acs::analysis {

// Header line, then volts, anode current in uA and bias current in uA
// Four significant digits, and a whole number keeps its point (1.0 V, not 1 V)
std::string figure_text(double value);

std::string curve_csv(const Curve& curve, const std::string& generator);
// Anode and bias current against anode voltage, with the peak, the valley and VS high marked
std::string curve_svg(const Curve& curve, const Figures& figures, const std::string& title, const std::string& generator);

}  // namespace acs::analysis
