# Four-phase chain figures and PRBS
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import inv_chain  # noqa: E402

DECK = ROOT / "benches" / "inv_chain.sp"
BITS = [1, 0, 1, 1, 0, 1, 0, 1, 1, 0, 1, 1, 1, 1, 0, 1, 1, 0, 0, 0]
PERIODS = [40, 20, 16, 12]
LEVEL_0 = 0.2
LEVEL_1 = 0.6


def expected(bit, stage):
    return bit if stage % 2 else 1 - bit


def chain_log(results, energies=None, periods=PERIODS, wrong=None, done=True, shortest=None):
    """A log as the deck writes it. results maps each period run to the list of its bits read wrong."""
    shortest = min(periods) if shortest is None else shortest
    lines = ["chain periods_s " + " ".join(f"{period * 1e-9:G}" for period in periods),
             "chain bits " + " ".join(str(bit) for bit in BITS),
             f"chain levels {LEVEL_0} {LEVEL_1}",
             f"chain shortest_s {shortest * 1e-9:G}"]
    for period, bad in results.items():
        lines.append(f"chain: running the PRBS at a {period:g} ns period")
        for index, bit in enumerate(BITS):
            for stage in range(4):
                level = 0.98 if expected(bit, stage) else 0.01
                if index in bad and stage == 2:
                    level = 1.0 - level
                lines.append(f"chain_y             =  {level:e}")
                lines.append(f"chain read period_ns {period:g} bit {index} stage {stage} y {level:g}")
        count = len(bad) if wrong is None else wrong
        lines.append(f"chain wrong period_ns {period:g} bits {count}")
        for stage in range(4):
            for source in inv_chain.SOURCES:
                joules = (energies or {}).get((period, stage, source), 1e-13)
                lines.append(f"chain energy period_ns {period:g} stage {stage} source {source} joules {joules:g}")
    if done:
        lines.append("chain done")
    return lines


def figures_of(lines):
    found, notes = inv_chain.figures(inv_chain.parse(lines))
    return dict(found), notes


def replaced(lines, old, new):
    assert old in lines, old
    return [new if line == old else line for line in lines]


def test_prbs7_sequence():
    print("checking the PRBS7 generator against its polynomial and seed", flush=True)
    assert inv_chain.prbs7() == BITS
    assert inv_chain.prbs7(0x7F, 9) == [1, 1, 1, 1, 1, 1, 1, 0, 0]
    sequence = inv_chain.prbs7(0x7F, 254)
    assert sequence[:127] == sequence[127:]
    assert sum(sequence[:127]) == 64
    windows = {tuple(sequence[start:start + 7]) for start in range(127)}
    assert len(windows) == 127 and (0,) * 7 not in windows
    with pytest.raises(ValueError):
        inv_chain.prbs7(0)


def test_deck_carries_the_generated_source():
    print(f"checking the input source and bits of {DECK}", flush=True)
    text = DECK.read_text()
    for line in inv_chain.source_lines(BITS):
        assert line + "\n" in text, line
    assert inv_chain.compose_line(BITS) + "\n" in text
    assert "set periods = ( 20n 16n 12n 10n 8n 6n 4n )\n" in text


def test_every_period_passes():
    found, notes = figures_of(chain_log({period: [] for period in PERIODS}))
    assert found["period_ns"] == 12
    assert [found[f"wrong_bits_{period}ns"] for period in PERIODS] == [0, 0, 0, 0]
    assert found["energy_vs_fj"] == pytest.approx(1e-13 / 20 * 1e15)
    assert "shorter one may too" in notes[0]


def test_failing_middle_gives_the_last_passing_period():
    found, _ = figures_of(chain_log({40: [], 20: [], 16: [5, 6]}))
    assert found["period_ns"] == 20
    assert found["wrong_bits_16ns"] == 2
    assert "wrong_bits_12ns" not in found


def test_longest_period_failing_misses_the_row():
    found, notes = figures_of(chain_log({40: [0]}))
    assert found["period_ns"] == 80
    assert found["wrong_bits_40ns"] == 1
    assert not any(name.startswith("energy") for name in found)
    assert "no period passes" in notes[0]


@pytest.mark.parametrize("at_40, at_20", [(3e-13, 1e-13), (1e-13, 3e-13)])
def test_energy_is_taken_at_the_shortest_passing_period(at_40, at_20):
    energies = {(period, stage, source): joules for period, joules in ((40, at_40), (20, at_20), (16, 7e-13))
                for stage in range(4) for source in inv_chain.SOURCES}
    found, _ = figures_of(chain_log({40: [], 20: [], 16: [1]}, energies))
    assert found["energy_vggl_fj"] == pytest.approx(at_20 * 4 / 20 / 4 * 1e15)


@pytest.mark.parametrize("order", [(1e-13, 2e-13, 3e-13, 6e-13), (6e-13, 3e-13, 2e-13, 1e-13)])
def test_energy_sums_the_four_stages(order):
    energies = {(40, stage, source): joules * (1 + index) for stage, joules in enumerate(order)
                for index, source in enumerate(inv_chain.SOURCES)}
    found, _ = figures_of(chain_log({40: [], 20: [1]}, energies))
    assert found["energy_vs_fj"] == pytest.approx(12e-13 / 80 * 1e15)
    assert found["energy_vggl_fj"] == pytest.approx(24e-13 / 80 * 1e15)
    assert found["energy_vggd_fj"] == pytest.approx(36e-13 / 80 * 1e15)


@pytest.mark.parametrize("level, wrong", [(LEVEL_0, 0), (LEVEL_0 + 1e-6, 1), (LEVEL_1, 0), (LEVEL_1 - 1e-6, 1)])
def test_read_levels(level, wrong):
    # Bit 1 is 0, so stage 0 reads a 1 there and stage 1 a 0
    stage = 1 if level < 0.4 else 0
    lines = chain_log({period: [] for period in PERIODS}, wrong=None)
    old = next(line for line in lines if line.startswith(f"chain read period_ns 12 bit 1 stage {stage} "))
    lines = replaced(lines, old, old.rsplit(" ", 1)[0] + f" {level:.7g}")
    if wrong:
        lines = replaced(lines, "chain wrong period_ns 12 bits 0", "chain wrong period_ns 12 bits 1")
    found, _ = figures_of(lines)
    assert found["wrong_bits_12ns"] == wrong
    assert found["period_ns"] == (16 if wrong else 12)


def test_valid_level_of_the_wrong_value_is_wrong():
    found, _ = figures_of(chain_log({40: [], 20: [19]}))
    assert found["wrong_bits_20ns"] == 1
    assert found["period_ns"] == 40


def test_shortest_period_ends_the_list():
    print("checking that a chain run down to its shortest period gives that period", flush=True)
    found, notes = figures_of(chain_log({40: [], 20: []}, shortest=20))
    assert found["period_ns"] == 20
    assert found["wrong_bits_20ns"] == 0
    assert "wrong_bits_16ns" not in found
    assert "shortest period of the list, 20 ns, passes" in notes[0]


def test_shortest_period_failing_is_counted():
    found, _ = figures_of(chain_log({20: [1, 4, 6]}, periods=[20, 16, 12], shortest=20))
    assert found["wrong_bits_20ns"] == 3
    assert found["period_ns"] == 40


@pytest.mark.parametrize("shortest, passes", [(20, True), (20.5, False)])
def test_shortest_period_just_past_a_period(shortest, passes):
    print(f"checking a shortest period of {shortest} ns against a run down to 20 ns", flush=True)
    lines = chain_log({40: [], 20: []}, shortest=shortest)
    if passes:
        assert figures_of(lines)[0]["period_ns"] == 20
    else:
        with pytest.raises(inv_chain.ChainError, match="outside the chain or the list"):
            figures_of(lines)


def test_fifth_stage_energy_is_refused():
    lines = chain_log({40: [], 20: [1]})
    lines.insert(-1, "chain energy period_ns 40 stage 4 source vs joules 5e-13")
    with pytest.raises(inv_chain.ChainError, match="outside the chain"):
        figures_of(lines)


def broken_logs():
    good = chain_log({40: [], 20: [1]})
    read = "chain read period_ns 40 bit 7 stage 3 y 0.98"
    energy = "chain energy period_ns 40 stage 2 source vggd joules 1e-13"
    return {
        "missing read": [line for line in good if line != read],
        "garbled read": replaced(good, read, "chain read period_ns 40 bit 7 stage 3 y 0.9x8"),
        "read not taken": replaced(good, read, "chain read period_ns 40 bit 7 stage 3 y missing"),
        "second read": good[:5] + [read] + good[5:],
        "missing energy": [line for line in good if line != energy],
        "garbled energy": replaced(good, energy, "chain energy period_ns 40 stage 2 source vggd joules nan"),
        "missing count": [line for line in good if line != "chain wrong period_ns 40 bits 0"],
        "count disagrees": replaced(good, "chain wrong period_ns 20 bits 1", "chain wrong period_ns 20 bits 0"),
        "no end": good[:-1],
        "no levels": [line for line in good if not line.startswith("chain levels")],
        "no period list": [line for line in good if not line.startswith("chain periods_s")],
        "no shortest period": [line for line in good if not line.startswith("chain shortest_s")],
        "garbled shortest period": replaced(good, "chain shortest_s 1.2E-08", "chain shortest_s 1.2E-0x"),
        "shortest period of 0": replaced(good, "chain shortest_s 1.2E-08", "chain shortest_s 0"),
        "shortest period above the list": chain_log({40: [], 20: [1]}, shortest=50),
        "ran below the shortest period": chain_log({40: [], 20: [], 16: [1]}, shortest=20),
        "bit of 2": replaced(good, good[1], good[1].replace("chain bits 1", "chain bits 2")),
        "short run": good[:-1] + ["chain short period_ns 20 ended_at 1e-07", "chain done"],
        "unparsed line": good[:-1] + ["chain wrong period 20", "chain done"],
        "ran past a failure": chain_log({40: [], 20: [1], 16: []}),
        "stopped at a pass": chain_log({40: [], 20: []}),
        "skipped a period": chain_log({40: [], 16: [1]}),
        "nothing read": chain_log({}),
    }


@pytest.mark.parametrize("case", sorted(broken_logs()))
def test_broken_log_fails(case):
    print(f"checking that a log with {case} fails", flush=True)
    with pytest.raises(inv_chain.ChainError):
        figures_of(broken_logs()[case])


def run_script(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "inv_chain.py"), str(folder)],
                          capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    (tmp_path / "run.log").write_text("\n".join(chain_log({40: [], 20: [], 16: [3]})) + "\n")
    done = run_script(tmp_path)
    print(done.stdout, flush=True)
    assert done.returncode == 0, done.stderr
    assert "period_ns = 20\n" in done.stdout
    assert "wrong_bits_16ns = 1\n" in done.stdout
    assert "energy_vs_fj = 5\n" in done.stdout


def test_script_fails_on_a_broken_log(tmp_path):
    (tmp_path / "run.log").write_text("\n".join(broken_logs()["garbled read"]) + "\n")
    done = run_script(tmp_path)
    assert done.returncode == 1
    assert "FAILED" in done.stderr
    assert "period_ns" not in done.stdout


def test_script_fails_without_a_log(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode == 1
    assert "cannot read" in done.stderr


# Kit inverter and latch
sys.path.insert(0, str(ROOT / "scripts"))
import kit_pair  # noqa: E402

LEF = """MACRO sg13g2_inv_1
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
END sg13g2_inv_1
MACRO sg13g2_dlhq_1
  SIZE 8.16 BY 3.78 ;
END sg13g2_dlhq_1
"""


def power(related, rise, fall, when=None):
    condition = f'when : "{when}";' if when else ""
    related_line = f'related_pin : "{related}";' if related else ""
    return f"""internal_power () {{ {related_line} {condition}
      rise_power (POWER_7x7ds1) {{ index_1 ("0.0186, 0.0966"); values ( \\
        "{rise}, 9.0", \\
        "9.0, 9.0" ); }}
      fall_power (POWER_7x7ds1) {{ index_1 ("0.0186, 0.0966"); values ("{fall}, 9.0", "9.0, 9.0"); }} }}"""


def kit_liberty(gate_groups=None, volts="1.2", q_power=None):
    gate = gate_groups or [power(None, 0.008, 0.014)]
    return f"""/* trimmed */
library (typ) {{
  nom_voltage : {volts};
  cell (sg13g2_inv_1) {{
    area : 5.4432;
    pin (Y) {{ direction : "output"; {power("A", 0.0015, 0.0017)} }}
    pin (A) {{ direction : "input"; capacitance : 0.003; }}
  }}
  cell (sg13g2_dlhq_1) {{
    pin (Q) {{ direction : "output"; {q_power or power("D", 0.014, 0.016)} }}
    pin (D) {{ capacitance : 0.002; }}
    pin (GATE) {{ clock : true; capacitance : 0.0025; {" ".join(gate)} }}
  }}
}}
"""


def test_kit_pair_energy():
    energy, parts = kit_pair.pair_energy(kit_pair.liberty(kit_liberty()), 0.5)
    clock = 0.008 + 0.014 + 0.0025 * 1.44
    change = 0.0016 + 0.015 + 0.005 * 1.44 / 2
    assert parts["clock_fj"] == pytest.approx(clock * 1e3)
    assert parts["change_fj"] == pytest.approx(change * 1e3)
    assert energy == pytest.approx((clock + change / 2) * 1e3)


@pytest.mark.parametrize("first, second", [(0.001, 0.05), (0.05, 0.001)])
def test_kit_pair_takes_the_unconditioned_gate_group(first, second):
    groups = [power(None, first, first, "(!D * !Q)"), power(None, 0.008, 0.014), power(None, second, second, "(D * Q)")]
    _, parts = kit_pair.pair_energy(kit_pair.liberty(kit_liberty(groups)), 0.5)
    assert parts["clock_fj"] == pytest.approx((0.022 + 0.0025 * 1.44) * 1e3)


def test_kit_pair_areas():
    assert kit_pair.area(LEF, "sg13g2_inv_1") == pytest.approx(5.4432)
    assert kit_pair.area(LEF, "sg13g2_dlhq_1") == pytest.approx(30.8448)
    with pytest.raises(kit_pair.KitError):
        kit_pair.area(LEF, "sg13g2_inv_2")
    with pytest.raises(kit_pair.KitError):
        kit_pair.area(LEF.replace("SIZE 8.16", "SIZE 8.1x6"), "sg13g2_dlhq_1")


def test_change_share():
    assert kit_pair.change_share([1, 0, 1, 1, 0]) == pytest.approx(0.75)
    assert kit_pair.change_share(BITS) == pytest.approx(11 / 19)
    with pytest.raises(kit_pair.KitError):
        kit_pair.change_share([1])


@pytest.mark.parametrize("case", ["no gate group", "two gate groups", "garbled entry", "no volts", "no latch",
                                  "unclosed group", "unterminated string", "no fall table"])
def test_kit_pair_broken_liberty_fails(case):
    texts = {
        "no gate group": kit_liberty([power(None, 0.008, 0.014, "(D * Q)")]),
        "two gate groups": kit_liberty([power(None, 0.008, 0.014), power(None, 0.009, 0.015)]),
        "garbled entry": kit_liberty([power(None, "0.0o8", 0.014)]),
        "no volts": kit_liberty().replace("nom_voltage : 1.2;", ""),
        "no latch": kit_liberty().replace("cell (sg13g2_dlhq_1)", "cell (sg13g2_dlhq_2)"),
        "unclosed group": kit_liberty().rstrip().rstrip("}"),
        "unterminated string": kit_liberty().replace('"output"; ', '"output; ', 1),
        "no fall table": kit_liberty(q_power=power("D", 0.014, 0.016).replace("fall_power", "fall_energy")),
    }
    print(f"checking that a Liberty with {case} fails", flush=True)
    with pytest.raises(kit_pair.KitError):
        kit_pair.pair_energy(kit_pair.liberty(texts[case]), 0.5)


def test_kit_pair_script_fails_without_its_files(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "kit_pair.py"), "--liberty", str(tmp_path / "none.lib")],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "cannot read" in done.stderr and "FAILED" in done.stderr
