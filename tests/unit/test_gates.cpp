// Gate table and deck tests
#include "harness.hpp"

#include "sim/gates.hpp"

#include <string>
#include <vector>

using namespace acs;

TEST(gate_table_names_the_inverter) {
    const auto& gate = sim::find_gate("mobile_inv");
    CHECK(gate.cell == "acs_mobile_inv_1");
    CHECK(gate.inputs == std::vector<std::string>{"A"});
    CHECK(gate.function({0}) == 1);
    CHECK(gate.function({1}) == 0);
    CHECK_THROWS_WITH(sim::find_gate("mobile_nand"), "the gates are mobile_inv");
    CHECK_THROWS_WITH(sim::find_gate(""), "unknown gate");
}

TEST(gate_table_names_the_xor2_and_the_majority_gate) {
    const auto& xor2 = sim::find_gate("mobile_xor2");
    CHECK(xor2.cell == "acs_mobile_xor2_1");
    CHECK(xor2.ports == "A B Y VGGD VGGL VS VDD VSS");
    CHECK(xor2.function({0, 0}) == 0 && xor2.function({1, 0}) == 1 && xor2.function({0, 1}) == 1 && xor2.function({1, 1}) == 0);
    const auto& nmaj3 = sim::find_gate("mobile_nmaj3");
    CHECK(nmaj3.inputs == (std::vector<std::string>{"A", "B", "C"}));
    CHECK(nmaj3.function({0, 0, 0}) == 1 && nmaj3.function({0, 0, 1}) == 1 && nmaj3.function({1, 0, 1}) == 0);
    CHECK(nmaj3.function({1, 1, 0}) == 0 && nmaj3.function({1, 1, 1}) == 0 && nmaj3.function({0, 1, 0}) == 1);
    CHECK(sim::pattern_text(nmaj3, sim::parse_pattern(nmaj3, "101")) == "A = 1, B = 0, C = 1");
}

TEST(patterns_take_one_bit_an_input) {
    const auto& gate = sim::find_gate("mobile_inv");
    CHECK(sim::parse_pattern(gate, "0") == std::vector<int>{0});
    CHECK(sim::parse_pattern(gate, "1") == std::vector<int>{1});
    CHECK(sim::pattern_text(gate, {1}) == "A = 1");
    for (const char* garbled : {"", "2", "10", "x", " 1", "1 ", "-1", "01"})
        CHECK_THROWS_WITH(sim::parse_pattern(gate, garbled), "one 0 or 1 for each input");
}

TEST(levels_hold_at_their_limits) {
    CHECK(sim::logic_level(sim::kLowestHigh) == 1);
    CHECK(sim::logic_level(sim::kLowestHigh - 1e-4) == -1);
    CHECK(sim::logic_level(sim::kHighestLow) == 0);
    CHECK(sim::logic_level(sim::kHighestLow + 1e-4) == -1);
    CHECK(sim::logic_level(-0.05) == 0);
    CHECK(sim::logic_level(1.1) == 1);
}

TEST(sweep_deck_holds_the_pattern_and_bias) {
    const auto& gate = sim::find_gate("mobile_inv");
    const std::string deck = sim::sweep_deck(gate, {1}, -0.1, 0.005, 0.02);
    CHECK(deck.find("XDUT A Y VGGD VGGL VS VDD 0 acs_mobile_inv_1\n") != std::string::npos);
    CHECK(deck.find("VA A 0 1\n") != std::string::npos);
    CHECK(deck.find("VGGD VGGD 0 1.6\n") != std::string::npos);
    CHECK(deck.find("VGGL VGGL 0 1.6\n") != std::string::npos);
    CHECK(deck.find("dc VY -0.1 1 0.005 VVS 0 1 0.02\n") != std::string::npos);
    CHECK(deck.find("let load = -i(VVS) - i(VGGL)\n") != std::string::npos);
    CHECK(deck.find("alter VVS dc = 1\ndc VY -0.1 1 0.005\nlet driver = -i(VVS) - i(VY) - i(VGGL)\n") != std::string::npos);
    CHECK(deck.find("wrdata loadline_load.txt vs_level load") != std::string::npos);
    CHECK(deck.find("wrdata loadline_driver.txt driver") != std::string::npos);
    CHECK(sim::sweep_deck(gate, {0}, -0.1, 0.005, 0.02).find("VA A 0 0\n") != std::string::npos);
}

TEST(transient_deck_reads_two_ns_after_the_edge) {
    const auto& gate = sim::find_gate("mobile_inv");
    const std::string deck = sim::transient_deck(gate, {0}, 0.3e-9);
    CHECK(deck.find("VVS VS 0 PULSE(0 1 1e-10 3e-10 3e-10 2.5e-09 20n)") != std::string::npos);
    CHECK(deck.find("meas tran found_y find v(y) at=2.4e-09") != std::string::npos);
    CHECK(deck.find("tran 1p 2.9e-09 0 1e-11") != std::string::npos);
    CHECK(deck.find("echo \"y_read = $&found_y\"") != std::string::npos);
}

TEST(transient_deck_sets_qco_before_the_transient_and_lists_it_after) {
    const auto& gate = sim::find_gate("mobile_inv");
    CHECK(gate.npn13g2 == (std::vector<std::string>{"xq1l", "xq1d"}));
    const std::string deck = sim::transient_deck(gate, {1}, 0.5e-9);
    const auto set = deck.find("foreach npn xdut.xq1l xdut.xq1d\n  altermod $npn:npn13g2_nx_vbic qco = 0\nend\n");
    const auto transient = deck.find("\ntran ");
    const auto listed = deck.find("\nshowmod q : qco\n");
    CHECK(set != std::string::npos);
    CHECK(transient != std::string::npos);
    CHECK(listed != std::string::npos);
    CHECK(set < transient && transient < listed);
    CHECK(deck.find("showmod", listed + 2) == std::string::npos);
}
