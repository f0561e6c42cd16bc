// MOBILE gates for the load-line and cell commands
#include "sim/gates.hpp"

#include <sstream>
#include <stdexcept>

namespace acs::sim {

namespace {

int inverter(const std::vector<int>& levels)
{
    return levels.at(0) ? 0 : 1;
}

int exclusive_or(const std::vector<int>& levels)
{
    return levels.at(0) != levels.at(1) ? 1 : 0;
}

int inverted_majority(const std::vector<int>& levels)
{
    return levels.at(0) + levels.at(1) + levels.at(2) >= 2 ? 0 : 1;
}

std::string number(double value)
{
    std::ostringstream text;
    text.precision(10);
    text << value;
    return text.str();
}

// Instance and sources shared by both decks; VS and Y are left to the caller
std::string fixture(const Gate& gate, const std::vector<int>& levels)
{
    std::string ports = gate.ports;
    const auto last = ports.rfind(' ');
    std::ostringstream deck;
    deck << "XDUT " << ports.substr(0, last) << " 0 " << gate.cell << "\n";
    for (std::size_t index = 0; index < gate.inputs.size(); ++index)
        deck << "V" << gate.inputs[index] << " " << gate.inputs[index] << " 0 " << (levels[index] ? number(kVsHigh) : "0") << "\n";
    deck << "VGGD VGGD 0 " << number(kVggd) << "\n";
    deck << "VGGL VGGL 0 " << number(kVggl) << "\n";
    deck << "VDD VDD 0 {vdd}\n";
    deck << ".option gmin=1e-12\n";
    return deck.str();
}

}  // namespace

const std::vector<Gate>& gates()
{
    static const std::vector<Gate> known{
        {"mobile_inv", "acs_mobile_inv_1", {"A"}, "A Y VGGD VGGL VS VDD VSS", {"xq1l", "xq1d"}, inverter},
        {"mobile_xor2", "acs_mobile_xor2_1", {"A", "B"}, "A B Y VGGD VGGL VS VDD VSS", {"xq1l", "xq1d"}, exclusive_or},
        {"mobile_nmaj3", "acs_mobile_nmaj3_1", {"A", "B", "C"}, "A B C Y VGGD VGGL VS VDD VSS", {"xq1l", "xq1d"}, inverted_majority},
    };
    return known;
}

const Gate& find_gate(const std::string& kind)
{
    std::string names;
    for (const auto& gate : gates()) {
        if (gate.kind == kind)
            return gate;
        names += (names.empty() ? "" : ", ") + gate.kind;
    }
    throw std::invalid_argument("unknown gate " + kind + "; the gates are " + names);
}

std::vector<int> parse_pattern(const Gate& gate, const std::string& text)
{
    std::string inputs;
    for (const auto& input : gate.inputs)
        inputs += input;
    const std::string expected = "--in takes one 0 or 1 for each input of " + gate.kind + " (" + inputs + "), such as " +
                                 std::string(gate.inputs.size(), '1');
    if (text.size() != gate.inputs.size())
        throw std::invalid_argument("--in " + text + ": " + expected);
    std::vector<int> levels;
    for (char c : text) {
        if (c != '0' && c != '1')
            throw std::invalid_argument("--in " + text + ": " + expected);
        levels.push_back(c - '0');
    }
    return levels;
}

std::string pattern_text(const Gate& gate, const std::vector<int>& levels)
{
    std::string text;
    for (std::size_t index = 0; index < gate.inputs.size(); ++index)
        text += (text.empty() ? "" : ", ") + gate.inputs[index] + " = " + std::to_string(levels.at(index));
    return text;
}

std::string sweep_deck(const Gate& gate, const std::vector<int>& levels, double y_floor, double y_step, double vs_step)
{
    std::ostringstream deck;
    deck << fixture(gate, levels);
    deck << "VY Y 0 0\nVVS VS 0 0\n\n.control\nset num_threads=1\n\n";

    // The load's base current enters by VGGL and leaves by both VS and Y, so the load gives Y what
    // VS and VGGL give it, and the driver side takes what Y, VS and VGGL give the cell
    deck << "* Sweep the load family, Y inner and VS outer\n";
    deck << "dc VY " << number(y_floor) << " " << number(kVsHigh) << " " << number(y_step) << " VVS 0 " << number(kVsHigh) << " " << number(vs_step) << "\n";
    deck << "let load = -i(VVS) - i(VGGL)\nlet vs_level = v(VS)\nwrdata loadline_load.txt vs_level load\n\n";

    // With VS at 0 the load's npn13G2 has its base-collector junction forward, and its parasitic
    // substrate transistor takes about 6 nA from the load's base to VSS. A driver sweep there
    // counts that current as the driver's, which moved the final Y at typ down by 0.15 V, since the
    // gate's net current near its stable point is a few nanoamperes. At the VS high level the
    // substrate current is about 1 pA, and the driver side does not depend on VS.
    deck << "* Sweep the driver side with VS at its high level\n";
    deck << "alter VVS dc = " << number(kVsHigh) << "\n";
    deck << "dc VY " << number(y_floor) << " " << number(kVsHigh) << " " << number(y_step) << "\n";
    deck << "let driver = -i(VVS) - i(VY) - i(VGGL)\nwrdata loadline_driver.txt driver\n";
    deck << ".endc\n\n.end\n";
    return deck.str();
}

std::string transient_deck(const Gate& gate, const std::vector<int>& levels, double edge)
{
    const double start = 0.1e-9;
    const double read = start + edge + 2e-9;
    std::ostringstream deck;
    deck << fixture(gate, levels);
    deck << "VVS VS 0 PULSE(0 " << number(kVsHigh) << " " << number(start) << " " << number(edge) << " " << number(edge) << " "
         << number(read + 0.5e-9 - start - edge) << " 20n)\n";
    deck << "CY Y 0 2f\n\n.control\nset num_threads=1\n\n";
    deck << "* The kit's npn13G2 settles to its own DC point in a transient only with qco = 0, so the\n"
            "* project sets it on every instance. With it, halving the 10 ps maximum step moves y_read by\n"
            "* less than 10 mV and changes no state.\n";
    deck << "foreach npn";
    for (const auto& instance : gate.npn13g2)
        deck << " xdut." << instance;
    deck << "\n  altermod $npn:npn13g2_nx_vbic qco = 0\nend\n";
    deck << "tran 1p " << number(read + 0.5e-9) << " 0 " << number(kMaxStep) << "\n";
    deck << "meas tran found_y find v(y) at=" << number(read) << "\n";
    deck << "echo \"y_read = $&found_y\"\n";
    deck << "wrdata cell_wave.txt v(VS) v(Y)\n\n";
    deck << "* List qco of every npn13G2 in the circuit for the qco check\n";
    deck << "showmod q : qco\n";
    deck << ".endc\n\n.end\n";
    return deck.str();
}

int logic_level(double volts)
{
    if (volts >= kLowestHigh)
        return 1;
    if (volts <= kHighestLow)
        return 0;
    return -1;
}

}  // namespace acs::sim
