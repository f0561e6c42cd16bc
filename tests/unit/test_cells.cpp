// Element body and inverter tests
#include "harness.hpp"

#include "cells/mobile.hpp"
#include "cells/ndr.hpp"
#include "views/views.hpp"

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

}  // namespace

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
    CHECK(cell.width_units == 38);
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

    // Expect three 1.0 um fingers of 0.13 um for the default input
    const cells::Cell standard = draw(3000);
    const std::vector<Box> channels = input_channels(standard);
    CHECK(channels.size() == 3);
    for (const Box& channel : channels)
        CHECK(channel.width() == 1000 && channel.height() == 130);

    // Keep one finger where more fingers give no narrower cell
    CHECK(input_channels(draw(600)).size() == 1);
    CHECK(draw(600).width_units == 36);

    // Take the three fingers' gate ends one grid step either side of the right keep-out
    const cells::Cell widest = draw(3330);
    CHECK(widest.width_units == 36);
    CHECK(input_channels(widest).size() == 3);
    CHECK(draw(3345).width_units == 37);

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
