// MOBILE inverter
#include "cells/mobile.hpp"

#include <algorithm>
#include <stdexcept>
#include <vector>

namespace acs::cells {

using geom::Box;
using geom::Coord;
using namespace slice::layer;

namespace {

Box centred(Coord x, Coord y, Coord size)
{
    return {x - size / 2, y - size / 2, x + size / 2, y + size / 2};
}

// Side of the smallest square on the grid, at least floor wide, that holds the area
Coord square_side(geom::Area area, Coord floor)
{
    Coord side = geom::snap_up(floor);
    while (geom::Area(side) * side < area)
        side += geom::kGrid;
    return side;
}

}  // namespace

Circuit mobile_inv_circuit(const std::string& name, const MobileInvSizes& sizes)
{
    Circuit circuit;
    circuit.name = name;
    circuit.ports = {{"A", Direction::Input},  {"Y", Direction::Output}, {"VGGD", Direction::Input},
                     {"VGGL", Direction::Input}, {"VS", Direction::Input}, {"VDD", Direction::Power},
                     {"VSS", Direction::Ground}};
    circuit.devices = ndr_devices("L", "VS", "Y", "VGGL", "BL", sizes.load);
    for (auto& device : ndr_devices("D", "Y", "VSS", "VGGD", "BD", sizes.driver))
        circuit.devices.push_back(device);
    circuit.devices.push_back({"XMA", {"Y", "A", "VSS", "VSS"}, "sg13_lv_nmos",
                               {{"w", microns(sizes.input_w)}, {"l", microns(sizes.input_l)}, {"ng", "1"}, {"m", "1"}}});
    return circuit;
}

Cell draw_mobile_inv(const std::string& name, const MobileInvSizes& sizes, const NpnCell& npn, const tech::RuleTable& rules)
{
    const Coord contact = rules["Cnt.a"];
    const Coord contact_space = rules["Cnt.b"];
    const Coord activ_enclosure = rules["Cnt.c"];
    const Coord poly_enclosure = rules["Cnt.d"];
    const Coord contact_to_gate = rules["Cnt.f"];
    const Coord poly_contact_to_activ = rules["Cnt.e"];
    const Coord end_cap = rules["Gat.c"];
    const Coord metal1_space = rules["M1.b"];
    const Coord metal1_end = rules["M1.c1"];
    const Coord metal2_space = rules["M2.b"];
    const Coord metal2_end = rules["M2.c1"];
    const Coord via = rules["V1.a"];
    const Coord via_side = rules["V1.c"];
    const Coord via_end = rules["V1.c1"];
    const Coord pitch = contact + contact_space;

    if (sizes.input_w < contact + 2 * activ_enclosure || sizes.input_w > kWidestMos)
        throw std::invalid_argument("the input NMOS must be " + microns(contact + 2 * activ_enclosure) + " to " +
                                    microns(kWidestMos) + " wide");
    if (sizes.input_l < rules["Gat.a"])
        throw std::invalid_argument("the input NMOS must be at least " + microns(rules["Gat.a"]) + " long (Gat.a)");
    if (!geom::on_grid(sizes.input_w) || !geom::on_grid(sizes.input_l))
        throw std::invalid_argument("the input NMOS size is off the 0.005 um grid");

    Cell cell{slice::Drawing(name), mobile_inv_circuit(name, sizes), 0};
    slice::Drawing& draw = cell.drawing;

    // Place the driver with its npn13G2 on the right, and the load upside down beside it, so that
    // the two substrate rings share their facing side and its row of ties
    const NdrBody driver_body = plan_ndr_body(sizes.driver, npn, rules);
    const NdrBody load_body = plan_ndr_body(sizes.load, npn, rules);
    const NdrTerminals driver = draw_ndr_body(draw, driver_body, npn, {0, true, false});
    const Coord load_x = driver.ring_hole.x1 - load_body.terminals.ring.x0;
    const NdrTerminals load = draw_ndr_body(draw, load_body, npn, {load_x, false, true});
    if (load.ring.x0 != driver.ring_hole.x1 || load.ring_hole.x0 != driver.ring.x1)
        throw std::logic_error("the two npn13G2 rings do not share their facing side");

    // Stack the input NMOS under the load's MOS column: source row on the VSS rail, gate, drain row
    const Coord input_x = load.trans.x1 + rules["npnG2.d"];
    const Coord rail_top = slice::kRailWidth / 2;
    const Coord gate_pad_low = rail_top + metal1_space + via_side + via / 2 - contact - contact_to_gate - sizes.input_l / 2;
    const Coord source_y0 = geom::snap_up(std::max(slice::kNActivEnd + activ_enclosure, gate_pad_low));
    const Coord gate_y0 = source_y0 + contact + contact_to_gate;
    const Coord gate_y1 = gate_y0 + sizes.input_l;
    const Coord drain_y0 = gate_y1 + contact_to_gate;
    draw.box(Activ, {input_x, source_y0 - activ_enclosure, input_x + sizes.input_w, drain_y0 + contact + activ_enclosure});

    std::vector<Coord> columns;
    for (Coord x = input_x + activ_enclosure; x + contact <= input_x + sizes.input_w - activ_enclosure; x += pitch)
        columns.push_back(x);
    for (Coord x : columns) {
        draw.box(Cont, {x, source_y0, x + contact, source_y0 + contact});
        draw.box(Cont, {x, drain_y0, x + contact, drain_y0 + contact});
    }
    const Box source_metal{columns.front() - metal1_end, 0, columns.back() + contact + metal1_end, source_y0 + contact + metal1_end};
    draw.box(Metal1, source_metal);

    // Take the drain up on Metal2, through a via on the first column, stretching the row for M1.d
    const Coord drain_y = drain_y0 + contact / 2;
    const Box drain_via = centred(columns.front() + contact / 2, drain_y, via);
    const Coord row_height = contact + 2 * metal1_end;
    const Coord shortest_row = geom::snap_up(Coord((rules["M1.d"] + row_height - 1) / row_height));
    const Coord drain_x1 = std::max(columns.back() + contact + metal1_end, drain_via.x1 + via_end);
    const Coord drain_x0 = std::min({columns.front() - metal1_end, drain_via.x0 - via_end, drain_x1 - shortest_row});
    const Box drain_metal{drain_x0, drain_y0 - metal1_end, drain_x1, drain_y0 + contact + metal1_end};
    draw.box(Metal1, drain_metal);
    draw.box(Via1, drain_via);

    // Draw the gate with its contact pad to the right, clear of both rows
    const Coord rows_x1 = std::max(source_metal.x1, drain_metal.x1);
    const Coord pad_x0 = std::max(input_x + sizes.input_w + poly_contact_to_activ, rows_x1 + metal1_space + via_end + (via - contact) / 2);
    const Coord gate_y = geom::snap_nearest((gate_y0 + gate_y1) / 2);
    const Box gate_contact{pad_x0, gate_y - contact / 2, pad_x0 + contact, gate_y + contact / 2};
    const Box gate_pad = gate_contact.grown(poly_enclosure);
    draw.box(GatPoly, {input_x - end_cap, gate_y0, gate_pad.x1, gate_y1});
    draw.box(GatPoly, gate_pad);
    draw.box(Cont, gate_contact);

    // Cover the gate contact and its via, stretching the Metal1 upwards, away from the rail, for M1.d
    const Box gate_via = centred((gate_contact.x0 + gate_contact.x1) / 2, gate_y, via);
    const Coord gate_metal_width = via + 2 * via_end;
    const Coord gate_metal_height = std::max(via + 2 * via_side, geom::snap_up(Coord((rules["M1.d"] + gate_metal_width - 1) / gate_metal_width)));
    const Box gate_metal{gate_via.x0 - via_end, gate_via.y0 - via_side, gate_via.x1 + via_end, gate_via.y0 - via_side + gate_metal_height};
    if (gate_metal.y0 < rail_top + metal1_space)
        throw std::logic_error("the input gate's Metal1 crowds the VSS rail");
    draw.box(Metal1, gate_metal);
    draw.box(Via1, gate_via);

    // Stretch the A pin along the gate pad's via until it holds M2.d
    const Coord input_pin_width = via + 2 * metal2_end;
    const Coord input_pin_height = geom::snap_up(Coord((rules["M2.d"] + input_pin_width - 1) / input_pin_width));
    const Coord input_pin_end = geom::snap_up((input_pin_height - via + 1) / 2);
    const Box input_pin{gate_via.x0 - metal2_end, gate_via.y0 - input_pin_end, gate_via.x1 + metal2_end, gate_via.y1 + input_pin_end};
    draw.pin("A", 2, input_pin);

    // Check the input NMOS against the load's anode wiring above it
    if (drain_metal.y1 + metal1_space > load.collector.y0 || gate_metal.y1 + metal1_space > load.collector.y0)
        throw std::invalid_argument("the input NMOS is too long for the space under the load's collector strap");
    if (input_pin.y1 + metal2_space > load.anode_pin.y0)
        throw std::logic_error("the A pin crowds the load's anode pin");

    // Connect Y: the drain up to the load's cathode line, and that line on to a via on the driver's collector
    const Coord metal2_margin = std::max(rules["M2.c"], geom::snap_up((rules["M2.a"] - via + 1) / 2));
    const Box drain_line{drain_via.x0 - metal2_margin, drain_via.y0 - metal2_end, drain_via.x1 + metal2_margin, load.cathode_line.y1};
    if (drain_line.x1 > load.cathode_line.x1 || drain_line.x1 + metal2_space > input_pin.x0)
        throw std::logic_error("the input drain line misses the load's cathode line or crowds the A pin");
    draw.box(Metal2, drain_line);
    const Coord collector_y = (driver.collector.y0 + driver.collector.y1) / 2;
    const Box collector_via{driver.collector.x1 - via_end - via, collector_y - via / 2, driver.collector.x1 - via_end, collector_y + via / 2};
    if (collector_via.y0 - driver.collector.y0 < via_side)
        throw std::logic_error("the driver's collector is too narrow for a via");
    draw.box(Via1, collector_via);
    draw.box(Metal2, {collector_via.x0 - metal2_end, collector_via.y0 - rules["M2.c"], collector_via.x1 + metal2_end,
                      collector_via.y1 + rules["M2.c"]});
    const Box output_line{collector_via.x0 - metal2_end, load.cathode_line.y0, load.cathode_line.x1, load.cathode_line.y1};
    if (output_line.y0 - driver.emitter.y1 < metal2_space)
        throw std::logic_error("the Y line crowds the driver's emitter");
    draw.pin("Y", 2, output_line);

    // Tie the driver's cathode to VSS through the shared ring strap
    const Box tie_via = centred((driver.tie_strap.x0 + driver.tie_strap.x1) / 2, (driver.cathode_line.y0 + driver.cathode_line.y1) / 2, via);
    if (tie_via.x0 - driver.tie_strap.x0 < via_side)
        throw std::logic_error("the ring strap is too narrow for a via");
    draw.box(Via1, tie_via);
    draw.box(Metal2, {driver.cathode_line.x1, driver.cathode_line.y0, tie_via.x1 + metal2_end, driver.cathode_line.y1});
    if (tie_via.x1 + metal2_end + metal2_space > load.emitter.x0)
        throw std::logic_error("the driver's cathode tie crowds the load's emitter");

    // Take the load's anode up to the VS track through a via stack over its anode via
    for (const char* cut : {"V2.a", "V3.a", "V4.a"})
        if (rules[cut] != via)
            throw std::logic_error(std::string("the via stack assumes ") + cut + " equal to V1.a");
    const Coord stack_area = std::max(rules["M3.d"], rules["M4.d"]);
    const Coord stack_margin = std::max({rules["M3.c1"], rules["M4.c1"], geom::snap_up((square_side(stack_area, via) - via + 1) / 2)});
    const Box stack_metal = load.anode_via.grown(stack_margin);
    const Coord vs_y0 = slice::kVsY - slice::kVsTrackWidth / 2;
    const Coord vs_y1 = slice::kVsY + slice::kVsTrackWidth / 2;
    if (load.anode_via.y0 - rules["M5.c1"] < vs_y0 || load.anode_via.y1 + rules["M5.c1"] > vs_y1)
        throw std::logic_error("the load's anode via is off the VS track");
    if (stack_metal.y0 - rules["M3.b"] < slice::kVggdY + slice::kBiasTrackWidth / 2 ||
        stack_metal.y1 + rules["M3.b"] > slice::kVgglY - slice::kBiasTrackWidth / 2)
        throw std::logic_error("the VS via stack crowds a bias track");
    draw.box(Via2, load.anode_via);
    draw.box(Metal3, stack_metal);
    draw.box(Via3, load.anode_via);
    draw.box(Metal4, stack_metal);
    draw.box(Via4, load.anode_via);

    // Fit the width to whole units past the right keep-outs
    const Coord right = std::max({load.footprint.x1, gate_pad.x1 + slice::kGatPolySide, input_pin.x1 + slice::kMetalSide,
                                  stack_metal.x1 + slice::kMetalSide, input_x + sizes.input_w + slice::kActivSide});
    cell.width_units = slice::units_to_hold(right);
    slice::draw_frame(draw, cell.width_units);
    return cell;
}

}  // namespace acs::cells
