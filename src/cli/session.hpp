// Simulation runs from the project's root
#pragma once

#include <filesystem>
#include <map>
#include <string>

#include "sim/corners.hpp"

namespace acs::cli {

struct Session {
    std::string generator;   // "acslice iv", named in every file it writes
    std::string project = "signoff/acslice.toml";
    std::string limits = "signoff/acslice.limits.toml";
    sim::Corner corner;
    std::string kit;          // $PDK_ROOT/ihp-sg13g2
    std::string spiceinit;
    std::map<std::string, std::string> programs;
};

// Checks the folder, the corner, the tools and the kit before anything is written. A wrong
// folder or corner throws UsageError; a missing tool or kit, std::runtime_error.
Session open_session(const std::string& generator, const std::string& corner_name);

// Empties a run folder
void fresh_folder(const std::filesystem::path& folder);

// Runs signoff extract on the cell, with its log in folder, and returns the netlist's whole path
std::string extract(const Session& session, const std::string& cell, const std::filesystem::path& folder);

// Writes .spiceinit and deck.sp (the corner's models, the netlist, then body) in folder, runs
// ngspice there with a progress line, and returns its log. Throws std::runtime_error naming the
// log when ngspice fails or logs an error.
std::string simulate(const Session& session, const std::filesystem::path& folder, const std::string& title,
                     const std::string& netlist, const std::string& body);

}  // namespace acs::cli
