# acslice command-line errors
import subprocess

import pytest


def run(acslice, devices, *words, cwd=None):
    command = [str(acslice), *words]
    if "--devices" not in words:
        command += ["--devices", str(devices)]
    print("running", " ".join(command))
    return subprocess.run(command, capture_output=True, text=True, cwd=cwd)


BAD = {
    "garbled option": (["ndr", "--wn1=0.3"], "unknown option --wn1=0.3"),
    "garbled number": (["ndr", "--wn1", "0.3u"], "expected a positive width"),
    "negative width": (["ndr", "--wn2", "-1"], "expected a positive width"),
    "zero width": (["ndr", "--wn1", "0"], "expected a positive width"),
    "off-grid width": (["ndr", "--wn1", "0.302"], "off the 0.005 um grid"),
    "narrow width": (["ndr", "--wn2", "0.295"], "at least 0.3u wide"),
    "unknown kit": (["ndr", "--kit", "nokit"], "unknown kit nokit"),
    "unknown command": (["inverter"], "unknown command"),
    "missing value": (["ndr", "--nx"], "--nx needs a value"),
    "short MN1": (["ndr", "--ln1", "0.35"], "MN1 is too short"),
    "long MN1": (["ndr", "--ln1", "1.5"], "MN1 is too long"),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_input_fails_cleanly(acslice, devices, tmp_path, case):
    words, message = BAD[case]
    output = tmp_path / "ndr.gds"
    result = run(acslice, devices, *words, "-o", str(output))
    assert result.returncode != 0
    assert message in result.stderr, result.stderr
    assert list(tmp_path.iterdir()) == [], "a failed run left files behind"


def test_unwritable_output(acslice, devices, tmp_path):
    # A file in place of the folder stops root too, where folder permissions would not
    blocker = tmp_path / "blocker"
    blocker.write_text("")
    result = run(acslice, devices, "ndr", "-o", str(blocker / "ndr.gds"), "--views", str(tmp_path))
    assert result.returncode != 0
    assert "cannot write" in result.stderr, result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["blocker"]


def test_output_in_missing_folder(acslice, devices, tmp_path):
    result = run(acslice, devices, "ndr", "-o", str(tmp_path / "absent" / "ndr.gds"))
    assert result.returncode != 0
    assert "ndr.gds" in result.stderr, result.stderr
    assert list(tmp_path.iterdir()) == []


def test_unwritable_views_leave_no_layout(acslice, devices, tmp_path):
    result = run(acslice, devices, "ndr", "-o", str(tmp_path / "ndr.gds"), "--views", str(tmp_path / "absent"))
    assert result.returncode != 0
    assert list(tmp_path.iterdir()) == [], "the layout was left without its views"


def test_missing_device_cell(acslice, tmp_path):
    result = run(acslice, tmp_path, "ndr", "--devices", str(tmp_path), "-o", str(tmp_path / "ndr.gds"))
    assert result.returncode != 0
    assert "make devices" in result.stderr, result.stderr


def test_default_element(acslice, devices, tmp_path):
    result = run(acslice, devices, "ndr", "--wn1", "0.3", "--wn2", "1", "-o", str(tmp_path / "ndr.gds"))
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == [
        "acs_ndr_1.cdl", "acs_ndr_1.layers", "acs_ndr_1.lef", "acs_ndr_1.v", "ndr.gds"]


def device_copy(devices, folder, text):
    folder.mkdir()
    (folder / "npn13G2_nx1.gds").write_bytes((devices / "npn13G2_nx1.gds").read_bytes())
    (folder / "npn13G2_nx1.txt").write_text(text)
    return folder


def test_garbled_device_list(acslice, devices, tmp_path):
    good = (devices / "npn13G2_nx1.txt").read_text()
    garbled = device_copy(devices, tmp_path / "garbled", good.replace("trans ", "trans x", 1))
    result = run(acslice, devices, "ndr", "--devices", str(garbled), "-o", str(tmp_path / "ndr.gds"))
    assert result.returncode != 0
    assert "garbled line" in result.stderr, result.stderr
    assert not (tmp_path / "ndr.gds").exists()


def test_device_list_missing_a_box(acslice, devices, tmp_path):
    good = (devices / "npn13G2_nx1.txt").read_text()
    lines = [line for line in good.splitlines() if not line.startswith("base ")]
    short = device_copy(devices, tmp_path / "short", "\n".join(lines) + "\n")
    result = run(acslice, devices, "ndr", "--devices", str(short), "-o", str(tmp_path / "ndr.gds"))
    assert result.returncode != 0
    assert "no base record" in result.stderr, result.stderr


def test_width_against_hand_calculation(acslice, devices, tmp_path):
    # Sum the drawn right edge from the rule values: TRANS side keep-out, TRANS width, npnG2.d,
    # MN2 width, Cnt.e, Cnt.a and Cnt.d of the gate pad, and half of Gat.b
    right = 1.105 + 4.90 + 1.21 + 1.0 + 0.14 + 0.16 + 0.07 + 0.09
    units = -(-round(right * 1000) // 480)
    assert units == 19
    result = run(acslice, devices, "ndr", "-o", str(tmp_path / "ndr.gds"))
    assert result.returncode == 0, result.stderr
    assert f"acs_ndr_1 {units * 0.48:g} x 7.56 um" in result.stdout
    assert f"SIZE {units * 0.48:g} BY 7.56 ;" in (tmp_path / "acs_ndr_1.lef").read_text()


@pytest.mark.parametrize("wn1, width", [("0.3", "9.12"), ("1.4", "9.6")])
def test_width_follows_the_farther_right_edge(acslice, devices, tmp_path, wn1, width):
    # With MN2 at 1.4 um the anode gate pad ends 7.215 + 1.4 + 0.14 + 0.16 + 0.07 + 0.09 = 9.075 um
    # out (19 units); MN1 as wide puts the bias via's Metal2 at 7.215 + 1.4 + 0.525 = 9.14 um (20 units)
    result = run(acslice, devices, "ndr", "--wn1", wn1, "--wn2", "1.4", "-o", str(tmp_path / "ndr.gds"))
    assert result.returncode == 0, result.stderr
    assert f"acs_ndr_1 {width} x 7.56 um" in result.stdout


def test_mn1_wider_than_mn2_is_refused(acslice, devices, tmp_path):
    result = run(acslice, devices, "ndr", "--wn1", "2", "--wn2", "0.3", "-o", str(tmp_path / "ndr.gds"))
    assert result.returncode != 0
    assert "MN1 must not be wider than MN2" in result.stderr, result.stderr
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("words, refusal", [
    (["--ln1", "0.36"], None),
    (["--ln1", "0.355"], "MN1 is too short"),
    (["--ln1", "1.435"], None),
    (["--ln1", "1.44"], "MN1 is too long"),
    (["--wn1", "0.3", "--wn2", "0.3"], None),
    (["--wn1", "0.305", "--wn2", "0.3"], "MN1 must not be wider than MN2"),
])
def test_size_limits_one_grid_step_apart(acslice, devices, tmp_path, words, refusal):
    result = run(acslice, devices, "ndr", *words, "-o", str(tmp_path / "ndr.gds"))
    if refusal is None:
        assert result.returncode == 0, result.stderr
    else:
        assert result.returncode != 0
        assert refusal in result.stderr, result.stderr
        assert list(tmp_path.iterdir()) == []
