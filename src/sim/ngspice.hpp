// ngspice runs on the kit's models
#pragma once

#include <string>
#include <utility>
#include <vector>

#include "sim/corners.hpp"

namespace acs::sim {

// The whole path of an executable file of that name on PATH, or "" when there is none
std::string find_program(const std::string& name);

// The kit's model sections for a corner, as signoff loads them; kit is $PDK_ROOT/ihp-sg13g2
std::vector<std::string> model_lines(const Corner& corner, const std::string& kit);
// Models, then .option seed=1, .temp and .param vdd
std::string deck_header(const Corner& corner, const std::string& kit);
// The .spiceinit that signoff writes for this kit, after a comment line naming the generator.
// Throws std::runtime_error when the kit has no OSDI models.
std::string spiceinit_text(const std::string& kit, const std::string& generator);

struct Finished {
    bool ok = false;
    std::string how;   // "exit code 1", "signal 11"
};

// Runs a program in folder with its stdout and stderr in log, and the environment changed by
// changes. Throws std::runtime_error when it can't be started.
Finished run_program(const std::vector<std::string>& command, const std::string& folder,
                     const std::vector<std::pair<std::string, std::string>>& changes, const std::string& log);

// The lines of a log that signoff takes to make its results worthless; a failed measure is not among them
std::vector<std::string> log_errors(const std::string& text);
// The number of the one line "name = NUMBER" that the deck printed. Throws std::runtime_error
// naming the log when there is no such line, more than one, or no number on it.
double printed_value(const std::string& text, const std::string& name, const std::string& log);

}  // namespace acs::sim
