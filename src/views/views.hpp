// Cell views
#pragma once

#include <string>

#include "cells/ndr.hpp"

namespace acs::views {

// Each writes through a temporary file and a rename, so a failure leaves nothing behind
void write_cdl(const cells::Circuit& circuit, const std::string& path, const std::string& generator);
void write_lef(const cells::Cell& cell, const std::string& path, const std::string& generator);
void write_verilog(const cells::Circuit& circuit, const std::string& path, const std::string& generator);
// Per-layer polygon count and area of the top cell's own shapes, for the read-back test
void write_report(const cells::Cell& cell, const std::string& path);

void write_text(const std::string& path, const std::string& text);

}  // namespace acs::views
