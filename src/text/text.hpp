// Text files and numbers
#pragma once

#include <string>

namespace acs::text {

// The whole file. Throws std::runtime_error for a path that is no regular file, or can't be read.
std::string read_file(const std::string& path);

// A plain decimal with an optional exponent, such as -2.0e-06. Hex, inf, nan, a unit or a space
// is refused, as is a value past the range of a double.
bool parse_number(const std::string& field, double& value);

}  // namespace acs::text
