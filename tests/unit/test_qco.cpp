// npn13G2 qco setting tests
#include "harness.hpp"

#include "sim/qco.hpp"

#include <string>

using namespace acs;

namespace {

// Blocks as ngspice 45 prints `showmod q : qco`, three models a block
std::string block(const std::string& models, const std::string& values)
{
    return " VBIC models (Vertical Bipolar Inter-Company Model)\n      model " + models + "\n\n        qco " + values + "\n\n";
}

const std::string kPair = block("xdut.xq1d:npn13g2_nx_ xdut.xq1l:npn13g2_nx_", "                    0                     0");

const std::string kThreeBlocks =
    "No. of Data Rows : 59\n" +
    block("xd.xq1dright:npn13g2_ xd.xq1left:npn13g2_nx xc.xq1dright:npn13g2_", "0 0 0") +
    block("xc.xq1left:npn13g2_nx xb.xq1dright:npn13g2_ xb.xq1left:npn13g2_nx", "0 0 0") +
    block("xa.xq1dright:npn13g2_ xa.xq1left:npn13g2_nx", "0 0") + "Note: Simulation executed from .control section\n";

const std::string kInverter = "* Extracted\n"
                              ".subckt acs_mobile_inv_1 A Y VGGD VGGL VS VDD VSS\n"
                              "X0 bl VS Y VSS sg13_lv_nmos ad=61.5f pd=0.71u\n"
                              "+ as=0.102p ps=1.28u w=0.3u l=0.13u\n"
                              "XQ1L VS bl Y VSS npn13g2 nx=1\n"
                              "* XQ9 VS bl Y VSS npn13g2 nx=1\n"
                              "XQ1D Y bd VSS VSS\n"
                              "+ npn13G2 nx=1\n"
                              ".ends acs_mobile_inv_1\n";

}  // namespace

TEST(qco_lines_name_each_instance) {
    CHECK(sim::qco_zero_lines({"xdut.xq1l", "xdut.xq1d"}) ==
          "foreach npn xdut.xq1l xdut.xq1d\n  altermod $npn:npn13g2_nx_vbic qco = 0\nend\n");
}

TEST(qco_table_of_one_block) {
    const auto values = sim::read_qco_table("Circuit: x\n" + kPair, "ngspice.log");
    CHECK(values.size() == 2);
    if (values.size() == 2) {
        CHECK(values[0].model == "xdut.xq1d:npn13g2_nx_");
        CHECK(values[1].model == "xdut.xq1l:npn13g2_nx_");
        CHECK(values[0].qco == 0 && values[1].qco == 0);
    }
    sim::check_qco(kPair, 2, "ngspice.log");
}

TEST(qco_table_over_several_blocks) {
    const auto values = sim::read_qco_table(kThreeBlocks, "ngspice.log");
    CHECK(values.size() == 8);
    if (values.size() == 8) {
        CHECK(values[3].model == "xc.xq1left:npn13g2_nx");
        CHECK(values[7].model == "xa.xq1left:npn13g2_nx");
    }
    sim::check_qco(kThreeBlocks, 8, "ngspice.log");
}

TEST(qco_table_missing) {
    CHECK_THROWS_WITH(sim::read_qco_table("Circuit: x\nNo. of Data Rows : 59\n", "ngspice.log"),
                      "ngspice.log: no qco table; the deck must print `showmod q : qco` after its transient");
    CHECK_THROWS_WITH(sim::check_qco("", 2, "ngspice.log"), "no qco table");
}

TEST(qco_table_garbled) {
    const std::string title = " VBIC models (Vertical Bipolar Inter-Company Model)\n";
    CHECK_THROWS_WITH(sim::read_qco_table(title, "ngspice.log"), "ngspice.log:1: qco block 1 is cut short");
    CHECK_THROWS_WITH(sim::read_qco_table(title + "      model xdut.xq1d:npn13g2_nx_\n\n", "ngspice.log"), "is cut short");
    CHECK_THROWS_WITH(sim::read_qco_table(title + "      model a b\n        qco 0 0x\n", "ngspice.log"),
                      "qco block 1: qco '0x' of b is not a number");
    CHECK_THROWS_WITH(sim::read_qco_table(title + "      model a b\n        qco 0\n", "ngspice.log"),
                      "qco block 1 names 2 models and holds 1 qco values");
    CHECK_THROWS_WITH(sim::read_qco_table(title + "      model a\n        qco 0 0\n", "ngspice.log"),
                      "names 1 models and holds 2 qco values");
    CHECK_THROWS_WITH(sim::read_qco_table(title + "      model a b\n        is 0 0\n", "ngspice.log"),
                      "expected a row 'qco VALUE ...' after the model row, found 'is 0 0'");
    CHECK_THROWS_WITH(sim::read_qco_table(title + "      qco 0 0\n        model a b\n", "ngspice.log"),
                      "expected a row 'model NAME ...', found 'qco 0 0'");
    CHECK_THROWS_WITH(sim::read_qco_table(title + "      model\n        qco\n", "ngspice.log"), "expected a row 'model NAME ...'");

    // A later block that is cut off by the next title fails, though the first one read
    CHECK_THROWS_WITH(sim::read_qco_table(kPair + title + "      model c\n" + kPair, "ngspice.log"), "qco block 2 is cut short");
}

TEST(qco_nonzero_value_fails_first_or_last) {
    const std::string first = block("xdut.xq1d:npn13g2_nx_ xdut.xq1l:npn13g2_nx_", "1e-18 0");
    const std::string last = block("xdut.xq1d:npn13g2_nx_ xdut.xq1l:npn13g2_nx_", "0 1e-18");
    CHECK_THROWS_WITH(sim::check_qco(first, 2, "ngspice.log"),
                      "ngspice.log: qco of xdut.xq1d:npn13g2_nx_ is 1e-18, where the project's transients take 0");
    CHECK_THROWS_WITH(sim::check_qco(last, 2, "ngspice.log"), "qco of xdut.xq1l:npn13g2_nx_ is 1e-18");
    CHECK_THROWS_WITH(sim::check_qco(kPair + block("xa.xq1l:npn13g2_nx_vb", "-1e-30"), 3, "ngspice.log"),
                      "qco of xa.xq1l:npn13g2_nx_vb is -1e-30");
}

TEST(qco_count_one_over_and_one_under) {
    CHECK_THROWS_WITH(sim::check_qco(kPair, 1, "ngspice.log"),
                      "ngspice.log: the qco table holds 2 values, and the netlist 1 npn13G2 instances");
    CHECK_THROWS_WITH(sim::check_qco(kPair, 3, "ngspice.log"), "the qco table holds 2 values, and the netlist 3 npn13G2");
    CHECK_THROWS_WITH(sim::check_qco(kThreeBlocks, 7, "ngspice.log"), "holds 8 values, and the netlist 7");
    CHECK_THROWS_WITH(sim::check_qco(kThreeBlocks, 9, "ngspice.log"), "holds 8 values, and the netlist 9");
}

TEST(npn13g2_count_of_a_flat_cell) {
    CHECK(sim::count_npn13g2(kInverter, "acs_mobile_inv_1", "inv.spice") == 2);
    CHECK(sim::count_npn13g2(kInverter, "ACS_MOBILE_INV_1", "inv.spice") == 2);
}

TEST(npn13g2_count_through_the_hierarchy) {
    const std::string netlist = ".subckt pair c b e\nxq1 c b e 0 npn13g2 nx=1\nxq2 c b e 0 npn13g2\n.ends\n"
                                ".subckt quad c b\nxa c b 0 pair\nxb c b 0 pair\nxm c b 0 0 sg13_lv_nmos w=1u l=0.13u\n.ends quad\n"
                                ".subckt top c b\nxq c b quad\nxs c b 0 0 npn13g2\n.ends top\n"
                                "xtop c b top\n";
    CHECK(sim::count_npn13g2(netlist, "pair", "n.spice") == 2);
    CHECK(sim::count_npn13g2(netlist, "quad", "n.spice") == 4);
    CHECK(sim::count_npn13g2(netlist, "top", "n.spice") == 5);
}

TEST(npn13g2_count_of_a_garbled_netlist) {
    CHECK_THROWS_WITH(sim::count_npn13g2(kInverter, "acs_mobile_inv_2", "inv.spice"), "inv.spice: no subcircuit acs_mobile_inv_2");
    CHECK_THROWS_WITH(sim::count_npn13g2("", "acs_mobile_inv_1", "inv.spice"), "inv.spice: no subcircuit");
    CHECK_THROWS_WITH(sim::count_npn13g2(".subckt a x\nxq x x x 0 npn13g2\n", "a", "n.spice"), "n.spice:1: subcircuit a is not closed");
    CHECK_THROWS_WITH(sim::count_npn13g2(".subckt a x\n.subckt b x\n.ends\n.ends\n", "a", "n.spice"), "n.spice:2: .subckt inside a");
    CHECK_THROWS_WITH(sim::count_npn13g2(".subckt a x\n.ends\n.ends\n", "a", "n.spice"), "n.spice:3: .ends outside a subcircuit");
    CHECK_THROWS_WITH(sim::count_npn13g2(".subckt a x\nxq nx=1\n.ends\n", "a", "n.spice"), "n.spice:2: X line with no subcircuit name");
    CHECK_THROWS_WITH(sim::count_npn13g2(".subckt a x\nxq\n.ends\n", "a", "n.spice"), "X line with no subcircuit name");
    CHECK_THROWS_WITH(sim::count_npn13g2(".subckt a x\n.ends\n.subckt A y\n.ends\n", "a", "n.spice"), "subcircuit a is defined twice");
    CHECK_THROWS_WITH(sim::count_npn13g2(".subckt a x\nxb x b\n.ends\n.subckt b x\nxa x a\n.ends\n", "a", "n.spice"),
                      "places itself");
}
