// npn13G2 qco setting
#pragma once

#include <string>
#include <vector>

namespace acs::sim {

// One column of a `showmod q : qco` table: the model name as ngspice cuts it, and its qco
struct QcoValue {
    std::string model;
    double qco = 0;
};

// Deck lines that set qco = 0 on the npn13G2 model of each named instance, such as xdut.xq1l.
// ngspice reads "q.$npn.qnpn13g2" as one variable name, so the loop names the per-instance model.
std::string qco_zero_lines(const std::vector<std::string>& instances);

// Every qco value of the VBIC model blocks that `showmod q : qco` printed in a log, in order.
// Throws std::runtime_error naming the log when there is no block, or a block is cut short,
// garbled, or holds a name without a value.
std::vector<QcoValue> read_qco_table(const std::string& text, const std::string& log);

// npn13G2 instances in the subcircuit top and every subcircuit it places, counted through the
// netlist's hierarchy. Throws std::runtime_error naming origin when top is not defined, or a
// subcircuit is unclosed, closed twice, places itself or has an X line with no subcircuit name.
int count_npn13g2(const std::string& netlist, const std::string& top, const std::string& origin);

// Throws std::runtime_error naming the log when the table is missing or garbled, when it holds
// a non-zero qco, or when its count of values differs from instances
void check_qco(const std::string& text, int instances, const std::string& log);

}  // namespace acs::sim
