// Cell views
#pragma once

#include <functional>
#include <string>
#include <utility>
#include <vector>

#include "cells/ndr.hpp"

namespace acs::views {

std::string cdl_text(const cells::Circuit& circuit, const std::string& generator);
std::string lef_text(const cells::Cell& cell, const std::string& generator);
// Ports only, after a comment line that says why the module holds no logic
std::string verilog_text(const cells::Circuit& circuit, const std::string& generator,
                         const std::string& note = "The cell has no logic function: it is an analogue element, so the module only declares its ports.");
// Clock-phase model of a MOBILE gate: the output takes the function of the inputs as VS rises,
// returns to 0 as VS falls, and goes to X when an input moves while VS is high or when VS stays
// high past the retention time
std::string mobile_verilog_text(const cells::Circuit& circuit, const std::string& generator, const std::string& function,
                                double retention_ns);
// Per-layer polygon count and area of the top cell's own shapes, for the read-back test
std::string report_text(const cells::Cell& cell, const std::string& generator);

// Writes the file anew, or throws and removes what it began
void write_text(const std::string& path, const std::string& text);

// Files written as one set. Each is written to PATH.part, and commit puts them in place only once
// all are written, moving each earlier file aside to PATH.old.part until the whole set is in place.
// A failure at any step leaves the earlier set whole, and the temporaries are removed when the set
// goes out of scope. Two runs that write the same files at once are not guarded against.
class FileSet {
public:
    FileSet() = default;
    FileSet(const FileSet&) = delete;
    FileSet& operator=(const FileSet&) = delete;
    ~FileSet();

    void stage(const std::string& path, const std::function<void(const std::string& temporary)>& write);
    void stage_text(const std::string& path, const std::string& text);
    // Refuses a folder in a target's place before anything moves
    void commit();

private:
    std::vector<std::pair<std::string, std::string>> staged_;   // target, temporary
};

}  // namespace acs::views
