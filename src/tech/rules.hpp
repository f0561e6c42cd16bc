// Layout rule table
#pragma once

#include <map>
#include <string>

#include "geom/geometry.hpp"

namespace acs::tech {

struct Rule {
    std::string name;      // as the layout rules name it, e.g. "Act.b"
    geom::Coord value;     // nm, on the manufacturing grid (nm² for an area rule)
    std::string section;   // layout rules section, e.g. "5.5"
    bool area = false;     // written in the table as VALUE_UM2 with the suffix "um2", e.g. "0.144um2"
};

class RuleTable {
public:
    // One rule a line: NAME VALUE_UM SECTION; '#' starts a comment. Throws std::runtime_error naming
    // the file and line on a garbled line, a duplicate name, or a value off the 0.005 um grid
    // (for an area rule, off the 0.005 x 0.005 um2 grid).
    static RuleTable parse(const std::string& text, const std::string& origin);
    // As parse, and throws as well for a folder or a table with no rule
    static RuleTable load(const std::string& path);

    // Throws std::runtime_error naming the rule when it is not in the table
    const Rule& rule(const std::string& name) const;
    geom::Coord operator[](const std::string& name) const { return rule(name).value; }
    bool has(const std::string& name) const { return rules_.count(name) != 0; }
    std::size_t size() const { return rules_.size(); }

private:
    std::map<std::string, Rule> rules_;
};

}  // namespace acs::tech
