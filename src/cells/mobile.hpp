// MOBILE gates
#pragma once

#include <string>

#include "cells/ndr.hpp"

namespace acs::cells {

// Longest time a high output holds while VS stays high, in ns. The Verilog models drive X past it.
constexpr double kRetentionNs = 10000;

// Inverter sizes in nm. Both elements are acs_ndr_1; the bias lines make the load the stronger.
struct MobileInvSizes {
    NdrSizes load;
    NdrSizes driver;
    geom::Coord input_w = 3000;                     // MA, Y to VSS, gate on A, drawn as equal fingers
    geom::Coord input_l = 130;
};

Circuit mobile_inv_circuit(const std::string& name, const MobileInvSizes& sizes);
Cell draw_mobile_inv(const std::string& name, const MobileInvSizes& sizes, const NpnCell& npn, const tech::RuleTable& rules);

}  // namespace acs::cells
