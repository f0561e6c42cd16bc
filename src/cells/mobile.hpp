// MOBILE gates
#pragma once

#include <string>

#include "cells/ndr.hpp"

namespace acs::cells {

// Longest time a high output holds while VS stays high, in ns. The Verilog models drive X past it.
constexpr double kRetentionNs = 200;

// Inverter sizes in nm
struct MobileInvSizes {
    NdrSizes load;                                  // as acs_ndr_1
    NdrSizes driver{300, 1400, 1000, 130, 1};      // MN2 1.0 um wide
    geom::Coord input_w = 300;                      // MA, Y to VSS, gate on A
    geom::Coord input_l = 130;
};

Circuit mobile_inv_circuit(const std::string& name, const MobileInvSizes& sizes);
Cell draw_mobile_inv(const std::string& name, const MobileInvSizes& sizes, const NpnCell& npn, const tech::RuleTable& rules);

}  // namespace acs::cells
