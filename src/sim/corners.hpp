// Transistor-level corners
#pragma once

#include <string>
#include <vector>

namespace acs::sim {

struct Corner {
    std::string name;
    std::string process;   // tt, ss, ff, sf or fs
    double vdd = 0;        // V
    double temp = 0;       // C
    std::string res = "typ";
    std::string cap = "typ";
    std::string hbt = "typ";

    // Process, supply and temperature, as "ss, 1.08 V, 125 C"
    std::string summary() const;
};

// Reads the corners of a limits file in a subset of TOML: comments, blank lines, key = "string",
// key = number and [[corner]] headers. Throws std::runtime_error naming the origin and line on any
// other line, on an unknown or repeated key in a corner, and on a corner the kit has no models for.
std::vector<Corner> parse_corners(const std::string& text, const std::string& origin);
std::vector<Corner> read_corners(const std::string& path);

}  // namespace acs::sim
