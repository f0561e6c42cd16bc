// Slice template
#include "template/slice.hpp"

#include <algorithm>
#include <stdexcept>
#include <tuple>
#include <utility>
#include <vector>

namespace acs::slice {

Metal metal(int index)
{
    switch (index) {
    case 1: return {layer::Metal1, layer::Metal1Pin, layer::Metal1Text};
    case 2: return {layer::Metal2, layer::Metal2Pin, layer::Metal2Text};
    case 3: return {layer::Metal3, layer::Metal3Pin, layer::Metal3Text};
    case 4: return {layer::Metal4, layer::Metal4Pin, layer::Metal4Text};
    case 5: return {layer::Metal5, layer::Metal5Pin, layer::Metal5Text};
    }
    throw std::invalid_argument("no Metal" + std::to_string(index) + " in the routing stack");
}

Coord width_of(int width_units)
{
    return width_units * kWidthUnit;
}

int units_to_hold(Coord right)
{
    return static_cast<int>((right + kWidthUnit - 1) / kWidthUnit);
}

void check_thick_oxide_keep_out(const tech::RuleTable& rules)
{
    // Take a neighbour's thin gates, which lie on its Activ, at the Activ keep-out
    const Coord activ = std::min(kActivSide, kNActivEnd);
    // Take a thick gate TGO.c inside its ThickGateOx
    const std::vector<std::pair<const char*, Coord>> facing{
        {"TGO.e", 2 * kThickGateOxEdge},
        {"TGO.b", kThickGateOxEdge + activ},
        {"TGO.d", kThickGateOxEdge + activ},
        {"Gat.b1", 2 * (kThickGateOxEdge + rules["TGO.c"])},
    };
    for (const auto& [name, distance] : facing)
        if (distance < rules[name])
            throw std::logic_error("the ThickGateOx keep-out of " + std::to_string(kThickGateOxEdge) +
                                   " nm leaves a neighbour " + std::to_string(distance) + " nm away, short of " + name);
}

void Drawing::box(Layer layer, const Box& box)
{
    if (box.empty())
        throw std::logic_error(name_ + ": empty box drawn");
    layers_[layer].add(box);
}

void Drawing::add(Layer layer, const Region& region)
{
    layers_[layer] = layers_[layer] | region;
}

void Drawing::pin(const std::string& net, int metal_index, const Box& shape)
{
    Metal stack = metal(metal_index);
    box(stack.drawing, shape);
    box(stack.pin, shape);
    pins_.push_back({net, metal_index, shape});
}

void Drawing::device_metal(Layer layer, const Box& shape)
{
    device_metal_[layer].add(shape);
}

Region Drawing::metal_with_devices(int metal_index) const
{
    Layer drawing = metal(metal_index).drawing;
    Region all;
    if (auto found = layers_.find(drawing); found != layers_.end())
        all = all | found->second;
    if (auto found = device_metal_.find(drawing); found != device_metal_.end())
        all = all | found->second;
    return all;
}

gds::Structure Drawing::structure() const
{
    gds::Structure structure;
    structure.name = name_;
    for (const auto& [layer, region] : layers_)
        for (const auto& polygon : region.polygons())
            structure.boundaries.push_back({layer, polygon});

    // Label every pin piece at its centre
    std::map<std::tuple<std::string, int, Coord, Coord>, bool> labelled;
    for (const auto& pin : pins_) {
        geom::Point centre{geom::snap_nearest((pin.box.x0 + pin.box.x1) / 2), geom::snap_nearest((pin.box.y0 + pin.box.y1) / 2)};
        auto& done = labelled[{pin.net, pin.metal_index, centre.x, centre.y}];
        if (!done)
            structure.texts.push_back({metal(pin.metal_index).text, centre, pin.net});
        done = true;
    }
    structure.refs = refs_;
    return structure;
}

void draw_frame(Drawing& drawing, int width_units)
{
    const Coord width = width_of(width_units);
    const Coord rail = kRailWidth / 2;

    // Draw rails and tracks across the whole width
    drawing.pin("VSS", 1, {0, -rail, width, rail});
    drawing.pin("VDD", 1, {0, kHeight - rail, width, kHeight + rail});
    drawing.pin("VGGD", 3, {0, kVggdY - kBiasTrackWidth / 2, width, kVggdY + kBiasTrackWidth / 2});
    drawing.pin("VGGL", 3, {0, kVgglY - kBiasTrackWidth / 2, width, kVgglY + kBiasTrackWidth / 2});
    drawing.pin("VS", 5, {0, kVsY - kVsTrackWidth / 2, width, kVsY + kVsTrackWidth / 2});

    // Mark the outline
    drawing.box(layer::Boundary, {0, 0, width, kHeight});
}

}  // namespace acs::slice
