// acslice loadline and acslice cell
#include <filesystem>
#include <iomanip>
#include <iostream>
#include <sstream>

#include "analysis/loadline.hpp"
#include "analysis/plot.hpp"
#include "cli/commands.hpp"
#include "cli/options.hpp"
#include "cli/session.hpp"
#include "sim/gates.hpp"
#include "sim/ngspice.hpp"
#include "text/text.hpp"
#include "views/views.hpp"

namespace acs::cli {

namespace fs = std::filesystem;

namespace {

const sim::Gate& gate_of(int argc, char** argv, const std::string& command)
{
    if (argc < 3 || argv[2][0] == '-')
        throw UsageError("acslice " + command + " takes a gate, such as mobile_inv");
    try {
        return sim::find_gate(argv[2]);
    } catch (const std::invalid_argument& error) {
        throw UsageError(error.what());
    }
}

std::vector<std::vector<int>> every_pattern(const sim::Gate& gate)
{
    std::vector<std::vector<int>> patterns;
    for (unsigned bits = 0; bits < (1u << gate.inputs.size()); ++bits) {
        std::vector<int> levels;
        for (std::size_t index = 0; index < gate.inputs.size(); ++index)
            levels.push_back((bits >> (gate.inputs.size() - 1 - index)) & 1);
        patterns.push_back(levels);
    }
    return patterns;
}

// Edges are plain decimals in ns; the default is the fastest edge the library states
double edge_of(const Options& options)
{
    const std::string text = value(options, "--edge", "0.5");
    double edge = 0;
    if (!text::parse_number(text, edge) || !(edge >= 0.01 && edge <= 10))
        throw UsageError("--edge " + text + ": the VS edge is a time in ns from 0.01 to 10, such as 0.5");
    return edge * 1e-9;
}

// Runs the check that follows every bench run on a run folder's deck and log: each npn13G2 of the
// netlist at qco 0 in every table, and no error line
void check_qco(const Session& session, const fs::path& run_folder)
{
    const fs::path log = run_folder / "qco_check.log";
    const auto done = sim::run_program({session.programs.at("python3"), "benches/npn_qco.py", run_folder.string(), "--deck", "deck.sp",
                                        "--log", "ngspice.log"},
                                       ".", {}, log.string());
    if (!done.ok)
        throw std::runtime_error("the qco check of " + (run_folder / "ngspice.log").string() + " failed with " + done.how + ":\n" +
                                 text::read_file(log.string()) + "see " + log.string());
}

// Sweep grid of the load-line decks. Y starts below 0, since the reverse currents of both
// elements at VS = 0 can settle Y a few millivolts under VSS.
constexpr double kSweepFloor = -0.1;
constexpr double kYStep = 0.005;
constexpr double kVsStep = 0.02;

}  // namespace

int run_loadline(int argc, char** argv)
{
    const sim::Gate& gate = gate_of(argc, argv, "loadline");
    Options options = parse(argc, argv, 3, {"--corner", "--in"});
    if (!options.words.empty())
        throw UsageError("unexpected argument " + options.words.front());
    if (!options.values.count("--in"))
        throw UsageError("acslice loadline needs --in, one 0 or 1 for each input");
    std::vector<int> levels;
    try {
        levels = sim::parse_pattern(gate, options.values["--in"]);
    } catch (const std::invalid_argument& error) {
        throw UsageError(error.what());
    }
    const Session session = open_session("acslice loadline", value(options, "--corner", "typ"));
    const sim::Corner& corner = session.corner;

    // Empty the run folder, and drop an earlier prediction so that a failed run leaves none
    const std::string bits = options.values["--in"];
    const fs::path folder = fs::path("build/loadline") / (gate.kind + "_in" + bits + "_" + corner.name);
    const std::string report_path = folder.string() + ".txt";
    fresh_folder(folder);
    fs::remove(report_path);

    // Sweep the extracted gate and follow its load line
    const std::string netlist = extract(session, gate.cell, folder);
    simulate(session, folder, gate.kind + " load family and driver side, " + sim::pattern_text(gate, levels) + ", at " + corner.name,
             netlist, sim::sweep_deck(gate, levels, kSweepFloor, kYStep, kVsStep));
    const auto driver = analysis::read_driver((folder / "loadline_driver.txt").string());
    const auto family = analysis::read_family((folder / "loadline_load.txt").string());
    const auto prediction = analysis::solve(driver, family);

    const int expected = gate.function(levels);
    std::ostringstream report;
    report << gate.cell << " load line at " << corner.name << " (" << corner.summary() << "), " << sim::pattern_text(gate, levels) << "\n";
    report << analysis::prediction_text(prediction);
    report << "predicted Y = " << analysis::state_text(prediction.state) << ", " << gate.kind << " gives " << expected << "\n";

    views::FileSet files;
    files.stage_text(report_path, report.str());
    files.commit();
    std::cout << report.str() << "acslice: wrote " << report_path << "\n";
    return 0;
}

int run_cell(int argc, char** argv)
{
    const sim::Gate& gate = gate_of(argc, argv, "cell");
    Options options = parse(argc, argv, 3, {"--corner", "--edge"});
    if (!options.words.empty())
        throw UsageError("unexpected argument " + options.words.front());
    const double edge = edge_of(options);
    const Session session = open_session("acslice cell", value(options, "--corner", ""));
    const sim::Corner& corner = session.corner;

    // Empty the run folder, and drop an earlier table so that a failed run leaves none
    const std::string edge_name = analysis::figure_text(edge * 1e9) + "ns";
    const fs::path folder = fs::path("build/cell") / (gate.kind + "_" + corner.name + "_" + edge_name);
    const std::string table_path = folder.string() + ".txt";
    fresh_folder(folder);
    fs::remove(table_path);

    // Draw the cell where signoff reads it, then extract it
    draw_gate(gate.kind);
    const std::string netlist = extract(session, gate.cell, folder);

    // Run one transient for each input pattern, and hold each to qco = 0 on every npn13G2
    std::ostringstream table;
    const std::string title = gate.cell + " at " + corner.name + " (" + corner.summary() + "), VS edge " +
                              analysis::figure_text(edge * 1e9) + " ns";
    table << title << "\n";
    for (const auto& input : gate.inputs)
        table << std::left << std::setw(3) << input;
    table << "Y (V)   Y  expected\n";
    int differ = 0;
    const auto patterns = every_pattern(gate);
    for (const auto& levels : patterns) {
        std::string bits;
        for (int level : levels)
            bits += char('0' + level);
        const fs::path run_folder = folder / ("in" + bits);
        fs::create_directories(run_folder);
        const std::string log_text = simulate(session, run_folder, gate.kind + " transient, " + sim::pattern_text(gate, levels) + ", at " +
                                              corner.name, netlist, sim::transient_deck(gate, levels, edge));
        const std::string log = (run_folder / "ngspice.log").string();
        check_qco(session, run_folder);
        const double y = sim::printed_value(log_text, "y_read", log);
        const int state = sim::logic_level(y);
        const int expected = gate.function(levels);
        differ += state != expected;
        for (int level : levels)
            table << std::left << std::setw(3) << level;
        std::ostringstream volts;
        volts << std::fixed << std::setprecision(3) << y;
        table << std::left << std::setw(8) << volts.str() << std::setw(3) << analysis::state_text(state) << expected << "\n";
    }
    table << (differ ? std::to_string(differ) + " of " + std::to_string(patterns.size()) + " rows differ from " + gate.kind
                     : "every row is as " + gate.kind + " says")
          << "\n";

    views::FileSet files;
    files.stage_text(table_path, table.str());
    files.commit();
    std::cout << table.str() << "acslice: wrote " << table_path << "\n";
    return differ ? 1 : 0;
}

}  // namespace acs::cli
