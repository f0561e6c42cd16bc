// GDS stream tests
#include "harness.hpp"

#include "gds/gds.hpp"

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <random>

#include <unistd.h>

using namespace acs;
using Bytes = std::vector<std::uint8_t>;
namespace fs = std::filesystem;

namespace {

// Scratch folder removed when the test ends
struct Scratch {
    fs::path folder;

    Scratch() {
        std::random_device seed;
        folder = fs::temp_directory_path() /
                 ("acs_unit_" + std::to_string(getpid()) + "_" + std::to_string(seed()));
        fs::create_directories(folder);
    }
    ~Scratch() {
        std::error_code ignored;
        fs::remove_all(folder, ignored);
    }
    std::string path(const std::string& name) const { return (folder / name).string(); }
    std::size_t entries() const {
        return std::size_t(std::distance(fs::directory_iterator(folder), fs::directory_iterator()));
    }
};

Bytes read_bytes(const std::string& path) {
    std::ifstream file(path, std::ios::binary);
    return Bytes((std::istreambuf_iterator<char>(file)), std::istreambuf_iterator<char>());
}

void write_bytes(const std::string& path, const Bytes& bytes, std::size_t count) {
    std::ofstream file(path, std::ios::binary);
    file.write(reinterpret_cast<const char*>(bytes.data()), std::streamsize(count));
}

std::size_t find_bytes(const Bytes& haystack, const Bytes& needle) {
    auto found = std::search(haystack.begin(), haystack.end(), needle.begin(), needle.end());
    return found == haystack.end() ? std::string::npos : std::size_t(found - haystack.begin());
}

std::size_t count_bytes(const Bytes& haystack, const Bytes& needle) {
    std::size_t count = 0;
    for (auto at = haystack.begin();; ++at) {
        at = std::search(at, haystack.end(), needle.begin(), needle.end());
        if (at == haystack.end())
            return count;
        ++count;
    }
}

const gds::RawStructure* find_structure(const std::vector<gds::RawStructure>& all, const std::string& name) {
    for (const gds::RawStructure& raw : all)
        if (raw.name == name)
            return &raw;
    return nullptr;
}

// Structure with a box, a label and a reference to a device
gds::Library sample_library() {
    gds::Library library("sample");

    gds::Structure top;
    top.name = "top";
    top.boundaries.push_back({{8, 0}, {{-500, -500}, {500, -500}, {500, 500}, {-500, 500}}});
    top.refs.push_back({"device", {1000, -2000}, true, 90});
    top.refs.push_back({"device", {0, 0}, false, 0});
    library.add(top);

    gds::Structure device;
    device.name = "device";
    device.boundaries.push_back({{1, 0}, {{0, 0}, {150, 0}, {150, 300}, {0, 300}}});
    device.texts.push_back({{8, 25}, {75, 150}, "gate"});
    library.add(device);
    return library;
}

gds::RawStructure raw(const std::string& name, std::vector<std::string> referenced) {
    return {name, {}, std::move(referenced)};
}

// Staircase outline with exactly 2 * steps + 2 corners
geom::Polygon staircase(int steps) {
    geom::Polygon outline{{0, 0}};
    for (int step = 0; step < steps; ++step) {
        outline.push_back({10 * step, 10 * (step + 1)});
        outline.push_back({10 * (step + 1), 10 * (step + 1)});
    }
    outline.push_back({10 * steps, 0});
    return outline;
}

}  // namespace

TEST(write_and_read_back) {
    Scratch scratch;
    std::string path = scratch.path("sample.gds");
    sample_library().write(path);
    CHECK(fs::exists(path));
    CHECK(scratch.entries() == 1);

    // Check the library header and units
    Bytes bytes = read_bytes(path);
    CHECK(bytes.size() > 6);
    CHECK((Bytes(bytes.begin(), bytes.begin() + 6) == Bytes{0x00, 0x06, 0x00, 0x02, 0x02, 0x58}));
    CHECK(find_bytes(bytes, {0x00, 0x14, 0x03, 0x05, 0x3E, 0x41, 0x89, 0x37, 0x4B, 0xC6, 0xA7, 0xF0,
                             0x39, 0x44, 0xB8, 0x2F, 0xA0, 0x9B, 0x5A, 0x54}) != std::string::npos);
    CHECK((Bytes(bytes.end() - 4, bytes.end()) == Bytes{0x00, 0x04, 0x04, 0x00}));

    // Expect the device defined before the top that uses it
    std::vector<gds::RawStructure> structures = gds::read_structures(path);
    CHECK(structures.size() == 2);
    CHECK(structures[0].name == "device");
    CHECK(structures[1].name == "top");
    CHECK(structures[0].referenced.empty());
    CHECK(structures[1].referenced == std::vector<std::string>{"device"});

    // Check the raw records of each structure
    const Bytes& device = structures[0].records;
    const Bytes& top = structures[1].records;
    CHECK((Bytes(device.begin() + 2, device.begin() + 4) == Bytes{0x05, 0x02}));
    CHECK((Bytes(device.end() - 4, device.end()) == Bytes{0x00, 0x04, 0x07, 0x00}));
    CHECK(find_bytes(device, {0x00, 0x08, 0x19, 0x06, 'g', 'a', 't', 'e'}) != std::string::npos);
    CHECK(find_bytes(device, {0x00, 0x06, 0x16, 0x02, 0x00, 0x19}) != std::string::npos);

    // Check the mirrored, rotated reference
    CHECK(count_bytes(top, {0x00, 0x06, 0x1A, 0x01, 0x80, 0x00}) == 1);
    CHECK(count_bytes(top, {0x00, 0x06, 0x1A, 0x01}) == 1);
    CHECK(find_bytes(top, {0x00, 0x0C, 0x1C, 0x05, 0x42, 0x5A, 0, 0, 0, 0, 0, 0}) != std::string::npos);
    CHECK(find_bytes(top, {0x00, 0x0C, 0x10, 0x03, 0x00, 0x00, 0x03, 0xE8, 0xFF, 0xFF, 0xF8, 0x30}) !=
          std::string::npos);

    // Check the closed, negative boundary outline
    CHECK(find_bytes(top, {0x00, 0x2C, 0x10, 0x03, 0xFF, 0xFF, 0xFE, 0x0C, 0xFF, 0xFF, 0xFE, 0x0C}) !=
          std::string::npos);
}

TEST(embedded_structure_round_trip) {
    Scratch scratch;
    std::string first = scratch.path("first.gds");
    sample_library().write(first);
    std::vector<gds::RawStructure> original = gds::read_structures(first);
    const gds::RawStructure* device = find_structure(original, "device");
    CHECK(device != nullptr);
    if (!device)
        return;

    // Embed the device under a new parent, added before the embedding
    gds::Library library("second");
    gds::Structure wrapper;
    wrapper.name = "wrapper";
    wrapper.refs.push_back({"device", {2000, 0}, false, 180});
    library.add(wrapper);
    library.embed(*device);
    std::string second = scratch.path("second.gds");
    library.write(second);

    // Expect the device back byte for byte and ahead of its user
    std::vector<gds::RawStructure> again = gds::read_structures(second);
    CHECK(again.size() == 2);
    CHECK(again[0].name == "device");
    CHECK(again[0].records == device->records);
    CHECK(again[1].referenced == std::vector<std::string>{"device"});
    CHECK(find_bytes(read_bytes(second), device->records) != std::string::npos);
}

TEST(closure_orders_dependencies_first) {
    std::vector<gds::RawStructure> all{raw("top", {"middle", "leaf"}), raw("middle", {"leaf"}),
                                       raw("leaf", {}), raw("unused", {"leaf"})};
    std::vector<gds::RawStructure> needed = gds::closure(all, "top");
    CHECK(needed.size() == 3);
    if (needed.size() == 3) {
        CHECK(needed[0].name == "leaf");
        CHECK(needed[1].name == "middle");
        CHECK(needed[2].name == "top");
    }
    CHECK(gds::closure(all, "leaf").size() == 1);

    // Report a missing top or dependency by name
    CHECK_THROWS_WITH(gds::closure(all, "absent"), "absent");
    std::vector<gds::RawStructure> broken{raw("top", {"ghost"})};
    CHECK_THROWS_WITH(gds::closure(broken, "top"), "ghost");
    std::vector<gds::RawStructure> looped{raw("first", {"second"}), raw("second", {"first"})};
    CHECK_THROWS(gds::closure(looped, "first"));
}

TEST(truncated_stream_throws) {
    Scratch scratch;
    std::string path = scratch.path("whole.gds");
    sample_library().write(path);
    Bytes bytes = read_bytes(path);
    std::string cut = scratch.path("cut.gds");

    // Cut inside a record, at a record boundary before ENDLIB, and inside the header
    write_bytes(cut, bytes, bytes.size() - 10);
    CHECK_THROWS_WITH(gds::read_structures(cut), "truncated");
    write_bytes(cut, bytes, bytes.size() - 4);
    CHECK_THROWS_WITH(gds::read_structures(cut), "ENDLIB");
    write_bytes(cut, bytes, 3);
    CHECK_THROWS_WITH(gds::read_structures(cut), "truncated");
    write_bytes(cut, bytes, 0);
    CHECK_THROWS(gds::read_structures(cut));

    // Accept zero padding after ENDLIB
    Bytes padded = bytes;
    padded.resize(2048, 0);
    write_bytes(cut, padded, padded.size());
    CHECK(gds::read_structures(cut).size() == 2);
}

TEST(garbled_stream_throws) {
    Scratch scratch;
    std::string path = scratch.path("whole.gds");
    sample_library().write(path);
    Bytes bytes = read_bytes(path);
    std::string garbled = scratch.path("garbled.gds");

    // Give the library name record an odd length
    std::size_t libname = find_bytes(bytes, {0x02, 0x06});
    CHECK(libname == 36);
    Bytes odd = bytes;
    odd[libname - 1] = 0x07;
    write_bytes(garbled, odd, odd.size());
    CHECK_THROWS_WITH(gds::read_structures(garbled), "length");

    // Replace a record type with an unknown one
    Bytes unknown = bytes;
    unknown[libname] = 0x7F;
    write_bytes(garbled, unknown, unknown.size());
    CHECK_THROWS_WITH(gds::read_structures(garbled), "unknown record");

    // Put text after the end of the library
    Bytes trailing = bytes;
    trailing.push_back('x');
    trailing.push_back(0);
    write_bytes(garbled, trailing, trailing.size());
    CHECK_THROWS_WITH(gds::read_structures(garbled), "after ENDLIB");

    CHECK_THROWS_WITH(gds::read_structures(scratch.path("missing.gds")), "missing.gds");
}

TEST(other_database_unit_throws) {
    Scratch scratch;
    std::string path = scratch.path("units.gds");
    sample_library().write(path);
    Bytes bytes = read_bytes(path);

    // Raise the exponent of the metre unit, giving 16 nm
    std::size_t units = find_bytes(bytes, {0x00, 0x14, 0x03, 0x05});
    CHECK(units != std::string::npos);
    if (units == std::string::npos)
        return;
    bytes[units + 12] = std::uint8_t(bytes[units + 12] + 1);
    write_bytes(path, bytes, bytes.size());
    CHECK_THROWS_WITH(gds::read_structures(path), "database unit");
}

TEST(unwritable_path_throws_and_leaves_nothing) {
    Scratch scratch;
    std::string path = scratch.path("absent/out.gds");
    CHECK_THROWS_WITH(sample_library().write(path), "absent/out.gds");
    CHECK(!fs::exists(path));
    CHECK(scratch.entries() == 0);

    // Put a file where the folder should be, which stops root as well
    std::ofstream(scratch.path("blocker")) << "";
    CHECK_THROWS_WITH(sample_library().write(scratch.path("blocker/out.gds")), "blocker/out.gds");
    CHECK(scratch.entries() == 1);
    CHECK(fs::is_regular_file(scratch.path("blocker")));
}

TEST(undefined_reference_throws_and_leaves_nothing) {
    Scratch scratch;
    std::string path = scratch.path("broken.gds");

    gds::Library library("broken");
    gds::Structure top;
    top.name = "top";
    top.refs.push_back({"nowhere", {0, 0}, false, 0});
    library.add(top);
    CHECK_THROWS_WITH(library.write(path), "nowhere");
    CHECK(!fs::exists(path));
    CHECK(scratch.entries() == 0);

    // Reject an embedded structure that needs something undefined
    gds::Library embedding("embedding");
    embedding.embed({"cell", {}, {"missing_child"}});
    CHECK_THROWS_WITH(embedding.write(path), "missing_child");
    CHECK(scratch.entries() == 0);
}

TEST(duplicate_structure_throws) {
    Scratch scratch;
    std::string path = scratch.path("twice.gds");

    gds::Library library("twice");
    gds::Structure cell;
    cell.name = "cell";
    library.add(cell);
    library.add(cell);
    CHECK_THROWS_WITH(library.write(path), "defined twice");
    CHECK(scratch.entries() == 0);

    // Keep an older file when a rewrite fails
    gds::Library good("good");
    good.add(cell);
    good.write(path);
    Bytes before = read_bytes(path);
    CHECK_THROWS(library.write(path));
    CHECK(read_bytes(path) == before);
    CHECK(scratch.entries() == 1);
}

TEST(polygon_point_limit) {
    Scratch scratch;
    std::string path = scratch.path("limit.gds");

    // Write the largest allowed outline and read it back
    geom::Polygon largest = staircase(4094);
    CHECK(largest.size() == 8190);
    gds::Library library("limit");
    gds::Structure cell;
    cell.name = "cell";
    cell.boundaries.push_back({{1, 0}, largest});
    library.add(cell);
    library.write(path);
    CHECK(gds::read_structures(path).size() == 1);

    // Reject one point more
    geom::Polygon larger = largest;
    larger.push_back({5, 0});
    gds::Library over("over");
    cell.boundaries = {{{1, 0}, larger}};
    over.add(cell);
    std::string over_path = scratch.path("over.gds");
    CHECK_THROWS_WITH(over.write(over_path), "8191 points");
    CHECK(!fs::exists(over_path));
    CHECK(scratch.entries() == 1);
}

TEST(bad_rotation_throws) {
    Scratch scratch;
    gds::Library library("rotation");
    gds::Structure leaf;
    leaf.name = "leaf";
    library.add(leaf);
    gds::Structure top;
    top.name = "top";
    top.refs.push_back({"leaf", {0, 0}, false, 45});
    library.add(top);
    CHECK_THROWS_WITH(library.write(scratch.path("rotation.gds")), "rotation 45");
    CHECK(scratch.entries() == 0);
}
