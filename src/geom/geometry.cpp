// Geometry core
#include "geom/geometry.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <stdexcept>

#include <boost/polygon/polygon.hpp>

namespace acs::geom {

namespace bp = boost::polygon;

using PolygonSet = bp::polygon_90_set_data<Coord>;
using BoostBox = bp::rectangle_data<Coord>;
using BoostPolygon = bp::polygon_90_data<Coord>;
using BoostPoint = bp::point_data<Coord>;

// Boundary records hold at most 8191 points, the last closing the polygon.
constexpr std::size_t kMaxVertices = 8190;

// Grid snapping

Coord um(double microns) {
    return static_cast<Coord>(std::llround(microns * 1000.0));
}

bool on_grid(Coord value) {
    return value % kGrid == 0;
}

Coord snap_down(Coord value) {
    Coord remainder = value % kGrid;
    if (remainder < 0)
        remainder += kGrid;
    return value - remainder;
}

Coord snap_up(Coord value) {
    Coord below = snap_down(value);
    return below == value ? value : below + kGrid;
}

Coord snap_nearest(Coord value) {
    Coord below = snap_down(value);
    return 2 * (value - below) >= kGrid ? below + kGrid : below;
}

Box snap_out(const Box& box) {
    return {snap_down(box.x0), snap_down(box.y0), snap_up(box.x1), snap_up(box.y1)};
}

// Plain decimals

namespace {

bool all_digits(const std::string& text) {
    for (char c : text)
        if (c < '0' || c > '9')
            return false;
    return true;
}

}  // namespace

Decimal parse_decimal(const std::string& text, int scale, std::int64_t& units) {
    if (scale > 9)
        return Decimal::TooLarge;
    const bool negative = !text.empty() && text[0] == '-';
    const std::string digits = negative ? text.substr(1) : text;
    const std::size_t point = digits.find('.');
    std::string whole = digits.substr(0, point);
    std::string fraction = point == std::string::npos ? "" : digits.substr(point + 1);
    if ((whole.empty() && fraction.empty()) || !all_digits(whole) || !all_digits(fraction))
        return Decimal::NotANumber;
    if (negative)
        return Decimal::Negative;

    // Drop zeros that carry no value
    while (!fraction.empty() && fraction.back() == '0')
        fraction.pop_back();
    if (int(fraction.size()) > scale)
        return Decimal::TooFine;
    fraction.append(std::size_t(scale) - fraction.size(), '0');
    whole.erase(0, std::min(whole.find_first_not_of('0'), whole.size()));
    if (whole.size() > 9)
        return Decimal::TooLarge;

    units = 0;
    for (char c : whole + fraction)
        units = 10 * units + (c - '0');
    return Decimal::Ok;
}

// Region storage

struct Region::Impl {
    PolygonSet set;
};

Region::Region() : impl_(new Impl) {}

Region::Region(const Region& other) : impl_(new Impl(*other.impl_)) {}

Region& Region::operator=(const Region& other) {
    if (this != &other)
        impl_->set = other.impl_->set;
    return *this;
}

Region::~Region() {
    delete impl_;
}

// Shape insertion

Region& Region::add(const Box& box) {
    if (!box.empty())
        impl_->set.insert(BoostBox(box.x0, box.y0, box.x1, box.y1));
    return *this;
}

Region& Region::add(const Polygon& polygon) {
    // Drop a repeated closing point
    std::size_t count = polygon.size();
    if (count > 1 && polygon.front() == polygon.back())
        --count;
    if (count < 4)
        throw std::invalid_argument("polygon has fewer than four corners");

    // Reject diagonal edges
    std::vector<BoostPoint> points;
    points.reserve(count);
    for (std::size_t i = 0; i < count; ++i) {
        const Point& here = polygon[i];
        const Point& next = polygon[(i + 1) % count];
        if (here.x != next.x && here.y != next.y)
            throw std::invalid_argument("polygon edge from (" + std::to_string(here.x) + ", " +
                                        std::to_string(here.y) + ") is not Manhattan");
        points.emplace_back(here.x, here.y);
    }

    BoostPolygon shape;
    shape.set(points.begin(), points.end());
    impl_->set.insert(shape);
    return *this;
}

// Boolean operations

Region Region::operator|(const Region& other) const {
    Region result(*this);
    result.impl_->set.insert(other.impl_->set);
    return result;
}

Region Region::operator&(const Region& other) const {
    using namespace bp::operators;
    Region result;
    result.impl_->set = impl_->set & other.impl_->set;
    return result;
}

Region Region::operator-(const Region& other) const {
    using namespace bp::operators;
    Region result;
    result.impl_->set = impl_->set - other.impl_->set;
    return result;
}

Region Region::operator^(const Region& other) const {
    using namespace bp::operators;
    Region result;
    result.impl_->set = impl_->set ^ other.impl_->set;
    return result;
}

// Sizing

Region Region::sized(Coord distance) const {
    if (distance == 0 || empty())
        return *this;

    // Grow every tile and merge, which moves each Manhattan edge outward with square corners
    if (distance > 0) {
        Region result;
        for (const Box& box : boxes())
            result.add(box.grown(distance));
        return result;
    }

    // Shrink by growing the complement inside a frame around the region
    Coord inward = -distance;
    Region frame;
    frame.add(bbox().grown(inward + kGrid));
    Region outside = (frame - *this).sized(inward);
    return *this - outside;
}

// Queries

bool Region::empty() const {
    return impl_->set.empty();
}

Area Region::area() const {
    Area total = 0;
    for (const Box& box : boxes())
        total += box.area();
    return total;
}

Box Region::bbox() const {
    if (empty())
        return {};
    BoostBox extent;
    impl_->set.extents(extent);
    return {bp::xl(extent), bp::yl(extent), bp::xh(extent), bp::yh(extent)};
}

std::vector<Polygon> Region::polygons() const {
    // Fetch polygons with holes cut open and long outlines split
    std::vector<BoostPolygon> shapes;
    impl_->set.get(shapes, kMaxVertices);

    std::vector<Polygon> result;
    result.reserve(shapes.size());
    for (const BoostPolygon& shape : shapes) {
        Polygon polygon;
        for (auto point = shape.begin(); point != shape.end(); ++point)
            polygon.push_back({bp::x(*point), bp::y(*point)});
        result.push_back(std::move(polygon));
    }
    return result;
}

std::vector<Box> Region::boxes() const {
    std::vector<BoostBox> tiles;
    impl_->set.get_rectangles(tiles);

    std::vector<Box> result;
    result.reserve(tiles.size());
    for (const BoostBox& tile : tiles)
        result.push_back({bp::xl(tile), bp::yl(tile), bp::xh(tile), bp::yh(tile)});
    return result;
}

// Shoelace area

Area polygon_area(const Polygon& polygon) {
    Area twice = 0;
    std::size_t count = polygon.size();
    for (std::size_t i = 0; i < count; ++i) {
        const Point& here = polygon[i];
        const Point& next = polygon[(i + 1) % count];
        twice += Area(here.x) * next.y - Area(next.x) * here.y;
    }
    return std::llabs(twice) / 2;
}

}  // namespace acs::geom
