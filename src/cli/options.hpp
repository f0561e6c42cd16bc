// Command-line options
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace acs::cli {

// A mistake in the command line; main prints the usage after it
struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Options {
    std::map<std::string, std::string> values;
    std::vector<std::string> words;
};

// Reads "--key value" pairs from argv[first] on, taking only the known keys, and the other words
Options parse(int argc, char** argv, int first, const std::vector<std::string>& known);
std::string value(const Options& options, const std::string& key, const std::string& fallback);

}  // namespace acs::cli
