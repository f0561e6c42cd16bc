# Peak-current margin of XOR2 and NMAJ3
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import gate_margin  # noqa: E402

SCRIPT = ROOT / "benches" / "gate_margin.py"
STEP = 0.002
POINTS = 501
VP = 0.19


def element(volts, peak):
    """An element curve: a ramp to its peak at VP, then a fall to a valley."""
    if volts <= VP:
        return peak * volts / VP
    return max(peak * (1 - (volts - VP) / 0.2), peak * 0.001)


def standing_load(pattern):
    """A load side at VS high that holds every state by far: 1 mA where Y must be 1, 0.1 uA where 0."""
    return (lambda volts: 1e-3) if gate_margin.GATES["xor2"][pattern] else (lambda volts: 1e-7)


def write_sweep(folder, pattern, load, driver, load_y=VP, header="v-sweep load driver load_y load_high", load_high=None):
    load_high = load_high or standing_load(pattern)
    lines = [header]
    for index in range(POINTS):
        volts = round(index * STEP, 6)
        lines.append(f" {volts:.9e} {load(volts):.9e} {driver(volts):.9e} {load_y:.9e} {load_high(volts):.9e}")
    (folder / f"margin_{pattern}.txt").write_text("\n".join(lines) + "\n")


def xor2_folder(folder, load_peaks, driver_11=400e-6, load_high=None):
    """Sweeps of XOR2 with the given load-side peak at each pattern, and a driver element of 100 uA."""
    for pattern, load_peak in load_peaks.items():
        driver = (lambda volts: element(volts, 100e-6)) if pattern != "11" else (lambda volts: driver_11 * volts)
        write_sweep(folder, pattern, lambda volts, peak=load_peak: element(volts, peak), driver,
                    load_high=(load_high or {}).get(pattern))
    return folder


def run(folder, gate="xor2"):
    print(f"gate_margin {gate} on {folder}")
    return subprocess.run([sys.executable, str(SCRIPT), gate, str(folder)], capture_output=True, text=True)


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if line.startswith("separation_")}


def test_each_pattern_is_signed_by_its_own_outcome(tmp_path):
    # 00 and 11 latch 0, so the driver side must carry more; 01 and 10 latch 1
    folder = xor2_folder(tmp_path, {"00": 50e-6, "01": 150e-6, "10": 200e-6, "11": 300e-6})
    done = run(folder)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["separation_00"] == pytest.approx(0.5, abs=1e-3)
    assert found["separation_01"] == pytest.approx(1 / 3, abs=1e-3)
    assert found["separation_10"] == pytest.approx(0.5, abs=1e-3)
    # Driver side of 11 at VP: 400 uA/V times 0.19 V = 76 uA, against a load peak of 300 uA
    assert found["separation_11"] == pytest.approx(-(300 - 76) / 300, abs=1e-3)
    assert found["separation_least"] == found["separation_11"]
    assert "least separation at pattern 11" in done.stdout


@pytest.mark.parametrize("first, last", [(110e-6, 300e-6), (300e-6, 110e-6)])
def test_least_is_picked_in_either_order(tmp_path, first, last):
    folder = xor2_folder(tmp_path, {"00": 20e-6, "01": first, "10": last, "11": 10e-6}, driver_11=1e-3)
    found = figures(run(folder).stdout)
    least = min(first, last)
    assert found["separation_least"] == pytest.approx((least - 100e-6) / least, abs=1e-3)
    assert found["separation_least"] == min(found["separation_01"], found["separation_10"])


@pytest.mark.parametrize("standing, decides", [(0.9, True), (0.1, False)])
def test_a_state_that_does_not_stand_sets_the_separation(tmp_path, standing, decides):
    # At Y = 0.8 V the driver element gives 100 uA x 0.001; the load side at VS high is set so that
    # the 01 state stands by the given share, which is either more or less than its decision's
    driver_level = 100e-6 * 0.001
    load_level = driver_level / (1 - standing)
    folder = xor2_folder(tmp_path, {"00": 50e-6, "01": 150e-6, "10": 200e-6, "11": 300e-6}, driver_11=1e-3,
                         load_high={"01": lambda volts: load_level})
    found = figures(run(folder).stdout)
    decision = (150 - 100) / 150
    assert found["separation_01"] == pytest.approx(decision if decides else standing, abs=1e-3)


def test_a_zero_that_does_not_stand_is_negative(tmp_path):
    # With A = B = 1 the load side at VS high gives Y twice what the driver side takes at 0.2 V
    driver_at_level = 1e-3 * 0.2
    folder = xor2_folder(tmp_path, {"00": 50e-6, "01": 150e-6, "10": 200e-6, "11": 10e-6}, driver_11=1e-3,
                         load_high={"11": lambda volts: 2 * driver_at_level})
    done = run(folder)
    found = figures(done.stdout)
    assert found["separation_11"] == pytest.approx(-0.5, abs=1e-3)
    assert found["separation_least"] == found["separation_11"]


def test_a_dip_is_a_fold_only_past_five_percent():
    sweep = [0.0, 0.1, 0.2, 0.3, 0.4]
    assert gate_margin.peak(sweep, [0, 1.0, 0.951, 2.0, 0.1]) == (0.3, 2.0)
    assert gate_margin.peak(sweep, [0, 1.0, 0.949, 2.0, 0.1]) == (0.1, 1.0)
    assert gate_margin.peak(sweep, [0, 1, 2, 3, 4]) == (0.4, 4)


def test_a_missing_pattern_fails(tmp_path):
    folder = xor2_folder(tmp_path, {"00": 50e-6, "01": 150e-6, "10": 200e-6, "11": 300e-6})
    (folder / "margin_10.txt").unlink()
    done = run(folder)
    assert done.returncode != 0
    assert "margin_10.txt" in done.stderr
    assert "separation_least" not in done.stdout


@pytest.mark.parametrize("garble", ["text", "short", "header", "falling", "offset", "empty", "wrong_y"])
def test_a_garbled_sweep_fails(tmp_path, garble):
    folder = xor2_folder(tmp_path, {"00": 50e-6, "01": 150e-6, "10": 200e-6, "11": 300e-6})
    path = folder / "margin_01.txt"
    lines = path.read_text().splitlines()
    if garble == "text":
        lines[40] = lines[40].replace("e-", "x-", 1)
    elif garble == "short":
        lines[40] = " ".join(lines[40].split()[:4])
    elif garble == "header":
        lines[0] = "v-sweep load driver load_y"
    elif garble == "falling":
        lines[40], lines[41] = lines[41], lines[40]
    elif garble == "offset":
        lines = [lines[0]] + lines[2:]
    elif garble == "empty":
        lines = []
    else:
        write_sweep(folder, "01", lambda volts: element(volts, 150e-6), lambda volts: element(volts, 100e-6), load_y=0.25)
        lines = path.read_text().splitlines()
    path.write_text("\n".join(lines) + "\n")
    done = run(folder)
    assert done.returncode != 0, done.stdout
    assert "margin_01.txt" in done.stderr or "sweep" in done.stderr
    assert "separation_least" not in done.stdout


def test_a_driver_without_a_peak_fails(tmp_path):
    folder = xor2_folder(tmp_path, {"00": 50e-6, "01": 150e-6, "10": 200e-6, "11": 300e-6})
    write_sweep(folder, "00", lambda volts: element(volts, 50e-6), lambda volts: 1e-4 * volts)
    done = run(folder)
    assert done.returncode != 0
    assert "no peak" in done.stderr


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    done = subprocess.run([sys.executable, str(SCRIPT), "nmaj3"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


def test_a_real_sweep_against_a_hand_calculation():
    # Sweeps of the extracted XOR2 at typ (signoff sim xor2_margin --corner typ --samples 0). The
    # least pattern is A = B = 1. From margin_11.txt: the driver side at the driver element's peak,
    # Y = 0.19 V (line 97), is 2.169757 mA; the load side's greatest current, at VS = 1.0 V with
    # no fold (line 502), is 1.330631 mA; at Y = 0.2 V (line 102) the driver side takes 2.241760 mA
    # and the load side at VS high gives 1.250398 mA.
    decision = (2.169757153e-3 - 1.330631169e-3) / 2.169757153e-3
    standing = (2.241759975e-3 - 1.250398434e-3) / 2.241759975e-3
    done = run(ROOT / "tests" / "cases" / "xor2_margin_typ")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert decision == pytest.approx(0.38674, abs=1e-5)
    assert found["separation_11"] == pytest.approx(min(decision, standing), abs=1e-5)
    assert found["separation_least"] == found["separation_11"]
    assert "least separation at pattern 11" in done.stdout
