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
