// acslice iv
#include <filesystem>
#include <iostream>

#include "analysis/iv.hpp"
#include "analysis/plot.hpp"
#include "cli/commands.hpp"
#include "cli/options.hpp"
#include "cli/session.hpp"
#include "sim/ngspice.hpp"
#include "text/text.hpp"
#include "views/views.hpp"

namespace acs::cli {

namespace {

// VS high must sit above 2 Vp and below 2 Vv
std::string window_line(const analysis::Figures& figures)
{
    const auto& window = figures.window;
    return "VS window: 2 Vp = " + analysis::figure_text(2 * figures.peak.volts) + " V " + (window.below > 0 ? "<" : ">=") +
           " VS high = " + analysis::figure_text(figures.vs_high) + " V " + (window.above > 0 ? "<" : ">=") + " 2 Vv = " +
           analysis::figure_text(2 * figures.valley.volts) + " V, " + (window.inside() ? "inside" : "outside");
}

}  // namespace

int run_iv(int argc, char** argv)
{
    namespace fs = std::filesystem;
    const std::string bench = "benches/ndr_iv.sp";
    const std::string cell = "acs_ndr_1";
    if (argc < 3 || std::string(argv[2]) != "ndr")
        throw UsageError("acslice iv takes the cell kind ndr");
    Options options = parse(argc, argv, 3, {"--corner"});
    if (!options.words.empty())
        throw UsageError("unexpected argument " + options.words.front());

    // Check the folder, the corner and the tools before anything is written
    const Session session = open_session("acslice iv", value(options, "--corner", ""));
    const sim::Corner& corner = session.corner;
    if (!fs::is_regular_file(bench))
        throw std::runtime_error(bench + ": no such file");
    const std::string bench_text = text::read_file(bench);
    const std::string body = bench_text.substr(std::min(bench_text.size(), bench_text.find('\n') + 1));

    // Empty the run folder, and drop the results of an earlier run so that a failed run leaves none
    const fs::path folder = fs::path("build/iv") / ("ndr_" + corner.name);
    const std::string stem = "build/iv/ndr_" + corner.name;
    fresh_folder(folder);
    for (const auto& result : {stem + ".csv", stem + ".svg"})
        if (fs::is_regular_file(fs::symlink_status(result)) || fs::is_symlink(fs::symlink_status(result)))
            fs::remove(result);

    // Extract the element and run the bench on it
    const std::string netlist = extract(session, cell, folder);
    const std::string title = "ndr_iv at " + corner.name + " (" + corner.summary() + ")";
    const std::string log_text = simulate(session, folder, title, netlist, body);
    const std::string log = (folder / "ngspice.log").string();

    // Measure the curve at the deck's operating point
    const auto curve = analysis::read_curve((folder / "ndr_iv_curve.txt").string());
    const double vs_high = sim::printed_value(log_text, "vs_high", log);
    const double vggd = sim::printed_value(log_text, "vggd", log);
    const auto figures = analysis::measure(curve, vs_high);

    // Write both views, or neither
    views::FileSet files;
    files.stage_text(stem + ".csv", analysis::curve_csv(curve, session.generator + ", ndr at " + corner.name));
    files.stage_text(stem + ".svg", analysis::curve_svg(curve, figures, cell + " " + title, session.generator));
    files.commit();

    std::cout << "acslice: " << title << ": VGGD " << analysis::figure_text(vggd) << " V, VS high " << analysis::figure_text(vs_high) << " V\n";
    std::cout << "Vp = " << analysis::figure_text(figures.peak.volts) << " V\n";
    std::cout << "Vv = " << analysis::figure_text(figures.valley.volts) << " V\n";
    std::cout << "Ip = " << analysis::figure_text(figures.peak.amps * 1e6) << " uA\n";
    std::cout << "bias-line current in the high state (A-K at " << analysis::figure_text(vs_high)
              << " V) = " << analysis::figure_text(figures.bias_high * 1e6) << " uA\n";
    std::cout << window_line(figures) << "\n";
    std::cout << "acslice: wrote " << stem << ".csv and " << stem << ".svg\n";
    return 0;
}

}  // namespace acs::cli
