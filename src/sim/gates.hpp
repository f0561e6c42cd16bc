// MOBILE gates for the load-line and cell commands
#pragma once

#include <string>
#include <vector>

namespace acs::sim {

// Operating point, as doc/operating_point.rst states it
constexpr double kVsHigh = 1.0;          // V
constexpr double kVggl = 1.6;            // V, from the bias supply, at every corner
constexpr double kVggd = 1.6;            // V
constexpr double kLowestHigh = 0.8;      // V, the least Y read as 1
constexpr double kHighestLow = 0.2;      // V, the greatest Y read as 0
constexpr double kMaxStep = 10e-12;      // s, the transient step of acslice cell

struct Gate {
    std::string kind;                    // mobile_inv
    std::string cell;                    // acs_mobile_inv_1
    std::vector<std::string> inputs;     // A
    std::string ports;                   // the cell's ports in order, VSS last
    std::vector<std::string> npn13g2;    // its npn13G2 instances, as the extracted netlist names them
    // Y for one input pattern, one level an input, in the order of inputs
    int (*function)(const std::vector<int>& levels);
};

const std::vector<Gate>& gates();
// Throws std::invalid_argument naming the known kinds
const Gate& find_gate(const std::string& kind);
// "10" for inputs A, B: one 0 or 1 an input. Throws std::invalid_argument for anything else.
std::vector<int> parse_pattern(const Gate& gate, const std::string& text);
std::string pattern_text(const Gate& gate, const std::vector<int>& levels);

// Deck bodies, after the models and the netlist. The sweep deck writes loadline_load.txt (the
// load family, Y inner from y_floor and VS outer from 0) and loadline_driver.txt (the driver side
// with VS at its high level), both up to the VS high level.
std::string sweep_deck(const Gate& gate, const std::vector<int>& levels, double y_floor, double y_step, double vs_step);
// One VS pulse with the inputs held and qco = 0 on each npn13G2 of the gate; prints y_read, read
// 2 ns after VS reaches its high level, and then the qco table of every npn13G2 in the circuit
std::string transient_deck(const Gate& gate, const std::vector<int>& levels, double edge);

// 1 at or above kLowestHigh, 0 at or below kHighestLow, else -1
int logic_level(double volts);

}  // namespace acs::sim
