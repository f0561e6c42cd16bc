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

#include "analysis/iv.hpp"
#include "analysis/plot.hpp"
#include "cells/mobile.hpp"
#include "cells/ndr.hpp"
#include "cells/npn.hpp"
#include "gds/gds.hpp"
#include "sim/corners.hpp"
#include "sim/ngspice.hpp"
#include "tech/rules.hpp"
#include "text/text.hpp"
#include "views/views.hpp"

namespace {

const char* kUsage =
    "usage: acslice ndr [--wn1 UM] [--ln1 UM] [--wn2 UM] [--ln2 UM] [--nx N] [--name CELL] -o FILE.gds\n"
    "       acslice mobile_inv [--name CELL] -o FILE.gds\n"
    "       acslice array ndr --rows \"N MX/MX N\" [sizes as for ndr] [--name CELL] -o FILE.gds\n"
    "       acslice array mobile_inv --rows \"inv ndr:MX/ndr inv:MX\" [--name CELL] -o FILE.gds\n"
    "       acslice iv ndr --corner NAME\n"
    "common: [--views DIR] [--kit ihp-sg13g2] [--rules FILE] [--devices DIR]\n"
    "ndr, mobile_inv and array write FILE.gds and, in DIR (default: FILE's folder), CELL.cdl, CELL.lef,\n"
    "CELL.v and CELL.layers\n"
    "a row of an array lists its slices: N or MX (the array's own kind, as drawn or mirrored left to right),\n"
    "or a kind by name: ndr, ndr:MX, inv, inv:MX\n"
    "iv runs from the project's root: it extracts acs_ndr_1 with signoff, simulates benches/ndr_iv.sp on it\n"
    "with ngspice at a corner of signoff/acslice.limits.toml, and writes build/iv/ndr_NAME.csv and .svg\n";

const std::vector<std::string> kDrawOptions{"--wn1", "--ln1", "--wn2", "--ln2", "--nx", "--name", "-o", "--views",
                                            "--kit", "--rules", "--devices", "--rows"};
const std::vector<std::string> kIvOptions{"--corner"};

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Options {
    std::map<std::string, std::string> values;
    std::vector<std::string> words;
};

Options parse(int argc, char** argv, int first, const std::vector<std::string>& known)
{
    Options options;
    for (int index = first; index < argc; ++index) {
        std::string word = argv[index];
        if (word.rfind("-", 0) != 0) {
            options.words.push_back(word);
            continue;
        }
        bool found = false;
        for (const auto& name : known)
            found = found || name == word;
        if (!found)
            throw UsageError("unknown option " + word);
        const bool next_is_option = index + 1 < argc && std::find(known.begin(), known.end(), argv[index + 1]) != known.end();
        if (index + 1 >= argc || next_is_option || argv[index + 1][0] == '\0')
            throw UsageError(word + " needs a value");
        if (options.values.count(word))
            throw UsageError(word + " given twice");
        options.values[word] = argv[++index];
    }
    return options;
}

std::string value(const Options& options, const std::string& key, const std::string& fallback)
{
    auto found = options.values.find(key);
    return found == options.values.end() ? fallback : found->second;
}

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

// VS high must sit above 2 Vp and below 2 Vv
std::string window_line(const acs::analysis::Figures& figures)
{
    const auto& window = figures.window;
    return "VS window: 2 Vp = " + acs::analysis::figure_text(2 * figures.peak.volts) + " V " + (window.below > 0 ? "<" : ">=") +
           " VS high = " + acs::analysis::figure_text(figures.vs_high) + " V " + (window.above > 0 ? "<" : ">=") + " 2 Vv = " +
           acs::analysis::figure_text(2 * figures.valley.volts) + " V, " + (window.inside() ? "inside" : "outside");
}

int run_iv(int argc, char** argv)
{
    namespace fs = std::filesystem;
    const std::string project = "signoff/acslice.toml";
    const std::string limits = "signoff/acslice.limits.toml";
    const std::string bench = "benches/ndr_iv.sp";
    const std::string cell = "acs_ndr_1";
    if (argc < 3 || std::string(argv[2]) != "ndr")
        throw UsageError("acslice iv takes the cell kind ndr");
    Options options = parse(argc, argv, 3, kIvOptions);
    if (!options.words.empty())
        throw UsageError("unexpected argument " + options.words.front());

    // Check the folder, the corner and the tools before anything is written
    if (!fs::is_regular_file(project))
        throw UsageError("acslice iv runs from the project's root, and " + project + " is not in this folder");
    const std::string name = value(options, "--corner", "");
    if (name.empty())
        throw UsageError("acslice iv needs --corner NAME");
    const auto corners = acs::sim::read_corners(limits);
    const auto chosen = std::find_if(corners.begin(), corners.end(), [&](const auto& corner) { return corner.name == name; });
    if (chosen == corners.end()) {
        std::string known;
        for (const auto& corner : corners)
            known += (known.empty() ? "" : ", ") + corner.name;
        throw UsageError("unknown corner " + name + "; the corners of " + limits + " are " + known);
    }
    const acs::sim::Corner corner = *chosen;
    std::map<std::string, std::string> programs;
    for (const std::string program : {"ngspice", "signoff", "stdbuf"}) {
        programs[program] = acs::sim::find_program(program);
        if (programs[program].empty())
            throw std::runtime_error(program + " is not on PATH, and acslice iv needs it; nothing was written");
    }
    const char* pdk_root = std::getenv("PDK_ROOT");
    if (!pdk_root || !*pdk_root)
        throw std::runtime_error("PDK_ROOT is not set; acslice iv takes the kit's models from $PDK_ROOT/ihp-sg13g2");
    const std::string kit = std::string(pdk_root) + "/ihp-sg13g2";
    if (!fs::is_directory(kit))
        throw std::runtime_error("the kit is not at " + kit);
    const std::string generator = "acslice iv";
    const std::string spiceinit = acs::sim::spiceinit_text(kit, generator);
    if (!fs::is_regular_file(bench))
        throw std::runtime_error(bench + ": no such file");
    const std::string bench_text = acs::text::read_file(bench);
    const std::string body = bench_text.substr(std::min(bench_text.size(), bench_text.find('\n') + 1));

    // Empty the run folder, and drop the results of an earlier run so that a failed run leaves none
    const fs::path folder = fs::path("build/iv") / ("ndr_" + corner.name);
    const std::string stem = "build/iv/ndr_" + corner.name;
    fs::remove_all(folder);
    fs::create_directories(folder);
    for (const auto& result : {stem + ".csv", stem + ".svg"})
        if (fs::is_regular_file(fs::symlink_status(result)) || fs::is_symlink(fs::symlink_status(result)))
            fs::remove(result);

    // Extract the element
    std::cout << "acslice: extracting " << cell << " with signoff" << std::endl;
    const fs::path extract_log = folder / "extract.log";
    auto done = acs::sim::run_program({programs["signoff"], "extract", project, cell}, ".", {}, extract_log);
    if (!done.ok)
        throw std::runtime_error("signoff extract " + project + " " + cell + " failed with " + done.how + ":\n" +
                                 acs::text::read_file(extract_log.string()) + "see " + extract_log.string());
    const fs::path netlist = fs::absolute("build/extracted/" + cell + ".spice");
    if (!fs::is_regular_file(netlist))
        throw std::runtime_error("signoff extract wrote no " + netlist.string() + "; see " + extract_log.string());

    // Write the deck and the start-up file
    const std::string title = "ndr_iv at " + corner.name + " (" + corner.summary() + ")";
    acs::views::write_text((folder / ".spiceinit").string(), spiceinit);
    acs::views::write_text((folder / "deck.sp").string(), "* Generated by " + generator + ": " + title + "; do not edit.\n" +
                                                              acs::sim::deck_header(corner, kit) + ".include " +
                                                              netlist.string() + "\n" + body);

    // Run the bench. stdbuf keeps ngspice's output line-buffered, so that a message on stderr
    // can't land in the middle of a printed number.
    std::cout << "acslice: running ngspice on " << bench << " at " << corner.name << " in " << folder.string() << std::endl;
    const fs::path log = folder / "ngspice.log";
    done = acs::sim::run_program({programs["stdbuf"], "-oL", programs["ngspice"], "-b", "deck.sp"}, folder.string(),
                                 {{"SPICE_USERINIT_DIR", fs::absolute(folder).string()}}, log.string());
    const std::string log_text = acs::text::read_file(log.string());
    const auto errors = acs::sim::log_errors(log_text);
    if (!errors.empty())
        throw std::runtime_error("ngspice failed at " + corner.name + ": " + errors.front() +
                                 (errors.size() > 1 ? "; " + errors[1] : "") + "; see " + log.string());
    if (!done.ok)
        throw std::runtime_error("ngspice failed at " + corner.name + " with " + done.how + "; see " + log.string());

    // Measure the curve at the deck's operating point
    const auto curve = acs::analysis::read_curve((folder / "ndr_iv_curve.txt").string());
    const double vs_high = acs::sim::printed_value(log_text, "vs_high", log.string());
    const double vggd = acs::sim::printed_value(log_text, "vggd", log.string());
    const auto figures = acs::analysis::measure(curve, vs_high);

    // Write both views, or neither
    acs::views::FileSet files;
    files.stage_text(stem + ".csv", acs::analysis::curve_csv(curve, generator + ", ndr at " + corner.name));
    files.stage_text(stem + ".svg", acs::analysis::curve_svg(curve, figures, cell + " " + title, generator));
    files.commit();

    std::cout << "acslice: " << title << ": VGGD " << acs::analysis::figure_text(vggd) << " V, VS high " << acs::analysis::figure_text(vs_high) << " V\n";
    std::cout << "Vp = " << acs::analysis::figure_text(figures.peak.volts) << " V\n";
    std::cout << "Vv = " << acs::analysis::figure_text(figures.valley.volts) << " V\n";
    std::cout << "Ip = " << acs::analysis::figure_text(figures.peak.amps * 1e6) << " uA\n";
    std::cout << "bias-line current in the high state (A-K at " << acs::analysis::figure_text(vs_high)
              << " V) = " << acs::analysis::figure_text(figures.bias_high * 1e6) << " uA\n";
    std::cout << window_line(figures) << "\n";
    std::cout << "acslice: wrote " << stem << ".csv and " << stem << ".svg\n";
    return 0;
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
    for (const std::string kind : {"ndr", "inv"}) {
        if (word == kind)
            return {kind, false};
        if (word == kind + ":MX")
            return {kind, true};
    }
    throw UsageError("unknown slice " + word + " in --rows (N, MX, ndr, ndr:MX, inv or inv:MX)");
}

int run(int argc, char** argv)
{
    if (argc < 2)
        throw UsageError("no command");
    const std::string command = argv[1];
    if (command == "iv")
        return run_iv(argc, argv);
    bool array = false;
    int first = 2;
    std::string kind = command;
    if (command == "array") {
        kind = argc < 3 ? "" : argv[2];
        if (kind != "ndr" && kind != "mobile_inv")
            throw UsageError("acslice array takes the cell kind ndr or mobile_inv");
        array = true;
        first = 3;
    } else if (command != "ndr" && command != "mobile_inv") {
        throw UsageError("unknown command " + command + " (ndr, mobile_inv, array or iv)");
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
    if (kind == "mobile_inv")
        for (const std::string size : {"--wn1", "--ln1", "--wn2", "--ln2", "--nx"})
            if (options.values.count(size))
                throw UsageError(size + " goes with acslice ndr and acslice array ndr; the inverter's sizes are fixed in src/cells/mobile.hpp");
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
    const acs::cells::MobileInvSizes inverter_sizes;
    const std::string ndr_name = "acs_ndr_" + std::to_string(sizes.nx);
    const std::string inverter_name = "acs_mobile_inv_1";
    const std::string unit_name = kind == "ndr" ? ndr_name : inverter_name;
    const std::string top_name = cell_name(options, array ? unit_name + "_array" : unit_name);
    if (array && top_name == ndr_name)
        throw UsageError("--name " + top_name + ": that is the name of the array's element");
    if (array && top_name == inverter_name)
        throw UsageError("--name " + top_name + ": that is the name of the array's inverter");

    // Read the array's rows before drawing anything
    std::vector<std::vector<SlotToken>> tokens;
    bool uses_ndr = !array && kind == "ndr", uses_inverter = !array && kind == "mobile_inv";
    if (array) {
        for (const auto& words : parse_rows(options.values["--rows"])) {
            tokens.emplace_back();
            for (const auto& word : words) {
                tokens.back().push_back(slot_token(word, kind == "ndr" ? "ndr" : "inv"));
                uses_ndr = uses_ndr || tokens.back().back().kind == "ndr";
                uses_inverter = uses_inverter || tokens.back().back().kind == "inv";
            }
        }
    }

    const std::string root = ACS_SOURCE_DIR;
    const auto rules = acs::tech::RuleTable::load(value(options, "--rules", root + "/tech/sg13g2.rules"));
    if (uses_ndr)
        acs::cells::check_sizes(sizes, rules);
    const auto npn = acs::cells::load_npn(value(options, "--devices", root + "/build/devices"), sizes.nx);
    std::error_code unrelated;
    if (std::filesystem::equivalent(output, npn.gds, unrelated))
        throw UsageError("-o " + output + ": that is the device cell acslice reads");

    // Draw the cells, and the array of them where asked
    std::vector<acs::cells::Cell> units;
    units.reserve(2);
    const acs::cells::Cell* ndr = nullptr;
    const acs::cells::Cell* inverter = nullptr;
    if (uses_ndr) {
        units.push_back(acs::cells::draw_ndr(array ? ndr_name : top_name, sizes, npn, rules));
        ndr = &units.back();
    }
    if (uses_inverter) {
        units.push_back(acs::cells::draw_mobile_inv(array ? inverter_name : top_name, inverter_sizes, npn, rules));
        inverter = &units.back();
    }
    std::vector<std::vector<acs::cells::Slot>> rows;
    for (const auto& row : tokens) {
        rows.emplace_back();
        for (const auto& token : row)
            rows.back().push_back(token.kind == "ndr" ? acs::cells::Slot{ndr, token.mirrored, "E"}
                                                      : acs::cells::Slot{inverter, token.mirrored, "G"});
    }
    acs::cells::Cell top = array ? acs::cells::draw_array(top_name, rows) : units.front();

    acs::gds::Library library(top.circuit.name);
    for (const auto& raw : npn.structures)
        library.embed(raw);
    if (array)
        for (const auto& unit : units)
            library.add(unit.drawing.structure());
    library.add(top.drawing.structure());

    // Model the inverter by clock phase; give the others their ports only
    const std::string generator = "acslice " + command;
    std::string model;
    if (!array && kind == "mobile_inv")
        model = acs::views::mobile_verilog_text(top.circuit, generator, "!A", acs::cells::kRetentionNs);
    else if (uses_inverter)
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
