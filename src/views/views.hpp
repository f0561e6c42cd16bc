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
std::string verilog_text(const cells::Circuit& circuit, const std::string& generator);
// Per-layer polygon count and area of the top cell's own shapes, for the read-back test
std::string report_text(const cells::Cell& cell, const std::string& generator);

// Writes the file, or throws and removes what it began
void write_text(const std::string& path, const std::string& text);

// Files written as one set: each is written to PATH.part, and commit renames them into place only
// once all are written. A failed write leaves the earlier set whole, and the temporaries are
// removed when the set goes out of scope.
class FileSet {
public:
    FileSet() = default;
    FileSet(const FileSet&) = delete;
    FileSet& operator=(const FileSet&) = delete;
    ~FileSet();

    void stage(const std::string& path, const std::function<void(const std::string& temporary)>& write);
    void stage_text(const std::string& path, const std::string& text);
    // Checks that no target is a folder, then renames. A rename can still fail after that check if
    // the folder changes meanwhile; the message then names the files already replaced.
    void commit();

private:
    std::vector<std::pair<std::string, std::string>> staged_;   // target, temporary
};

}  // namespace acs::views
