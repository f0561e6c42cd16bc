// GDSII stream writer and device-cell reader
#pragma once

#include <cstdint>
#include <map>
#include <string>
#include <vector>

#include "geom/geometry.hpp"

namespace acs::gds {

using geom::Layer;
using geom::Point;
using geom::Polygon;

struct Text {
    Layer layer;
    Point at;
    std::string string;
};

// Reference to another structure. Transform order as in GDS: mirror about x, then rotate, then move.
struct Ref {
    std::string cell;
    Point origin;
    bool mirror_x = false;
    int rotation = 0;  // degrees: 0, 90, 180, 270
};

struct Structure {
    std::string name;
    std::vector<std::pair<Layer, Polygon>> boundaries;
    std::vector<Text> texts;
    std::vector<Ref> refs;
};

// A structure read from another stream, kept record for record so that it is written back unchanged
struct RawStructure {
    std::string name;
    std::vector<std::uint8_t> records;     // BGNSTR through ENDSTR
    std::vector<std::string> referenced;   // names of SREF/AREF targets inside it
};

class Library {
public:
    explicit Library(std::string name);

    Structure& add(Structure structure);
    void embed(RawStructure raw);
    const std::vector<Structure>& structures() const { return structures_; }
    const std::vector<RawStructure>& embedded() const { return embedded_; }

    // Writes to a temporary file beside path and renames it; throws std::runtime_error and leaves
    // nothing behind on failure. Every referenced structure must be defined or embedded.
    void write(const std::string& path) const;

private:
    std::string name_;
    std::vector<Structure> structures_;
    std::vector<RawStructure> embedded_;
};

// Reads every structure of a stream whose database unit is 1 nm; throws on a garbled or truncated
// stream or another database unit.
std::vector<RawStructure> read_structures(const std::string& path);

// The structure named, and every structure it references, in an order that defines each before use
std::vector<RawStructure> closure(const std::vector<RawStructure>& all, const std::string& top);

}  // namespace acs::gds
