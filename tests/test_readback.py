# GDS read-back with gdstk
import collections

import gdstk
import pytest

from conftest import BUILD

CELLS = ["acs_ndr_1", "acs_ndr_1_array", "acs_mobile_inv_1", "acs_mobile_inv_1_array", "acs_mobile_xor2_1",
         "acs_mobile_xor2_1_array", "acs_mobile_nmaj3_1", "acs_mobile_nmaj3_1_array"]


def reported(cell):
    path = BUILD / "cells" / f"{cell}.layers"
    layers, refs = {}, []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "ref":
            refs.append(words[1])
            continue
        layer, datatype, polygons, area = map(int, words)
        layers[layer, datatype] = (polygons, area / 1e6)
    return layers, refs


@pytest.mark.parametrize("cell", CELLS)
def test_layers_match_report(cell):
    print(f"reading {cell}.gds back with gdstk")
    library = gdstk.read_gds(str(BUILD / "gds" / f"{cell}.gds"))
    tops = library.top_level()
    assert [top.name for top in tops] == [cell]
    top = tops[0]

    # Count the top cell's own polygons, without descending into references
    found = collections.defaultdict(lambda: [0, 0.0])
    for polygon in top.polygons:
        found[polygon.layer, polygon.datatype][0] += 1
        found[polygon.layer, polygon.datatype][1] += polygon.area()
    layers, refs = reported(cell)
    assert set(found) == set(layers)
    for key, (count, area) in layers.items():
        assert found[key][0] == count, f"layer {key}: {found[key][0]} polygons read, {count} reported"
        assert found[key][1] == pytest.approx(area, rel=1e-9, abs=1e-9), f"layer {key}: area differs"
    assert sorted(ref.cell.name for ref in top.references) == sorted(refs)


@pytest.mark.parametrize("cell, count", [("acs_ndr_1", 1), ("acs_mobile_inv_1", 2), ("acs_mobile_xor2_1", 2), ("acs_mobile_nmaj3_1", 2)])
def test_npn_stays_a_reference(cell, count):
    print(f"reading {cell}.gds back with gdstk")
    library = gdstk.read_gds(str(BUILD / "gds" / f"{cell}.gds"))
    top = library.top_level()[0]
    npn = [ref.cell for ref in top.references if ref.cell.name.startswith("npn13G2")]
    assert len(npn) == count, f"the npn13G2 must be placed by reference, {count} times"
    assert len(top.references) == count, "the cell holds references to other cells"
    assert not [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == (26, 0)], "TRANS drawn outside the device cell"
    layers = {(polygon.layer, polygon.datatype) for polygon in npn[0].polygons}
    assert (26, 0) in layers and (33, 0) in layers


@pytest.mark.parametrize("cell", ["acs_ndr_1", "acs_mobile_inv_1"])
def test_npn_is_the_pcell_output(cell):
    frozen = gdstk.read_gds(str(BUILD / "devices" / "npn13G2_nx1.gds")).cells[0]
    placed = gdstk.read_gds(str(BUILD / "gds" / f"{cell}.gds"))
    embedded = next(cell for cell in placed.cells if cell.name == frozen.name)

    def shapes(cell):
        return sorted((polygon.layer, polygon.datatype, tuple(map(tuple, polygon.points.round(6).tolist()))) for polygon in cell.polygons)

    assert shapes(embedded) == shapes(frozen)
    assert sorted(label.text for label in embedded.labels) == sorted(label.text for label in frozen.labels)
