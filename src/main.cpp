// acslice command line
#include <algorithm>
#include <cstdint>
#include <cstdlib>
#include <filesystem>
#include <iomanip>
#include <iostream>
#include <limits>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "cells/ndr.hpp"
#include "cli/commands.hpp"
#include "cli/options.hpp"
#include "cells/npn.hpp"
#include "gds/gds.hpp"
#include "tech/rules.hpp"
#include "views/views.hpp"

namespace {

const char* kUsage =
    "usage: acslice ndr [--wn1 UM] [--ln1 UM] [--wn2 UM] [--ln2 UM] [--nx N] [--name CELL] -o FILE.gds\n"
    "       acslice array ndr --rows \"N MX/MX N\" [sizes as for ndr] [--name CELL] -o FILE.gds\n"
    "       acslice iv ndr --corner NAME\n"
    "common: [--views DIR] [--kit ihp-sg13g2] [--rules FILE] [--devices DIR]\n"
    "ndr writes FILE.gds and, in DIR (default: FILE's folder), CELL.cdl, CELL.lef, CELL.v and CELL.layers\n"
    "iv runs from the project's root: it extracts acs_ndr_1 with signoff, simulates benches/ndr_iv.sp on it\n"
    "with ngspice at a corner of signoff/acslice.limits.toml, and writes build/iv/ndr_NAME.csv and .svg\n";

const std::vector<std::string> kDrawOptions{"--wn1", "--ln1", "--wn2", "--ln2", "--nx", "--name", "-o", "--views",
                                            "--kit", "--rules", "--devices", "--rows"};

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

int run(int argc, char** argv)
{
    if (argc < 2)
        throw UsageError("no command");
    const std::string command = argv[1];
    if (command == "iv")
        return acs::cli::run_iv(argc, argv);
    bool array = false;
    int first = 2;
    if (command == "array") {
        if (argc < 3 || std::string(argv[2]) != "ndr")
            throw UsageError("acslice array takes the cell kind ndr");
        array = true;
        first = 3;
    } else if (command != "ndr") {
        throw UsageError("unknown command " + command);
    }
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
    acs::cells::NdrSizes sizes;
    sizes.wn1 = microns(options, "--wn1", sizes.wn1);
    sizes.ln1 = microns(options, "--ln1", sizes.ln1);
    sizes.wn2 = microns(options, "--wn2", sizes.wn2);
    sizes.ln2 = microns(options, "--ln2", sizes.ln2);
    sizes.nx = count(options, "--nx", sizes.nx);
    if (array && !options.values.count("--rows"))
        throw UsageError("acslice array needs --rows");
    if (!array && options.values.count("--rows"))
        throw UsageError("--rows goes with acslice array");
    const std::string unit_name = "acs_ndr_" + std::to_string(sizes.nx);
    const std::string top_name = cell_name(options, array ? unit_name + "_array" : unit_name);
    if (array && top_name == unit_name)
        throw UsageError("--name " + top_name + ": that is the name of the array's element");

    const std::string root = ACS_SOURCE_DIR;
    const auto rules = acs::tech::RuleTable::load(value(options, "--rules", root + "/tech/sg13g2.rules"));
    acs::cells::check_sizes(sizes, rules);
    const auto npn = acs::cells::load_npn(value(options, "--devices", root + "/build/devices"), sizes.nx);
    std::error_code unrelated;
    if (std::filesystem::equivalent(output, npn.gds, unrelated))
        throw UsageError("-o " + output + ": that is the device cell acslice reads");

    // Draw the element, and the array around it where asked
    acs::cells::Cell unit = acs::cells::draw_ndr(array ? unit_name : top_name, sizes, npn, rules);
    acs::cells::Cell top = array ? acs::cells::draw_array(top_name, unit, parse_rows(options.values["--rows"])) : unit;

    acs::gds::Library library(top.circuit.name);
    for (const auto& raw : npn.structures)
        library.embed(raw);
    if (array)
        library.add(unit.drawing.structure());
    library.add(top.drawing.structure());

    // Write every file, or none
    std::filesystem::path folder = value(options, "--views", std::filesystem::path(output).parent_path().string());
    if (folder.empty())
        folder = ".";
    const std::string stem = (folder / top.circuit.name).string();
    const std::string generator = "acslice " + command;
    acs::views::FileSet files;
    files.stage(output, [&](const std::string& temporary) { library.write(temporary); });
    files.stage_text(stem + ".cdl", acs::views::cdl_text(top.circuit, generator));
    files.stage_text(stem + ".lef", acs::views::lef_text(top, generator));
    files.stage_text(stem + ".v", acs::views::verilog_text(top.circuit, generator));
    files.stage_text(stem + ".layers", acs::views::report_text(top, generator));
    files.commit();
    std::cout << "acslice: " << top.circuit.name << " " << acs::slice::width_of(top.width_units) / 1000.0 << " x "
              << top.height_rows * acs::slice::kHeight / 1000.0 << " um, wrote " << output << " and " << stem
              << ".{cdl,lef,v,layers}\n";
    return 0;
}

}  // namespace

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
