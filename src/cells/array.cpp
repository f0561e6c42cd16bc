// Abutment arrays
#include <limits>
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

}  // namespace

Cell draw_array(const std::string& name, const Cell& unit, const std::vector<std::vector<std::string>>& rows)
{
    if (rows.empty() || rows.front().empty())
        throw std::invalid_argument(name + ": an array needs at least one slice");
    const std::size_t columns = rows.front().size();
    for (const auto& row : rows)
        if (row.size() != columns)
            throw std::invalid_argument(name + ": every row must hold the same number of slices");

    if (geom::Area(unit.width_units) * slice::kWidthUnit * columns > std::numeric_limits<Coord>::max() ||
        geom::Area(slice::kHeight) * rows.size() > std::numeric_limits<Coord>::max())
        throw std::invalid_argument(name + ": the array is larger than the coordinates hold");

    const Coord width = slice::width_of(unit.width_units);
    const Coord pitch = width;
    Cell cell{slice::Drawing(name), Circuit{name, {}, {}, {}}, unit.width_units * int(columns), int(rows.size())};

    for (std::size_t row = 0; row < rows.size(); ++row) {
        const bool flipped = row % 2 == 1;
        const std::string suffix = "_" + std::to_string(row);
        for (std::size_t column = 0; column < columns; ++column) {
            const std::string& turn = rows[row][column];
            if (turn != "N" && turn != "MX")
                throw std::invalid_argument(name + ": unknown orientation " + turn + " (N or MX)");
            const bool mirrored = turn == "MX";

            // Compose the left-right mirror and the row flip into one GDS transform
            bool mirror_x = flipped != mirrored;
            int rotation = mirrored ? 180 : 0;
            geom::Point origin{Coord(column) * pitch + (mirrored ? width : 0), Coord(row) * slice::kHeight + (flipped ? slice::kHeight : 0)};
            cell.drawing.ref({unit.drawing.name(), origin, mirror_x, rotation});

            // Carry the unit's pins, renaming those that are not shared
            const std::string place = "_" + std::to_string(row) + "_" + std::to_string(column);
            std::vector<std::string> nodes;
            for (const auto& port : unit.circuit.ports) {
                std::string net = port.name;
                if (port.name == "A" || port.name == "K")
                    net += place;
                else if (port.name != "VDD" && port.name != "VSS")
                    net += suffix;
                nodes.push_back(net);
            }
            for (int index = 1; index <= 5; ++index)
                for (const auto& box : unit.drawing.metal_with_devices(index).boxes())
                    cell.drawing.device_metal(slice::metal(index).drawing, placed(box, mirror_x, rotation, origin));
            cell.circuit.instances.push_back({"E" + place.substr(1), unit.circuit.name, nodes});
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
    std::vector<std::string> seen;
    auto add_port = [&](const std::string& net, Direction direction) {
        for (const auto& known : seen)
            if (known == net)
                return;
        seen.push_back(net);
        cell.circuit.ports.push_back({net, direction});
    };
    for (const auto& instance : cell.circuit.instances)
        for (std::size_t index = 0; index < instance.nodes.size(); ++index)
            add_port(instance.nodes[index], unit.circuit.ports[index].direction);

    // Mark the outline
    cell.drawing.box(slice::layer::Boundary, {0, 0, Coord(columns) * pitch, Coord(rows.size()) * slice::kHeight});
    return cell;
}

}  // namespace acs::cells
