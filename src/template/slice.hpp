// Slice template
#pragma once

#include <map>
#include <string>
#include <vector>

#include "gds/gds.hpp"
#include "geom/geometry.hpp"
#include "tech/rules.hpp"

namespace acs::slice {

using geom::Box;
using geom::Coord;
using geom::Layer;
using geom::Region;

// Kit layers (layer, datatype)
namespace layer {
constexpr Layer Activ{1, 0};
constexpr Layer GatPoly{5, 0};
constexpr Layer Cont{6, 0};
constexpr Layer Metal1{8, 0};
constexpr Layer Metal1Pin{8, 2};
constexpr Layer Metal1Text{8, 25};
constexpr Layer Metal2{10, 0};
constexpr Layer Metal2Pin{10, 2};
constexpr Layer Metal2Text{10, 25};
constexpr Layer pSD{14, 0};
constexpr Layer Via1{19, 0};
constexpr Layer TRANS{26, 0};
constexpr Layer Via2{29, 0};
constexpr Layer Metal3{30, 0};
constexpr Layer Metal3Pin{30, 2};
constexpr Layer Metal3Text{30, 25};
constexpr Layer NWell{31, 0};
constexpr Layer ThickGateOx{44, 0};
constexpr Layer Via3{49, 0};
constexpr Layer Metal4{50, 0};
constexpr Layer Metal4Pin{50, 2};
constexpr Layer Metal4Text{50, 25};
constexpr Layer Via4{66, 0};
constexpr Layer Metal5{67, 0};
constexpr Layer Metal5Pin{67, 2};
constexpr Layer Metal5Text{67, 25};
constexpr Layer Boundary{189, 4};
}  // namespace layer

// Template numbers, in nm; doc/slice_template.rst gives the reasons
constexpr Coord kWidthUnit = 480;        // CoreSite width
constexpr Coord kHeight = 7560;          // two CoreSite rows
constexpr Coord kRailWidth = 440;        // VSS and VDD, Metal1, centred on the edges
constexpr Coord kBiasTrackWidth = 440;   // VGGL and VGGD, Metal3
constexpr Coord kVgglY = 6550;           // track centres from the bottom edge
constexpr Coord kVggdY = 1010;
constexpr Coord kVsTrackWidth = 1200;    // VS, Metal5
constexpr Coord kVsY = 3780;
constexpr Coord kTransSide = 1105;       // TRANS to a side edge
constexpr Coord kTransEnd = 1105;        // TRANS to the top or bottom edge, at least
constexpr Coord kActivSide = 105;        // Activ to a side edge: half of Act.b
constexpr Coord kGatPolySide = 90;       // half of Gat.b
constexpr Coord kPsdSide = 155;          // half of pSD.b
constexpr Coord kNActivEnd = 105;        // N+Activ to the top or bottom edge
constexpr Coord kMetalSide = 105;        // signal metal to a side edge: half of Metal2 space
constexpr Coord kNWellInside = 240;      // a CMOS slice's NWell inside every edge: NW.f against a P+ tap
constexpr Coord kThickGateOxEdge = 430;  // ThickGateOx to every edge: half of TGO.e
constexpr Coord kMacroHaloSide = 480;    // macro to kit rows at its sides
constexpr Coord kMacroHaloEnd = 720;     // macro to kit rows above and below, off the row grid

// Metal stack used for routing and pins
struct Metal {
    Layer drawing, pin, text;
};
Metal metal(int index);   // 1 to 5

// One cell being drawn: merged shapes a layer, labels and device references
class Drawing {
public:
    explicit Drawing(std::string name) : name_(std::move(name)) {}

    const std::string& name() const { return name_; }
    void box(Layer layer, const Box& box);
    void add(Layer layer, const Region& region);
    // Pin shape, drawing shape and label of one net on one metal
    void pin(const std::string& net, int metal_index, const Box& box);
    void ref(const gds::Ref& ref) { refs_.push_back(ref); }
    // Metal drawn by a placed device cell, counted for LEF obstructions
    void device_metal(Layer layer, const Box& box);

    const std::map<Layer, Region>& layers() const { return layers_; }
    const std::vector<gds::Ref>& refs() const { return refs_; }
    struct PinShape {
        std::string net;
        int metal_index;
        Box box;
    };
    const std::vector<PinShape>& pins() const { return pins_; }
    Region metal_with_devices(int metal_index) const;

    gds::Structure structure() const;

private:
    std::string name_;
    std::map<Layer, Region> layers_;
    std::map<Layer, Region> device_metal_;
    std::vector<PinShape> pins_;
    std::vector<gds::Ref> refs_;
};

// Rails, tracks and the outline of a slice of the given width in width units
void draw_frame(Drawing& drawing, int width_units);
Coord width_of(int width_units);
// Fewest width units that reach the given right edge
int units_to_hold(Coord right);
// Throws std::logic_error naming the rule when the ThickGateOx keep-out does not hold TGO.e and
// Gat.b1 against a neighbour's ThickGateOx and thick gates, or TGO.b and TGO.d against its thin
// Activ and the gates on it
void check_thick_oxide_keep_out(const tech::RuleTable& rules);

}  // namespace acs::slice
