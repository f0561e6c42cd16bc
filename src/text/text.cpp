// Text files and numbers
#include "text/text.hpp"

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace acs::text {

std::string read_file(const std::string& path)
{
    if (!std::filesystem::is_regular_file(path))
        throw std::runtime_error(path + ": no such file");
    std::ifstream file(path, std::ios::binary);
    std::ostringstream content;
    content << file.rdbuf();
    if (!file)
        throw std::runtime_error("cannot read " + path);
    return content.str();
}

bool parse_number(const std::string& field, double& value)
{
    static const std::regex number(R"([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)");
    if (!std::regex_match(field, number))
        return false;
    value = std::strtod(field.c_str(), nullptr);
    return std::isfinite(value);
}

}  // namespace acs::text
