// Abutment arrays
#include <limits>
#include <set>
#include <stdexcept>

#include "cells/ndr.hpp"

namespace acs::cells {

using geom::Box;
using geom::Coord;

namespace {

// Place a box of the unit as the reference with this transform places it
Box placed(const Box& box, bool mirror_x, int rotation, geom::Point origin)
{
    Box result = box;
    if (mirror_x)
        result = {result.x0, -result.y1, result.x1, -result.y0};
    if (rotation == 180)
        result = {-result.x1, -result.y1, -result.x0, -result.y0};
    return result.moved(origin.x, origin.y);
}

// Net of a unit's port in the array: supplies are shared, bias and clock go by row, the rest by slot
std::string array_net(const std::string& port, const std::string& row, const std::string& place)
{
    if (port == "VDD" || port == "VSS")
        return port;
    if (port == "VGGD" || port == "VGGL" || port == "VS")
        return port + row;
    return port + place;
}

}  // namespace

Cell draw_array(const std::string& name, const std::vector<std::vector<Slot>>& rows)
{
    if (rows.empty() || rows.front().empty())
        throw std::invalid_argument(name + ": an array needs at least one slice");
    const std::size_t columns = rows.front().size();
    for (const auto& row : rows)
        if (row.size() != columns)
            throw std::invalid_argument(name + ": every row must hold the same number of slices");

    // Add up each row's width, and check that the rows are alike and the coordinates hold them
    geom::Area units = 0;
    for (std::size_t row = 0; row < rows.size(); ++row) {
        geom::Area row_units = 0;
        for (const auto& slot : rows[row])
            row_units += slot.unit->width_units;
        if (row == 0)
            units = row_units;
        else if (row_units != units)
            throw std::invalid_argument(name + ": every row must be as wide as the first, " +
                                        std::to_string(units) + " width units; row " + std::to_string(row) +
                                        " is " + std::to_string(row_units));
    }
    if (units * slice::kWidthUnit > std::numeric_limits<Coord>::max() ||
        geom::Area(slice::kHeight) * rows.size() > std::numeric_limits<Coord>::max())
        throw std::invalid_argument(name + ": the array is larger than the coordinates hold");

    Cell cell{slice::Drawing(name), Circuit{name, {}, {}, {}}, int(units), int(rows.size())};
    std::vector<const Circuit*> kinds;

    for (std::size_t row = 0; row < rows.size(); ++row) {
        const bool flipped = row % 2 == 1;
        const std::string suffix = "_" + std::to_string(row);
        Coord left = 0;
        for (std::size_t column = 0; column < columns; ++column) {
            const Slot& slot = rows[row][column];
            const Cell& unit = *slot.unit;
            const Coord width = slice::width_of(unit.width_units);

            // Compose the left-right mirror and the row flip into one GDS transform
            bool mirror_x = flipped != slot.mirrored;
            int rotation = slot.mirrored ? 180 : 0;
            geom::Point origin{left + (slot.mirrored ? width : 0), Coord(row) * slice::kHeight + (flipped ? slice::kHeight : 0)};
            cell.drawing.ref({unit.drawing.name(), origin, mirror_x, rotation});
            left += width;

            // Carry the unit's pins, renaming those that are not shared
            const std::string place = "_" + std::to_string(row) + "_" + std::to_string(column);
            std::vector<std::string> nodes;
            for (const auto& port : unit.circuit.ports)
                nodes.push_back(array_net(port.name, suffix, place));
            for (int index = 1; index <= 5; ++index)
                for (const auto& box : unit.drawing.metal_with_devices(index).boxes())
                    cell.drawing.device_metal(slice::metal(index).drawing, placed(box, mirror_x, rotation, origin));
            cell.circuit.instances.push_back({slot.prefix + place.substr(1), unit.circuit.name, nodes});
            kinds.push_back(&unit.circuit);
            for (const auto& pin : unit.drawing.pins()) {
                std::size_t index = 0;
                while (index < unit.circuit.ports.size() && unit.circuit.ports[index].name != pin.net)
                    ++index;
                if (index == unit.circuit.ports.size())
                    throw std::logic_error(name + ": pin " + pin.net + " is no port of " + unit.circuit.name);
                cell.drawing.pin(nodes[index], pin.metal_index, placed(pin.box, mirror_x, rotation, origin));
            }
        }
    }

    // List the ports in the order the slices first use them
    std::set<std::string> seen;
    for (std::size_t slot = 0; slot < cell.circuit.instances.size(); ++slot) {
        const auto& instance = cell.circuit.instances[slot];
        for (std::size_t index = 0; index < instance.nodes.size(); ++index)
            if (seen.insert(instance.nodes[index]).second)
                cell.circuit.ports.push_back({instance.nodes[index], kinds[slot]->ports[index].direction});
    }

    // Mark the outline
    cell.drawing.box(slice::layer::Boundary, {0, 0, slice::width_of(int(units)), Coord(rows.size()) * slice::kHeight});
    return cell;
}

}  // namespace acs::cells
