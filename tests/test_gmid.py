import shutil
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from abelo import gmid, ngspice
from abelo.gmid import TableError

CASES = Path(__file__).parent / "cases"
SLICE = CASES / "gmid"


@pytest.fixture(scope="module")
def tables():
    return gmid.Tables(SLICE)


@pytest.fixture(scope="module")
def typical(tables):
    return tables.get("nfet_01v8", "tt", 27)


def test_slice_names_its_command():
    first = (SLICE / "nfet_01v8_tt_27.csv").read_text().split("\n")[0]
    assert first == "# slice of nfet_01v8_tt_27.csv, made by: abelo slice build/tables tests/cases/gmid"


def test_slice_holds_every_corner_and_temperature(tables):
    assert tables.points("nfet_01v8") == [(corner, temp) for corner in ("ff", "ss", "tt") for temp in (-40, 27, 125)]


def test_gmid_interpolation_against_hand_calculation(typical):
    # rows at vgs 0.92 and 0.96 (l 0.15, vds 1.0, vsb 0.8): gm/ID 2.3025e-4 / 2.1031e-5 = 10.9481 and
    # 2.8408e-4 / 3.0903e-5 = 9.1926. Halfway, at gm/ID 10.0704, id and gds are the geometric means of the
    # two rows (2.5494e-5 and 1.6153e-5), cgg and vgs the plain means, and gm is 10.0704 x 2.5494e-5.
    found = typical.lookup(0.15, 1.0, 0.8, "gmid", (10.9481 + 9.1926) / 2)
    assert found["vgs"] == pytest.approx(0.94, abs=1e-4)
    assert found["id"] == pytest.approx(2.5494e-5, rel=1e-4)
    assert found["gm"] == pytest.approx(2.5673e-4, rel=1e-4)
    assert found["cgg"] == pytest.approx(1.22765e-15, rel=1e-4)
    assert found["gds"] == pytest.approx(1.6153e-5, rel=1e-4)


def test_density_interpolation_against_hand_calculation(typical):
    # 2.5494e-5 A/um lies halfway between the same rows in log(id), so gm is sqrt(2.3025e-4 x 2.8408e-4)
    found = typical.lookup(0.15, 1.0, 0.8, "id", 2.5494e-5)
    assert found["vgs"] == pytest.approx(0.94, abs=1e-4)
    assert found["id"] == 2.5494e-5
    assert found["gm"] == pytest.approx(2.5575e-4, rel=1e-4)
    assert found["gmid"] == pytest.approx(2.5575e-4 / 2.5494e-5, rel=1e-4)


def test_bias_interpolation_is_bilinear(typical):
    low = typical.lookup(0.15, 0.8, 0.4, "gmid", 12)
    high = typical.lookup(0.15, 1.0, 0.4, "gmid", 12)
    middle = typical.lookup(0.15, 0.9, 0.4, "gmid", 12)
    for name in ("id", "vgs", "gds", "cdd"):
        assert middle[name] == pytest.approx((low[name] + high[name]) / 2, rel=1e-9)


def test_gmid_beyond_the_table_fails(typical):
    with pytest.raises(TableError, match="gm/ID is outside the table at tt, 27 C"):
        typical.lookup(0.15, 1.0, 0.8, "gmid", 40)


def test_bias_beyond_the_table_fails(typical):
    with pytest.raises(TableError, match="vds 1.500 V is outside the table"):
        typical.lookup(0.15, 1.5, 0.8, "gmid", 12)


def test_length_not_in_the_table_fails(typical):
    with pytest.raises(TableError, match="no length 0.5 um"):
        typical.lookup(0.5, 1.0, 0.8, "gmid", 12)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(TableError, match="run 'abelo tables' first"):
        gmid.Tables(tmp_path / "none")


def test_folder_without_tables_fails(tmp_path):
    with pytest.raises(TableError, match="no nfet_01v8 table"):
        gmid.Tables(tmp_path)


def test_missing_corner_fails(tables):
    with pytest.raises(TableError, match="no nfet_01v8 table at sf, 27 C"):
        tables.get("nfet_01v8", "sf", 27)


def damaged(tmp_path, change):
    folder = tmp_path / "tables"
    shutil.copytree(SLICE, folder)
    path = folder / "nfet_01v8_tt_27.csv"
    lines = path.read_text().split("\n")
    path.write_text("\n".join(change(lines)))
    return folder


def test_garbled_number_fails(tmp_path):
    folder = damaged(tmp_path, lambda lines: lines[:40] + [lines[40].replace("e-", "x-", 1)] + lines[41:])
    with pytest.raises(TableError, match="not a number"):
        gmid.Tables(folder)


def test_missing_column_fails(tmp_path):
    folder = damaged(tmp_path, lambda lines: [",".join(line.split(",")[:-1]) if not line.startswith("#") else line for line in lines])
    with pytest.raises(TableError, match="no column cjd"):
        gmid.Tables(folder)


def test_cut_file_fails(tmp_path):
    folder = damaged(tmp_path, lambda lines: lines[:3])
    with pytest.raises(TableError, match="only 1 points"):
        gmid.Tables(folder)


def test_empty_value_fails(tmp_path):
    folder = damaged(tmp_path, lambda lines: lines[:40] + [lines[40].rsplit(",", 1)[0] + ","] + lines[41:])
    with pytest.raises(TableError, match="not a number"):
        gmid.Tables(folder)


def test_kit_that_is_not_here_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(TableError, match="no sky130A model library"):
        gmid.kit_library()


def test_missing_sweep_block_fails(tmp_path):
    with pytest.raises(TableError, match="block0.dat is missing"):
        gmid.read_blocks(tmp_path, "nfet_01v8")


def test_deck_sweeps_every_bias_point():
    text = gmid.deck("pfet_01v8", "ss", -40, Path("kit.lib"))
    assert ".lib kit.lib ss" in text and ".temp -40" in text
    assert text.count("wrdata block") == len(gmid.VDS) * len(gmid.VSB)
    assert "dc vg -0.0 -1.8 -0.01" in text and "alter vd dc=-1.8" in text


@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    out = tmp_path_factory.mktemp("tables")
    gmid.sweep(out, jobs=1, devices=("nfet_01v8",), corners=("tt",), temps=(27,))
    return out


def test_sweep_gives_the_committed_slice(swept):
    full = pd.read_csv(swept / "nfet_01v8_tt_27.csv", comment="#")
    part = pd.read_csv(SLICE / "nfet_01v8_tt_27.csv", comment="#")
    joined = part.merge(full, on=["l", "vds", "vsb", "vgs"], suffixes=("_slice", ""))
    assert len(joined) == len(part)
    for name in gmid.QUANTITIES:
        assert np.allclose(joined[f"{name}_slice"], joined[name], rtol=1e-4, atol=0)


def test_table_capacitances_against_an_ac_run(typical, tmp_path):
    # a second simulation: the same finger's terminal currents in AC at the grid point vgs 0.96, vds 1.0, vsb 0.8
    deck = tmp_path / "terminal_caps.sp"
    deck.write_text((CASES / "terminal_caps.sp").read_text().replace("LIBRARY", str(gmid.kit_library())))
    found = ngspice.run(deck, tmp_path, ["cgg", "cdd", "cgd"])
    row = typical.curves[(0.15, 1.0, 0.8)]
    row = row[np.isclose(row["vgs"], 0.96)].iloc[0]
    for name in ("cgg", "cdd", "cgd"):
        assert row[name] == pytest.approx(found[name], rel=0.02), name


def test_drain_junction_against_an_ac_run(typical, tmp_path):
    # a second simulation: the drain current of the finger less that of one drawn without drain area
    deck = tmp_path / "drain_junction.sp"
    deck.write_text((CASES / "drain_junction.sp").read_text().replace("LIBRARY", str(gmid.kit_library())))
    found = ngspice.run(deck, tmp_path, ["cjd"])
    row = typical.curves[(0.15, 0.2, 0.0)]
    row = row[np.isclose(row["vgs"], 0.0)].iloc[0]
    assert row["cjd"] == pytest.approx(found["cjd"], rel=0.02)
    assert 0.5 < row["cjd"] / row["cdd"] < 0.9
