// acslice command line
#include <algorithm>
#include <cstdint>
#include <cstdlib>
#include <filesystem>
#include <iomanip>
#include <iostream>
#include <limits>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "cells/mobile.hpp"
#include "cells/ndr.hpp"
#include "cli/commands.hpp"
#include "cli/options.hpp"
#include "cells/npn.hpp"
#include "gds/gds.hpp"
#include "sim/gates.hpp"
#include "tech/rules.hpp"
#include "views/views.hpp"

namespace {

const char* kUsage =
    "usage: acslice ndr [--wn1 UM] [--ln1 UM] [--mn1-oxide thick|thin] [--wn2 UM] [--ln2 UM] [--nx N] [--name CELL]\n"
    "           -o FILE.gds\n"
    "       acslice mobile_inv [--name CELL] -o FILE.gds\n"
    "       acslice mobile_xor2 [--follower-w UM] [--follower-l UM] [--series-w UM] [--series-l UM] [--name CELL]\n"
    "           -o FILE.gds\n"
    "       acslice mobile_nmaj3 [--input-w UM] [--input-l UM] [--name CELL] -o FILE.gds\n"
    "       acslice array ndr --rows \"N MX/MX N\" [sizes as for ndr] [--name CELL] -o FILE.gds\n"
    "       acslice array mobile_inv|mobile_xor2|mobile_nmaj3 --rows \"N ndr:MX/ndr inv:MX\" [sizes as for the gate]\n"
    "           [--name CELL] -o FILE.gds\n"
    "       acslice iv ndr --corner NAME\n"
    "       acslice loadline GATE --in BITS [--corner NAME]\n"
    "       acslice cell GATE --corner NAME [--edge NS]\n"
    "common: [--views DIR] [--kit ihp-sg13g2] [--rules FILE] [--devices DIR]\n"
    "ndr, the gates and array write FILE.gds and, in DIR (default: FILE's folder), CELL.cdl, CELL.lef,\n"
    "CELL.v and CELL.layers\n"
    "a row of an array lists its slices: N or MX (the array's own kind, as drawn or mirrored left to right),\n"
    "or a kind by name: ndr, inv, xor2 or nmaj3, each also with :MX\n"
    "iv runs from the project's root: it extracts acs_ndr_1 with signoff, simulates benches/ndr_iv.sp on it\n"
    "with ngspice at a corner of signoff/acslice.limits.toml, and writes build/iv/ndr_NAME.csv and .svg\n"
    "GATE is mobile_inv, mobile_xor2 or mobile_nmaj3, and BITS one 0 or 1 for each of its inputs, such as 10\n"
    "loadline sweeps the extracted gate's load family and driver side at one input pattern (corner typ\n"
    "unless given) and predicts its state; cell draws the gate, extracts it and prints its truth table\n"
    "from one transient for each input pattern, with VS edges of NS ns (default 0.5)\n";

const std::vector<std::string> kDrawOptions{"--wn1", "--ln1", "--mn1-oxide", "--wn2", "--ln2", "--nx", "--name", "-o",
                                            "--views", "--kit", "--rules", "--devices", "--rows", "--follower-w",
                                            "--follower-l", "--series-w", "--series-l", "--input-w", "--input-l"};
const std::vector<std::string> kElementSizes{"--wn1", "--ln1", "--mn1-oxide", "--wn2", "--ln2", "--nx"};
const std::vector<std::string> kXor2Sizes{"--follower-w", "--follower-l", "--series-w", "--series-l"};
const std::vector<std::string> kNmaj3Sizes{"--input-w", "--input-l"};

// Slice kinds of an array row, each with the command that draws it and its cell name
struct Kind {
    std::string slice;
    std::string command;
    std::string cell;
};

const std::vector<Kind>& kinds()
{
    static const std::vector<Kind> known{{"ndr", "ndr", ""},
                                         {"inv", "mobile_inv", "acs_mobile_inv_1"},
                                         {"xor2", "mobile_xor2", "acs_mobile_xor2_1"},
                                         {"nmaj3", "mobile_nmaj3", "acs_mobile_nmaj3_1"}};
    return known;
}

using acs::cli::Options;
using acs::cli::UsageError;
using acs::cli::parse;
using acs::cli::value;

// Sizes are plain decimals in um, read exactly; the element's own limits are checked later
acs::geom::Coord microns(const Options& options, const std::string& key, acs::geom::Coord fallback)
{
    auto found = options.values.find(key);
    if (found == options.values.end())
        return fallback;
    const std::string prefix = key + " " + found->second + ": ";
    const acs::geom::Coord largest = acs::geom::snap_down(std::numeric_limits<acs::geom::Coord>::max());
    std::int64_t nm = 0;
    const auto read = acs::geom::parse_decimal(found->second, 3, nm);
    if (read == acs::geom::Decimal::TooFine)
        throw UsageError(prefix + "off the 0.005 um grid");
    if (read == acs::geom::Decimal::TooLarge || (read == acs::geom::Decimal::Ok && nm > largest)) {
        std::ostringstream text;
        text << prefix << "too large for the coordinates, which end at " << std::fixed << std::setprecision(3)
             << largest / 1000.0 << " um";
        throw UsageError(text.str());
    }
    if (read != acs::geom::Decimal::Ok || nm == 0)
        throw UsageError(prefix + "expected a positive width or length in micrometres, such as 0.3");
    return acs::geom::Coord(nm);
}

acs::cells::Oxide oxide(const Options& options, const std::string& key, acs::cells::Oxide fallback)
{
    auto found = options.values.find(key);
    if (found == options.values.end())
        return fallback;
    if (found->second == "thick")
        return acs::cells::Oxide::Thick;
    if (found->second == "thin")
        return acs::cells::Oxide::Thin;
    throw UsageError(key + " " + found->second + ": expected thick or thin");
}

int count(const Options& options, const std::string& key, int fallback)
{
    auto found = options.values.find(key);
    if (found == options.values.end())
        return fallback;
    std::int64_t number = 0;
    const auto read = acs::geom::parse_decimal(found->second, 0, number);
    if (read == acs::geom::Decimal::TooLarge)
        throw UsageError(key + " " + found->second + ": too large");
    if (read != acs::geom::Decimal::Ok || found->second.find('.') != std::string::npos || number < 1)
        throw UsageError(key + " " + found->second + ": expected a whole number of at least 1");
    return int(number);
}

// Cell names become SPICE, LEF, Verilog and GDS names. The kit's prefix keeps them clear of every
// keyword and device model, and lower case keeps SPICE, which ignores case, from merging two.
std::string cell_name(const Options& options, const std::string& fallback)
{
    const std::string prefix = "acs_";
    const std::string name = value(options, "--name", fallback);
    bool valid = name.size() > prefix.size() && name.compare(0, prefix.size(), prefix) == 0;
    for (char c : name)
        valid = valid && ((c >= 'a' && c <= 'z') || (c >= '0' && c <= '9') || c == '_');
    if (!valid)
        throw UsageError("--name " + name + ": a cell name is acs_ followed by lower-case letters, digits and _");
    return name;
}

std::vector<std::vector<std::string>> parse_rows(const std::string& text)
{
    std::vector<std::vector<std::string>> rows;
    std::stringstream all(text);
    std::string row_text;
    while (std::getline(all, row_text, '/')) {
        std::stringstream words(row_text);
        std::vector<std::string> row;
        for (std::string word; words >> word;)
            row.push_back(word);
        rows.push_back(row);
    }
    // Keep the empty row after a closing slash, which getline drops
    if (!text.empty() && text.back() == '/')
        rows.emplace_back();
    return rows;
}


// Slices of an array row: the array's own kind by N or MX, or a kind by name
struct SlotToken {
    std::string kind;
    bool mirrored = false;
};

SlotToken slot_token(const std::string& word, const std::string& own_kind)
{
    if (word == "N" || word == "MX")
        return {own_kind, word == "MX"};
    for (const auto& kind : kinds()) {
        if (word == kind.slice)
            return {kind.slice, false};
        if (word == kind.slice + ":MX")
            return {kind.slice, true};
    }
    throw UsageError("unknown slice " + word + " in --rows (N, MX, ndr, inv, xor2 or nmaj3, each also with :MX)");
}


int run(int argc, char** argv)
{
    if (argc < 2)
        throw UsageError("no command");
    const std::string command = argv[1];
    if (command == "iv")
        return acs::cli::run_iv(argc, argv);
    if (command == "loadline")
        return acs::cli::run_loadline(argc, argv);
    if (command == "cell")
        return acs::cli::run_cell(argc, argv);
    bool array = false;
    int first = 2;
    std::string command_kind = command;
    if (command == "array") {
        command_kind = argc < 3 ? "" : argv[2];
        array = true;
        first = 3;
    }
    const Kind* own = nullptr;
    for (const auto& kind : kinds())
        if (kind.command == command_kind)
            own = &kind;
    if (!own && array)
        throw UsageError("acslice array takes the cell kind ndr, mobile_inv, mobile_xor2 or mobile_nmaj3");
    if (!own)
        throw UsageError("unknown command " + command + " (ndr, mobile_inv, mobile_xor2, mobile_nmaj3, array, iv, loadline or cell)");
    Options options = parse(argc, argv, first, kDrawOptions);
    if (!options.words.empty())
        throw UsageError("unexpected argument " + options.words.front());

    // Check the kit and the options before anything is written
    const std::string kit = value(options, "--kit", "ihp-sg13g2");
    if (kit != "ihp-sg13g2")
        throw UsageError("unknown kit " + kit + "; acslice draws for ihp-sg13g2 only");
    const std::string output = value(options, "-o", "");
    if (output.empty())
        throw UsageError("-o FILE.gds is required");
    if (std::filesystem::path(output).extension() != ".gds")
        throw UsageError("-o " + output + ": the layout file must be named FILE.gds");
    auto refuse = [&](const std::vector<std::string>& keys, const std::string& owner) {
        for (const auto& size : keys)
            if (options.values.count(size))
                throw UsageError(size + " goes with acslice " + owner + " and acslice array " + owner);
    };
    if (own->slice == "inv")
        for (const auto& size : kElementSizes)
            if (options.values.count(size))
                throw UsageError(size + " goes with acslice ndr and acslice array ndr; the inverter's sizes are fixed in src/cells/mobile.hpp");
    if (own->slice != "ndr")
        refuse(kElementSizes, "ndr");
    if (own->slice != "xor2")
        refuse(kXor2Sizes, "mobile_xor2");
    if (own->slice != "nmaj3")
        refuse(kNmaj3Sizes, "mobile_nmaj3");
    acs::cells::NdrSizes sizes;
    sizes.wn1 = microns(options, "--wn1", sizes.wn1);
    sizes.ln1 = microns(options, "--ln1", sizes.ln1);
    sizes.mn1_oxide = oxide(options, "--mn1-oxide", sizes.mn1_oxide);
    sizes.wn2 = microns(options, "--wn2", sizes.wn2);
    sizes.ln2 = microns(options, "--ln2", sizes.ln2);
    sizes.nx = count(options, "--nx", sizes.nx);
    acs::cells::MobileXor2Sizes xor2_sizes;
    xor2_sizes.follower_w = microns(options, "--follower-w", xor2_sizes.follower_w);
    xor2_sizes.follower_l = microns(options, "--follower-l", xor2_sizes.follower_l);
    xor2_sizes.series_w = microns(options, "--series-w", xor2_sizes.series_w);
    xor2_sizes.series_l = microns(options, "--series-l", xor2_sizes.series_l);
    acs::cells::MobileNmaj3Sizes nmaj3_sizes;
    nmaj3_sizes.input_w = microns(options, "--input-w", nmaj3_sizes.input_w);
    nmaj3_sizes.input_l = microns(options, "--input-l", nmaj3_sizes.input_l);
    if (array && !options.values.count("--rows"))
        throw UsageError("acslice array needs --rows");
    if (!array && options.values.count("--rows"))
        throw UsageError("--rows goes with acslice array");
    const acs::cells::MobileInvSizes inverter_sizes;
    const std::string ndr_name = "acs_ndr_" + std::to_string(sizes.nx);
    auto unit_name = [&](const std::string& slice) {
        for (const auto& kind : kinds())
            if (kind.slice == slice)
                return kind.cell.empty() ? ndr_name : kind.cell;
        throw std::logic_error("no slice kind " + slice);
    };
    const std::string top_name = cell_name(options, array ? unit_name(own->slice) + "_array" : unit_name(own->slice));

    // Read the array's rows before drawing anything
    std::vector<std::vector<SlotToken>> tokens;
    std::set<std::string> used;
    if (array) {
        for (const auto& words : parse_rows(options.values["--rows"])) {
            tokens.emplace_back();
            for (const auto& word : words) {
                tokens.back().push_back(slot_token(word, own->slice));
                used.insert(tokens.back().back().kind);
            }
        }
        const std::map<std::string, std::string> roles{
            {"ndr", "element"}, {"inv", "inverter"}, {"xor2", "XOR2"}, {"nmaj3", "inverted majority gate"}};
        for (const auto& slice : used)
            if (top_name == unit_name(slice))
                throw UsageError("--name " + top_name + ": that is the name of the array's " + roles.at(slice));
    } else {
        used.insert(own->slice);
    }

    const std::string root = ACS_SOURCE_DIR;
    const auto rules = acs::tech::RuleTable::load(value(options, "--rules", root + "/tech/sg13g2.rules"));
    if (used.count("ndr"))
        acs::cells::check_sizes(sizes, rules);
    const std::string devices = value(options, "--devices", root + "/build/devices");
    std::set<int> emitters;
    if (used.count("ndr"))
        emitters.insert(sizes.nx);
    if (used.count("inv"))
        emitters.insert({inverter_sizes.load.nx, inverter_sizes.driver.nx});
    if (used.count("xor2"))
        emitters.insert({xor2_sizes.load.nx, xor2_sizes.driver.nx});
    if (used.count("nmaj3"))
        emitters.insert({nmaj3_sizes.load.nx, nmaj3_sizes.driver.nx});
    std::map<int, acs::cells::NpnCell> npn_cells;
    for (int nx : emitters)
        npn_cells.emplace(nx, acs::cells::load_npn(devices, nx));
    for (const auto& [nx, npn] : npn_cells) {
        std::error_code unrelated;
        if (std::filesystem::equivalent(output, npn.gds, unrelated))
            throw UsageError("-o " + output + ": that is the device cell acslice reads");
    }

    // Draw the cells, and the array of them where asked
    std::map<std::string, acs::cells::Cell> units;
    for (const auto& slice : used) {
        const std::string name = array ? unit_name(slice) : top_name;
        if (slice == "ndr")
            units.emplace(slice, acs::cells::draw_ndr(name, sizes, npn_cells.at(sizes.nx), rules));
        else if (slice == "inv")
            units.emplace(slice, acs::cells::draw_mobile_inv(name, inverter_sizes, npn_cells.at(inverter_sizes.load.nx),
                                                             npn_cells.at(inverter_sizes.driver.nx), rules));
        else if (slice == "xor2")
            units.emplace(slice, acs::cells::draw_mobile_xor2(name, xor2_sizes, npn_cells.at(xor2_sizes.load.nx),
                                                              npn_cells.at(xor2_sizes.driver.nx), rules));
        else
            units.emplace(slice, acs::cells::draw_mobile_nmaj3(name, nmaj3_sizes, npn_cells.at(nmaj3_sizes.load.nx),
                                                               npn_cells.at(nmaj3_sizes.driver.nx), rules));
    }
    std::vector<std::vector<acs::cells::Slot>> rows;
    for (const auto& row : tokens) {
        rows.emplace_back();
        for (const auto& token : row)
            rows.back().push_back({&units.at(token.kind), token.mirrored, token.kind == "ndr" ? "E" : token.kind == own->slice ? "G" : "I"});
    }
    acs::cells::Cell top = array ? acs::cells::draw_array(top_name, rows) : units.at(own->slice);

    acs::gds::Library library(top.circuit.name);
    for (const auto& [nx, npn] : npn_cells)
        for (const auto& raw : npn.structures)
            library.embed(raw);
    if (array)
        for (const auto& [slice, unit] : units)
            library.add(unit.drawing.structure());
    library.add(top.drawing.structure());

    // Model the gates by clock phase; give the others their ports only
    const std::string generator = "acslice " + command;
    std::string model;
    const std::map<std::string, std::string> functions{
        {"inv", "!A"}, {"xor2", "A ^ B"}, {"nmaj3", "!((A & B) | (B & C) | (C & A))"}};
    if (!array && functions.count(own->slice))
        model = acs::views::mobile_verilog_text(top.circuit, generator, functions.at(own->slice), acs::cells::kRetentionNs);
    else if (array && (used.size() > 1 || own->slice != "ndr"))
        model = acs::views::verilog_text(top.circuit, generator,
                                         "The array is an abutment structure for drc and lvs, so the module only declares its ports.");
    else
        model = acs::views::verilog_text(top.circuit, generator);

    // Write every file, or none
    std::filesystem::path folder = value(options, "--views", std::filesystem::path(output).parent_path().string());
    if (folder.empty())
        folder = ".";
    const std::string stem = (folder / top.circuit.name).string();
    acs::views::FileSet files;
    files.stage(output, [&](const std::string& temporary) { library.write(temporary); });
    files.stage_text(stem + ".cdl", acs::views::cdl_text(top.circuit, generator));
    files.stage_text(stem + ".lef", acs::views::lef_text(top, generator));
    files.stage_text(stem + ".v", model);
    files.stage_text(stem + ".layers", acs::views::report_text(top, generator));
    files.commit();
    std::cout << "acslice: " << top.circuit.name << " " << acs::slice::width_of(top.width_units) / 1000.0 << " x "
              << top.height_rows * acs::slice::kHeight / 1000.0 << " um, wrote " << output << " and " << stem
              << ".{cdl,lef,v,layers}\n";
    return 0;
}

}  // namespace

namespace acs::cli {

void draw_gate(const std::string& kind)
{
    const std::string cell = sim::find_gate(kind).cell;
    std::filesystem::create_directories("build/gds");
    std::filesystem::create_directories("build/cells");
    std::vector<std::string> words{"acslice", kind, "--rules", "tech/sg13g2.rules", "--devices", "build/devices",
                                   "--views", "build/cells", "-o", "build/gds/" + cell + ".gds"};
    std::vector<char*> arguments;
    for (auto& word : words)
        arguments.push_back(word.data());
    run(int(arguments.size()), arguments.data());
}

}  // namespace acs::cli

int main(int argc, char** argv)
{
    try {
        return run(argc, argv);
    } catch (const UsageError& error) {
        std::cerr << "acslice: " << error.what() << "\n" << kUsage;
        return 2;
    } catch (const std::invalid_argument& error) {
        // A size or row list that the cell can't take is a usage error too
        std::cerr << "acslice: " << error.what() << "\n" << kUsage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "acslice: " << error.what() << "\n";
        return 1;
    }
}
