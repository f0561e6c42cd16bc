// MOS-BJT-NDR element
#pragma once

#include <string>
#include <vector>

#include "cells/circuit.hpp"
#include "cells/npn.hpp"
#include "template/slice.hpp"
#include "tech/rules.hpp"

namespace acs::cells {

// Widest MN1 and MN2, in nm: the sizes the sign-off's drc and lvs have passed (make size-limits)
constexpr geom::Coord kWidestMos = 40000;

// Device sizes in nm
struct NdrSizes {
    geom::Coord wn1 = 300;    // MN1, the weak long diode from the bias line
    geom::Coord ln1 = 1400;
    geom::Coord wn2 = 300;    // MN2, which steals the base current
    geom::Coord ln2 = 130;
    int nx = 1;
};

struct Cell {
    slice::Drawing drawing;
    Circuit circuit;
    int width_units = 0;
    int height_rows = 1;
};

// Throws std::invalid_argument for sizes that the template can't hold; draw_ndr checks the lengths
// against the placed npn13G2 as well, naming each limit
void check_sizes(const NdrSizes& sizes, const tech::RuleTable& rules);
Cell draw_ndr(const std::string& name, const NdrSizes& sizes, const NpnCell& npn, const tech::RuleTable& rules);
Circuit ndr_circuit(const std::string& name, const NdrSizes& sizes);

// Abutment array: each row a list of "N" (as drawn) or "MX" (mirrored left to right); odd rows are
// flipped upside down so that neighbouring rows share a rail
Cell draw_array(const std::string& name, const Cell& unit, const std::vector<std::vector<std::string>>& rows);

}  // namespace acs::cells
