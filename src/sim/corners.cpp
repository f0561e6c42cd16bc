// Transistor-level corners
#include "sim/corners.hpp"

#include "text/text.hpp"

#include <cmath>
#include <cstdlib>
#include <map>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>

namespace acs::sim {

namespace {

const std::set<std::string> kProcesses{"tt", "ss", "ff", "sf", "fs"};
const std::set<std::string> kPassives{"typ", "bcs", "wcs"};

[[noreturn]] void fail(const std::string& origin, int line, const std::string& message)
{
    throw std::runtime_error(origin + ":" + std::to_string(line) + ": " + message);
}

std::string number_text(double value)
{
    std::ostringstream text;
    text.precision(10);
    text << value;
    return text.str();
}

struct Table {
    int line = 0;
    std::map<std::string, int> lines;
    std::map<std::string, std::string> strings;
    std::map<std::string, double> numbers;
};

// Check one [[corner]] table and fill in the defaults
Corner make_corner(const Table& table, const std::string& origin)
{
    Corner corner;
    const std::string where = "the [[corner]] of line " + std::to_string(table.line);
    auto text = [&](const std::string& key, std::string& field, bool required) {
        auto found = table.strings.find(key);
        if (found != table.strings.end())
            field = found->second;
        else if (required)
            fail(origin, table.line, where + " has no " + key + " = \"...\"");
    };
    auto number = [&](const std::string& key, double& field) {
        auto found = table.numbers.find(key);
        if (found == table.numbers.end())
            fail(origin, table.line, where + " has no " + key + " = NUMBER");
        field = found->second;
    };
    text("name", corner.name, true);
    text("process", corner.process, true);
    number("vdd", corner.vdd);
    number("temp", corner.temp);
    text("res", corner.res, false);
    text("cap", corner.cap, false);
    text("hbt", corner.hbt, false);

    static const std::regex name(R"(\w[\w.+-]*)");
    if (!std::regex_match(corner.name, name))
        fail(origin, table.line, where + ": name \"" + corner.name + "\" is not letters, digits and _ . + -");
    if (!kProcesses.count(corner.process))
        fail(origin, table.line, "corner " + corner.name + ": process is one of tt, ss, ff, sf, fs");
    for (const auto& [part, value] : {std::pair<std::string, std::string>{"res", corner.res}, {"cap", corner.cap}, {"hbt", corner.hbt}})
        if (!kPassives.count(value))
            fail(origin, table.line, "corner " + corner.name + ": " + part + " is one of typ, bcs, wcs");
    if (!(corner.vdd > 0))
        fail(origin, table.line, "corner " + corner.name + ": vdd must be above 0 V");
    return corner;
}

}  // namespace

std::string Corner::summary() const
{
    return process + ", " + number_text(vdd) + " V, " + number_text(temp) + " C";
}

std::vector<Corner> parse_corners(const std::string& text, const std::string& origin)
{
    static const std::regex header(R"(\[\[corner\]\]\s*(#.*)?)");
    static const std::regex quoted(R"re(([A-Za-z_][\w-]*)\s*=\s*"([^"\\]*)"\s*(#.*)?)re");
    static const std::regex numeric(R"(([A-Za-z_][\w-]*)\s*=\s*([-+]?\d+(\.\d+)?([eE][-+]?\d+)?)\s*(#.*)?)");
    static const std::set<std::string> corner_strings{"name", "process", "res", "cap", "hbt"};
    static const std::set<std::string> corner_numbers{"vdd", "temp"};

    std::vector<Table> tables;
    Table top;
    std::istringstream input(text);
    std::string content;
    int line = 0;

    while (std::getline(input, content)) {
        ++line;

        // Trim, and pass over blank lines and comments
        const auto first = content.find_first_not_of(" \t\r");
        if (first == std::string::npos || content[first] == '#')
            continue;
        content = content.substr(first, content.find_last_not_of(" \t\r") - first + 1);

        // Start a corner
        std::smatch match;
        if (std::regex_match(content, match, header)) {
            tables.push_back(Table{line, {}, {}, {}});
            continue;
        }

        // Read a key into the open table
        Table& table = tables.empty() ? top : tables.back();
        const bool in_corner = !tables.empty();
        const bool is_string = std::regex_match(content, match, quoted);
        if (!is_string && !std::regex_match(content, match, numeric))
            fail(origin, line, "acslice reads only comments, key = \"string\", key = number and [[corner]] here, not '" +
                                   content + "'");
        const std::string key = match[1];
        if (in_corner && !(is_string ? corner_strings : corner_numbers).count(key))
            fail(origin, line, std::string("a corner takes no ") + (is_string ? "string " : "number ") + key);
        if (!table.lines.emplace(key, line).second)
            fail(origin, line, key + " given twice in one table, first on line " + std::to_string(table.lines[key]));
        const double number = is_string ? 0 : std::strtod(match.str(2).c_str(), nullptr);
        if (!std::isfinite(number))
            fail(origin, line, key + " = " + match.str(2) + " is out of range");
        if (is_string)
            table.strings[key] = match[2];
        else
            table.numbers[key] = number;
    }

    // Check the kit and each corner
    auto kit = top.strings.find("kit");
    if (kit != top.strings.end() && kit->second != "ihp-sg13g2")
        fail(origin, top.lines["kit"], "kit " + kit->second + ": acslice simulates on ihp-sg13g2 only");
    std::vector<Corner> corners;
    for (const auto& table : tables) {
        corners.push_back(make_corner(table, origin));
        for (std::size_t earlier = 0; earlier + 1 < corners.size(); ++earlier)
            if (corners[earlier].name == corners.back().name)
                fail(origin, table.line, "corner " + corners.back().name + " given twice");
    }
    if (corners.empty())
        throw std::runtime_error(origin + ": no [[corner]]");
    return corners;
}

std::vector<Corner> read_corners(const std::string& path)
{
    return parse_corners(text::read_file(path), path);
}

}  // namespace acs::sim
