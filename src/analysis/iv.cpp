// NDR element I-V figures
#include "analysis/iv.hpp"

#include "text/text.hpp"

#include <algorithm>
#include <sstream>

namespace acs::analysis {

namespace {

const std::size_t kColumns = 4;

std::string number_text(double value)
{
    std::ostringstream text;
    text << value;
    return text.str();
}

std::string volts_text(double volts)
{
    return number_text(volts) + " V";
}

std::string microamps_text(double amps)
{
    return number_text(amps * 1e6) + " uA";
}

[[noreturn]] void fail(const std::string& origin, int line, const std::string& message)
{
    throw CurveError(origin + ":" + std::to_string(line) + ": " + message);
}

}  // namespace

Curve parse_curve(const std::string& text, const std::string& origin)
{
    Curve curve;
    std::istringstream input(text);
    std::string content;
    int line = 0;

    while (std::getline(input, content)) {
        ++line;

        // Split into the four columns and read each
        std::istringstream splitter(content);
        std::vector<std::string> fields;
        for (std::string field; splitter >> field;)
            fields.push_back(field);
        if (fields.size() != kColumns)
            fail(origin, line, "expected 4 columns (volts, anode amps, volts, bias amps), found " +
                                   std::to_string(fields.size()));
        double values[kColumns];
        for (std::size_t column = 0; column < kColumns; ++column)
            if (!text::parse_number(fields[column], values[column]))
                fail(origin, line, "column " + std::to_string(column + 1) + " '" + fields[column] + "' is not a number");

        // Hold both sweeps to one voltage, rising strictly
        if (values[0] != values[2])
            fail(origin, line, "the voltage columns differ: " + fields[0] + " and " + fields[2]);
        if (!curve.volts.empty() && !(values[0] > curve.volts.back()))
            fail(origin, line, "the voltage " + fields[0] + " does not rise from " + number_text(curve.volts.back()) +
                                   " on the line before");
        curve.volts.push_back(values[0]);
        curve.anode.push_back(values[1]);
        curve.bias.push_back(values[3]);
    }
    if (curve.volts.empty())
        throw CurveError(origin + ": empty; ngspice wrote no sweep");
    return curve;
}

Curve read_curve(const std::string& path)
{
    std::string content;
    try {
        content = text::read_file(path);
    } catch (const std::runtime_error& error) {
        throw CurveError(std::string(error.what()) + "; ngspice wrote no curve");
    }
    return parse_curve(content, path);
}

Point find_peak(const Curve& curve)
{
    const std::size_t size = curve.anode.size();
    if (size == 0)
        throw NoPeak("no peak: the curve is empty");
    const std::size_t greatest = std::max_element(curve.anode.begin(), curve.anode.end()) - curve.anode.begin();
    const Point peak{greatest, curve.volts[greatest], curve.anode[greatest]};
    const std::string where = microamps_text(peak.amps) + " at " + volts_text(peak.volts);

    // Refuse a greatest current at either end, or one with no fall after it
    if (greatest == 0)
        throw NoPeak("no peak: the greatest anode current, " + where + ", is at the first point of the sweep");
    if (greatest + 1 == size)
        throw NoPeak("no peak: the greatest anode current, " + where + ", is at the last point of the sweep");
    if (std::none_of(curve.anode.begin() + greatest + 1, curve.anode.end(), [&](double amps) { return amps < peak.amps; }))
        throw NoPeak("no peak: the anode current never falls after its greatest, " + where);
    return peak;
}

Point find_valley(const Curve& curve, const Point& peak)
{
    const std::size_t size = curve.anode.size();
    if (peak.index + 1 >= size)
        throw NoValley("no valley: the sweep ends at the peak, " + volts_text(peak.volts));
    const auto after = curve.anode.begin() + peak.index + 1;
    const std::size_t least = std::min_element(after, curve.anode.end()) - curve.anode.begin();
    const Point valley{least, curve.volts[least], curve.anode[least]};
    const std::string where = microamps_text(valley.amps) + " at " + volts_text(valley.volts);

    // Refuse a least current at the end, or one with no rise after it
    if (least + 1 == size)
        throw NoValley("no valley: the least anode current past the peak, " + where +
                       ", is at the last point of the sweep, which still falls there");
    if (std::none_of(curve.anode.begin() + least + 1, curve.anode.end(), [&](double amps) { return amps > valley.amps; }))
        throw NoValley("no valley: the anode current never rises after its least past the peak, " + where);
    return valley;
}

Window vs_window(double vp, double vv, double vs_high)
{
    return Window{vs_high - 2 * vp, 2 * vv - vs_high};
}

double bias_at(const Curve& curve, double volts)
{
    if (curve.volts.empty())
        throw OutsideSweep("no bias current at " + volts_text(volts) + ": the curve is empty");
    if (!(volts >= curve.volts.front() && volts <= curve.volts.back()))
        throw OutsideSweep("no bias current at " + volts_text(volts) + ": outside the sweep, " +
                           volts_text(curve.volts.front()) + " to " + volts_text(curve.volts.back()));

    // Take the point itself, or the line between its neighbours
    const std::size_t above = std::lower_bound(curve.volts.begin(), curve.volts.end(), volts) - curve.volts.begin();
    if (curve.volts[above] == volts)
        return curve.bias[above];
    const std::size_t below = above - 1;
    const double fraction = (volts - curve.volts[below]) / (curve.volts[above] - curve.volts[below]);
    return curve.bias[below] + fraction * (curve.bias[above] - curve.bias[below]);
}

Figures measure(const Curve& curve, double vs_high)
{
    Figures figures;
    figures.peak = find_peak(curve);
    figures.valley = find_valley(curve, figures.peak);
    figures.vs_high = vs_high;
    figures.window = vs_window(figures.peak.volts, figures.valley.volts, vs_high);
    figures.bias_high = bias_at(curve, vs_high);
    return figures;
}

}  // namespace acs::analysis
