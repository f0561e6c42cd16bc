// GDSII stream writer and reader
#include "gds/gds.hpp"

#include <algorithm>
#include <atomic>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <iterator>
#include <set>
#include <stdexcept>

#include <fcntl.h>
#include <unistd.h>

namespace acs::gds {

namespace {

// Record types
enum Record : std::uint8_t {
    kHeader = 0x00,
    kBgnLib = 0x01,
    kLibName = 0x02,
    kUnits = 0x03,
    kEndLib = 0x04,
    kBgnStr = 0x05,
    kStrName = 0x06,
    kEndStr = 0x07,
    kBoundary = 0x08,
    kSref = 0x0A,
    kText = 0x0C,
    kLayer = 0x0D,
    kDatatype = 0x0E,
    kXy = 0x10,
    kEndEl = 0x11,
    kSname = 0x12,
    kTextType = 0x16,
    kString = 0x19,
    kStrans = 0x1A,
    kAngle = 0x1C,
    kLastRecord = 0x3B,
};

// Data types
enum DataType : std::uint8_t {
    kNoData = 0,
    kBitArray = 1,
    kInt2 = 2,
    kInt4 = 3,
    kReal4 = 4,
    kReal8 = 5,
    kAscii = 6,
};

constexpr double kUserUnit = 1e-3;
constexpr double kMeterUnit = 1e-9;
constexpr std::size_t kMaxRecord = 0xFFFF;
constexpr std::size_t kMaxPoints = 8190;
constexpr std::uint16_t kMirrorBit = 0x8000;

// Real number encoding

std::uint64_t encode_real(double value) {
    if (value == 0.0)
        return 0;

    std::uint64_t sign = value < 0 ? std::uint64_t(1) << 63 : 0;
    double magnitude = std::fabs(value);
    int exponent = 64;

    // Normalize the mantissa into [1/16, 1)
    while (magnitude >= 1.0) {
        magnitude /= 16.0;
        ++exponent;
    }
    while (magnitude < 1.0 / 16.0) {
        magnitude *= 16.0;
        --exponent;
    }

    // Round to 56 bits and carry a rounded-up mantissa into the exponent
    auto mantissa = static_cast<std::uint64_t>(std::llround(std::ldexp(magnitude, 56)));
    if (mantissa >> 56) {
        mantissa >>= 4;
        ++exponent;
    }
    if (exponent < 0 || exponent > 127)
        throw std::runtime_error("real number " + std::to_string(value) + " is out of GDS range");
    return sign | (std::uint64_t(exponent) << 56) | mantissa;
}

double decode_real(const std::uint8_t* bytes) {
    std::uint64_t bits = 0;
    for (int i = 0; i < 8; ++i)
        bits = (bits << 8) | bytes[i];
    double mantissa = std::ldexp(double(bits & ((std::uint64_t(1) << 56) - 1)), -56);
    int exponent = int((bits >> 56) & 0x7F) - 64;
    double value = mantissa * std::pow(16.0, exponent);
    return (bits >> 63) ? -value : value;
}

// Record output

class Stream {
public:
    std::vector<std::uint8_t> bytes;

    void record(Record type, DataType data, std::size_t length) {
        std::size_t total = 4 + length;
        if (total > kMaxRecord)
            throw std::runtime_error("GDS record of " + std::to_string(total) + " bytes is too long");
        put16(std::uint16_t(total));
        bytes.push_back(type);
        bytes.push_back(data);
    }

    void empty(Record type) { record(type, kNoData, 0); }

    void int2(Record type, std::initializer_list<int> values) {
        record(type, kInt2, 2 * values.size());
        for (int value : values)
            put16(std::uint16_t(value));
    }

    void bits(Record type, std::uint16_t value) {
        record(type, kBitArray, 2);
        put16(value);
    }

    void reals(Record type, std::initializer_list<double> values) {
        record(type, kReal8, 8 * values.size());
        for (double value : values) {
            std::uint64_t encoded = encode_real(value);
            for (int shift = 56; shift >= 0; shift -= 8)
                bytes.push_back(std::uint8_t(encoded >> shift));
        }
    }

    // Pad odd-length strings with a NUL as the format asks
    void ascii(Record type, const std::string& text) {
        std::size_t padded = text.size() + (text.size() % 2);
        record(type, kAscii, padded);
        bytes.insert(bytes.end(), text.begin(), text.end());
        if (padded != text.size())
            bytes.push_back(0);
    }

    void xy(const std::vector<Point>& points) {
        record(kXy, kInt4, 8 * points.size());
        for (const Point& point : points) {
            put32(std::uint32_t(point.x));
            put32(std::uint32_t(point.y));
        }
    }

    // Write zero timestamps so that equal layouts give equal streams
    void dates(Record type) { int2(type, {0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0}); }

private:
    void put16(std::uint16_t value) {
        bytes.push_back(std::uint8_t(value >> 8));
        bytes.push_back(std::uint8_t(value));
    }

    void put32(std::uint32_t value) {
        put16(std::uint16_t(value >> 16));
        put16(std::uint16_t(value));
    }
};

void check_layer(const geom::Layer& layer, const std::string& owner) {
    if (layer.layer < 0 || layer.layer > 32767 || layer.datatype < 0 || layer.datatype > 32767)
        throw std::runtime_error("layer " + std::to_string(layer.layer) + "/" +
                                 std::to_string(layer.datatype) + " in structure " + owner +
                                 " is outside the GDS range");
}

void write_boundary(Stream& stream, const Structure& structure, const geom::Layer& layer,
                    const Polygon& polygon) {
    check_layer(layer, structure.name);

    // Close the outline, dropping a closing point already present
    std::vector<Point> points(polygon);
    if (points.size() > 1 && points.front() == points.back())
        points.pop_back();
    if (points.size() < 3)
        throw std::runtime_error("polygon with " + std::to_string(points.size()) +
                                 " points in structure " + structure.name);
    if (points.size() > kMaxPoints)
        throw std::runtime_error("polygon with " + std::to_string(points.size()) +
                                 " points in structure " + structure.name + " exceeds the " +
                                 std::to_string(kMaxPoints) + "-point limit");
    points.push_back(points.front());

    stream.empty(kBoundary);
    stream.int2(kLayer, {layer.layer});
    stream.int2(kDatatype, {layer.datatype});
    stream.xy(points);
    stream.empty(kEndEl);
}

void write_text(Stream& stream, const Structure& structure, const Text& text) {
    check_layer(text.layer, structure.name);
    stream.empty(kText);
    stream.int2(kLayer, {text.layer.layer});
    stream.int2(kTextType, {text.layer.datatype});
    stream.xy({text.at});
    stream.ascii(kString, text.string);
    stream.empty(kEndEl);
}

void write_ref(Stream& stream, const Structure& structure, const Ref& ref) {
    int rotation = ((ref.rotation % 360) + 360) % 360;
    if (rotation % 90 != 0)
        throw std::runtime_error("reference to " + ref.cell + " in structure " + structure.name +
                                 " has rotation " + std::to_string(ref.rotation) +
                                 ", not a multiple of 90 degrees");

    stream.empty(kSref);
    stream.ascii(kSname, ref.cell);
    if (ref.mirror_x || rotation != 0) {
        stream.bits(kStrans, ref.mirror_x ? kMirrorBit : 0);
        if (rotation != 0)
            stream.reals(kAngle, {double(rotation)});
    }
    stream.xy({ref.origin});
    stream.empty(kEndEl);
}

void write_structure(Stream& stream, const Structure& structure) {
    stream.dates(kBgnStr);
    stream.ascii(kStrName, structure.name);
    for (const auto& [layer, polygon] : structure.boundaries)
        write_boundary(stream, structure, layer, polygon);
    for (const Text& text : structure.texts)
        write_text(stream, structure, text);
    for (const Ref& ref : structure.refs)
        write_ref(stream, structure, ref);
    stream.empty(kEndStr);
}

// Dependency ordering

struct Node {
    const Structure* drawn = nullptr;
    const RawStructure* raw = nullptr;
    std::vector<std::string> uses;
};

class Orderer {
public:
    explicit Orderer(const std::map<std::string, Node>& nodes) : nodes_(nodes) {}

    // Visit children first so that every structure is defined before its first use
    void visit(const std::string& name, const std::string& user) {
        auto found = nodes_.find(name);
        if (found == nodes_.end())
            throw std::runtime_error("structure " + user + " references undefined structure " + name);
        if (done_.count(name))
            return;
        if (!active_.insert(name).second)
            throw std::runtime_error("structure " + name + " references itself through " + user);
        for (const std::string& child : found->second.uses)
            visit(child, name);
        active_.erase(name);
        done_.insert(name);
        order.push_back(&found->second);
    }

    std::vector<const Node*> order;

private:
    const std::map<std::string, Node>& nodes_;
    std::set<std::string> active_;
    std::set<std::string> done_;
};

// File output

std::string system_error(const std::string& what) {
    return what + ": " + std::strerror(errno);
}

void write_atomically(const std::string& path, const std::vector<std::uint8_t>& bytes) {
    // Create a unique temporary file beside the target
    static std::atomic<unsigned> counter{0};
    std::string temporary;
    int descriptor = -1;
    for (int attempt = 0; attempt < 100 && descriptor < 0; ++attempt) {
        temporary = path + ".tmp." + std::to_string(getpid()) + "." + std::to_string(counter++);
        descriptor = ::open(temporary.c_str(), O_WRONLY | O_CREAT | O_EXCL | O_CLOEXEC, 0666);
        if (descriptor < 0 && errno != EEXIST)
            break;
    }
    if (descriptor < 0)
        throw std::runtime_error(system_error("cannot write GDS file " + path +
                                              ": cannot create " + temporary));

    // Write everything, then close and check both
    std::size_t written = 0;
    while (written < bytes.size()) {
        ssize_t count = ::write(descriptor, bytes.data() + written, bytes.size() - written);
        if (count < 0 && errno == EINTR)
            continue;
        if (count <= 0) {
            std::string message = system_error("cannot write GDS file " + temporary);
            ::close(descriptor);
            ::unlink(temporary.c_str());
            throw std::runtime_error(message);
        }
        written += std::size_t(count);
    }
    if (::close(descriptor) != 0) {
        std::string message = system_error("cannot write GDS file " + temporary);
        ::unlink(temporary.c_str());
        throw std::runtime_error(message);
    }

    // Replace the target in one step
    if (std::rename(temporary.c_str(), path.c_str()) != 0) {
        std::string message = system_error("cannot rename " + temporary + " to " + path);
        ::unlink(temporary.c_str());
        throw std::runtime_error(message);
    }
}

// Record input

struct Reader {
    const std::string& path;
    const std::vector<std::uint8_t>& bytes;

    [[noreturn]] void fail(std::size_t offset, const std::string& what) const {
        throw std::runtime_error("GDS file " + path + " at byte " + std::to_string(offset) + ": " + what);
    }
};

std::string ascii_text(const std::uint8_t* data, std::size_t length) {
    std::string text(reinterpret_cast<const char*>(data), length);
    std::size_t end = text.find('\0');
    return end == std::string::npos ? text : text.substr(0, end);
}

// Size of one value of a data type, zero when it carries none
std::size_t value_size(std::uint8_t data) {
    switch (data) {
        case kBitArray:
        case kInt2: return 2;
        case kInt4:
        case kReal4: return 4;
        case kReal8: return 8;
        case kAscii: return 1;
        default: return 0;
    }
}

bool close_to(double value, double expected) {
    return std::fabs(value - expected) <= 1e-9 * expected;
}

}  // namespace

// Library assembly

Library::Library(std::string name) : name_(std::move(name)) {}

Structure& Library::add(Structure structure) {
    structures_.push_back(std::move(structure));
    return structures_.back();
}

void Library::embed(RawStructure raw) {
    embedded_.push_back(std::move(raw));
}

void Library::write(const std::string& path) const {
    // Collect every structure by name
    std::map<std::string, Node> nodes;
    auto define = [&](const std::string& name, Node node) {
        if (name.empty())
            throw std::runtime_error("cannot write GDS file " + path + ": structure without a name");
        if (!nodes.emplace(name, std::move(node)).second)
            throw std::runtime_error("cannot write GDS file " + path + ": structure " + name +
                                     " is defined twice");
    };
    for (const RawStructure& raw : embedded_)
        define(raw.name, Node{nullptr, &raw, raw.referenced});
    for (const Structure& structure : structures_) {
        Node node{&structure, nullptr, {}};
        for (const Ref& ref : structure.refs)
            node.uses.push_back(ref.cell);
        define(structure.name, std::move(node));
    }

    // Order embedded structures first, each after what it uses
    Orderer orderer(nodes);
    try {
        for (const RawStructure& raw : embedded_)
            orderer.visit(raw.name, raw.name);
        for (const Structure& structure : structures_)
            orderer.visit(structure.name, structure.name);
    } catch (const std::runtime_error& error) {
        throw std::runtime_error("cannot write GDS file " + path + ": " + error.what());
    }

    // Build the whole stream in memory before touching the disk
    Stream stream;
    try {
        stream.int2(kHeader, {600});
        stream.dates(kBgnLib);
        stream.ascii(kLibName, name_);
        stream.reals(kUnits, {kUserUnit, kMeterUnit});
        for (const Node* node : orderer.order) {
            if (node->raw)
                stream.bytes.insert(stream.bytes.end(), node->raw->records.begin(), node->raw->records.end());
            else
                write_structure(stream, *node->drawn);
        }
        stream.empty(kEndLib);
    } catch (const std::runtime_error& error) {
        throw std::runtime_error("cannot write GDS file " + path + ": " + error.what());
    }

    write_atomically(path, stream.bytes);
}

// Stream reading

std::vector<RawStructure> read_structures(const std::string& path) {
    // Load the whole file
    std::ifstream file(path, std::ios::binary);
    if (!file)
        throw std::runtime_error(system_error("cannot read GDS file " + path));
    std::vector<std::uint8_t> bytes((std::istreambuf_iterator<char>(file)), std::istreambuf_iterator<char>());
    if (file.bad())
        throw std::runtime_error(system_error("cannot read GDS file " + path));
    Reader reader{path, bytes};

    std::vector<RawStructure> result;
    std::set<std::string> names;
    RawStructure* current = nullptr;
    std::size_t structure_start = 0;
    bool have_header = false;
    bool have_units = false;
    bool ended = false;
    Record previous = kHeader;

    std::size_t offset = 0;
    while (offset < bytes.size()) {
        // Check the record frame
        if (bytes.size() - offset < 4)
            reader.fail(offset, "truncated record header");
        std::size_t length = (std::size_t(bytes[offset]) << 8) | bytes[offset + 1];
        auto type = static_cast<Record>(bytes[offset + 2]);
        std::uint8_t data = bytes[offset + 3];
        if (length < 4 || length % 2 != 0)
            reader.fail(offset, "invalid record length " + std::to_string(length));
        if (length > bytes.size() - offset)
            reader.fail(offset, "truncated record");
        if (type > kLastRecord || data > kAscii)
            reader.fail(offset, "unknown record type " + std::to_string(int(type)) + "/" +
                                    std::to_string(int(data)));
        std::size_t payload = length - 4;
        std::size_t size = value_size(data);
        if ((size == 0 && payload != 0) || (size > 1 && payload % size != 0))
            reader.fail(offset, "record length does not match its data type");
        const std::uint8_t* body = bytes.data() + offset + 4;

        // Require the header first
        if (!have_header && type != kHeader)
            reader.fail(offset, "stream does not begin with a HEADER record");

        switch (type) {
            case kHeader:
                if (have_header)
                    reader.fail(offset, "second HEADER record");
                have_header = true;
                break;

            case kUnits: {
                if (data != kReal8 || payload != 16)
                    reader.fail(offset, "malformed UNITS record");
                double user = decode_real(body);
                double meters = decode_real(body + 8);
                if (!close_to(user, kUserUnit) || !close_to(meters, kMeterUnit)) {
                    char units[96];
                    std::snprintf(units, sizeof units, "user unit %g, database unit %g m", user, meters);
                    throw std::runtime_error("GDS file " + path + " has " + units +
                                             "; only a 1 nm database unit is supported");
                }
                have_units = true;
                break;
            }

            case kBgnStr:
                if (current)
                    reader.fail(offset, "BGNSTR inside structure " + current->name);
                if (!have_units)
                    reader.fail(offset, "structure before the UNITS record");
                result.emplace_back();
                current = &result.back();
                structure_start = offset;
                break;

            case kStrName:
                if (!current || previous != kBgnStr || data != kAscii)
                    reader.fail(offset, "misplaced STRNAME record");
                current->name = ascii_text(body, payload);
                if (current->name.empty() || !names.insert(current->name).second)
                    reader.fail(offset, "empty or repeated structure name '" + current->name + "'");
                break;

            case kSname: {
                if (!current || data != kAscii)
                    reader.fail(offset, "misplaced SNAME record");
                std::string target = ascii_text(body, payload);
                auto& referenced = current->referenced;
                if (std::find(referenced.begin(), referenced.end(), target) == referenced.end())
                    referenced.push_back(target);
                break;
            }

            case kEndStr:
                if (!current || current->name.empty())
                    reader.fail(offset, "ENDSTR outside a named structure");
                current->records.assign(bytes.begin() + std::ptrdiff_t(structure_start),
                                        bytes.begin() + std::ptrdiff_t(offset + length));
                current = nullptr;
                break;

            case kEndLib:
                if (current)
                    reader.fail(offset, "ENDLIB inside structure " + current->name);
                ended = true;
                break;

            default:
                if (!current && type >= kBoundary && type <= kEndEl)
                    reader.fail(offset, "element outside a structure");
                break;
        }

        previous = type;
        offset += length;
        if (ended)
            break;
    }

    // Accept only zero padding after ENDLIB
    if (!ended)
        throw std::runtime_error("GDS file " + path + " is truncated: no ENDLIB record");
    for (std::size_t rest = offset; rest < bytes.size(); ++rest)
        if (bytes[rest] != 0)
            reader.fail(rest, "data after ENDLIB");

    return result;
}

// Dependency closure

std::vector<RawStructure> closure(const std::vector<RawStructure>& all, const std::string& top) {
    std::map<std::string, Node> nodes;
    for (const RawStructure& raw : all)
        nodes.emplace(raw.name, Node{nullptr, &raw, raw.referenced});
    if (!nodes.count(top))
        throw std::runtime_error("structure " + top + " is not in the stream");

    Orderer orderer(nodes);
    orderer.visit(top, top);

    std::vector<RawStructure> result;
    result.reserve(orderer.order.size());
    for (const Node* node : orderer.order)
        result.push_back(*node->raw);
    return result;
}

}  // namespace acs::gds
