// Geometry tests
#include "harness.hpp"

#include "geom/geometry.hpp"

#include <algorithm>

using namespace acs::geom;

namespace {

Region box_region(Coord x0, Coord y0, Coord x1, Coord y1) {
    Region region;
    region.add(Box{x0, y0, x1, y1});
    return region;
}

Area polygons_area(const Region& region) {
    Area total = 0;
    for (const Polygon& polygon : region.polygons())
        total += polygon_area(polygon);
    return total;
}

Area boxes_area(const Region& region) {
    Area total = 0;
    for (const Box& box : region.boxes())
        total += box.area();
    return total;
}

bool manhattan(const Polygon& polygon) {
    for (std::size_t i = 0; i < polygon.size(); ++i) {
        const Point& here = polygon[i];
        const Point& next = polygon[(i + 1) % polygon.size()];
        if (here.x != next.x && here.y != next.y)
            return false;
    }
    return true;
}

}  // namespace

TEST(union_of_overlapping_boxes) {
    Region merged = box_region(0, 0, 100, 100) | box_region(50, 50, 150, 150);
    CHECK(merged.area() == 17500);
    CHECK(merged.bbox() == (Box{0, 0, 150, 150}));
    CHECK(merged.polygons().size() == 1);
    CHECK(polygons_area(merged) == 17500);
    CHECK(boxes_area(merged) == 17500);
}

TEST(add_merges_within_one_region) {
    Region region;
    region.add(Box{0, 0, 100, 100}).add(Box{100, 0, 200, 100});
    CHECK(region.area() == 20000);
    CHECK(region.polygons().size() == 1);
    CHECK(region.polygons()[0].size() == 4);
}

TEST(intersection) {
    Region overlap = box_region(0, 0, 100, 100) & box_region(50, 50, 150, 150);
    CHECK(overlap.area() == 2500);
    CHECK(overlap.bbox() == (Box{50, 50, 100, 100}));

    Region apart = box_region(0, 0, 100, 100) & box_region(200, 0, 300, 100);
    CHECK(apart.empty());
    CHECK(apart.area() == 0);
    CHECK(apart.bbox() == Box{});
    CHECK(apart.polygons().empty());
}

TEST(difference_with_hole_is_cut_open) {
    Region ring = box_region(0, 0, 300, 300) - box_region(100, 100, 200, 200);
    CHECK(ring.area() == 80000);

    // Expect one hole-free outline that keeps the ring area
    std::vector<Polygon> polygons = ring.polygons();
    CHECK(polygons.size() == 1);
    CHECK(polygons_area(ring) == 80000);
    for (const Polygon& polygon : polygons)
        CHECK(manhattan(polygon));

    // Tile the ring without overlap
    Region tiles;
    for (const Box& box : ring.boxes())
        tiles.add(box);
    CHECK(boxes_area(ring) == 80000);
    CHECK((tiles ^ ring).empty());

    // Rebuild the ring from its polygons
    Region rebuilt;
    for (const Polygon& polygon : polygons)
        rebuilt.add(polygon);
    CHECK((rebuilt ^ ring).empty());
}

TEST(exclusive_or) {
    Region either = box_region(0, 0, 100, 100) ^ box_region(50, 50, 150, 150);
    CHECK(either.area() == 15000);
    CHECK((either & box_region(50, 50, 100, 100)).empty());
    CHECK((box_region(0, 0, 10, 10) ^ box_region(0, 0, 10, 10)).empty());
}

TEST(polygon_input) {
    // Add an L shape given clockwise with a closing point
    Polygon shape{{0, 0}, {0, 200}, {100, 200}, {100, 100}, {200, 100}, {200, 0}, {0, 0}};
    Region region;
    region.add(shape);
    CHECK(region.area() == 30000);
    CHECK(polygon_area(shape) == 30000);
    CHECK(region.bbox() == (Box{0, 0, 200, 200}));

    // Reject diagonal and degenerate input
    CHECK_THROWS_WITH(Region().add(Polygon{{0, 0}, {100, 100}, {100, 0}, {0, 0}}), "four");
    CHECK_THROWS_WITH(Region().add(Polygon{{0, 0}, {100, 100}, {100, 0}, {50, 0}}), "Manhattan");
}

TEST(sizing_grows_and_shrinks_edges) {
    Region square = box_region(0, 0, 100, 100);

    // Grow with square corners
    Region grown = square.sized(10);
    CHECK(grown.bbox() == (Box{-10, -10, 110, 110}));
    CHECK(grown.area() == 120 * 120);

    // Shrink back
    Region shrunk = square.sized(-10);
    CHECK(shrunk.bbox() == (Box{10, 10, 90, 90}));
    CHECK(shrunk.area() == 80 * 80);
    CHECK((grown.sized(-10) ^ square).empty());
    CHECK(square.sized(-50).empty());
    CHECK(square.sized(0).area() == square.area());

    // Grow an L shape and keep its notch corner square
    Region ell = box_region(0, 0, 200, 100) | box_region(0, 0, 100, 200);
    Region ell_grown = ell.sized(10);
    CHECK(ell_grown.area() == 220 * 120 + 120 * 100);
    CHECK(ell_grown.bbox() == (Box{-10, -10, 210, 210}));

    // Close a narrow gap by growing, and open a thin neck by shrinking
    Region pair = box_region(0, 0, 100, 100) | box_region(120, 0, 220, 100);
    CHECK(pair.polygons().size() == 2);
    CHECK(pair.sized(10).polygons().size() == 1);
    Region dumbbell = box_region(0, 0, 100, 100) | box_region(100, 40, 200, 60) | box_region(200, 0, 300, 100);
    Region opened = dumbbell.sized(-15);
    CHECK(opened.polygons().size() == 2);
    CHECK(opened.area() == 2 * 70 * 70);

    // Shrink a ring, which widens the hole
    Region ring = box_region(0, 0, 300, 300) - box_region(100, 100, 200, 200);
    CHECK(ring.sized(-20).area() == 260 * 260 - 140 * 140);
    CHECK(ring.sized(60).area() == 420 * 420);
}

TEST(snapping_one_step_either_side_of_a_rule) {
    // Keep values on the grid one step either side of 0.21 um
    for (Coord value : {um(0.205), um(0.21), um(0.215)}) {
        CHECK(on_grid(value));
        CHECK(snap_up(value) == value);
        CHECK(snap_down(value) == value);
        CHECK(snap_nearest(value) == value);
    }
    CHECK(um(0.205) == 205);
    CHECK(um(0.215) == 215);

    // Snap values between grid points
    CHECK(!on_grid(212));
    CHECK(snap_up(212) == 215);
    CHECK(snap_down(212) == 210);
    CHECK(snap_nearest(212) == 210);
    CHECK(snap_nearest(213) == 215);
    CHECK(snap_up(211) == 215);
    CHECK(snap_down(209) == 205);
}

TEST(plain_decimals) {
    std::int64_t units = -1;
    CHECK(parse_decimal("0.215", 3, units) == Decimal::Ok);
    CHECK(units == 215);
    CHECK(parse_decimal("12", 3, units) == Decimal::Ok);
    CHECK(units == 12000);
    CHECK(parse_decimal(".5", 3, units) == Decimal::Ok);
    CHECK(units == 500);
    CHECK(parse_decimal("3.", 0, units) == Decimal::Ok);
    CHECK(units == 3);
    CHECK(parse_decimal("0.14400um", 6, units) == Decimal::NotANumber);

    // Ignore trailing zeros past the scale, and refuse a digit that carries value
    CHECK(parse_decimal("0.2150000", 3, units) == Decimal::Ok);
    CHECK(units == 215);
    CHECK(parse_decimal("0.2151", 3, units) == Decimal::TooFine);

    // Refuse what strtod would take
    for (const char* text : {"0x1", "1e0", " 0.3", "0.3 ", "+1", "", ".", "1.2.3", "inf", "nan", "--1", "0,3"})
        CHECK(parse_decimal(text, 3, units) == Decimal::NotANumber);
    CHECK(parse_decimal("-0.3", 3, units) == Decimal::Negative);

    // Accept nine whole digits and refuse ten, leading zeros aside
    CHECK(parse_decimal("999999999", 3, units) == Decimal::Ok);
    CHECK(units == 999999999000);
    CHECK(parse_decimal("0000999999999", 3, units) == Decimal::Ok);
    CHECK(parse_decimal("1000000000", 3, units) == Decimal::TooLarge);
}

TEST(rounding_to_nanometres) {
    CHECK(um(0.0004) == 0);
    CHECK(um(0.0006) == 1);
    CHECK(um(1.0) == 1000);
    CHECK(um(0.145) == 145);
    CHECK(um(12.345) == 12345);
    CHECK(um(-0.0006) == -1);
}

TEST(negative_coordinates) {
    // Snap toward the correct side of zero
    CHECK(um(-0.215) == -215);
    CHECK(on_grid(-5));
    CHECK(on_grid(0));
    CHECK(!on_grid(-7));
    CHECK(snap_down(-3) == -5);
    CHECK(snap_up(-3) == 0);
    CHECK(snap_down(-5) == -5);
    CHECK(snap_up(-5) == -5);
    CHECK(snap_nearest(-3) == -5);
    CHECK(snap_nearest(-2) == 0);
    CHECK(snap_nearest(-8) == -10);
    CHECK(snap_nearest(-7) == -5);
    CHECK(snap_out(Box{-3, -7, 3, 7}) == (Box{-5, -10, 5, 10}));

    // Combine shapes across the origin
    Region region = box_region(-200, -100, 0, 100) | box_region(-50, -300, 50, -100);
    CHECK(region.area() == 40000 + 20000);
    CHECK(region.bbox() == (Box{-200, -300, 50, 100}));
    CHECK(polygons_area(region) == 60000);
    CHECK(region.sized(-25).bbox() == (Box{-175, -275, 25, 75}));
    CHECK((Box{-10, -10, 10, 10}.area() == 400));
}

TEST(long_outline_is_split) {
    // Build a staircase whose outline has more corners than a boundary may hold
    Region stairs;
    const int steps = 5000;
    for (int step = 0; step < steps; ++step)
        stairs.add(Box{step * 10, 0, step * 10 + 10, 10 + step * 10});
    CHECK(stairs.polygons().size() > 1);
    std::size_t largest = 0;
    for (const Polygon& polygon : stairs.polygons())
        largest = std::max(largest, polygon.size());
    CHECK(largest <= 8190);
    CHECK(polygons_area(stairs) == stairs.area());
}
