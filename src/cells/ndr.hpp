// MOS-BJT-NDR element
#pragma once

#include <string>
#include <utility>
#include <vector>

#include "cells/circuit.hpp"
#include "cells/npn.hpp"
#include "template/slice.hpp"
#include "tech/rules.hpp"

namespace acs::cells {

// Widest MN1 and MN2, in nm: the sizes the sign-off's drc and lvs have passed (make size-limits)
constexpr geom::Coord kWidestMos = 40000;
// Most npn13G2 emitters an element holds: the inverter's load is drawn with two
constexpr int kMostEmitters = 2;

// Gate oxide of MN1: thick oxide takes a bias line above the 1.32 V limit of a thin gate
enum class Oxide { Thin, Thick };

// Device sizes in nm
struct NdrSizes {
    geom::Coord wn1 = 300;    // MN1, the weak long diode from the bias line
    geom::Coord ln1 = 2000;
    Oxide mn1_oxide = Oxide::Thick;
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

// Where an element body goes in a cell. Its footprint starts at x either way round; mirror_x puts
// the npn13G2 on the right, and mirror_y puts the bias via on the VGGL track.
struct NdrPlacement {
    geom::Coord x = 0;
    bool mirror_x = false;
    bool mirror_y = false;
};

// Boxes of an element body that a cell wires to
struct NdrTerminals {
    geom::Box footprint;         // the body with its side keep-outs, full slice height
    geom::Box trans;             // npn13G2 TRANS
    geom::Box ring;              // npn13G2 substrate ring Activ, outer edge
    geom::Box ring_hole;         // and inner edge
    geom::Box emitter;           // npn13G2 emitter Metal2
    geom::Box collector;         // npn13G2 collector Metal1
    geom::Box anode_line;        // Metal1 from the MN2 gate pad up to the collector
    geom::Box anode_via;         // Via1 between the anode line and the anode pin
    geom::Box anode_pin;         // Metal2 over the anode via
    geom::Box cathode_line;      // Metal2 from the emitter to the MN2 source via
    geom::Box cathode_via;
    geom::Box bias_via;          // Via1 and Via2 onto the bias track
    geom::Box tie_strap;         // Metal1 down the tied side of the ring, joined to the VSS rail
    geom::Box thick_oxide;       // ThickGateOx over MN1; empty for a thin-oxide MN1
};

// An element body in its own frame: TRANS at the left keep-out, bias via on the VGGD track
struct NdrBody {
    std::vector<std::pair<geom::Layer, geom::Box>> shapes;
    // Ring contacts and their straps, which stay joined to the VSS rail when the body is turned over
    std::vector<std::pair<geom::Layer, geom::Box>> ties;
    geom::Point npn_origin;
    NdrTerminals terminals;
    geom::Coord width = 0;       // to the right keep-outs, not rounded to width units
};

// Throws std::invalid_argument for sizes that the template can't hold; plan_ndr_body checks the
// lengths against the placed npn13G2 as well, naming each limit
void check_sizes(const NdrSizes& sizes, const tech::RuleTable& rules);
NdrBody plan_ndr_body(const NdrSizes& sizes, const NpnCell& npn, const tech::RuleTable& rules);
// Draws the body and the npn13G2 reference, and returns the terminals in the cell's coordinates
NdrTerminals draw_ndr_body(slice::Drawing& drawing, const NdrBody& body, const NpnCell& npn, const NdrPlacement& placement);

Cell draw_ndr(const std::string& name, const NdrSizes& sizes, const NpnCell& npn, const tech::RuleTable& rules);
Circuit ndr_circuit(const std::string& name, const NdrSizes& sizes);
// The element's three devices, named with the suffix, on the given nets
std::vector<Device> ndr_devices(const std::string& suffix, const std::string& anode, const std::string& cathode,
                                const std::string& bias, const std::string& base, const NdrSizes& sizes);
std::string microns(geom::Coord nm);
// The kit's NMOS device of the given oxide
std::string nmos_model(Oxide oxide);

// One slice of an abutment array
struct Slot {
    const Cell* unit = nullptr;
    bool mirrored = false;       // left to right
    std::string prefix = "E";    // of its instance name, followed by row_column
};

// Abutment array: every row holds as many slices and is as wide as the first; odd rows are flipped
// upside down so that neighbouring rows share a rail
Cell draw_array(const std::string& name, const std::vector<std::vector<Slot>>& rows);

}  // namespace acs::cells
