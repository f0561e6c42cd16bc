# acslice command-line errors
import math
import subprocess

import pytest

from conftest import ROOT


def run(acslice, devices, *words, cwd=None):
    command = [str(acslice), *words]
    if "--devices" not in words:
        command += ["--devices", str(devices)]
    print("running", " ".join(command))
    return subprocess.run(command, capture_output=True, text=True, cwd=cwd)


BAD = {
    "garbled option": (["ndr", "--wn1=0.3"], "unknown option --wn1=0.3"),
    "garbled number": (["ndr", "--wn1", "0.3u"], "expected a positive width"),
    "hex width": (["ndr", "--wn1", "0x1"], "expected a positive width"),
    "exponent width": (["ndr", "--wn1", "1e0"], "expected a positive width"),
    "leading space": (["ndr", "--wn1", " 0.3"], "expected a positive width"),
    "trailing space": (["ndr", "--wn1", "0.3 "], "expected a positive width"),
    "signed width": (["ndr", "--wn1", "+0.3"], "expected a positive width"),
    "width below a nanometre": (["ndr", "--wn1", "0.3001"], "off the 0.005 um grid"),
    "hex count": (["ndr", "--nx", "0x1"], "expected a whole number"),
    "count with a space": (["ndr", "--nx", " 1"], "expected a whole number"),
    "signed count": (["ndr", "--nx", "+1"], "expected a whole number"),
    "fractional count": (["ndr", "--nx", "1.0"], "expected a whole number"),
    "name with a space": (["ndr", "--name", "acs_my cell"], "a cell name is acs_"),
    "name with a slash": (["ndr", "--name", "acs_cells/ndr"], "a cell name is acs_"),
    "name without the prefix": (["ndr", "--name", "ndr1"], "a cell name is acs_"),
    "empty name": (["ndr", "--name", ""], "--name needs a value"),
    "array name with a dash": (["array", "ndr", "--rows", "N", "--name", "acs_ndr-array"], "a cell name is acs_"),
    "array named as its unit": (["array", "ndr", "--rows", "N", "--name", "acs_ndr_1"], "the name of the array's element"),
    "negative width": (["ndr", "--wn2", "-1"], "expected a positive width"),
    "zero width": (["ndr", "--wn1", "0"], "expected a positive width"),
    "off-grid width": (["ndr", "--wn1", "0.302"], "off the 0.005 um grid"),
    "narrow width": (["ndr", "--wn2", "0.295"], "at least 0.3u wide"),
    "unknown kit": (["ndr", "--kit", "nokit"], "unknown kit nokit"),
    "layout without a name": (["ndr", "-o", "{folder}/.gds"], "must be named FILE.gds"),
    "unknown command": (["inverter"], "unknown command"),
    "missing value": (["ndr", "--nx"], "--nx needs a value"),
    "short MN1": (["ndr", "--ln1", "0.35"], "a thick-oxide MN1 must be at least 0.45u long (Gat.a3)"),
    "short thin MN1": (["ndr", "--mn1-oxide", "thin", "--ln1", "0.35"], "MN1 must be at least 0.36u long"),
    "long MN1": (["ndr", "--ln1", "3"], "MN1 may be at most 2.215u long"),
    "very long MN1": (["ndr", "--ln1", "2147483.645"], "MN1 may be at most 2.215u long"),
    "very long MN2": (["ndr", "--ln2", "2147483.645"], "MN2 may be at most 0.345u long beside MN1 2u long"),
    "unknown oxide": (["ndr", "--mn1-oxide", "hv"], "--mn1-oxide hv: expected thick or thin"),
    "oxide in capitals": (["ndr", "--mn1-oxide", "Thick"], "--mn1-oxide Thick: expected thick or thin"),
    "inverter with an oxide": (["mobile_inv", "--mn1-oxide", "thin"], "--mn1-oxide goes with acslice ndr"),
    "count too large": (["ndr", "--nx", "1000000000"], "--nx 1000000000: too large"),
    "empty views folder": (["ndr", "--views", ""], "--views needs a value"),
    "upper-case name": (["ndr", "--name", "ACS_NDR_2"], "a cell name is acs_"),
    "keyword name": (["ndr", "--name", "module"], "a cell name is acs_"),
    "prefix alone": (["ndr", "--name", "acs_"], "a cell name is acs_"),
    "rows with a closing slash": (["array", "ndr", "--rows", "N MX/MX N/"], "every row must hold the same number"),
    "lone row with a closing slash": (["array", "ndr", "--rows", "N/"], "every row must hold the same number"),
    "array too wide": (["array", "ndr", "--wn1", "40", "--wn2", "40", "--rows", " ".join(["N"] * 45000)],
                       "larger than the coordinates hold"),
    "array of an unknown kind": (["array", "inverter", "--rows", "N"],
                                 "acslice array takes the cell kind ndr, mobile_inv, mobile_xor2 or mobile_nmaj3"),
    "array without a kind": (["array"], "acslice array takes the cell kind ndr, mobile_inv, mobile_xor2 or mobile_nmaj3"),
    "inverter misspelt": (["mobile_inverter"],
                          "unknown command mobile_inverter (ndr, mobile_inv, mobile_xor2, mobile_nmaj3, array, iv, loadline or cell)"),
    "inverter with a bad name": (["mobile_inv", "--name", "acs_Mobile_inv"], "a cell name is acs_"),
    "inverter without the prefix": (["mobile_inv", "--name", "mobile_inv_1"], "a cell name is acs_"),
    "inverter with sizes": (["mobile_inv", "--wn2", "1"], "--wn2 goes with acslice ndr"),
    "inverter with rows": (["mobile_inv", "--rows", "inv"], "--rows goes with acslice array"),
    "unknown slice": (["array", "mobile_inv", "--rows", "inv nand2"], "unknown slice nand2 in --rows"),
    "slice with a lower-case turn": (["array", "mobile_inv", "--rows", "inv:mx"], "unknown slice inv:mx"),
    "rows of unequal width": (["array", "mobile_inv", "--rows", "inv ndr/ndr ndr"], "every row must be as wide as the first"),
    "inverter array named as its inverter": (["array", "mobile_inv", "--rows", "inv", "--name", "acs_mobile_inv_1"],
                                             "the name of the array's inverter"),
    "inverter array named as its element": (["array", "mobile_inv", "--rows", "inv ndr", "--name", "acs_ndr_1"],
                                            "the name of the array's element"),
    "narrow follower": (["mobile_xor2", "--follower-w", "0.25"], "the follower NMOS must be 0.3u to 40u wide"),
    "wide series pair": (["mobile_xor2", "--series-w", "40.5"], "the series NMOS must be 0.3u to 40u wide"),
    "short series pair": (["mobile_xor2", "--series-l", "0.1"], "the series NMOS must be 0.13u to 40u long"),
    "off-grid majority input": (["mobile_nmaj3", "--input-w", "1.002"], "off the 0.005 um grid"),
    "majority input taller than the slice": (["mobile_nmaj3", "--input-w", "7"], "the input NMOS may be at most 6.22u wide"),
    "XOR2 with majority sizes": (["mobile_xor2", "--input-w", "1"], "--input-w goes with acslice mobile_nmaj3"),
    "majority gate with XOR2 sizes": (["mobile_nmaj3", "--series-w", "10"], "--series-w goes with acslice mobile_xor2"),
    "XOR2 with element sizes": (["mobile_xor2", "--wn2", "1"], "--wn2 goes with acslice ndr"),
    "XOR2 array named as its gate": (["array", "mobile_xor2", "--rows", "N", "--name", "acs_mobile_xor2_1"],
                                     "the name of the array's XOR2"),
    "majority slice with a lower-case turn": (["array", "mobile_nmaj3", "--rows", "nmaj3:mx"], "unknown slice nmaj3:mx"),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_input_fails_cleanly(acslice, devices, tmp_path, case):
    words, message = BAD[case]
    words = [word.format(folder=tmp_path) for word in words]
    if "-o" not in words:
        words += ["-o", str(tmp_path / "ndr.gds")]
    result = run(acslice, devices, *words)
    assert result.returncode == 2
    assert message in result.stderr, result.stderr
    assert list(tmp_path.iterdir()) == [], "a failed run left files behind"


@pytest.mark.parametrize("words", [["ndr"], ["mobile_inv"], ["array", "mobile_inv", "--rows", "inv"]])
def test_missing_output(acslice, devices, tmp_path, words):
    # Run in an empty folder, so that a file written anywhere near shows
    result = run(acslice, devices, *words, cwd=tmp_path)
    assert result.returncode == 2
    assert "-o FILE.gds is required" in result.stderr, result.stderr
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


@pytest.mark.parametrize("blocked, message", [
    # The LEF's temporary can't be written, before anything moves
    ("acs_ndr_1.lef.part", "cannot write"),
    # The earlier LEF can't move aside, after the GDS and CDL are already in place
    ("acs_ndr_1.lef.old.part", "cannot move"),
])
def test_failed_rerun_keeps_the_earlier_set(acslice, devices, tmp_path, blocked, message):
    first = run(acslice, devices, "ndr", "-o", str(tmp_path / "ndr.gds"))
    assert first.returncode == 0, first.stderr
    before = {path.name: path.read_bytes() for path in tmp_path.iterdir()}
    (tmp_path / blocked).mkdir()
    result = run(acslice, devices, "ndr", "--wn2", "2", "-o", str(tmp_path / "ndr.gds"))
    assert result.returncode == 1
    assert message in result.stderr and blocked in result.stderr, result.stderr
    after = {path.name: path.read_bytes() for path in tmp_path.iterdir() if path.is_file()}
    assert after == before, "a failed rerun changed the earlier set of files"
    assert sorted(path.name for path in tmp_path.iterdir() if path.is_dir()) == [blocked]


def test_stale_link_in_a_temporary_place_is_not_followed(acslice, devices, tmp_path):
    outside = tmp_path / "outside.txt"
    outside.write_text("not acslice's\n")
    folder = tmp_path / "views"
    folder.mkdir()
    (folder / "acs_ndr_1.cdl.part").symlink_to(outside)
    result = run(acslice, devices, "ndr", "-o", str(folder / "ndr.gds"))
    assert result.returncode == 0, result.stderr
    assert outside.read_text() == "not acslice's\n"
    assert not (folder / "acs_ndr_1.cdl").is_symlink()
    assert (folder / "acs_ndr_1.cdl").read_text().startswith("* acs_ndr_1")
    assert not [path for path in folder.iterdir() if path.name.endswith(".part")]


def test_output_over_the_device_cell(acslice, devices, tmp_path):
    copy = device_copy(devices, tmp_path / "devices", (devices / "npn13G2_nx1.txt").read_text())
    before = (copy / "npn13G2_nx1.gds").read_bytes()
    result = run(acslice, devices, "ndr", "--devices", str(copy), "-o", str(copy / "npn13G2_nx1.gds"))
    assert result.returncode == 2
    assert "the device cell acslice reads" in result.stderr, result.stderr
    assert (copy / "npn13G2_nx1.gds").read_bytes() == before


def test_rule_table_folder(acslice, devices, tmp_path):
    result = run(acslice, devices, "ndr", "--rules", str(tmp_path), "-o", str(tmp_path / "ndr.gds"))
    assert result.returncode == 1
    assert "it is a folder" in result.stderr, result.stderr
    assert list(tmp_path.iterdir()) == []


def test_custom_name(acslice, devices, tmp_path):
    result = run(acslice, devices, "ndr", "--name", "acs_ndr_1_custom", "-o", str(tmp_path / "ndr.gds"))
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "acs_ndr_1_custom.cdl").read_text().splitlines()[0] == "* acs_ndr_1_custom"


def test_folder_in_a_views_place(acslice, devices, tmp_path):
    (tmp_path / "acs_ndr_1.v").mkdir()
    result = run(acslice, devices, "ndr", "-o", str(tmp_path / "ndr.gds"))
    assert result.returncode == 1
    assert "acs_ndr_1.v: a folder of that name is in the way" in result.stderr, result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["acs_ndr_1.v"]


def test_missing_device_cell(acslice, tmp_path):
    result = run(acslice, tmp_path, "ndr", "--devices", str(tmp_path), "-o", str(tmp_path / "ndr.gds"))
    assert result.returncode != 0
    assert "make devices" in result.stderr, result.stderr


def test_default_element(acslice, devices, tmp_path):
    result = run(acslice, devices, "ndr", "--wn1", "0.3", "--wn2", "1", "-o", str(tmp_path / "ndr.gds"))
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == [
        "acs_ndr_1.cdl", "acs_ndr_1.layers", "acs_ndr_1.lef", "acs_ndr_1.v", "ndr.gds"]


def test_default_inverter(acslice, devices, tmp_path):
    result = run(acslice, devices, "mobile_inv", "-o", str(tmp_path / "inv.gds"))
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == [
        "acs_mobile_inv_1.cdl", "acs_mobile_inv_1.layers", "acs_mobile_inv_1.lef", "acs_mobile_inv_1.v", "inv.gds"]
    assert (tmp_path / "acs_mobile_inv_1.cdl").read_text().splitlines()[1] == "* Generated by acslice mobile_inv; do not edit."


def test_inverter_custom_name(acslice, devices, tmp_path):
    result = run(acslice, devices, "mobile_inv", "--name", "acs_mobile_inv_1_trial", "-o", str(tmp_path / "inv.gds"))
    assert result.returncode == 0, result.stderr
    assert "module acs_mobile_inv_1_trial (A, Y, VGGD, VGGL, VS, VDD, VSS);" in (tmp_path / "acs_mobile_inv_1_trial.v").read_text()


def test_failed_inverter_rerun_keeps_the_earlier_set(acslice, devices, tmp_path):
    first = run(acslice, devices, "mobile_inv", "-o", str(tmp_path / "inv.gds"))
    assert first.returncode == 0, first.stderr
    before = {path.name: path.read_bytes() for path in tmp_path.iterdir()}
    (tmp_path / "acs_mobile_inv_1.v.part").mkdir()
    result = run(acslice, devices, "mobile_inv", "-o", str(tmp_path / "inv.gds"))
    assert result.returncode == 1
    assert "cannot write" in result.stderr, result.stderr
    after = {path.name: path.read_bytes() for path in tmp_path.iterdir() if path.is_file()}
    assert after == before, "a failed rerun changed the earlier set of files"


def test_mixed_array_pins(acslice, devices, tmp_path):
    result = run(acslice, devices, "array", "mobile_inv", "--rows", "inv ndr:MX/ndr inv:MX", "-o", str(tmp_path / "array.gds"))
    assert result.returncode == 0, result.stderr
    assert "acs_mobile_inv_1_array 27.84 x 15.12 um" in result.stdout
    cdl = (tmp_path / "acs_mobile_inv_1_array.cdl").read_text().splitlines()
    assert cdl[3] == (".SUBCKT acs_mobile_inv_1_array A_0_0 Y_0_0 VGGD_0 VGGL_0 VS_0 VDD VSS A_0_1 K_0_1 "
                      "A_1_0 K_1_0 VGGD_1 VGGL_1 VS_1 A_1_1 Y_1_1")
    assert cdl[4:8] == ["XG0_0 A_0_0 Y_0_0 VGGD_0 VGGL_0 VS_0 VDD VSS acs_mobile_inv_1",
                        "XE0_1 A_0_1 K_0_1 VGGD_0 VGGL_0 VS_0 VDD VSS acs_ndr_1",
                        "XE1_0 A_1_0 K_1_0 VGGD_1 VGGL_1 VS_1 VDD VSS acs_ndr_1",
                        "XG1_1 A_1_1 Y_1_1 VGGD_1 VGGL_1 VS_1 VDD VSS acs_mobile_inv_1"]
    lef = (tmp_path / "acs_mobile_inv_1_array.lef").read_text()
    assert "  PIN Y_1_1\n    DIRECTION OUTPUT ;" in lef and "  PIN A_0_0\n    DIRECTION INPUT ;" in lef


@pytest.mark.parametrize("kind, cell, ports", [
    ("mobile_xor2", "acs_mobile_xor2_1", "A B Y VGGD VGGL VS VDD VSS"),
    ("mobile_nmaj3", "acs_mobile_nmaj3_1", "A B C Y VGGD VGGL VS VDD VSS"),
])
def test_default_gate(acslice, devices, tmp_path, kind, cell, ports):
    result = run(acslice, devices, kind, "-o", str(tmp_path / "gate.gds"))
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(
        [f"{cell}.cdl", f"{cell}.layers", f"{cell}.lef", f"{cell}.v", "gate.gds"])
    cdl = (tmp_path / f"{cell}.cdl").read_text().splitlines()
    assert cdl[1] == f"* Generated by acslice {kind}; do not edit."
    assert cdl[3] == f".SUBCKT {cell} {ports}"
    assert [line.split()[0] for line in cdl[4:10]] == ["XMN1L", "XMN2L", "XQ1L", "XMN1D", "XMN2D", "XQ1D"]


def test_gate_input_sizes_reach_the_netlist(acslice, devices, tmp_path):
    result = run(acslice, devices, "mobile_xor2", "--follower-w", "2", "--series-w", "40", "--series-l", "0.5",
                 "-o", str(tmp_path / "xor2.gds"))
    assert result.returncode == 0, result.stderr
    cdl = (tmp_path / "acs_mobile_xor2_1.cdl").read_text()
    assert "XMLA VS A Y VSS sg13_lv_nmos w=2u l=0.13u" in cdl
    assert "XMSB M B VSS VSS sg13_lv_nmos w=40u l=0.5u" in cdl
    result = run(acslice, devices, "mobile_nmaj3", "--input-w", "0.3", "--input-l", "1", "-o", str(tmp_path / "nmaj3.gds"))
    assert result.returncode == 0, result.stderr
    assert "XMC Y C VSS VSS sg13_lv_nmos w=0.3u l=1u" in (tmp_path / "acs_mobile_nmaj3_1.cdl").read_text()


@pytest.mark.parametrize("kind, slice_name, cell", [
    ("mobile_xor2", "xor2", "acs_mobile_xor2_1"),
    ("mobile_nmaj3", "nmaj3", "acs_mobile_nmaj3_1"),
])
def test_gate_array_slices(acslice, devices, tmp_path, kind, slice_name, cell):
    rows = f"N ndr inv/{slice_name}:MX ndr:MX inv:MX"
    result = run(acslice, devices, "array", kind, "--rows", rows, "-o", str(tmp_path / "array.gds"))
    assert result.returncode == 0, result.stderr
    cdl = (tmp_path / f"{cell}_array.cdl").read_text().splitlines()
    assert [line.split()[0] + " " + line.split()[-1] for line in cdl if line.startswith("X")] == [
        f"XG0_0 {cell}", "XE0_1 acs_ndr_1", "XI0_2 acs_mobile_inv_1",
        f"XG1_0 {cell}", "XE1_1 acs_ndr_1", "XI1_2 acs_mobile_inv_1"]
    model = (tmp_path / f"{cell}_array.v").read_text()
    assert "abutment structure" in model and model.count("endmodule") == 1


def device_copy(devices, folder, text):
    folder.mkdir()
    (folder / "npn13G2_nx1.gds").write_bytes((devices / "npn13G2_nx1.gds").read_bytes())
    (folder / "npn13G2_nx1.txt").write_text(text)
    return folder


def test_device_list_comments_are_skipped(acslice, devices, tmp_path):
    good = (devices / "npn13G2_nx1.txt").read_text()
    assert good.startswith("# "), "the device list has no title line"
    assert "Generated by scripts/npn13g2.py" in good
    commented = device_copy(devices, tmp_path / "commented", "# added comment\n" + good.replace("base ", "#\nbase ", 1))
    result = run(acslice, devices, "ndr", "--devices", str(commented), "-o", str(tmp_path / "ndr.gds"))
    assert result.returncode == 0, result.stderr


def test_layer_report_names_its_generator(acslice, devices, tmp_path):
    result = run(acslice, devices, "ndr", "-o", str(tmp_path / "ndr.gds"))
    assert result.returncode == 0, result.stderr
    lines = (tmp_path / "acs_ndr_1.layers").read_text().splitlines()
    assert lines[:2] == ["# acs_ndr_1 layers", "# Generated by acslice ndr; do not edit."]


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


def rules():
    """Rule values in nm, and area rules in nm2, from the rule table"""
    values = {}
    for line in (ROOT / "tech" / "sg13g2.rules").read_text().splitlines():
        words = line.split("#")[0].split()
        if words and words[1].endswith("um2"):
            values[words[0]] = round(float(words[1][:-3]) * 1e6)
        elif words:
            values[words[0]] = round(float(words[1]) * 1000)
    return values


def npn_boxes(devices, nx=1):
    boxes = {}
    for line in (devices / f"npn13G2_nx{nx}.txt").read_text().splitlines():
        words = line.split()
        if words and words[0] in ("trans", "ring", "ring_hole", "collector", "psd"):
            boxes[words[0]] = [int(word) for word in words[1:5]]
    missing = {"trans", "ring", "ring_hole", "collector", "psd"} - set(boxes)
    if missing:
        pytest.fail(f"the device list has no {', '.join(sorted(missing))} record")
    return boxes


def trans_width(devices, nx=1):
    trans = npn_boxes(devices, nx)["trans"]
    return trans[2] - trans[0]


def pad_margin(rule, area="M2.d"):
    # Metal pad of a via: the smallest square on the 5 nm grid that holds the area rule
    side = 5 * math.ceil(math.sqrt(rule[area]) / 5)
    return (side - rule["V1.a"]) // 2


def column_x(rule, devices, thick, nx=1):
    """x of the element's MOS column: npnG2.d right of TRANS, which sits npnG2.d less half of Act.b
    from the left edge, and for thick oxide its ThickGateOx TGO.b from the ring and its gate pSD.j1
    from the npn13G2's pSD"""
    npn = npn_boxes(devices, nx)
    side = rule["npnG2.d"] - rule["Act.b"] // 2
    x = side + trans_width(devices, nx) + rule["npnG2.d"]
    if thick:
        x = max(x, side + npn["ring"][2] - npn["trans"][0] + rule["TGO.b"] + rule["TGO.c"],
                side + npn["psd"][2] - npn["trans"][0] + rule["pSD.j1"])
    return x


def element_edges(rule, activ_x, wn1, wn2, thick=True):
    """Right edge of an element with its keep-outs, and the x of its anode gate contact"""
    # Keep the anode gate pad right of MN2 and clear of a cathode row long enough for M1.d
    row = max(5 * math.ceil(math.ceil(rule["M1.d"] / (rule["Cnt.a"] + 2 * rule["M1.c1"])) / 5), rule["V1.a"] + 2 * rule["V1.c1"])
    anode_pad = activ_x + max(wn2 + rule["Cnt.e"], rule["Cnt.c"] - rule["M1.c1"] + row + rule["M1.b"] + rule["M1.c1"])

    # Take the farthest of the anode gate pad, the anode pin over its via and the bias via's Metal2 pad
    gate_pad = anode_pad + rule["Cnt.a"] + rule["Cnt.d"] + rule["Gat.b"] // 2
    anode_pin = anode_pad + rule["Cnt.a"] // 2 + rule["V1.a"] // 2 + rule["M2.c1"] + rule["M2.b"] // 2
    bias_pad = (activ_x + wn1 + rule["Cnt.e"] + rule["Cnt.a"] // 2 + rule["V1.a"] // 2
                + pad_margin(rule) + rule["M2.b"] // 2)
    right = max(gate_pad, anode_pin, bias_pad)

    # Cover MN1, its gate pad and, where MN2 is the wider, the Activ it widens to with ThickGateOx,
    # kept half of TGO.e from the edge
    if thick:
        thick_oxide = max(activ_x + wn1 + rule["TGO.c"], activ_x + wn1 + rule["Cnt.e"] + rule["Cnt.a"] + rule["Cnt.d"],
                          activ_x + wn2 + (rule["TGO.a"] if wn2 > wn1 else 0))
        right = max(right, thick_oxide + rule["TGO.e"] // 2)
    return right, anode_pad


@pytest.mark.parametrize("wn1, wn2, oxide", [("0.3", "1", "thick"), ("1.4", "1.4", "thick"), ("0.3", "1.4", "thick"),
                                             ("0.3", "0.3", "thick"), ("0.3", "1", "thin"), ("0.3", "0.3", "thin"),
                                             ("0.3", "1.4", "thin")])
def test_width_against_hand_calculation(acslice, devices, tmp_path, wn1, wn2, oxide):
    rule = rules()
    activ_x = column_x(rule, devices, oxide == "thick")
    right, _ = element_edges(rule, activ_x, round(float(wn1) * 1000), round(float(wn2) * 1000), oxide == "thick")
    units = -(-right // 480)
    print(f"right edge {right} nm, {units} width units")

    result = run(acslice, devices, "ndr", "--wn1", wn1, "--wn2", wn2, "--mn1-oxide", oxide, "--ln1", "1.4",
                 "-o", str(tmp_path / "ndr.gds"))
    assert result.returncode == 0, result.stderr
    assert f"acs_ndr_1 {units * 0.48:g} x 7.56 um" in result.stdout
    assert f"SIZE {units * 0.48:g} BY 7.56 ;" in (tmp_path / "acs_ndr_1.lef").read_text()


def test_inverter_width_against_hand_calculation(acslice, devices, tmp_path):
    rule = rules()
    npn = npn_boxes(devices)
    load_npn = npn_boxes(devices, 2)
    side = rule["npnG2.d"] - rule["Act.b"] // 2
    activ_x = column_x(rule, devices, True)

    # Mirror the driver so that its ring's left side lies under the load's ring's left side
    driver_right, _ = element_edges(rule, activ_x, 300, 600)
    ring_x0 = side + npn["ring"][0] - npn["trans"][0]
    hole_x0 = side + npn["ring_hole"][0] - npn["trans"][0]
    load_x = driver_right - ring_x0 - hole_x0
    load_right, load_pad = element_edges(rule, column_x(rule, devices, True, 2), 300, 300)

    # The VS via stack's Metal3 pad over the load's anode via reaches past the anode pin
    stack = load_pad + rule["Cnt.a"] // 2 + rule["V1.a"] // 2 + pad_margin(rule, "M3.d") + rule["M2.b"] // 2

    # Centre TRANS in the slice; the upside-down load's collector strap then starts this far up
    height = 7560
    trans_height = load_npn["trans"][3] - load_npn["trans"][1]
    origin_y = 5 * ((height - trans_height) // 2 // 5) - load_npn["trans"][1]
    strap_y0 = height - (origin_y + load_npn["collector"][3])

    # Stack the input's equal fingers from the VSS rail, source and drain rows in turn, with the gate
    # contact above the top row, M1.b clear of its Metal1, and its Metal1 M1.b below the strap
    input_x = load_x + column_x(rule, devices, False, 2)
    input_width, input_length = 7500, 130
    pitch = rule["Cnt.a"] + 2 * rule["Cnt.f"] + input_length
    candidates = []
    for fingers in range(1, input_width // 300 + 1):
        finger = input_width // fingers
        if finger * fingers != input_width or finger % 5:
            continue
        top_row = rule["Act.b"] // 2 + rule["Cnt.c"] + fingers * pitch
        contact_y0 = max(top_row + rule["Cnt.a"] + rule["Cnt.c"] + rule["Cnt.e"],
                         top_row + rule["Cnt.a"] + rule["M1.c1"] + rule["M1.b"] + rule["M1.c1"])
        fits = contact_y0 + rule["Cnt.a"] + rule["M1.c1"] + rule["M1.b"] <= strap_y0
        print(f"{fingers} fingers of {finger} nm: gate Metal1 ends {contact_y0 + rule['Cnt.a'] + rule['M1.c1']} nm up, "
              f"strap at {strap_y0} nm, {'fits' if fits else 'does not fit'}")
        if not fits:
            break

        # Take the gate ends Gat.c past the Activ, which reach farther than the Activ's keep-out
        gate_end = input_x + finger + rule["Gat.c"] + rule["Gat.b"] // 2
        activ_end = input_x + finger + rule["Act.b"] // 2
        candidates.append((-(-max(load_x + load_right, load_x + stack, gate_end, activ_end) // 480), fingers))

    units, fingers = min(candidates)
    print(f"driver {driver_right} nm, load at {load_x} nm, {fingers} fingers, {units} width units")

    result = run(acslice, devices, "mobile_inv", "-o", str(tmp_path / "inv.gds"))
    assert result.returncode == 0, result.stderr
    assert f"acs_mobile_inv_1 {units * 0.48:g} x 7.56 um" in result.stdout
    assert f"SIZE {units * 0.48:g} BY 7.56 ;" in (tmp_path / "acs_mobile_inv_1.lef").read_text()


def test_mn1_wider_than_mn2_is_refused(acslice, devices, tmp_path):
    result = run(acslice, devices, "ndr", "--wn1", "2", "--wn2", "0.3", "-o", str(tmp_path / "ndr.gds"))
    assert result.returncode != 0
    assert "MN1 must not be wider than MN2" in result.stderr, result.stderr
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("words, refusal", [
    (["--ln1", "0.45"], None),
    (["--ln1", "0.445"], "a thick-oxide MN1 must be at least 0.45u long (Gat.a3)"),
    (["--ln1", "2.215"], None),
    (["--ln1", "2.22"], "MN1 may be at most 2.215u long"),
    (["--mn1-oxide", "thin", "--ln1", "0.36"], None),
    (["--mn1-oxide", "thin", "--ln1", "0.355"], "MN1 must be at least 0.36u long"),
    (["--mn1-oxide", "thin", "--ln1", "2.765"], None),
    (["--mn1-oxide", "thin", "--ln1", "2.77"], "MN1 may be at most 2.765u long"),
    (["--wn1", "0.3", "--wn2", "0.3"], None),
    (["--wn1", "0.305", "--wn2", "0.3"], "MN1 must not be wider than MN2"),
    (["--wn1", "0.295", "--wn2", "0.3"], "at least 0.3u wide"),
    (["--ln2", "0.13"], None),
    (["--ln2", "0.125"], "MN2 must be at least 0.13u long (Gat.a)"),
    (["--ln2", "0.345"], None),
    (["--ln2", "0.35"], "MN2 may be at most 0.345u long beside MN1 2u long"),
    (["--mn1-oxide", "thin", "--ln1", "1.4", "--ln2", "1.46"], None),
    (["--mn1-oxide", "thin", "--ln1", "1.4", "--ln2", "1.465"], "MN2 may be at most 1.46u long beside MN1 1.4u long"),
    (["--wn1", "40", "--wn2", "40"], None),
    (["--wn2", "40.005"], "at most 40u wide"),
    (["--wn1", "40.005", "--wn2", "40.005"], "at most 40u wide"),
    (["--nx", "1"], None),
    (["--nx", "2"], None),
    (["--nx", "3"], "the template draws Nx = 1 to 2"),
    (["--nx", "0"], "expected a whole number"),
    (["--wn2", "2147483.645"], "at most 40u wide"),
    (["--wn1", "40.005", "--wn2", "40"], "at most 40u wide"),
    (["--wn2", "2147483.65"], "too large for the coordinates, which end at 2147483.645 um"),
])
def test_size_limits_one_grid_step_apart(acslice, devices, tmp_path, words, refusal):
    result = run(acslice, devices, "ndr", *words, "-o", str(tmp_path / "ndr.gds"))
    if refusal is None:
        assert result.returncode == 0, result.stderr
    else:
        assert result.returncode == 2
        assert refusal in result.stderr, result.stderr
        assert list(tmp_path.iterdir()) == []
