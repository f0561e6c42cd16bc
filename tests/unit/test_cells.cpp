// Element body and inverter tests
#include "harness.hpp"

#include "cells/mobile.hpp"
#include "cells/ndr.hpp"
#include "views/views.hpp"

#include <fstream>
#include <sstream>
#include <string>
#include <vector>

using namespace acs;
using geom::Box;
using geom::Coord;

namespace {

const std::string kTable = std::string(ACS_SOURCE_DIR) + "/tech/sg13g2.rules";

// The boxes of the kit's device cells, as scripts/npn13g2.py lists them
cells::NpnCell device(int nx = 1)
{
    cells::NpnCell npn;
    npn.name = "npn13G2_nx" + std::to_string(nx);
    npn.nx = nx;
    if (nx == 2) {
        npn.trans = {-2450, -2430, 4300, 2880};
        npn.ring = {-3150, -3130, 5000, 3580};
        npn.ring_hole = {-2650, -2630, 4500, 3080};
        npn.psd = {-3350, -3330, 5200, 3780};
        npn.collector = {-925, 1020, 2775, 1460};
        npn.base = {-975, -1260, 2825, -1020};
        npn.emitter = {-925, -785, 2775, 770};
        npn.metal = {{{8, 0}, {-975, -1260, 2825, -1020}}, {{8, 0}, {-350, -785, 350, 770}}, {{8, 0}, {1500, -785, 2200, 770}},
                     {{8, 0}, {-925, 1020, 2775, 1460}}, {{10, 0}, {-925, -785, 2775, 770}}};
        return npn;
    }
    npn.trans = {-2450, -2430, 2450, 2880};
    npn.ring = {-3150, -3130, 3150, 3580};
    npn.ring_hole = {-2650, -2630, 2650, 3080};
    npn.psd = {-3350, -3330, 3350, 3780};
    npn.collector = {-925, 1010, 925, 1250};
    npn.base = {-975, -1260, 975, -1020};
    npn.emitter = {-925, -785, 925, 770};
    npn.metal = {{{8, 0}, {-975, -1260, 975, -1020}}, {{8, 0}, {-350, -785, 350, 770}},
                 {{8, 0}, {-925, 1010, 925, 1250}}, {{10, 0}, {-925, -785, 925, 770}}};
    return npn;
}

// A box of the device cell where a GDS reference puts it: mirror about x, rotate, move
Box referenced(const Box& box, const gds::Ref& ref)
{
    Box result = box;
    if (ref.mirror_x)
        result = {result.x0, -result.y1, result.x1, -result.y0};
    if (ref.rotation == 180)
        result = {-result.x1, -result.y1, -result.x0, -result.y0};
    return result.moved(ref.origin.x, ref.origin.y);
}

Coord middle(Coord low, Coord high)
{
    return (low + high) / 2;
}

// Channels of the input NMOS: GatPoly over Activ right of the load's TRANS, below the VS track
std::vector<Box> input_channels(const cells::Cell& cell)
{
    const auto& layers = cell.drawing.layers();
    const geom::Region channels = layers.at(slice::layer::GatPoly) & layers.at(slice::layer::Activ);
    const Coord trans_x1 = referenced(device().trans, cell.drawing.refs().at(1)).x1;
    std::vector<Box> found;
    for (const Box& box : channels.boxes())
        if (box.x0 > trans_x1 && box.y1 < slice::kVsY)
            found.push_back(box);
    return found;
}

// ThickGateOx boxes of a drawing
std::vector<Box> thick_oxide(const slice::Drawing& drawing)
{
    const auto found = drawing.layers().find(slice::layer::ThickGateOx);
    return found == drawing.layers().end() ? std::vector<Box>{} : found->second.boxes();
}

// Gates (GatPoly over Activ) inside or outside the ThickGateOx
geom::Region gates(const slice::Drawing& drawing, bool inside)
{
    const auto& layers = drawing.layers();
    const geom::Region channels = layers.at(slice::layer::GatPoly) & layers.at(slice::layer::Activ);
    const auto found = layers.find(slice::layer::ThickGateOx);
    if (found == layers.end())
        return inside ? geom::Region() : channels;
    return inside ? channels & found->second : channels - found->second;
}

// The ThickGateOx of a cell at least the keep-out from each of its edges
bool inside_keep_out(const cells::Cell& cell)
{
    const Coord width = slice::width_of(cell.width_units);
    const Coord edge = slice::kThickGateOxEdge;
    bool inside = true;
    for (const Box& box : thick_oxide(cell.drawing))
        inside = inside && box.x0 >= edge && box.y0 >= edge && box.x1 <= width - edge && box.y1 <= slice::kHeight - edge;
    return inside;
}

cells::Cell element(Coord ln1, cells::Oxide oxide = cells::Oxide::Thick, Coord ln2 = 130)
{
    cells::NdrSizes sizes;
    sizes.ln1 = ln1;
    sizes.ln2 = ln2;
    sizes.mn1_oxide = oxide;
    return cells::draw_ndr("acs_ndr_1", sizes, device(), tech::RuleTable::load(kTable));
}

// The kit's table with one rule line replaced
tech::RuleTable table_with(const std::string& name, const std::string& value)
{
    std::ifstream file(kTable);
    std::ostringstream text;
    for (std::string line; std::getline(file, line);) {
        std::istringstream words(line);
        std::string first, old_value, section;
        words >> first >> old_value >> section;
        text << (first == name ? name + " " + value + " " + section : line) << "\n";
    }
    return tech::RuleTable::parse(text.str(), "changed.rules");
}

}  // namespace

TEST(thick_oxide_covers_mn1) {
    const auto rules = tech::RuleTable::load(kTable);
    const cells::Cell cell = element(2000);
    const std::vector<Box> oxide = thick_oxide(cell.drawing);
    CHECK(oxide.size() == 1);
    if (oxide.size() != 1)
        return;
    geom::Region oxide_region;
    oxide_region.add(oxide.front());
    const Box& edge = oxide.front();

    // Expect one thick gate of 0.3 by 2.0 um, and TGO.c around it
    const geom::Region thick_gate = gates(cell.drawing, true);
    CHECK(thick_gate.boxes().size() == 1);
    CHECK(thick_gate.bbox().width() == 300 && thick_gate.bbox().height() == 2000);
    CHECK((thick_gate.sized(rules["TGO.c"]) - oxide_region).empty());
    CHECK(!(thick_gate.sized(rules["TGO.c"] + geom::kGrid) - oxide_region).empty());

    // Expect TGO.a around MN1's Activ, but where the Activ leaves through the edge between the gates
    const geom::Region activ = cell.drawing.layers().at(slice::layer::Activ);
    geom::Region above;
    above.add({edge.x0 - 1000, edge.y1, edge.x1 + 1000, edge.y1 + 1000});
    CHECK(((activ & oxide_region).sized(rules["TGO.a"]) - oxide_region - above).empty());
    CHECK(edge.y0 == (activ & oxide_region).bbox().y0 - rules["TGO.a"]);

    // Expect MN2's thin gate TGO.d past the edge, and the edge between the gates
    const geom::Region thin_gates = gates(cell.drawing, false);
    CHECK(thin_gates.boxes().size() == 1);
    for (const Box& gate : thin_gates.boxes()) {
        CHECK(!gate.crowds(edge, rules["TGO.d"]));
        CHECK(gate.crowds(edge, rules["TGO.d"] + geom::kGrid));
        CHECK(gate.y0 - edge.y1 == rules["TGO.d"]);
    }

    // Keep it TGO.b from the npn13G2 ring and 0.43 um from every edge
    const cells::NdrBody body = cells::plan_ndr_body(cells::NdrSizes{}, device(), rules);
    CHECK(body.terminals.thick_oxide == edge);
    CHECK(!body.terminals.ring.crowds(edge, rules["TGO.b"]));
    CHECK(edge.width() >= rules["TGO.f"]);
    CHECK(inside_keep_out(cell));
    CHECK(edge.y0 == slice::kThickGateOxEdge);
    CHECK(slice::width_of(cell.width_units) - edge.x1 >= slice::kThickGateOxEdge);
}

TEST(thick_oxide_keeps_off_every_edge_when_turned) {
    const auto rules = tech::RuleTable::load(kTable);
    const cells::NdrBody body = cells::plan_ndr_body(cells::NdrSizes{}, device(), rules);
    for (bool mirror_x : {false, true}) {
        for (bool mirror_y : {false, true}) {
            slice::Drawing drawing("trial");
            const cells::NdrTerminals placed = cells::draw_ndr_body(drawing, body, device(), {0, mirror_x, mirror_y});
            const Box& oxide = placed.thick_oxide;
            CHECK(oxide.x0 >= slice::kThickGateOxEdge && oxide.y0 >= slice::kThickGateOxEdge);
            CHECK(oxide.x1 <= body.width - slice::kThickGateOxEdge && oxide.y1 <= slice::kHeight - slice::kThickGateOxEdge);
            CHECK(thick_oxide(drawing).size() == 1 && thick_oxide(drawing).front() == oxide);
        }
    }
}

TEST(inverter_thick_oxide_keeps_off_its_edges_and_input) {
    const auto rules = tech::RuleTable::load(kTable);
    const cells::Cell cell = cells::draw_mobile_inv("acs_mobile_inv_1", cells::MobileInvSizes{}, device(2), device(), rules);
    const std::vector<Box> oxide = thick_oxide(cell.drawing);
    CHECK(oxide.size() == 2);
    CHECK(inside_keep_out(cell));
    if (oxide.size() == 2)
        CHECK(!oxide[0].crowds(oxide[1], rules["TGO.e"]));

    // Expect one thick gate under each, and the thin MN2 and input gates TGO.d away
    CHECK(gates(cell.drawing, true).boxes().size() == 2);
    const std::vector<Box> thin = gates(cell.drawing, false).boxes();
    CHECK(thin.size() == 5);
    for (const Box& gate : thin)
        for (const Box& box : oxide)
            CHECK(!gate.crowds(box, rules["TGO.d"]));
    for (const Box& channel : input_channels(cell))
        for (const Box& box : oxide)
            CHECK(!channel.crowds(box, rules["TGO.b"]));
}

TEST(mn1_length_limits) {
    // Take each limit of a thick-oxide MN1 beside the shortest MN2 one grid step either side
    element(450);
    CHECK_THROWS_WITH(element(445), "a thick-oxide MN1 must be at least 0.45u long (Gat.a3)");
    element(2215);
    CHECK_THROWS_WITH(element(2220), "MN1 may be at most 2.215u long");
    CHECK_THROWS_WITH(element(3000), "MN1 may be at most 2.215u long");

    // Keep the thin-oxide MN1 of tests, whose shortest is set by its gate contact
    element(360, cells::Oxide::Thin);
    CHECK_THROWS_WITH(element(355, cells::Oxide::Thin), "MN1 must be at least 0.36u long");
    element(2765, cells::Oxide::Thin);
    CHECK_THROWS_WITH(element(2770, cells::Oxide::Thin), "MN1 may be at most 2.765u long");
    CHECK(thick_oxide(element(1400, cells::Oxide::Thin).drawing).empty());

    // Share the column's height between MN1 and MN2
    element(2000, cells::Oxide::Thick, 345);
    CHECK_THROWS_WITH(element(2000, cells::Oxide::Thick, 350), "MN2 may be at most 0.345u long beside MN1 2u long");
}

TEST(mn1_model_follows_its_oxide) {
    cells::NdrSizes sizes;
    CHECK(cells::ndr_circuit("acs_ndr_1", sizes).devices.at(0).model == "sg13_hv_nmos");
    CHECK(cells::ndr_circuit("acs_ndr_1", sizes).devices.at(1).model == "sg13_lv_nmos");
    sizes.mn1_oxide = cells::Oxide::Thin;
    CHECK(cells::ndr_circuit("acs_ndr_1", sizes).devices.at(0).model == "sg13_lv_nmos");
    const std::string cdl = views::cdl_text(cells::mobile_inv_circuit("acs_mobile_inv_1", cells::MobileInvSizes{}), "trial");
    CHECK(cdl.find("XMN1L VGGL VGGL BL VSS sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1") != std::string::npos);
    CHECK(cdl.find("XMN1D VGGD VGGD BD VSS sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1") != std::string::npos);
    CHECK(cdl.find("XMN2D BD Y VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1") != std::string::npos);
    CHECK(cdl.find("XMA Y A VSS VSS sg13_lv_nmos w=7.5u l=0.13u ng=1 m=1") != std::string::npos);
}

TEST(thick_oxide_keep_out_against_the_rules) {
    // Take TGO.e, TGO.b and TGO.d one grid step either side of what the keep-out holds
    slice::check_thick_oxide_keep_out(tech::RuleTable::load(kTable));
    slice::check_thick_oxide_keep_out(table_with("TGO.e", "0.86"));
    CHECK_THROWS_WITH(slice::check_thick_oxide_keep_out(table_with("TGO.e", "0.865")), "short of TGO.e");
    slice::check_thick_oxide_keep_out(table_with("TGO.b", "0.535"));
    CHECK_THROWS_WITH(slice::check_thick_oxide_keep_out(table_with("TGO.b", "0.54")), "short of TGO.b");
    slice::check_thick_oxide_keep_out(table_with("TGO.d", "0.535"));
    CHECK_THROWS_WITH(slice::check_thick_oxide_keep_out(table_with("TGO.d", "0.54")), "short of TGO.d");
    slice::check_thick_oxide_keep_out(table_with("Gat.b1", "1.54"));
    CHECK_THROWS_WITH(slice::check_thick_oxide_keep_out(table_with("Gat.b1", "1.545")), "short of Gat.b1");

    // Refuse a thick-oxide element the keep-out can't serve, and draw a thin one
    cells::NdrSizes sizes;
    CHECK_THROWS_WITH(cells::plan_ndr_body(sizes, device(), table_with("TGO.e", "0.865")), "short of TGO.e");
    sizes.mn1_oxide = cells::Oxide::Thin;
    sizes.ln1 = 1400;
    cells::plan_ndr_body(sizes, device(), table_with("TGO.e", "0.865"));
}

TEST(body_placements_agree_with_the_npn_reference) {
    const auto rules = tech::RuleTable::load(kTable);
    const cells::NpnCell npn = device();
    const cells::NdrBody body = cells::plan_ndr_body(cells::NdrSizes{}, npn, rules);

    for (bool mirror_x : {false, true}) {
        for (bool mirror_y : {false, true}) {
            // Place each way round at an offset, and read the reference back
            slice::Drawing drawing("trial");
            const Coord x = 2400;
            const cells::NdrTerminals placed = cells::draw_ndr_body(drawing, body, npn, {x, mirror_x, mirror_y});
            CHECK(drawing.refs().size() == 1);
            const gds::Ref& ref = drawing.refs().front();

            // Expect the device's own boxes under the terminals drawn around them
            CHECK(referenced(npn.collector, ref) == placed.collector);
            CHECK(referenced(npn.emitter, ref) == placed.emitter);
            CHECK(referenced(npn.trans, ref) == placed.trans);
            CHECK(referenced(npn.ring, ref) == placed.ring);

            // Keep the footprint, the bias track and the tie to the VSS rail
            CHECK((placed.footprint == Box{x, 0, x + body.width, slice::kHeight}));
            CHECK(middle(placed.bias_via.y0, placed.bias_via.y1) == (mirror_y ? slice::kVgglY : slice::kVggdY));
            CHECK(placed.tie_strap.y0 == 0);
            CHECK(placed.trans.x0 - placed.footprint.x0 >= slice::kTransSide);
            CHECK(placed.footprint.x1 - placed.trans.x1 >= slice::kTransSide);
        }
    }
}

TEST(bias_tracks_mirror_onto_each_other) {
    CHECK(slice::kVgglY == slice::kHeight - slice::kVggdY);
}

TEST(flipped_body_needs_a_centred_ring) {
    const auto rules = tech::RuleTable::load(kTable);
    cells::NpnCell npn = device();
    npn.ring.y1 += geom::kGrid;
    const cells::NdrBody body = cells::plan_ndr_body(cells::NdrSizes{}, npn, rules);
    slice::Drawing upright("upright");
    cells::draw_ndr_body(upright, body, npn, {0, false, false});
    slice::Drawing flipped("flipped");
    CHECK_THROWS_WITH(cells::draw_ndr_body(flipped, body, npn, {0, false, true}), "off the middle of the slice");
}

TEST(inverter_shares_the_ring_side) {
    const auto rules = tech::RuleTable::load(kTable);
    const cells::Cell cell = cells::draw_mobile_inv("acs_mobile_inv_1", cells::MobileInvSizes{}, device(2), device(), rules);
    CHECK(cell.width_units == 40);
    CHECK(cell.drawing.refs().size() == 2);
    CHECK(cell.circuit.devices.size() == 7);

    // Expect the driver's reference turned left to right and the load's upside down
    const auto& driver = cell.drawing.refs()[0];
    const auto& load = cell.drawing.refs()[1];
    CHECK(driver.mirror_x && driver.rotation == 180);
    CHECK(load.mirror_x && load.rotation == 0);
    CHECK(referenced(device().ring, driver).x1 == referenced(device(2).ring_hole, load).x0);
}

TEST(inverter_takes_device_cells_of_its_emitter_counts) {
    const auto rules = tech::RuleTable::load(kTable);

    // Refuse a load cell of one emitter, and a driver cell of two
    CHECK_THROWS_WITH(cells::draw_mobile_inv("acs_mobile_inv_1", cells::MobileInvSizes{}, device(), device(), rules),
                      "emitter counts of the load and the driver");
    CHECK_THROWS_WITH(cells::draw_mobile_inv("acs_mobile_inv_1", cells::MobileInvSizes{}, device(2), device(2), rules),
                      "emitter counts of the load and the driver");
}

TEST(element_emitter_count_limits) {
    const auto rules = tech::RuleTable::load(kTable);
    cells::NdrSizes sizes;
    sizes.nx = 2;
    cells::check_sizes(sizes, rules);
    sizes.nx = 3;
    CHECK_THROWS_WITH(cells::check_sizes(sizes, rules), "the template draws Nx = 1 to 2");
    sizes.nx = 0;
    CHECK_THROWS_WITH(cells::check_sizes(sizes, rules), "the template draws Nx = 1 to 2");
}

TEST(inverter_input_size_limits) {
    const auto rules = tech::RuleTable::load(kTable);
    const cells::NpnCell npn = device();
    auto draw = [&](Coord width, Coord length) {
        cells::MobileInvSizes sizes;
        sizes.input_w = width;
        sizes.input_l = length;
        return cells::draw_mobile_inv("acs_mobile_inv_1", sizes, device(2), npn, rules);
    };

    // Take each limit one grid step either side
    draw(300, 130);
    CHECK_THROWS_WITH(draw(295, 130), "must be 0.3u to 40u wide");
    draw(40000, 130);
    CHECK_THROWS_WITH(draw(40005, 130), "must be 0.3u to 40u wide");
    CHECK_THROWS_WITH(draw(300, 125), "at least 0.13u long");
    draw(300, 1160);
    CHECK_THROWS_WITH(draw(300, 1165), "too long for the space under the load's collector strap");
    CHECK_THROWS_WITH(draw(302, 130), "off the 0.005 um grid");
}

TEST(inverter_input_fingers) {
    const auto rules = tech::RuleTable::load(kTable);
    const cells::NpnCell npn = device();
    auto draw = [&](Coord width) {
        cells::MobileInvSizes sizes;
        sizes.input_w = width;
        return cells::draw_mobile_inv("acs_mobile_inv_1", sizes, device(2), npn, rules);
    };

    // Expect three 1.0 um fingers of 0.13 um for a 3.0 um input
    const cells::Cell standard = draw(3000);
    const std::vector<Box> channels = input_channels(standard);
    CHECK(channels.size() == 3);
    for (const Box& channel : channels)
        CHECK(channel.width() == 1000 && channel.height() == 130);

    // Keep one finger where more fingers give no narrower cell
    CHECK(input_channels(draw(600)).size() == 1);
    CHECK(draw(600).width_units == 37);

    // Take the three fingers' gate ends one grid step either side of the right keep-out
    const cells::Cell widest = draw(3360);
    CHECK(widest.width_units == 37);
    CHECK(input_channels(widest).size() == 3);
    CHECK(draw(3375).width_units == 38);

    // Fall back to two fingers where three are off the grid and four crowd the collector strap
    const cells::Cell broad = draw(40000);
    CHECK(input_channels(broad).size() == 2);
    CHECK(input_channels(broad).front().width() == 20000);
}

TEST(mobile_model_refuses_what_it_cannot_model) {
    cells::Circuit circuit = cells::mobile_inv_circuit("acs_mobile_inv_1", cells::MobileInvSizes{});
    CHECK(views::mobile_verilog_text(circuit, "trial", "!A", 200).find("parameter RETENTION_NS = 200;") != std::string::npos);
    CHECK(views::mobile_verilog_text(circuit, "trial", "!A", 0.5).find("parameter RETENTION_NS = 0.5;") != std::string::npos);
    CHECK_THROWS_WITH(views::mobile_verilog_text(circuit, "trial", "!A", 0), "retention time must be positive");
    CHECK_THROWS_WITH(views::mobile_verilog_text(circuit, "trial", "!A", -200), "retention time must be positive");

    cells::Circuit two_outputs = circuit;
    two_outputs.ports.push_back({"Z", cells::Direction::Output});
    CHECK_THROWS_WITH(views::mobile_verilog_text(two_outputs, "trial", "!A", 200), "has one output");

    cells::Circuit no_input = circuit;
    no_input.ports.erase(no_input.ports.begin());
    CHECK_THROWS_WITH(views::mobile_verilog_text(no_input, "trial", "!A", 200), "needs inputs and an output");
}

TEST(gate_input_size_limits) {
    const auto rules = tech::RuleTable::load(kTable);
    auto xor2 = [&](Coord follower, Coord series, Coord length) {
        cells::MobileXor2Sizes sizes;
        sizes.follower_w = follower;
        sizes.series_w = series;
        sizes.series_l = length;
        return cells::draw_mobile_xor2("acs_mobile_xor2_1", sizes, device(), device(), rules);
    };
    auto nmaj3 = [&](Coord width, Coord length) {
        cells::MobileNmaj3Sizes sizes;
        sizes.input_w = width;
        sizes.input_l = length;
        return cells::draw_mobile_nmaj3("acs_mobile_nmaj3_1", sizes, device(2), device(), rules);
    };

    // Take the ends of the ranges and each limit one grid step beyond
    xor2(2000, 8000, 130);
    xor2(12000, 40000, 130);
    CHECK_THROWS_WITH(xor2(295, 8000, 130), "the follower NMOS must be 0.3u to 40u wide");
    CHECK_THROWS_WITH(xor2(2000, 40005, 130), "the series NMOS must be 0.3u to 40u wide");
    CHECK_THROWS_WITH(xor2(2000, 8000, 125), "the series NMOS must be 0.13u to 40u long");
    nmaj3(500, 130);
    nmaj3(3000, 130);
    nmaj3(300, 1000);
    nmaj3(6220, 130);
    CHECK_THROWS_WITH(nmaj3(6225, 130), "may be at most 6.22u wide");
    CHECK_THROWS_WITH(nmaj3(1002, 130), "off the 0.005 um grid");
    CHECK_THROWS_WITH(cells::draw_mobile_nmaj3("acs_mobile_nmaj3_1", cells::MobileNmaj3Sizes{}, device(), device(), rules),
                      "emitter counts of the load and the driver");
}

TEST(gate_circuits_name_their_devices) {
    const std::string xor2 = views::cdl_text(cells::mobile_xor2_circuit("acs_mobile_xor2_1", cells::MobileXor2Sizes{}), "trial");
    CHECK(xor2.find(".SUBCKT acs_mobile_xor2_1 A B Y VGGD VGGL VS VDD VSS\n") != std::string::npos);
    CHECK(xor2.find("XQ1L VS BL Y VSS npn13G2 Nx=1\n") != std::string::npos);
    CHECK(xor2.find("XMLB VS B Y VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1\n") != std::string::npos);
    CHECK(xor2.find("XMSA Y A M VSS sg13_lv_nmos w=24u l=0.13u ng=1 m=1\n") != std::string::npos);
    const std::string nmaj3 = views::cdl_text(cells::mobile_nmaj3_circuit("acs_mobile_nmaj3_1", cells::MobileNmaj3Sizes{}), "trial");
    CHECK(nmaj3.find(".SUBCKT acs_mobile_nmaj3_1 A B C Y VGGD VGGL VS VDD VSS\n") != std::string::npos);
    CHECK(nmaj3.find("XQ1L VS BL Y VSS npn13G2 Nx=2\n") != std::string::npos);
    CHECK(nmaj3.find("XMB Y B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n") != std::string::npos);
}

TEST(gate_models_sample_every_input) {
    const cells::Circuit circuit = cells::mobile_nmaj3_circuit("acs_mobile_nmaj3_1", cells::MobileNmaj3Sizes{});
    const std::string model = views::mobile_verilog_text(circuit, "trial", "!((A & B) | (B & C) | (C & A))", 10000);
    CHECK(model.find("held = (^{A, B, C} === 1'bx) ? 1'bx : !((A & B) | (B & C) | (C & A));") != std::string::npos);
    for (const std::string input : {"A", "B", "C"})
        CHECK(model.find("  always @(" + input + ")\n    if (VS === 1'b1 && " + input + " !== 1'b0)") != std::string::npos);
}
