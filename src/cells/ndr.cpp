// MOS-BJT-NDR element
#include "cells/ndr.hpp"

#include <algorithm>
#include <sstream>
#include <stdexcept>

namespace acs::cells {

using geom::Box;
using geom::Coord;
using namespace slice::layer;

std::string microns(Coord nm)
{
    std::ostringstream text;
    text << nm / 1000.0 << "u";
    return text.str();
}

namespace {

Box centred(Coord x, Coord y, Coord size)
{
    return {x - size / 2, y - size / 2, x + size / 2, y + size / 2};
}

Box around(const Box& box, Coord margin)
{
    return box.grown(margin);
}

// Side of the smallest square on the grid, at least floor wide, that holds the area
Coord square_side(Coord area, Coord floor)
{
    Coord side = geom::snap_up(floor);
    while (geom::Area(side) * side < area)
        side += geom::kGrid;
    return side;
}

}  // namespace

void check_sizes(const NdrSizes& sizes, const tech::RuleTable& rules)
{
    const Coord contact_width = rules["Cnt.a"] + 2 * rules["Cnt.c"];
    auto fail = [](const std::string& message) { throw std::invalid_argument(message); };

    if (sizes.nx < 1 || sizes.nx > kMostEmitters)
        fail("--nx " + std::to_string(sizes.nx) + ": the template draws Nx = 1 to " + std::to_string(kMostEmitters));
    for (Coord value : {sizes.wn1, sizes.wn2, sizes.ln1, sizes.ln2})
        if (!geom::on_grid(value))
            fail("device size " + microns(value) + " is off the 0.005 um grid");
    if (sizes.wn1 > kWidestMos || sizes.wn2 > kWidestMos)
        fail("MN1 and MN2 may be at most " + microns(kWidestMos) + " wide, the widest drawn and checked");
    if (sizes.wn1 < contact_width || sizes.wn2 < contact_width)
        fail("MN1 and MN2 must be at least " + microns(contact_width) + " wide to hold a contact");
    if (sizes.wn1 > sizes.wn2)
        fail("MN1 must not be wider than MN2: the shared diffusion is drawn at the width of MN2");
    if (sizes.mn1_oxide == Oxide::Thick && sizes.ln1 < rules["Gat.a3"])
        fail("a thick-oxide MN1 must be at least " + microns(rules["Gat.a3"]) + " long (Gat.a3)");
    if (sizes.ln2 < rules["Gat.a"])
        fail("MN2 must be at least " + microns(rules["Gat.a"]) + " long (Gat.a)");
}

std::string nmos_model(Oxide oxide)
{
    return oxide == Oxide::Thick ? "sg13_hv_nmos" : "sg13_lv_nmos";
}

std::vector<Device> ndr_devices(const std::string& suffix, const std::string& anode, const std::string& cathode,
                                const std::string& bias, const std::string& base, const NdrSizes& sizes)
{
    return {
        {"XMN1" + suffix, {bias, bias, base, "VSS"}, nmos_model(sizes.mn1_oxide),
         {{"w", microns(sizes.wn1)}, {"l", microns(sizes.ln1)}, {"ng", "1"}, {"m", "1"}}},
        {"XMN2" + suffix, {base, anode, cathode, "VSS"}, nmos_model(Oxide::Thin),
         {{"w", microns(sizes.wn2)}, {"l", microns(sizes.ln2)}, {"ng", "1"}, {"m", "1"}}},
        {"XQ1" + suffix, {anode, base, cathode, "VSS"}, "npn13G2", {{"Nx", std::to_string(sizes.nx)}}},
    };
}

Circuit ndr_circuit(const std::string& name, const NdrSizes& sizes)
{
    Circuit circuit;
    circuit.name = name;
    circuit.ports = {{"A", Direction::InOut}, {"K", Direction::InOut},  {"VGGD", Direction::Input},
                     {"VGGL", Direction::Input}, {"VS", Direction::Input}, {"VDD", Direction::Power},
                     {"VSS", Direction::Ground}};
    circuit.devices = ndr_devices("", "A", "K", "VGGD", "B", sizes);
    return circuit;
}

NdrBody plan_ndr_body(const NdrSizes& sizes, const NpnCell& npn, const tech::RuleTable& rules)
{
    check_sizes(sizes, rules);
    const bool thick = sizes.mn1_oxide == Oxide::Thick;
    if (thick)
        slice::check_thick_oxide_keep_out(rules);

    const Coord contact = rules["Cnt.a"];
    const Coord contact_space = rules["Cnt.b"];
    const Coord activ_enclosure = rules["Cnt.c"];
    const Coord poly_enclosure = rules["Cnt.d"];
    const Coord contact_to_gate = rules["Cnt.f"];
    const Coord poly_contact_to_activ = rules["Cnt.e"];
    const Coord poly_to_activ = rules["Gat.d"];
    const Coord end_cap = rules["Gat.c"];
    const Coord metal1_space = rules["M1.b"];
    const Coord metal1_end = rules["M1.c1"];
    const Coord metal2_space = rules["M2.b"];
    const Coord via = rules["V1.a"];
    const Coord via_end = rules["V1.c1"];
    const Coord pitch = contact + contact_space;

    // Size a via's Metal2 pad to hold M2.d, and a via's Metal2 line to hold M2.a
    const Coord via_pad_margin = std::max(rules["M2.c1"], geom::snap_up((square_side(rules["M2.d"], via) - via + 1) / 2));
    const Coord via_line_margin = std::max(rules["M2.c"], geom::snap_up((rules["M2.a"] - via + 1) / 2));

    NdrBody body;
    auto draw = [&](geom::Layer layer, const Box& box) { body.shapes.push_back({layer, box}); };
    auto tie = [&](geom::Layer layer, const Box& box) { body.ties.push_back({layer, box}); };

    // Place the npn13G2 with TRANS at the side keep-out, centred in height
    const Coord trans_height = npn.trans.height();
    const Coord origin_x = slice::kTransSide - npn.trans.x0;
    const Coord origin_y = geom::snap_down((slice::kHeight - trans_height) / 2) - npn.trans.y0;
    if (origin_y + npn.trans.y0 < slice::kTransEnd)
        throw std::runtime_error("the npn13G2 is taller than the slice holds");
    body.npn_origin = {origin_x, origin_y};
    const Box trans = npn.trans.moved(origin_x, origin_y);
    const Box base = npn.base.moved(origin_x, origin_y);
    const Box collector = npn.collector.moved(origin_x, origin_y);
    const Box emitter = npn.emitter.moved(origin_x, origin_y);
    const Box ring = npn.ring.moved(origin_x, origin_y);
    const Box hole = npn.ring_hole.moved(origin_x, origin_y);
    const Box psd = npn.psd.moved(origin_x, origin_y);

    // Put the MOS column npnG2.d right of TRANS; a thick-oxide MN1 also keeps its ThickGateOx TGO.b
    // from the ring and its gate pSD.j1 from the npn13G2's pSD
    Coord activ_x = trans.x1 + rules["npnG2.d"];
    if (thick)
        activ_x = std::max({activ_x, ring.x1 + rules["TGO.b"] + rules["TGO.c"], psd.x1 + rules["pSD.j1"]});

    // Space the column's rows: a gate from its contact row, and MN1 from MN2 across the shared row.
    // The shared row stays Gat.d clear of the poly where MN2's wider Activ begins, and a thick-oxide
    // MN1 puts the ThickGateOx edge TGO.c past its gate and TGO.d short of MN2's.
    const Coord gate_to_shared = std::max(contact_to_gate, activ_enclosure + poly_to_activ);
    const Coord thin_gap = gate_to_shared + contact + contact_to_gate;
    const Coord gate_gap = thick ? std::max(thin_gap, rules["TGO.c"] + rules["TGO.d"]) : thin_gap;
    const Coord row_to_gate = activ_enclosure + contact + contact_to_gate;

    // Find the lowest Activ: the bias row's Metal1 M1.e clear of the VSS rail, and thick oxide 0.70 um in
    Coord lowest_activ = std::max(slice::kNActivEnd, slice::kRailWidth / 2 + rules["M1.e"] + metal1_end - activ_enclosure);
    if (thick)
        lowest_activ = std::max(lowest_activ, slice::kThickGateOxEdge + rules["TGO.a"]);

    // Check the lengths against the shapes they push, before any coordinate depends on them. MN1
    // ends at the shared row, level with the npn13G2 base, or higher when it is too long to fit below.
    const Coord level_gate1_y1 = (base.y0 + base.y1) / 2 - contact / 2 - gate_to_shared;
    const Coord bias_pad_top = base.y0 - metal1_space - metal1_end;
    const Coord highest_row_top = collector.y0 - metal1_space - metal1_end;
    const Coord shortest_mn1 = geom::snap_up(std::max(contact + 2 * poly_enclosure, level_gate1_y1 + poly_enclosure + contact - bias_pad_top));
    const Coord longest_mn1 = geom::snap_down(highest_row_top - contact - contact_to_gate - rules["Gat.a"] - gate_gap - row_to_gate - lowest_activ);
    if (sizes.ln1 < shortest_mn1)
        throw std::invalid_argument("MN1 must be at least " + microns(shortest_mn1) + " long to hold its gate contact below the base strap");
    if (sizes.ln1 > longest_mn1)
        throw std::invalid_argument("MN1 may be at most " + microns(longest_mn1) + " long: MN2's source row above it keeps M1.b from the collector strap");
    const Coord gate1_y1 = std::max(level_gate1_y1, lowest_activ + row_to_gate + sizes.ln1);
    const Coord gate2_y0 = gate1_y1 + gate_gap;
    const Coord longest_mn2 = geom::snap_down(highest_row_top - contact - contact_to_gate - gate2_y0);
    if (sizes.ln2 > longest_mn2)
        throw std::invalid_argument("MN2 may be at most " + microns(longest_mn2) + " long beside MN1 " + microns(sizes.ln1) +
                                    " long: its source row's Metal1 keeps M1.b from the collector strap");

    // Stack MN1 below the shared contact and MN2 above it
    const Coord shared_contact_y0 = gate1_y1 + gate_to_shared;
    const Coord wide_y0 = shared_contact_y0 - activ_enclosure;
    const Coord gate1_y0 = gate1_y1 - sizes.ln1;
    const Coord bias_contact_y1 = gate1_y0 - contact_to_gate;
    const Coord bias_contact_y0 = bias_contact_y1 - contact;
    const Coord gate2_y1 = gate2_y0 + sizes.ln2;
    const Coord cathode_contact_y0 = gate2_y1 + contact_to_gate;
    const Coord cathode_contact_y1 = cathode_contact_y0 + contact;
    const Coord activ_y0 = bias_contact_y0 - activ_enclosure;
    const Coord activ_y1 = cathode_contact_y1 + activ_enclosure;
    if (activ_y0 < lowest_activ || activ_y1 > slice::kHeight - slice::kNActivEnd)
        throw std::logic_error("the MOS column is taller than the slice holds");

    // Draw the Activ of both transistors
    draw(Activ, {activ_x, activ_y0, activ_x + sizes.wn1, wide_y0});
    draw(Activ, {activ_x, wide_y0, activ_x + sizes.wn2, activ_y1});

    // Draw the gates, each with its contact pad beyond the right edge of its Activ
    const Coord poly_x0 = activ_x - end_cap;
    const Coord bias_pad_x0 = activ_x + std::max(sizes.wn1 + poly_contact_to_activ, sizes.wn1 + end_cap - poly_enclosure);

    // Centre the MN1 gate contact, or lower it to keep its metal clear of the base strap
    const Coord bias_pad_y = std::min(geom::snap_nearest((gate1_y0 + gate1_y1) / 2), bias_pad_top - contact / 2);
    const Box bias_pad_contact{bias_pad_x0, bias_pad_y - contact / 2, bias_pad_x0 + contact, bias_pad_y + contact / 2};
    if (bias_pad_contact.y0 < gate1_y0 + poly_enclosure)
        throw std::logic_error("the MN1 gate contact leaves its gate");
    const Box bias_pad = around(bias_pad_contact, poly_enclosure);
    draw(GatPoly, {poly_x0, gate1_y0, bias_pad.x1, gate1_y1});
    draw(GatPoly, bias_pad);
    draw(Cont, bias_pad_contact);

    // Cover MN1 and its gate pad with ThickGateOx, its edge between the gates. The Activ below MN2
    // begins inside it, so that edge keeps TGO.a where MN2 is the wider.
    Box thick_oxide;
    if (thick) {
        const Coord right = std::max({activ_x + sizes.wn1 + rules["TGO.c"], bias_pad.x1,
                                      activ_x + sizes.wn2 + (sizes.wn2 > sizes.wn1 ? rules["TGO.a"] : 0)});
        thick_oxide = {activ_x - rules["TGO.c"], activ_y0 - rules["TGO.a"], right, gate1_y1 + rules["TGO.c"]};
        if (gate2_y0 - thick_oxide.y1 < rules["TGO.d"] || thick_oxide.y1 - wide_y0 < rules["TGO.a"])
            throw std::logic_error("the ThickGateOx edge between the gates misses TGO.d or TGO.a");
        if (thick_oxide.width() < rules["TGO.f"] || thick_oxide.height() < rules["TGO.f"])
            throw std::logic_error("the ThickGateOx over MN1 is narrower than TGO.f");
        if (thick_oxide.x0 - ring.x1 < rules["TGO.b"])
            throw std::logic_error("the ThickGateOx over MN1 crowds the npn13G2 ring");
        draw(ThickGateOx, thick_oxide);
    }

    // Keep a one-contact row long enough for M1.d and for the cathode via's end caps
    const Coord row_height = contact + 2 * metal1_end;
    const Coord shortest_row = std::max(geom::snap_up(Coord((rules["M1.d"] + row_height - 1) / row_height)), via + 2 * via_end);
    const Coord first_row_x1 = activ_x + activ_enclosure - metal1_end + shortest_row;
    const Coord anode_pad_x0 = std::max(activ_x + sizes.wn2 + poly_contact_to_activ, first_row_x1 + metal1_space + metal1_end);
    const Coord gate2_centre = geom::snap_nearest((gate2_y0 + gate2_y1) / 2);
    const Box anode_pad_contact{anode_pad_x0, gate2_centre - contact / 2, anode_pad_x0 + contact, gate2_centre + contact / 2};
    draw(GatPoly, {poly_x0, gate2_y0, std::max(anode_pad_contact.x0, activ_x + sizes.wn2 + end_cap), gate2_y1});
    draw(GatPoly, around(anode_pad_contact, poly_enclosure));
    draw(Cont, anode_pad_contact);

    // Contact the diffusions, keeping the metal clear of the anode line on the right
    const Box anode_pad_metal = around(anode_pad_contact, metal1_end);
    const Coord last_contact_x1 = anode_pad_metal.x0 - metal1_space - metal1_end;
    std::vector<Coord> columns;
    for (Coord x = activ_x + activ_enclosure; x + contact <= std::min(activ_x + sizes.wn2 - activ_enclosure, last_contact_x1); x += pitch)
        columns.push_back(x);
    if (columns.empty())
        throw std::logic_error("no contact column fits beside the anode pad");
    const Box bias_contact{activ_x + activ_enclosure, bias_contact_y0, activ_x + activ_enclosure + contact, bias_contact_y1};
    draw(Cont, bias_contact);
    for (Coord x : columns) {
        draw(Cont, {x, shared_contact_y0, x + contact, shared_contact_y0 + contact});
        draw(Cont, {x, cathode_contact_y0, x + contact, cathode_contact_y1});
    }
    const Coord row_x0 = columns.front() - metal1_end;
    const Coord row_x1 = std::max(columns.back() + contact + metal1_end, row_x0 + shortest_row);

    // Tie the substrate through the npn13G2 ring on three sides
    const Coord ring_width = hole.y0 - ring.y0;
    const Coord bottom_y = (ring.y0 + hole.y0) / 2;
    const Coord top_y = (hole.y1 + ring.y1) / 2;
    const Coord left_x = (ring.x0 + hole.x0) / 2;
    const Coord strap = contact + 2 * metal1_end;
    if (ring_width < contact + 2 * activ_enclosure)
        throw std::runtime_error("the npn13G2 ring is too narrow for a contact");
    if (top_y - bottom_y > 2 * rules["LU.d1"])
        throw std::runtime_error("the npn13G2 ring's right side lies farther than LU.d1 from its contacts");
    for (Coord x = ring.x0 + activ_enclosure + pitch; x + contact <= ring.x1 - activ_enclosure - pitch; x += pitch) {
        tie(Cont, centred(x + contact / 2, bottom_y, contact));
        tie(Cont, centred(x + contact / 2, top_y, contact));
    }
    for (Coord y = hole.y0 + pitch; y + contact <= hole.y1 - pitch; y += pitch)
        tie(Cont, centred(left_x, y + contact / 2, contact));
    const Coord strap_x0 = left_x - strap / 2;
    const Coord strap_x1 = ring.x1 - activ_enclosure - pitch + metal1_end;
    const Box tie_strap{strap_x0, 0, strap_x0 + strap, top_y + strap / 2};
    tie(Metal1, {strap_x0, 0, strap_x1, bottom_y + strap / 2});
    tie(Metal1, tie_strap);
    tie(Metal1, {strap_x0, top_y - strap / 2, strap_x1, top_y + strap / 2});

    // Connect the base: the one strap from the npn13G2 base to the shared diffusion, rising over MN1
    // where the shared row lies above the base
    draw(Metal1, {base.x0, base.y0, row_x1, base.y1});
    draw(Metal1, {row_x0, base.y0, row_x1, std::max(base.y1, shared_contact_y0 + contact + metal1_end)});

    // Connect the bias: MN1 drain and gate, then up to the VGGD track through a via above the gate contact
    const Box bias_via = centred((bias_pad_contact.x0 + bias_pad_contact.x1) / 2, slice::kVggdY, via);
    const Box bias_metal{bias_contact.x0 - metal1_end, std::min(bias_via.y0 - via_end, bias_contact.y0 - metal1_end),
                         bias_via.x1 + via_end, bias_contact.y1 + metal1_end};
    if (bias_metal.y0 < slice::kRailWidth / 2 + rules["M1.e"])
        throw std::logic_error("the bias Metal1 crowds the VSS rail");
    draw(Metal1, bias_metal);
    draw(Metal1, {bias_pad_contact.x0 - metal1_end, bias_metal.y0, bias_metal.x1, bias_pad_contact.y1 + metal1_end});
    draw(Via1, bias_via);
    draw(Metal2, around(bias_via, via_pad_margin));
    draw(Via2, bias_via);

    // Connect the cathode: MN2 source to the npn13G2 emitter on Metal2. The line crosses the emitter
    // low enough that, in an upside-down load, it passes M2.b above a driver's emitter beside it.
    const Box cathode_metal{row_x0, cathode_contact_y0 - metal1_end, row_x1, cathode_contact_y1 + metal1_end};
    draw(Metal1, cathode_metal);
    if (cathode_metal.y1 + metal1_space > collector.y0)
        throw std::logic_error("the MN2 source row crowds the collector strap");
    const Coord cathode_via_x = (row_x0 + row_x1) / 2;
    const Coord cathode_y = (cathode_contact_y0 + cathode_contact_y1) / 2;
    const Box cathode_via = centred(cathode_via_x, cathode_y, via);
    draw(Via1, cathode_via);
    const Coord line_height = via + 2 * via_line_margin;
    const Coord line_y1 = std::min(cathode_via.y1 + via_line_margin, slice::kHeight - emitter.y1 - metal2_space);
    const Box cathode_line{emitter.x0, line_y1 - line_height, cathode_via.x1 + via_end, line_y1};
    if (cathode_line.y0 < emitter.y0)
        throw std::logic_error("the cathode line misses the emitter");
    draw(Metal2, cathode_line);

    // Drop from a via above that height to the line
    std::vector<Box> cathode_metal2{cathode_line};
    if (cathode_via.y1 + via_line_margin > line_y1) {
        cathode_metal2.push_back({cathode_via.x0 - via_line_margin, cathode_line.y0, cathode_via.x1 + via_line_margin,
                                  cathode_via.y1 + rules["M2.c1"]});
        draw(Metal2, cathode_metal2.back());
    }

    // Connect the anode: npn13G2 collector to the MN2 gate, with its pin on Metal2
    const Coord anode_x0 = anode_pad_metal.x0;
    const Coord anode_x1 = anode_pad_metal.x1;
    draw(Metal1, {anode_x0, anode_pad_metal.y0, anode_x1, collector.y1});
    draw(Metal1, {collector.x0, collector.y0, anode_x1, collector.y1});

    // Put the anode via on the middle of the slice, where an upside-down load meets the VS track,
    // or as near it as the anode line reaches
    const Coord anode_via_y = std::clamp(slice::kVsY, anode_pad_metal.y0 + via_end + via / 2, collector.y1 - via_end - via / 2);
    const Box anode_via = centred((anode_x0 + anode_x1) / 2, anode_via_y, via);
    draw(Via1, anode_via);

    // Stretch the anode pin along the anode line until it holds M2.d
    const Coord anode_pin_width = via + 2 * rules["M2.c1"];
    const Coord anode_pin_height = geom::snap_up(Coord((rules["M2.d"] + anode_pin_width - 1) / anode_pin_width));
    const Coord anode_pin_end = geom::snap_up((anode_pin_height - via + 1) / 2);
    const Box anode_pin{anode_via.x0 - rules["M2.c1"], anode_via.y0 - anode_pin_end, anode_via.x1 + rules["M2.c1"],
                        anode_via.y1 + anode_pin_end};
    for (const Box& cathode : cathode_metal2)
        if (cathode.crowds(anode_pin, metal2_space))
            throw std::logic_error("the anode pin crowds the cathode line");
    draw(Metal2, anode_pin);

    // Measure the footprint to the right keep-outs
    const Coord anode_line_y0 = anode_pad_metal.y0;
    body.width = std::max({anode_pad_contact.x1 + poly_enclosure + slice::kGatPolySide,
                           bias_pad.x1 + slice::kGatPolySide,
                           activ_x + std::max(sizes.wn1, sizes.wn2) + slice::kActivSide,
                           anode_x1 + slice::kMetalSide, anode_pin.x1 + slice::kMetalSide,
                           bias_via.x1 + via_pad_margin + slice::kMetalSide});
    if (thick)
        body.width = std::max(body.width, thick_oxide.x1 + slice::kThickGateOxEdge);

    NdrTerminals& terminals = body.terminals;
    terminals.footprint = {0, 0, body.width, slice::kHeight};
    terminals.trans = trans;
    terminals.ring = ring;
    terminals.ring_hole = hole;
    terminals.emitter = emitter;
    terminals.collector = collector;
    terminals.anode_line = {anode_x0, anode_line_y0, anode_x1, collector.y1};
    terminals.anode_via = anode_via;
    terminals.anode_pin = anode_pin;
    terminals.cathode_line = cathode_line;
    terminals.cathode_via = cathode_via;
    terminals.bias_via = bias_via;
    terminals.tie_strap = tie_strap;
    terminals.thick_oxide = thick_oxide;
    return body;
}

NdrTerminals draw_ndr_body(slice::Drawing& drawing, const NdrBody& body, const NpnCell& npn, const NdrPlacement& placement)
{
    const Coord height = slice::kHeight;
    const NdrTerminals& own = body.terminals;
    if (placement.mirror_y && own.ring.y0 + own.ring.y1 != height)
        throw std::logic_error("the npn13G2 ring is off the middle of the slice, so a flipped element can't keep its ties");

    // Map the body's frame onto the cell; the ties keep their height either way
    auto put_x = [&](const Box& box) {
        return placement.mirror_x ? Box{placement.x + body.width - box.x1, box.y0, placement.x + body.width - box.x0, box.y1}
                                  : box.moved(placement.x, 0);
    };
    auto put = [&](const Box& box) {
        const Box moved = put_x(box);
        return placement.mirror_y ? Box{moved.x0, height - moved.y1, moved.x1, height - moved.y0} : moved;
    };

    // Place the npn13G2, composing both mirrors into one GDS transform
    const Coord origin_x = placement.mirror_x ? placement.x + body.width - body.npn_origin.x : placement.x + body.npn_origin.x;
    const Coord origin_y = placement.mirror_y ? height - body.npn_origin.y : body.npn_origin.y;
    drawing.ref({npn.name, {origin_x, origin_y}, placement.mirror_x != placement.mirror_y, placement.mirror_x ? 180 : 0});
    for (const auto& [layer, box] : npn.metal)
        drawing.device_metal(layer, put(box.moved(body.npn_origin.x, body.npn_origin.y)));

    for (const auto& [layer, box] : body.shapes)
        drawing.box(layer, put(box));
    for (const auto& [layer, box] : body.ties)
        drawing.box(layer, put_x(box));

    NdrTerminals placed;
    placed.footprint = put(own.footprint);
    placed.trans = put(own.trans);
    placed.ring = put(own.ring);
    placed.ring_hole = put(own.ring_hole);
    placed.emitter = put(own.emitter);
    placed.collector = put(own.collector);
    placed.anode_line = put(own.anode_line);
    placed.anode_via = put(own.anode_via);
    placed.anode_pin = put(own.anode_pin);
    placed.cathode_line = put(own.cathode_line);
    placed.cathode_via = put(own.cathode_via);
    placed.bias_via = put(own.bias_via);
    placed.tie_strap = put_x(own.tie_strap);
    placed.thick_oxide = own.thick_oxide.empty() ? Box{} : put(own.thick_oxide);
    return placed;
}

Cell draw_ndr(const std::string& name, const NdrSizes& sizes, const NpnCell& npn, const tech::RuleTable& rules)
{
    const NdrBody body = plan_ndr_body(sizes, npn, rules);
    Cell cell{slice::Drawing(name), ndr_circuit(name, sizes), 0};
    const NdrTerminals terminals = draw_ndr_body(cell.drawing, body, npn, {});
    cell.drawing.pin("K", 2, terminals.cathode_line);
    cell.drawing.pin("A", 2, terminals.anode_pin);

    // Fit the width to whole units past the right keep-outs
    cell.width_units = slice::units_to_hold(body.width);
    slice::draw_frame(cell.drawing, cell.width_units);
    return cell;
}

}  // namespace acs::cells
