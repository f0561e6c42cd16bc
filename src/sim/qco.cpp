// npn13G2 qco setting
#include "sim/qco.hpp"

#include "text/text.hpp"

#include <algorithm>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace acs::sim {

namespace {

std::vector<std::string> split(const std::string& line)
{
    std::istringstream splitter(line);
    std::vector<std::string> fields;
    for (std::string field; splitter >> field;)
        fields.push_back(field);
    return fields;
}

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return char(std::tolower(c)); });
    return text;
}

std::vector<std::string> lines_of(const std::string& text)
{
    std::vector<std::string> lines;
    std::istringstream input(text);
    for (std::string line; std::getline(input, line);)
        lines.push_back(line);
    return lines;
}

std::string number_text(double value)
{
    std::ostringstream text;
    text << value;
    return text.str();
}

std::string joined(const std::vector<std::string>& fields)
{
    std::string text;
    for (const auto& field : fields)
        text += (text.empty() ? "" : " ") + field;
    return text;
}

bool is_block_title(const std::string& line)
{
    return line.find("VBIC models") != std::string::npos;
}

// The netlist with continuation lines joined to the line they continue, each with its line number
std::vector<std::pair<int, std::string>> logical_lines(const std::string& netlist)
{
    std::vector<std::pair<int, std::string>> joined;
    int number = 0;
    for (const auto& line : lines_of(netlist)) {
        ++number;
        const auto fields = split(line);
        if (fields.empty() || fields.front()[0] == '*')
            continue;
        if (fields.front()[0] == '+' && !joined.empty())
            joined.back().second += " " + line.substr(line.find('+') + 1);
        else
            joined.emplace_back(number, line);
    }
    return joined;
}

// The subcircuit an X line places: its last field that is no parameter
std::string placed_subcircuit(const std::vector<std::string>& fields)
{
    for (std::size_t index = fields.size(); index-- > 1;)
        if (fields[index].find('=') == std::string::npos)
            return index > 1 ? lower(fields[index]) : "";
    return "";
}

struct Subcircuit {
    std::vector<std::string> placed;
};

int count_in(const std::map<std::string, Subcircuit>& subcircuits, const std::string& name, std::set<std::string>& open,
             const std::string& origin)
{
    if (open.count(name))
        throw std::runtime_error(origin + ": subcircuit " + name + " places itself through its hierarchy");
    open.insert(name);
    int count = 0;
    for (const auto& placed : subcircuits.at(name).placed) {
        if (placed == "npn13g2")
            ++count;
        else if (subcircuits.count(placed))
            count += count_in(subcircuits, placed, open, origin);
    }
    open.erase(name);
    return count;
}

}  // namespace

std::string qco_zero_lines(const std::vector<std::string>& instances)
{
    std::string names;
    for (const auto& instance : instances)
        names += " " + instance;
    return "foreach npn" + names + "\n  altermod $npn:npn13g2_nx_vbic qco = 0\nend\n";
}

std::vector<QcoValue> read_qco_table(const std::string& text, const std::string& log)
{
    const auto lines = lines_of(text);
    std::vector<QcoValue> values;
    int blocks = 0;
    for (std::size_t index = 0; index < lines.size(); ++index) {
        if (!is_block_title(lines[index]))
            continue;
        ++blocks;
        const std::string where = log + ":" + std::to_string(index + 1) + ": qco block " + std::to_string(blocks);

        // Find the model row, then the qco row, past blank lines only
        std::vector<std::vector<std::string>> rows;
        std::size_t next = index + 1;
        while (rows.size() < 2 && next < lines.size()) {
            const auto fields = split(lines[next]);
            if (!fields.empty()) {
                if (is_block_title(lines[next]))
                    break;
                rows.push_back(fields);
            }
            ++next;
        }
        if (rows.size() < 2)
            throw std::runtime_error(where + " is cut short: it needs a model row and a qco row");
        const auto& models = rows[0];
        const auto& qcos = rows[1];
        if (models.front() != "model" || models.size() < 2)
            throw std::runtime_error(where + ": expected a row 'model NAME ...', found '" + joined(models) + "'");
        if (qcos.front() != "qco")
            throw std::runtime_error(where + ": expected a row 'qco VALUE ...' after the model row, found '" + joined(qcos) + "'");

        // Pair each model with its value
        if (qcos.size() != models.size())
            throw std::runtime_error(where + " names " + std::to_string(models.size() - 1) + " models and holds " +
                                     std::to_string(qcos.size() - 1) + " qco values");
        for (std::size_t column = 1; column < models.size(); ++column) {
            QcoValue value{models[column], 0};
            if (!text::parse_number(qcos[column], value.qco))
                throw std::runtime_error(where + ": qco '" + qcos[column] + "' of " + models[column] + " is not a number");
            values.push_back(value);
        }
        index = next - 1;
    }
    if (values.empty())
        throw std::runtime_error(log + ": no qco table; the deck must print `showmod q : qco` after its transient");
    return values;
}

int count_npn13g2(const std::string& netlist, const std::string& top, const std::string& origin)
{
    std::map<std::string, Subcircuit> subcircuits;
    std::string current;
    int opened = 0;
    for (const auto& [number, line] : logical_lines(netlist)) {
        const auto fields = split(line);
        const std::string first = lower(fields.front());
        const std::string where = origin + ":" + std::to_string(number);

        // Open and close subcircuits
        if (first == ".subckt") {
            if (!current.empty())
                throw std::runtime_error(where + ": .subckt inside " + current + ", which is not closed");
            if (fields.size() < 2)
                throw std::runtime_error(where + ": .subckt with no name");
            current = lower(fields[1]);
            if (subcircuits.count(current))
                throw std::runtime_error(where + ": subcircuit " + current + " is defined twice");
            subcircuits[current];
            opened = number;
            continue;
        }
        if (first == ".ends") {
            if (current.empty())
                throw std::runtime_error(where + ": .ends outside a subcircuit");
            current.clear();
            continue;
        }

        // Note each placed subcircuit
        if (first[0] == 'x' && !current.empty()) {
            const std::string placed = placed_subcircuit(fields);
            if (placed.empty())
                throw std::runtime_error(where + ": X line with no subcircuit name: " + line);
            subcircuits[current].placed.push_back(placed);
        }
    }
    if (!current.empty())
        throw std::runtime_error(origin + ":" + std::to_string(opened) + ": subcircuit " + current + " is not closed");
    if (!subcircuits.count(lower(top)))
        throw std::runtime_error(origin + ": no subcircuit " + top);
    std::set<std::string> open;
    return count_in(subcircuits, lower(top), open, origin);
}

void check_qco(const std::string& text, int instances, const std::string& log)
{
    const auto values = read_qco_table(text, log);
    for (const auto& value : values)
        if (value.qco != 0)
            throw std::runtime_error(log + ": qco of " + value.model + " is " + number_text(value.qco) +
                                     ", where the project's transients take 0; the altermod did not reach it");
    if (static_cast<int>(values.size()) != instances)
        throw std::runtime_error(log + ": the qco table holds " + std::to_string(values.size()) + " values, and the netlist " +
                                 std::to_string(instances) + " npn13G2 instances");
}

}  // namespace acs::sim
