// MOBILE gates
#pragma once

#include <string>

#include "cells/ndr.hpp"

namespace acs::cells {

// Longest time a high output holds while VS stays high, in ns. The Verilog models drive X past it.
constexpr double kRetentionNs = 10000;

// Inverter sizes in nm. Both bias lines sit at one level, so the load's second emitter is what
// makes it the stronger element and lets the driver fold first for A = 0. MN1 of both elements is
// short, so that the load's base recharges within the least VS low time after a held 0, and the
// driver's wider MN2 keeps its base down under the stronger MN1 while the gate holds a 1.
struct MobileInvSizes {
    NdrSizes load = [] { NdrSizes sizes; sizes.ln1 = 600; sizes.nx = 2; return sizes; }();
    NdrSizes driver = [] { NdrSizes sizes; sizes.ln1 = 600; sizes.wn2 = 600; return sizes; }();
    geom::Coord input_w = 7500;                     // MA, Y to VSS, gate on A, drawn as equal fingers
    geom::Coord input_l = 130;
};

// XOR2 sizes in nm. The followers (MLA, MLB) take Y up from VS beside the load, and the series
// pair (MSA, MSB) pulls Y to VSS beside the driver only when both inputs are 1.
struct MobileXor2Sizes {
    NdrSizes load;
    NdrSizes driver;
    geom::Coord follower_w = 6000;
    geom::Coord follower_l = 130;
    geom::Coord series_w = 24000;
    geom::Coord series_l = 130;
};

// Inverted majority sizes in nm: three equal inputs (MA, MB, MC) from Y to VSS
struct MobileNmaj3Sizes {
    NdrSizes load = [] { NdrSizes sizes; sizes.nx = 2; return sizes; }();
    NdrSizes driver;
    geom::Coord input_w = 1000;
    geom::Coord input_l = 130;
};

Circuit mobile_inv_circuit(const std::string& name, const MobileInvSizes& sizes);
Circuit mobile_xor2_circuit(const std::string& name, const MobileXor2Sizes& sizes);
Circuit mobile_nmaj3_circuit(const std::string& name, const MobileNmaj3Sizes& sizes);
// The device cells must have the emitter counts of the load and the driver
Cell draw_mobile_inv(const std::string& name, const MobileInvSizes& sizes, const NpnCell& load_npn, const NpnCell& driver_npn,
                     const tech::RuleTable& rules);
Cell draw_mobile_xor2(const std::string& name, const MobileXor2Sizes& sizes, const NpnCell& load_npn, const NpnCell& driver_npn,
                      const tech::RuleTable& rules);
Cell draw_mobile_nmaj3(const std::string& name, const MobileNmaj3Sizes& sizes, const NpnCell& load_npn, const NpnCell& driver_npn,
                       const tech::RuleTable& rules);

}  // namespace acs::cells
