// MOBILE inverter
#include "cells/mobile.hpp"

#include <algorithm>
#include <stdexcept>
#include <utility>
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

Coord ceiling(Coord value, Coord divisor)
{
    return (value + divisor - 1) / divisor;
}

// Shapes of the input NMOS at one finger count
struct InputLayout {
    int fingers = 0;
    std::vector<std::pair<geom::Layer, Box>> shapes;
    Box gate_metal;
    Box pin;
    Coord right = 0;         // with the side keep-outs
};

// Stack the fingers upwards from the VSS rail, with rows of source and drain in turn, the gates
// joined by a poly spine on the left and contacted above the top row. Each drain row takes a via
// onto one Metal2 line, which carries Y up to the load's cathode line.
InputLayout plan_input(const MobileInvSizes& sizes, int fingers, const NdrTerminals& load, const tech::RuleTable& rules)
{
    const Coord contact = rules["Cnt.a"];
    const Coord contact_space = rules["Cnt.b"];
    const Coord activ_enclosure = rules["Cnt.c"];
    const Coord poly_enclosure = rules["Cnt.d"];
    const Coord contact_to_gate = rules["Cnt.f"];
    const Coord end_cap = rules["Gat.c"];
    const Coord metal1_space = rules["M1.b"];
    const Coord metal1_end = rules["M1.c1"];
    const Coord metal2_space = rules["M2.b"];
    const Coord metal2_end = rules["M2.c1"];
    const Coord via = rules["V1.a"];
    const Coord via_side = rules["V1.c"];
    const Coord via_end = rules["V1.c1"];
    const Coord pitch = contact + contact_space;
    const Coord row_height = contact + 2 * metal1_end;

    InputLayout layout;
    layout.fingers = fingers;
    auto draw = [&](geom::Layer layer, const Box& box) { layout.shapes.push_back({layer, box}); };

    // Keep the Activ npnG2.d and the poly npnG2.d1 from the load's TRANS
    const Coord finger = sizes.input_w / fingers;
    const Coord activ_x0 = load.trans.x1 + rules["npnG2.d"];
    const Coord activ_x1 = activ_x0 + finger;
    const Coord poly_x0 = load.trans.x1 + rules["npnG2.d1"];
    if (poly_x0 > activ_x0 - end_cap || poly_x0 + rules["Gat.a"] > activ_x0 - rules["Gat.d"])
        throw std::logic_error("the input's gate spine does not fit between the load's TRANS and the input");

    // Place the rows and gates
    const Coord row_pitch = contact + 2 * contact_to_gate + sizes.input_l;
    auto row_y0 = [&](int row) { return slice::kNActivEnd + activ_enclosure + row * row_pitch; };
    const Coord activ_y1 = row_y0(fingers) + contact + activ_enclosure;
    draw(Activ, {activ_x0, slice::kNActivEnd, activ_x1, activ_y1});
    std::vector<Coord> columns;
    for (Coord x = activ_x0 + activ_enclosure; x + contact <= activ_x1 - activ_enclosure; x += pitch)
        columns.push_back(x);
    for (int row = 0; row <= fingers; ++row)
        for (Coord x : columns)
            draw(Cont, {x, row_y0(row), x + contact, row_y0(row) + contact});
    for (int gate = 0; gate < fingers; ++gate) {
        const Coord gate_y0 = row_y0(gate) + contact + contact_to_gate;
        draw(GatPoly, {poly_x0, gate_y0, activ_x1 + end_cap, gate_y0 + sizes.input_l});
    }

    // Cover the drain rows, each stretched left over its via and right for M1.d
    const Coord via_x = columns.front() + contact / 2;
    const Coord row_x0 = std::min(columns.front() - metal1_end, via_x - via / 2 - via_end);
    const Coord row_x1 = std::max(columns.back() + contact + metal1_end, row_x0 + geom::snap_up(ceiling(rules["M1.d"], row_height)));
    std::vector<Box> drain_vias;
    for (int row = 1; row <= fingers; row += 2) {
        const Coord y0 = row_y0(row);
        draw(Metal1, {row_x0, y0 - metal1_end, row_x1, y0 + contact + metal1_end});
        drain_vias.push_back(centred(via_x, y0 + contact / 2, via));
        draw(Via1, drain_vias.back());
    }

    // Cover the source rows: the first on the rail, the others joined to it by a strap left of the drain rows
    const Coord strap_x1 = row_x0 - metal1_space;
    const Coord strap_x0 = strap_x1 - row_height;
    draw(Metal1, {columns.front() - metal1_end, 0, columns.back() + contact + metal1_end, row_y0(0) + contact + metal1_end});
    Coord strap_y1 = 0;
    for (int row = 2; row <= fingers; row += 2) {
        strap_y1 = row_y0(row) + contact + metal1_end;
        draw(Metal1, {strap_x0, row_y0(row) - metal1_end, row_x1, strap_y1});
    }
    if (strap_y1 > 0)
        draw(Metal1, {strap_x0, 0, strap_x1, strap_y1});

    // Contact the gates above the top row, clear of its Metal1
    const Coord top_metal = row_y0(fingers) + contact + metal1_end;
    const Coord gate_contact_y0 = std::max(activ_y1 + rules["Cnt.e"], top_metal + metal1_space + metal1_end);
    const Box gate_contact{poly_x0 + poly_enclosure, gate_contact_y0, poly_x0 + poly_enclosure + contact, gate_contact_y0 + contact};
    const Box gate_pad = gate_contact.grown(poly_enclosure);
    draw(GatPoly, gate_pad);
    draw(GatPoly, {poly_x0, row_y0(0) + contact + contact_to_gate, poly_x0 + rules["Gat.a"], gate_pad.y1});
    draw(Cont, gate_contact);

    // Take Y up on Metal2 from the drain vias
    const Coord metal2_margin = std::max(rules["M2.c"], geom::snap_up((rules["M2.a"] - via + 1) / 2));
    const Box drain_line{via_x - via / 2 - metal2_margin, drain_vias.front().y0 - metal2_end, via_x + via / 2 + metal2_margin,
                         load.cathode_line.y1};
    if (drain_line.x1 > load.cathode_line.x1)
        throw std::logic_error("the input drain line misses the load's cathode line");
    draw(Metal2, drain_line);

    // Put the A via left of the contact, M2.b clear of the drain line, and stretch the gate Metal1 over both
    const Coord gate_y = gate_contact.y0 + contact / 2;
    const Coord input_via_x1 = drain_line.x0 - metal2_space - metal2_end;
    const Box input_via{input_via_x1 - via, gate_y - via / 2, input_via_x1, gate_y + via / 2};
    if (via + 2 * via_side > row_height)
        throw std::logic_error("the gate contact's Metal1 is too narrow for the A via");
    const Coord gate_metal_x1 = gate_contact.x1 + metal1_end;
    const Coord gate_metal_x0 = std::min(input_via.x0 - via_end, gate_metal_x1 - geom::snap_up(ceiling(rules["M1.d"], row_height)));
    layout.gate_metal = {gate_metal_x0, gate_contact.y0 - metal1_end, gate_metal_x1, gate_contact.y1 + metal1_end};
    draw(Metal1, layout.gate_metal);
    draw(Via1, input_via);

    // Stretch the A pin along its via until it holds M2.d
    const Coord pin_width = via + 2 * metal2_end;
    const Coord pin_height = geom::snap_up(ceiling(rules["M2.d"], pin_width));
    const Coord pin_end = geom::snap_up((pin_height - via + 1) / 2);
    layout.pin = {input_via.x0 - metal2_end, input_via.y0 - pin_end, input_via.x1 + metal2_end, input_via.y1 + pin_end};
    if (std::min(layout.pin.x0, layout.gate_metal.x0) < load.trans.x1)
        throw std::logic_error("the A pin reaches into the load's TRANS region");

    layout.right = std::max({activ_x1 + end_cap + slice::kGatPolySide, activ_x1 + slice::kActivSide, row_x1 + slice::kMetalSide,
                             layout.pin.x1 + slice::kMetalSide});
    return layout;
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

Cell draw_mobile_inv(const std::string& name, const MobileInvSizes& sizes, const NpnCell& load_npn, const NpnCell& driver_npn,
                     const tech::RuleTable& rules)
{
    const Coord contact_width = rules["Cnt.a"] + 2 * rules["Cnt.c"];
    const Coord metal2_space = rules["M2.b"];
    const Coord metal2_end = rules["M2.c1"];
    const Coord via = rules["V1.a"];
    const Coord via_side = rules["V1.c"];
    const Coord via_end = rules["V1.c1"];

    if (sizes.input_w < contact_width || sizes.input_w > kWidestMos)
        throw std::invalid_argument("the input NMOS must be " + microns(contact_width) + " to " + microns(kWidestMos) + " wide");
    if (sizes.input_l < rules["Gat.a"])
        throw std::invalid_argument("the input NMOS must be at least " + microns(rules["Gat.a"]) + " long (Gat.a)");
    if (!geom::on_grid(sizes.input_w) || !geom::on_grid(sizes.input_l))
        throw std::invalid_argument("the input NMOS size is off the 0.005 um grid");
    if (load_npn.nx != sizes.load.nx || driver_npn.nx != sizes.driver.nx)
        throw std::invalid_argument("the npn13G2 device cells do not have the emitter counts of the load and the driver");

    Cell cell{slice::Drawing(name), mobile_inv_circuit(name, sizes), 0};
    slice::Drawing& draw = cell.drawing;

    // Place the driver with its npn13G2 on the right, and the load upside down beside it, so that
    // the two substrate rings share their facing side and its row of ties
    const NdrBody driver_body = plan_ndr_body(sizes.driver, driver_npn, rules);
    const NdrBody load_body = plan_ndr_body(sizes.load, load_npn, rules);
    const NdrTerminals driver = draw_ndr_body(draw, driver_body, driver_npn, {0, true, false});
    const Coord load_x = driver.ring_hole.x1 - load_body.terminals.ring.x0;
    const NdrTerminals load = draw_ndr_body(draw, load_body, load_npn, {load_x, false, true});
    if (load.ring.x0 != driver.ring_hole.x1 || load.ring_hole.x0 != driver.ring.x1)
        throw std::logic_error("the two npn13G2 rings do not share their facing side");

    // Connect Y: the load's cathode line carried on to a via on the driver's collector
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

    // Split the input into the finger count that gives the narrowest cell, the fewest fingers on a tie.
    // Only equal fingers on the grid are drawn. Every added finger makes the stack taller, so the
    // search stops at the first count that crowds the load's anode wiring above it.
    const Coord elements_right = std::max(load.footprint.x1, stack_metal.x1 + slice::kMetalSide);
    auto units = [&](const InputLayout& layout) { return slice::units_to_hold(std::max(elements_right, layout.right)); };
    InputLayout input;
    for (int fingers = 1; sizes.input_w / fingers >= contact_width; ++fingers) {
        if (sizes.input_w % fingers != 0 || !geom::on_grid(sizes.input_w / fingers))
            continue;
        InputLayout layout = plan_input(sizes, fingers, load, rules);
        if (layout.gate_metal.y1 + rules["M1.b"] > load.collector.y0 || layout.pin.y1 + metal2_space > load.anode_pin.y0)
            break;
        if (input.fingers == 0 || units(layout) < units(input))
            input = std::move(layout);
    }
    if (input.fingers == 0)
        throw std::invalid_argument("the input NMOS is too long for the space under the load's collector strap");

    // Keep the two elements' ThickGateOx TGO.e apart, and the thin input TGO.b and TGO.d from each
    if (!driver.thick_oxide.empty() && !load.thick_oxide.empty() && driver.thick_oxide.crowds(load.thick_oxide, rules["TGO.e"]))
        throw std::logic_error("the two elements' ThickGateOx come closer than TGO.e");
    for (const Box& thick_oxide : {driver.thick_oxide, load.thick_oxide}) {
        if (thick_oxide.empty())
            continue;
        for (const auto& [layer, box] : input.shapes)
            if ((layer == Activ && box.crowds(thick_oxide, rules["TGO.b"])) || (layer == GatPoly && box.crowds(thick_oxide, rules["TGO.d"])))
                throw std::logic_error("the input NMOS crowds an element's ThickGateOx");
    }
    for (const auto& [layer, box] : input.shapes)
        draw.box(layer, box);
    draw.pin("A", 2, input.pin);

    // Fit the width to whole units past the right keep-outs
    const Coord right = std::max(elements_right, input.right);
    cell.width_units = slice::units_to_hold(right);
    slice::draw_frame(draw, cell.width_units);
    return cell;
}

}  // namespace acs::cells
