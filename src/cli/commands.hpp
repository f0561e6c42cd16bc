// Simulation commands
#pragma once

#include <string>

namespace acs::cli {

// Each takes the whole command line and returns the exit code; errors are thrown
int run_iv(int argc, char** argv);
int run_loadline(int argc, char** argv);
int run_cell(int argc, char** argv);

// Draws the gate's cell into build/gds and its views into build/cells, as make does
void draw_gate(const std::string& kind);

}  // namespace acs::cli
