// npn13G2 device cell
#pragma once

#include <string>
#include <utility>
#include <vector>

#include "gds/gds.hpp"
#include "geom/geometry.hpp"

namespace acs::cells {

// The kit's PCell frozen into a device cell by scripts/npn13g2.py, with the boxes it is placed by
struct NpnCell {
    std::string name;
    std::string gds;   // the device cell's file, as read
    int nx = 0;
    geom::Box trans, ring, ring_hole, psd, collector, base, emitter;
    std::vector<std::pair<geom::Layer, geom::Box>> metal;
    std::vector<gds::RawStructure> structures;
};

// Reads FOLDER/npn13G2_nxN.gds and .txt; throws with the command that makes them when missing
NpnCell load_npn(const std::string& folder, int nx);

}  // namespace acs::cells
