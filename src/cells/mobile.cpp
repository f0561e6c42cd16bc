// MOBILE inverter
#include "cells/mobile.hpp"

#include <algorithm>
#include <map>
#include <stdexcept>
#include <tuple>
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

namespace {

// The two elements of a MOBILE gate with their Y, VSS and VS wiring
struct Core {
    NdrTerminals driver;
    NdrTerminals load;
    Coord right = 0;           // with the right keep-outs
};

Box via_stack_metal(const Box& via, const tech::RuleTable& rules)
{
    for (const char* cut : {"V2.a", "V3.a", "V4.a"})
        if (rules[cut] != rules["V1.a"])
            throw std::logic_error(std::string("the via stack assumes ") + cut + " equal to V1.a");
    const Coord stack_area = std::max(rules["M3.d"], rules["M4.d"]);
    const Coord margin = std::max({rules["M3.c1"], rules["M4.c1"], geom::snap_up((square_side(stack_area, via.width()) - via.width() + 1) / 2)});
    return via.grown(margin);
}

// Stack Via2 to Via4 over a Via1 on the VS track, keeping the Metal3 pad clear of both bias tracks
Box draw_vs_stack(slice::Drawing& draw, const Box& via, const tech::RuleTable& rules)
{
    const Box metal = via_stack_metal(via, rules);
    const Coord vs_y0 = slice::kVsY - slice::kVsTrackWidth / 2;
    const Coord vs_y1 = slice::kVsY + slice::kVsTrackWidth / 2;
    if (via.y0 - rules["M5.c1"] < vs_y0 || via.y1 + rules["M5.c1"] > vs_y1)
        throw std::logic_error("a VS via is off the VS track");
    if (metal.y0 - rules["M3.b"] < slice::kVggdY + slice::kBiasTrackWidth / 2 ||
        metal.y1 + rules["M3.b"] > slice::kVgglY - slice::kBiasTrackWidth / 2)
        throw std::logic_error("the VS via stack crowds a bias track");
    draw.box(Via2, via);
    draw.box(Metal3, metal);
    draw.box(Via3, via);
    draw.box(Metal4, metal);
    draw.box(Via4, via);
    return metal;
}

Core draw_core(slice::Drawing& draw, const NdrSizes& load_sizes, const NdrSizes& driver_sizes, const NpnCell& load_npn,
               const NpnCell& driver_npn, const tech::RuleTable& rules)
{
    const Coord metal2_space = rules["M2.b"];
    const Coord metal2_end = rules["M2.c1"];
    const Coord via = rules["V1.a"];
    const Coord via_side = rules["V1.c"];
    const Coord via_end = rules["V1.c1"];

    if (load_npn.nx != load_sizes.nx || driver_npn.nx != driver_sizes.nx)
        throw std::invalid_argument("the npn13G2 device cells do not have the emitter counts of the load and the driver");

    // Place the driver with its npn13G2 on the right, and the load upside down beside it, so that
    // the two substrate rings share their facing side and its row of ties
    Core core;
    const NdrBody driver_body = plan_ndr_body(driver_sizes, driver_npn, rules);
    const NdrBody load_body = plan_ndr_body(load_sizes, load_npn, rules);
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
    const Box stack_metal = draw_vs_stack(draw, load.anode_via, rules);

    // Keep the two elements' ThickGateOx TGO.e apart
    if (!driver.thick_oxide.empty() && !load.thick_oxide.empty() && driver.thick_oxide.crowds(load.thick_oxide, rules["TGO.e"]))
        throw std::logic_error("the two elements' ThickGateOx come closer than TGO.e");

    core.driver = driver;
    core.load = load;
    core.right = std::max(load.footprint.x1, stack_metal.x1 + slice::kMetalSide);
    return core;
}

// One Activ of vertical gates between contact columns; every finger is as wide as the Activ is tall
struct Island {
    Coord finger = 0;
    Coord length = 0;
    std::vector<std::string> columns;    // net of each contact column, left to right
    std::vector<std::string> gates;      // net of each gate, between two columns
};

// How the gates reach their pins: joined by poly bars along the bottom (first net) and the top
// (second net) with a contact on each at the right, or each gate by its own contact above the Activ
struct GateWiring {
    bool bars = false;
    std::string bottom, top;
};

struct Block {
    std::vector<std::pair<geom::Layer, Box>> shapes;
    std::vector<std::pair<std::string, Box>> pins;   // Metal2
    std::vector<Box> vs_vias;                        // Via1 on the VS bar, for the stack
    Coord right = 0;                                 // with the right keep-outs
};

// Fewest equal fingers on the grid, each at most the tallest Activ
int finger_count(Coord width, Coord tallest)
{
    for (int fingers = 1; fingers <= width / geom::kGrid; ++fingers)
        if (width % fingers == 0 && geom::on_grid(width / fingers) && width / fingers <= tallest)
            return fingers;
    throw std::invalid_argument("no finger count splits " + microns(width) + " into equal fingers on the grid");
}

// Lowest Activ of a block: a drain row's Metal1 M1.b clear of the VSS rail, or, with gate bars,
// room for the bottom bar and the gate ends above it
Coord block_floor(const GateWiring& wiring, const tech::RuleTable& rules)
{
    if (wiring.bars)
        return slice::kGatPolySide + rules["Gat.a"] + rules["Gat.b"] + rules["Gat.c"];
    return slice::kRailWidth / 2 + rules["M1.b"] + rules["M1.c1"] - rules["Cnt.c"];
}

Coord block_ceiling(const GateWiring& wiring, const tech::RuleTable& rules)
{
    if (wiring.bars)
        return slice::kHeight - block_floor(wiring, rules);
    // The gate contact, its via and its Metal1 stand above the Activ
    const Coord top_metal = slice::kHeight - slice::kRailWidth / 2 - rules["M1.b"];
    return top_metal - rules["V1.c1"] - rules["V1.a"] - rules["Cnt.a"] - std::max(rules["Cnt.e"], rules["M1.b"] - rules["Cnt.c"] + rules["M1.c1"]);
}

// Draw the islands left to right from the left edge, with a Metal2 bar on each net that has a
// height in bars. The Y bar reaches left to the drop line.
Block plan_block(std::vector<Island> islands, const GateWiring& wiring, const std::map<std::string, Coord>& bars, Coord left,
                 const Box& drop, const tech::RuleTable& rules)
{
    const Coord contact = rules["Cnt.a"];
    const Coord contact_space = rules["Cnt.b"];
    const Coord activ_enclosure = rules["Cnt.c"];
    const Coord poly_enclosure = rules["Cnt.d"];
    const Coord contact_to_gate = rules["Cnt.f"];
    const Coord end_cap = rules["Gat.c"];
    const Coord metal1_space = rules["M1.b"];
    const Coord metal1_end = rules["M1.c1"];
    const Coord metal2_end = rules["M2.c1"];
    const Coord via = rules["V1.a"];
    const Coord via_side = rules["V1.c"];
    const Coord via_end = rules["V1.c1"];
    const Coord pin_width = via + 2 * metal2_end;
    const Coord pin_length = geom::snap_up(ceiling(rules["M2.d"], pin_width));
    const Coord floor = block_floor(wiring, rules);
    const Coord ceiling_y = block_ceiling(wiring, rules);

    Block block;
    auto draw = [&](geom::Layer layer, const Box& box) { block.shapes.push_back({layer, box}); };

    // Join neighbouring islands of one finger and length through their shared column
    std::vector<Island> joined;
    for (auto& island : islands) {
        if (island.finger > ceiling_y - floor)
            throw std::invalid_argument("a finger of " + microns(island.finger) + " is taller than the slice holds, " + microns(ceiling_y - floor));
        Island* last = joined.empty() ? nullptr : &joined.back();
        if (last && last->finger == island.finger && last->length == island.length && last->columns.back() == island.columns.front()) {
            last->columns.insert(last->columns.end(), island.columns.begin() + 1, island.columns.end());
            last->gates.insert(last->gates.end(), island.gates.begin(), island.gates.end());
        } else {
            joined.push_back(std::move(island));
        }
    }

    // Place the columns and gates
    struct Column {
        std::string net;
        Coord x0;
        Box activ;
        Box strip;
    };
    struct Gate {
        std::string net;
        Box poly;
        Box activ;
    };
    std::vector<Column> columns;
    std::vector<Gate> gates;
    Coord x = left + slice::kActivSide;
    Coord activ_right = x;
    for (const auto& island : joined) {
        const Box activ_box{x, floor, 0, floor + island.finger};
        Coord column_x = x + activ_enclosure;
        for (std::size_t index = 0; index < island.columns.size(); ++index) {
            columns.push_back({island.columns[index], column_x, activ_box, {}});
            if (index < island.gates.size()) {
                const Coord gate_x = column_x + contact + contact_to_gate;
                gates.push_back({island.gates[index], {gate_x, floor - end_cap, gate_x + island.length, floor + island.finger + end_cap}, activ_box});
                column_x = gate_x + island.length + contact_to_gate;
            }
        }
        const Coord activ_x1 = columns.back().x0 + contact + activ_enclosure;
        draw(Activ, {x, floor, activ_x1, floor + island.finger});
        for (auto& column : columns)
            if (column.activ.x1 == 0)
                column.activ.x1 = activ_x1;
        activ_right = activ_x1;
        x = activ_x1 + rules["Act.b"];
    }

    // Contact each column and cover it with a Metal1 strip, widened at its via onto a bar
    std::map<std::string, std::vector<Box>> bar_vias;
    for (auto& column : columns) {
        Coord top = 0;
        Coord bottom = 0;
        for (Coord y = column.activ.y0 + activ_enclosure; y + contact <= column.activ.y1 - activ_enclosure; y += contact + contact_space) {
            draw(Cont, {column.x0, y, column.x0 + contact, y + contact});
            bottom = bottom == 0 ? y : bottom;
            top = y + contact;
        }
        Box strip{column.x0, bottom - metal1_end, column.x0 + contact, top + metal1_end};
        if (column.net == "VSS")
            strip.y0 = 0;
        const auto bar = bars.find(column.net);
        if (bar != bars.end()) {
            const Box column_via = centred(column.x0 + contact / 2, bar->second, via);
            const Box pad{column_via.x0 - via_side, column_via.y0 - via_end, column_via.x1 + via_side, column_via.y1 + via_end};
            draw(Metal1, pad);
            draw(Via1, column_via);
            bar_vias[column.net].push_back(column_via);
            strip.y0 = std::min(strip.y0, pad.y0);
            strip.y1 = std::max(strip.y1, pad.y1);
        }
        strip.y1 = std::max(strip.y1, strip.y0 + geom::snap_up(ceiling(rules["M1.d"], contact)));
        if (column.net != "VSS" && strip.y0 < slice::kRailWidth / 2 + metal1_space)
            throw std::logic_error("a drain column's Metal1 crowds the VSS rail");
        draw(Metal1, strip);
        column.strip = strip;
    }

    block.right = activ_right + slice::kActivSide;

    // Lay a Metal2 bar over each net's vias, the Y bar on to the drop line
    for (const auto& [net, vias] : bar_vias) {
        Box bar{vias.front().x0 - metal2_end, vias.front().y0 - metal2_end, vias.back().x1 + metal2_end, vias.back().y1 + metal2_end};
        if (net == "Y")
            bar.x0 = std::min(bar.x0, drop.x0);
        if (bar.width() < pin_length)
            bar.x1 = bar.x0 + pin_length;
        draw(Metal2, bar);
        block.right = std::max(block.right, bar.x1 + slice::kMetalSide);
        if (net == "VS")
            block.vs_vias = vias;
    }

    if (wiring.bars) {
        // Join the gates of each net by a poly bar beyond the gate ends, and contact each bar right of the Activ
        const Coord bar_height = rules["Gat.a"];
        const Box bottom_bar{0, slice::kGatPolySide, 0, slice::kGatPolySide + bar_height};
        const Box top_bar{0, slice::kHeight - slice::kGatPolySide - bar_height, 0, slice::kHeight - slice::kGatPolySide};
        const Coord contact_x0 = activ_right + rules["Cnt.e"];
        const Box bottom_contact{contact_x0, slice::kRailWidth / 2 + metal1_space + metal1_end, contact_x0 + contact, 0};
        const Box top_contact{contact_x0, 0, contact_x0 + contact, slice::kHeight - slice::kRailWidth / 2 - metal1_space - metal1_end};
        for (const bool upper : {false, true}) {
            const std::string& net = upper ? wiring.top : wiring.bottom;
            Box contact_box = upper ? Box{top_contact.x0, top_contact.y1 - contact, top_contact.x1, top_contact.y1}
                                    : Box{bottom_contact.x0, bottom_contact.y0, bottom_contact.x1, bottom_contact.y0 + contact};
            Coord first = contact_x0;
            for (auto& gate : gates) {
                if (gate.net != net)
                    continue;
                if (upper)
                    gate.poly.y1 = top_bar.y1;
                else
                    gate.poly.y0 = bottom_bar.y0;
                first = std::min(first, gate.poly.x0);
            }
            const Box pad = contact_box.grown(poly_enclosure);
            const Box bar = upper ? Box{first, top_bar.y0, pad.x1, top_bar.y1} : Box{first, bottom_bar.y0, pad.x1, bottom_bar.y1};
            draw(GatPoly, bar);
            draw(GatPoly, upper ? Box{pad.x0, pad.y0, pad.x1, bar.y1} : Box{pad.x0, bar.y0, pad.x1, pad.y1});
            draw(Cont, contact_box);

            // Put the pin's via right of the contact on one Metal1 pad
            const Coord centre_y = (contact_box.y0 + contact_box.y1) / 2;
            const Box pin_via{contact_box.x1, centre_y - via / 2, contact_box.x1 + via, centre_y + via / 2};
            const Box metal{contact_box.x0, contact_box.y0 - metal1_end, pin_via.x1 + via_end, contact_box.y1 + metal1_end};
            draw(Metal1, metal);
            draw(Via1, pin_via);
            const Coord pin_end = geom::snap_up((pin_length - via + 1) / 2);
            const Box pin{pin_via.x0 - metal2_end, pin_via.y0 - pin_end, pin_via.x1 + metal2_end, pin_via.y1 + pin_end};
            block.pins.push_back({net, pin});
            block.right = std::max({block.right, pin.x1 + slice::kMetalSide, metal.x1 + slice::kMetalSide, pad.x1 + slice::kGatPolySide});
        }
    } else {
        // Contact each gate above its Activ, M1.b clear of the column strips, with the pin's via above the contact
        for (const auto& gate : gates) {
            const Coord centre_x = geom::snap_nearest((gate.poly.x0 + gate.poly.x1) / 2);
            const Coord metal_x0 = centre_x - contact / 2 - metal1_end;
            const Coord metal_x1 = centre_x + contact / 2 + metal1_end;
            Coord strip_top = 0;
            for (const auto& column : columns)
                if (column.strip.x0 < metal_x1 + metal1_space && column.strip.x1 > metal_x0 - metal1_space)
                    strip_top = std::max(strip_top, column.strip.y1);
            const Coord contact_y0 = std::max(gate.activ.y1 + rules["Cnt.e"], strip_top + metal1_space);
            const Box contact_box{centre_x - contact / 2, contact_y0, centre_x + contact / 2, contact_y0 + contact};
            const Box pad = contact_box.grown(poly_enclosure);
            const Box pin_via{centre_x - via / 2, contact_box.y1, centre_x + via / 2, contact_box.y1 + via};
            const Box metal{contact_box.x0 - metal1_end, contact_box.y0, contact_box.x1 + metal1_end, pin_via.y1 + via_end};
            const Box pin{centre_x - pin_width / 2, pin_via.y0 - metal2_end, centre_x + pin_width / 2, pin_via.y0 - metal2_end + pin_length};
            if (metal.y1 + metal1_space > slice::kHeight - slice::kRailWidth / 2 || pin.y1 + slice::kMetalSide > slice::kHeight)
                throw std::logic_error("a gate contact and its pin do not fit above the Activ");
            draw(GatPoly, {gate.poly.x0, gate.poly.y0, gate.poly.x1, pad.y1});
            draw(GatPoly, pad);
            draw(Cont, contact_box);
            draw(Metal1, metal);
            draw(Via1, pin_via);
            block.pins.push_back({gate.net, pin});
            block.right = std::max({block.right, pin.x1 + slice::kMetalSide, pad.x1 + slice::kGatPolySide});
        }
    }
    if (wiring.bars)
        for (const auto& gate : gates)
            draw(GatPoly, gate.poly);
    return block;
}

// Drop Y on Metal2 from the load's cathode line to the block's Y bar, under the load's MOS column
Box drop_line(const Core& core, Coord bar_y, const tech::RuleTable& rules)
{
    const Coord via = rules["V1.a"];
    const Coord margin = std::max(rules["M2.c"], geom::snap_up((rules["M2.a"] - via + 1) / 2));
    const Coord x = core.load.trans.x1 + rules["npnG2.d"] + rules["Cnt.c"] + rules["Cnt.a"] / 2;
    const Box line{x - via / 2 - margin, bar_y - via / 2 - rules["M2.c1"], x + via / 2 + margin, core.load.cathode_line.y1};
    if (line.x1 > core.load.cathode_line.x1)
        throw std::logic_error("the Y drop line misses the load's cathode line");
    return line;
}

// Whether a block shape comes closer to the core's shapes than the rules allow, layer by layer
bool block_crowds_core(const Block& block, const std::map<geom::Layer, std::vector<Box>>& core_shapes, const tech::RuleTable& rules)
{
    const std::vector<std::tuple<geom::Layer, geom::Layer, const char*>> pairs{
        {Activ, Activ, "Act.b"},     {Activ, TRANS, "npnG2.d"},   {Activ, ThickGateOx, "TGO.b"}, {Activ, GatPoly, "Gat.d"},
        {GatPoly, GatPoly, "Gat.b"}, {GatPoly, Activ, "Gat.d"},   {GatPoly, TRANS, "npnG2.d1"},  {GatPoly, ThickGateOx, "TGO.d"},
        {Cont, Cont, "Cnt.b"},       {Cont, TRANS, "npnG2.e"},    {Metal1, Metal1, "M1.b"},      {Metal2, Metal2, "M2.b"},
        {Via1, Via1, "V1.b"},        {Metal3, Metal3, "M3.b"},
    };
    for (const auto& [layer, box] : block.shapes)
        for (const auto& [own, other, rule] : pairs) {
            if (layer != own)
                continue;
            const auto found = core_shapes.find(other);
            if (found == core_shapes.end())
                continue;
            for (const Box& shape : found->second)
                if (box.crowds(shape, rules[rule]))
                    return true;
        }
    return false;
}

// Draw a block of input NMOS as far left as the core's shapes allow, from the first place where
// its Activ clears the load's TRANS, and fit the width to whole units
void draw_inputs(Cell& cell, const Core& core, const std::vector<Island>& islands, const GateWiring& wiring,
                 const std::map<std::string, Coord>& bars, const tech::RuleTable& rules)
{
    slice::Drawing& draw = cell.drawing;
    std::map<geom::Layer, std::vector<Box>> core_shapes;
    for (const auto& [layer, region] : draw.layers())
        core_shapes[layer] = region.boxes();
    for (int index : {1, 2})
        core_shapes[slice::metal(index).drawing] = draw.metal_with_devices(index).boxes();
    core_shapes[TRANS] = {core.load.trans, core.driver.trans};

    const Box drop = drop_line(core, bars.at("Y"), rules);
    Block block;
    for (Coord left = core.load.trans.x1 + rules["npnG2.d"] - slice::kActivSide;; left += geom::kGrid) {
        block = plan_block(islands, wiring, bars, left, drop, rules);
        if (!block.vs_vias.empty())
            block.shapes.push_back({Metal3, via_stack_metal(block.vs_vias.front(), rules)});
        bool crowds_drop = false;
        for (const auto& [net, pin] : block.pins)
            crowds_drop = crowds_drop || pin.crowds(drop, rules["M2.b"]);
        if (!crowds_drop && !block_crowds_core(block, core_shapes, rules))
            break;
        if (left > core.right)
            throw std::logic_error("the input block does not clear the elements");
    }

    draw.box(Metal2, drop);
    for (const auto& [layer, box] : block.shapes)
        if (layer != Metal3)
            draw.box(layer, box);
    if (!block.vs_vias.empty())
        draw_vs_stack(draw, block.vs_vias.front(), rules);
    for (const auto& [net, box] : block.pins)
        draw.pin(net, 2, box);
    cell.width_units = slice::units_to_hold(std::max(core.right, block.right));
    slice::draw_frame(draw, cell.width_units);
}

void check_input(const std::string& what, Coord width, Coord length, const tech::RuleTable& rules)
{
    const Coord contact_width = rules["Cnt.a"] + 2 * rules["Cnt.c"];
    if (!geom::on_grid(width) || !geom::on_grid(length))
        throw std::invalid_argument("the " + what + " size is off the 0.005 um grid");
    if (width < contact_width || width > kWidestMos)
        throw std::invalid_argument("the " + what + " must be " + microns(contact_width) + " to " + microns(kWidestMos) + " wide");
    if (length < rules["Gat.a"] || length > kWidestMos)
        throw std::invalid_argument("the " + what + " must be " + microns(rules["Gat.a"]) + " to " + microns(kWidestMos) + " long");
}

Device input_device(const std::string& name, const std::string& drain, const std::string& gate, const std::string& source,
                    Coord width, Coord length)
{
    return {name, {drain, gate, source, "VSS"}, "sg13_lv_nmos", {{"w", microns(width)}, {"l", microns(length)}, {"ng", "1"}, {"m", "1"}}};
}

std::vector<Port> gate_ports(const std::vector<std::string>& inputs)
{
    std::vector<Port> ports;
    for (const auto& input : inputs)
        ports.push_back({input, Direction::Input});
    for (const Port& port : std::vector<Port>{{"Y", Direction::Output}, {"VGGD", Direction::Input}, {"VGGL", Direction::Input},
                                              {"VS", Direction::Input}, {"VDD", Direction::Power}, {"VSS", Direction::Ground}})
        ports.push_back(port);
    return ports;
}

// Heights of the Metal2 bars: Y low, under the load, and VS on its track
std::map<std::string, Coord> bar_heights(const tech::RuleTable& rules)
{
    std::map<std::string, Coord> heights;
    const Coord bar = rules["V1.a"] + 2 * rules["M2.c1"];
    heights["Y"] = slice::kRailWidth / 2 + rules["M1.b"] + rules["V1.c1"] + rules["V1.a"] / 2;
    heights["VS"] = slice::kVsY;
    heights["M"] = slice::kVsY + geom::snap_up(bar + rules["M2.b"]);
    return heights;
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

Circuit mobile_xor2_circuit(const std::string& name, const MobileXor2Sizes& sizes)
{
    Circuit circuit;
    circuit.name = name;
    circuit.ports = gate_ports({"A", "B"});
    circuit.devices = ndr_devices("L", "VS", "Y", "VGGL", "BL", sizes.load);
    for (auto& device : ndr_devices("D", "Y", "VSS", "VGGD", "BD", sizes.driver))
        circuit.devices.push_back(device);
    circuit.devices.push_back(input_device("XMLA", "VS", "A", "Y", sizes.follower_w, sizes.follower_l));
    circuit.devices.push_back(input_device("XMLB", "VS", "B", "Y", sizes.follower_w, sizes.follower_l));
    circuit.devices.push_back(input_device("XMSA", "Y", "A", "M", sizes.series_w, sizes.series_l));
    circuit.devices.push_back(input_device("XMSB", "M", "B", "VSS", sizes.series_w, sizes.series_l));
    return circuit;
}

Circuit mobile_nmaj3_circuit(const std::string& name, const MobileNmaj3Sizes& sizes)
{
    Circuit circuit;
    circuit.name = name;
    circuit.ports = gate_ports({"A", "B", "C"});
    circuit.devices = ndr_devices("L", "VS", "Y", "VGGL", "BL", sizes.load);
    for (auto& device : ndr_devices("D", "Y", "VSS", "VGGD", "BD", sizes.driver))
        circuit.devices.push_back(device);
    for (const std::string input : {"A", "B", "C"})
        circuit.devices.push_back(input_device("XM" + input, "Y", input, "VSS", sizes.input_w, sizes.input_l));
    return circuit;
}

Cell draw_mobile_inv(const std::string& name, const MobileInvSizes& sizes, const NpnCell& load_npn, const NpnCell& driver_npn,
                     const tech::RuleTable& rules)
{
    const Coord contact_width = rules["Cnt.a"] + 2 * rules["Cnt.c"];

    if (sizes.input_w < contact_width || sizes.input_w > kWidestMos)
        throw std::invalid_argument("the input NMOS must be " + microns(contact_width) + " to " + microns(kWidestMos) + " wide");
    if (sizes.input_l < rules["Gat.a"])
        throw std::invalid_argument("the input NMOS must be at least " + microns(rules["Gat.a"]) + " long (Gat.a)");
    if (!geom::on_grid(sizes.input_w) || !geom::on_grid(sizes.input_l))
        throw std::invalid_argument("the input NMOS size is off the 0.005 um grid");

    Cell cell{slice::Drawing(name), mobile_inv_circuit(name, sizes), 0};
    slice::Drawing& draw = cell.drawing;
    const Core core = draw_core(draw, sizes.load, sizes.driver, load_npn, driver_npn, rules);
    const NdrTerminals& load = core.load;
    const NdrTerminals& driver = core.driver;

    // Split the input into the finger count that gives the narrowest cell, the fewest fingers on a tie.
    // Only equal fingers on the grid are drawn. Every added finger makes the stack taller, so the
    // search stops at the first count that crowds the load's anode wiring above it.
    auto units = [&](const InputLayout& layout) { return slice::units_to_hold(std::max(core.right, layout.right)); };
    InputLayout input;
    for (int fingers = 1; sizes.input_w / fingers >= contact_width; ++fingers) {
        if (sizes.input_w % fingers != 0 || !geom::on_grid(sizes.input_w / fingers))
            continue;
        InputLayout layout = plan_input(sizes, fingers, load, rules);
        if (layout.gate_metal.y1 + rules["M1.b"] > load.collector.y0 || layout.pin.y1 + rules["M2.b"] > load.anode_pin.y0)
            break;
        if (input.fingers == 0 || units(layout) < units(input))
            input = std::move(layout);
    }
    if (input.fingers == 0)
        throw std::invalid_argument("the input NMOS is too long for the space under the load's collector strap");

    // Keep the thin input TGO.b and TGO.d from each element's ThickGateOx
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
    cell.width_units = slice::units_to_hold(std::max(core.right, input.right));
    slice::draw_frame(draw, cell.width_units);
    return cell;
}

Cell draw_mobile_xor2(const std::string& name, const MobileXor2Sizes& sizes, const NpnCell& load_npn, const NpnCell& driver_npn,
                      const tech::RuleTable& rules)
{
    check_input("follower NMOS", sizes.follower_w, sizes.follower_l, rules);
    check_input("series NMOS", sizes.series_w, sizes.series_l, rules);
    Cell cell{slice::Drawing(name), mobile_xor2_circuit(name, sizes), 0};
    const Core core = draw_core(cell.drawing, sizes.load, sizes.driver, load_npn, driver_npn, rules);

    // Fold the followers as Y, VS, Y with A and B gates in turn, and the series pair as Y, M, VSS,
    // M, Y, so that both share their Y columns and the two kinds meet on one where the fingers match
    const GateWiring wiring{true, "A", "B"};
    const Coord tallest = block_ceiling(wiring, rules) - block_floor(wiring, rules);
    Island followers{0, sizes.follower_l, {"Y"}, {}};
    const int follower_fingers = finger_count(sizes.follower_w, tallest);
    followers.finger = sizes.follower_w / follower_fingers;
    for (int finger = 0; finger < 2 * follower_fingers; ++finger) {
        followers.gates.push_back(finger % 2 == 0 ? "A" : "B");
        followers.columns.push_back(finger % 2 == 0 ? "VS" : "Y");
    }
    Island series{0, sizes.series_l, {"Y"}, {}};
    const int series_fingers = finger_count(sizes.series_w, tallest);
    series.finger = sizes.series_w / series_fingers;
    for (int finger = 0; finger < series_fingers; ++finger) {
        const bool down = finger % 2 == 0;
        series.gates.push_back(down ? "A" : "B");
        series.gates.push_back(down ? "B" : "A");
        series.columns.push_back("M");
        series.columns.push_back(down ? "VSS" : "Y");
    }
    draw_inputs(cell, core, {followers, series}, wiring, bar_heights(rules), rules);
    return cell;
}

Cell draw_mobile_nmaj3(const std::string& name, const MobileNmaj3Sizes& sizes, const NpnCell& load_npn, const NpnCell& driver_npn,
                       const tech::RuleTable& rules)
{
    check_input("input NMOS", sizes.input_w, sizes.input_l, rules);
    const GateWiring wiring{false, "", ""};
    const Coord tallest = block_ceiling(wiring, rules) - block_floor(wiring, rules);
    if (sizes.input_w > tallest)
        throw std::invalid_argument("the input NMOS may be at most " + microns(tallest) + " wide, one finger under the gate contacts");
    Cell cell{slice::Drawing(name), mobile_nmaj3_circuit(name, sizes), 0};
    const Core core = draw_core(cell.drawing, sizes.load, sizes.driver, load_npn, driver_npn, rules);

    // Draw the three inputs as single fingers on one Activ, Y, VSS, Y, VSS, each gate with its own pin
    const Island inputs{sizes.input_w, sizes.input_l, {"Y", "VSS", "Y", "VSS"}, {"A", "B", "C"}};
    std::map<std::string, Coord> bars = bar_heights(rules);
    bars.erase("VS");
    bars.erase("M");
    draw_inputs(cell, core, {inputs}, wiring, bars, rules);
    return cell;
}

}  // namespace acs::cells
