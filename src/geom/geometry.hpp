// Geometry core
#pragma once

#include <cstdint>
#include <string>
#include <vector>

namespace acs::geom {

// Coordinates are integer nanometres; the GDS database unit is 1 nm.
using Coord = std::int32_t;
using Area = std::int64_t;

constexpr Coord kGrid = 5;

struct Point {
    Coord x = 0;
    Coord y = 0;
    bool operator==(const Point& other) const { return x == other.x && y == other.y; }
    bool operator!=(const Point& other) const { return !(*this == other); }
};

struct Box {
    Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;

    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
    bool empty() const { return x1 <= x0 || y1 <= y0; }
    Area area() const { return empty() ? 0 : Area(width()) * height(); }
    Box moved(Coord dx, Coord dy) const { return {x0 + dx, y0 + dy, x1 + dx, y1 + dy}; }
    Box grown(Coord d) const { return {x0 - d, y0 - d, x1 + d, y1 + d}; }
    // Whether the two boxes come closer than space along both axes, or overlap
    bool crowds(const Box& other, Coord space) const {
        return x0 < other.x1 + space && other.x0 < x1 + space && y0 < other.y1 + space && other.y0 < y1 + space;
    }
    bool operator==(const Box& other) const {
        return x0 == other.x0 && y0 == other.y0 && x1 == other.x1 && y1 == other.y1;
    }
    bool operator!=(const Box& other) const { return !(*this == other); }
};

// Simple polygon without holes, counter-clockwise or clockwise
using Polygon = std::vector<Point>;

struct Layer {
    int layer = 0;
    int datatype = 0;
    bool operator==(const Layer& other) const { return layer == other.layer && datatype == other.datatype; }
    bool operator!=(const Layer& other) const { return !(*this == other); }
    bool operator<(const Layer& other) const {
        return layer != other.layer ? layer < other.layer : datatype < other.datatype;
    }
};

// Grid snapping and conversion
Coord um(double microns);              // nearest nanometre
bool on_grid(Coord value);
Coord snap_up(Coord value);            // smallest grid multiple >= value
Coord snap_down(Coord value);          // largest grid multiple <= value
Coord snap_nearest(Coord value);
Box snap_out(const Box& box);          // grows to the grid

// Plain decimals
enum class Decimal { Ok, NotANumber, Negative, TooFine, TooLarge };
// Reads text such as 0.215 exactly as a count of 10^-scale units, without floating point. Only digits
// and one point are a number: a sign, an exponent, a hex prefix or a space is not. A leading minus
// before a number gives Negative, more than scale fraction digits TooFine (trailing zeros aside),
// and more than nine whole digits, or a scale over nine, TooLarge.
Decimal parse_decimal(const std::string& text, int scale, std::int64_t& units);

// A merged set of shapes on one layer, backed by Boost.Polygon
class Region {
public:
    Region();
    Region(const Region&);
    Region& operator=(const Region&);
    ~Region();

    Region& add(const Box& box);
    Region& add(const Polygon& polygon);

    Region operator|(const Region& other) const;
    Region operator&(const Region& other) const;
    Region operator-(const Region& other) const;
    Region operator^(const Region& other) const;

    Region sized(Coord distance) const;   // grows (or shrinks, if negative) every edge
    bool empty() const;
    Area area() const;
    Box bbox() const;                     // empty Box for an empty region

    // Hole-free polygons suitable for GDS BOUNDARY records (holes are cut open)
    std::vector<Polygon> polygons() const;
    // Boxes that exactly tile the region
    std::vector<Box> boxes() const;

private:
    struct Impl;
    Impl* impl_;
};

Area polygon_area(const Polygon& polygon);   // absolute value

}  // namespace acs::geom
