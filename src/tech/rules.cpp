// Layout rule table
#include "tech/rules.hpp"

#include <cctype>
#include <cerrno>
#include <climits>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace acs::tech {

namespace {

const std::string kAreaSuffix = "um2";

[[noreturn]] void fail(const std::string& origin, int line, const std::string& message) {
    throw std::runtime_error(origin + ":" + std::to_string(line) + ": " + message);
}

bool all_digits(const std::string& text) {
    if (text.empty())
        return false;
    for (char c : text)
        if (!std::isdigit(static_cast<unsigned char>(c)))
            return false;
    return true;
}

// Sections are dotted numbers such as 5.5 or 6.1
bool valid_section(const std::string& text) {
    std::size_t start = 0;
    while (true) {
        std::size_t dot = text.find('.', start);
        if (!all_digits(text.substr(start, dot - start)))
            return false;
        if (dot == std::string::npos)
            return true;
        start = dot + 1;
    }
}

// Read a value exactly, naming the file and line when it is no plain decimal
long long parse_value(const std::string& text, int scale, const std::string& grid, const std::string& origin,
                      int line) {
    std::int64_t units = 0;
    switch (geom::parse_decimal(text, scale, units)) {
    case geom::Decimal::Ok: return units;
    case geom::Decimal::NotANumber: fail(origin, line, "value '" + text + "' is not a number");
    case geom::Decimal::Negative: fail(origin, line, "value '" + text + "' is negative");
    case geom::Decimal::TooFine: fail(origin, line, "value '" + text + "' is off the " + grid + " grid");
    case geom::Decimal::TooLarge: break;
    }
    fail(origin, line, "value '" + text + "' is too large");
}

}  // namespace

// Table parsing

RuleTable RuleTable::parse(const std::string& text, const std::string& origin) {
    RuleTable table;
    std::map<std::string, int> first_line;
    std::istringstream input(text);
    std::string content;
    int line = 0;

    while (std::getline(input, content)) {
        ++line;

        // Drop comments and split into fields
        std::size_t hash = content.find('#');
        if (hash != std::string::npos)
            content.erase(hash);
        std::istringstream splitter(content);
        std::vector<std::string> fields;
        for (std::string field; splitter >> field;)
            fields.push_back(field);
        if (fields.empty())
            continue;
        if (fields.size() != 3)
            fail(origin, line, "expected NAME VALUE_UM SECTION, found " + std::to_string(fields.size()) +
                                   " field" + (fields.size() == 1 ? "" : "s"));

        Rule rule;
        rule.name = fields[0];
        rule.section = fields[2];
        std::string value = fields[1];

        // Recognize an area value by its unit
        if (value.size() > kAreaSuffix.size() &&
            value.compare(value.size() - kAreaSuffix.size(), kAreaSuffix.size(), kAreaSuffix) == 0) {
            rule.area = true;
            value.erase(value.size() - kAreaSuffix.size());
        }

        // Convert to nm or nm² and check the grid
        std::string grid = rule.area ? "0.005 x 0.005 um2" : "0.005 um";
        long long amount = parse_value(value, rule.area ? 6 : 3, grid, origin, line);
        long long step = rule.area ? geom::Area(geom::kGrid) * geom::kGrid : geom::kGrid;
        if (amount % step != 0)
            fail(origin, line, "value '" + fields[1] + "' of " + rule.name + " is off the " + grid + " grid");
        if (amount > INT_MAX)
            fail(origin, line, "value '" + fields[1] + "' of " + rule.name + " is too large");
        rule.value = geom::Coord(amount);

        if (!valid_section(rule.section))
            fail(origin, line, "section '" + rule.section + "' of " + rule.name + " is not a section number");

        // Reject a second definition
        auto [previous, inserted] = first_line.emplace(rule.name, line);
        if (!inserted)
            fail(origin, line, "duplicate rule " + rule.name + " (first defined on line " +
                                   std::to_string(previous->second) + ")");
        table.rules_.emplace(rule.name, rule);
    }
    return table;
}

RuleTable RuleTable::load(const std::string& path) {
    if (std::filesystem::is_directory(path))
        throw std::runtime_error(path + ": cannot read rule table: it is a folder");
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot read rule table: " + std::strerror(errno));
    std::ostringstream text;
    text << file.rdbuf();
    if (file.bad())
        throw std::runtime_error(path + ": cannot read rule table: " + std::strerror(errno));
    RuleTable table = parse(text.str(), path);
    if (table.size() == 0)
        throw std::runtime_error(path + ": the rule table holds no rules");
    return table;
}

// Rule lookup

const Rule& RuleTable::rule(const std::string& name) const {
    auto found = rules_.find(name);
    if (found == rules_.end())
        throw std::runtime_error("layout rule " + name + " is not in the rule table");
    return found->second;
}

}  // namespace acs::tech
