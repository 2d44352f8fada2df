# ---------------------------------------------------------------------------
# test_lut.py   Lookup tables: reader, interpolation and a fresh sweep
# ---------------------------------------------------------------------------

import shutil

import numpy as np
import pytest

from conftest import TABLES
from hoatzin.lut import compare, resistor, sweep
from hoatzin.lut import table as T


def nfet():
    return T.load(TABLES / T.file_name("nfet", 14, "tt", 27))


# ---------------------------------------------------------------------------
# Interpolation
# ---------------------------------------------------------------------------


def test_grid_point_returns_the_stored_row():
    table = nfet()
    length, vsb, vds = 2, 3, 4
    curves = table.curves(table.lengths[length], table.vds[vds], table.vsb[vsb])
    for index, name in enumerate(T.QUANTITIES):
        assert np.allclose(curves[name], table.data[index, length, vsb, vds], rtol=1e-9, atol=0)


def test_midpoint_lies_between_its_neighbours():
    table = nfet()
    low, high = table.vds[4], table.vds[5]
    middle = table.curves(5.0, 0.5 * (low + high), 0.0)["id"]
    below = table.curves(5.0, low, 0.0)["id"]
    above = table.curves(5.0, high, 0.0)["id"]
    assert np.all(middle >= np.minimum(below, above) * (1 - 1e-9))
    assert np.all(middle <= np.maximum(below, above) * (1 + 1e-9))


@pytest.mark.parametrize("length, vds, vsb", [(16.01, 0.5, 0.0), (0.149, 0.5, 0.0), (5.0, 1.81, 0.0),
                                              (5.0, 0.049, 0.0), (5.0, 0.5, 0.401), (5.0, 0.5, -0.001)])
def test_point_just_outside_the_axes_fails(length, vds, vsb):
    with pytest.raises(T.TableError, match="outside the tables"):
        nfet().curves(length, vds, vsb)


def test_axis_ends_are_inside():
    table = nfet()
    table.curves(16.0, 1.8, 0.4)
    table.curves(0.15, 0.05, 0.0)


# ---------------------------------------------------------------------------
# Broken files
# ---------------------------------------------------------------------------


def test_missing_table_fails(tmp_path):
    with pytest.raises(T.TableError, match="no such table"):
        T.load(tmp_path / "nfet_w14_tt_27c.npz")
    with pytest.raises(T.TableError, match="no table for nfet"):
        T.Library(tmp_path).table("nfet", 14, "tt", 27)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / T.file_name("nfet", 14, "tt", 27)
    path.write_bytes((TABLES / path.name).read_bytes()[:5000])
    with pytest.raises(T.TableError, match="unreadable"):
        T.load(path)


def test_table_of_another_shape_fails(tmp_path):
    with np.load(TABLES / T.file_name("nfet", 14, "tt", 27)) as archive:
        fields = {key: archive[key] for key in archive.files}
    fields["data"] = fields["data"][:, :, :, :, :-1]
    path = tmp_path / "short.npz"
    np.savez_compressed(path, **fields)
    with pytest.raises(T.TableError, match="shape"):
        T.load(path)


def test_table_without_its_generator_fails(tmp_path):
    with np.load(TABLES / T.file_name("pfet", 2, "ss", 0)) as archive:
        fields = {key: archive[key] for key in archive.files}
    fields["header"] = np.array("gm/ID table")
    path = tmp_path / "anonymous.npz"
    np.savez_compressed(path, **fields)
    with pytest.raises(T.TableError, match="generator"):
        T.load(path)


def test_unknown_device_fails():
    with pytest.raises(T.TableError, match="unknown device 'nokit'"):
        T.Library(TABLES).table("nokit", 14, "tt", 27)


def test_every_table_names_its_generator_and_command():
    files = sorted(TABLES.glob("*.npz"))
    assert len(files) == 2 * 3 * len(sweep.PROCESSES) * len(sweep.TEMPS)
    for path in files:
        table = T.load(path)
        assert "hoatzin.lut.sweep" in table.header and "python -m hoatzin.lut.sweep" in table.header


# ---------------------------------------------------------------------------
# Committed tables against a fresh run
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_fresh_sweep_matches_the_committed_tables(tmp_path, simulator, kind):
    written = sweep.run(kind, "tt", 27, simulator, tmp_path, "test")
    assert len(written) == len(sweep.WIDTHS[kind])
    for path in written:
        fresh, kept = T.load(path), T.load(TABLES / path.name)
        assert np.allclose(fresh.data, kept.data, rtol=1e-3, atol=1e-30)


def test_fresh_resistor_matches_the_committed_table(simulator):
    fresh = resistor.measure(simulator, "tt", 27)
    kept = resistor.load(TABLES, "tt", 27)
    assert fresh["ohm_per_um"] == pytest.approx(kept["ohm_per_um"], rel=1e-4)
    assert fresh["ohm_offset"] == pytest.approx(kept["ohm_offset"], rel=1e-3)


def test_resistor_against_the_architecture_figure():
    # 2.71314 uA through 50 um at 1 V under the combined library
    values = resistor.load(TABLES, "tt", 27)
    assert values["ohm_per_um"] * 50 + values["ohm_offset"] == pytest.approx(1 / 2.71314e-6, rel=0.01)


def test_missing_or_garbled_resistor_table_fails(tmp_path):
    with pytest.raises(resistor.ResistorError, match="no resistor table"):
        resistor.load(tmp_path, "tt", 27)
    (tmp_path / resistor.FILE).write_text("model = \"sky130_fd_pr__res_xhigh_po_0p35\"\n[corner.tt_27c\n")
    with pytest.raises(resistor.ResistorError, match="unreadable"):
        resistor.load(tmp_path, "tt", 27)
    shutil.copy(TABLES / resistor.FILE, tmp_path / resistor.FILE)
    with pytest.raises(resistor.ResistorError, match="no entry"):
        resistor.load(tmp_path, "tt", 85)


# ---------------------------------------------------------------------------
# Sweep output
# ---------------------------------------------------------------------------


def sweep_file(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" v-sweep " + " ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def test_sweep_columns_are_read_by_name(tmp_path):
    path = tmp_path / "out.txt"
    sweep_file(path, ["a", "b"], [[0.025 * step, step, -step] for step in range(len(sweep.VGS))])
    columns = sweep.read_columns(path, ["a", "b"])
    assert columns.shape == (len(sweep.VGS), 2) and columns[3, 1] == -3


def test_sweep_file_with_other_columns_fails(tmp_path):
    path = tmp_path / "out.txt"
    sweep_file(path, ["b", "a"], [[0.025 * step, step, -step] for step in range(len(sweep.VGS))])
    with pytest.raises(RuntimeError, match="columns do not match"):
        sweep.read_columns(path, ["a", "b"])


def test_short_sweep_file_fails(tmp_path):
    path = tmp_path / "out.txt"
    sweep_file(path, ["a", "b"], [[0.025 * step, step, -step] for step in range(10)])
    with pytest.raises(RuntimeError, match="rows"):
        sweep.read_columns(path, ["a", "b"])


# ---------------------------------------------------------------------------
# Comparison of two table folders
# ---------------------------------------------------------------------------


def two_folders(tmp_path, names):
    fresh, kept = tmp_path / "fresh", tmp_path / "kept"
    for folder in (fresh, kept):
        folder.mkdir()
        shutil.copy(TABLES / resistor.FILE, folder / resistor.FILE)
        for name in names:
            shutil.copy(TABLES / name, folder / name)
    return fresh, kept


def scaled(path, factor):
    with np.load(path) as archive:
        fields = {key: archive[key] for key in archive.files}
    fields["data"] = fields["data"] * np.float32(factor)
    np.savez_compressed(path, **fields)


def test_equal_folders_compare_clean(tmp_path):
    fresh, kept = two_folders(tmp_path, ["nfet_w1_tt_27c.npz"])
    assert compare.differences(fresh, kept) == []


@pytest.mark.parametrize("folder", ["fresh", "kept"])
def test_values_just_past_the_tolerance_differ(tmp_path, folder):
    fresh, kept = two_folders(tmp_path, ["nfet_w1_tt_27c.npz"])
    target = fresh if folder == "fresh" else kept
    scaled(target / "nfet_w1_tt_27c.npz", 1 + 0.99 * compare.TOLERANCE)
    assert compare.differences(fresh, kept) == []
    scaled(target / "nfet_w1_tt_27c.npz", (1 + 1.01 * compare.TOLERANCE) / (1 + 0.99 * compare.TOLERANCE))
    assert len(compare.differences(fresh, kept)) == 1


@pytest.mark.parametrize("folder", ["fresh", "kept"])
def test_table_missing_on_either_side_differs(tmp_path, folder):
    fresh, kept = two_folders(tmp_path, ["nfet_w1_tt_27c.npz", "pfet_w1_tt_27c.npz"])
    ((fresh if folder == "fresh" else kept) / "pfet_w1_tt_27c.npz").unlink()
    assert any("no such table" in line for line in compare.differences(fresh, kept))


def test_garbled_table_or_empty_folders_differ(tmp_path):
    fresh, kept = two_folders(tmp_path, ["nfet_w1_tt_27c.npz"])
    (fresh / "nfet_w1_tt_27c.npz").write_bytes(b"garbled")
    assert any("unreadable" in line for line in compare.differences(fresh, kept))
    empty = tmp_path / "empty"
    empty.mkdir()
    assert compare.differences(empty, empty) == [f"no tables in {empty} or {empty}"]
    assert compare.main([str(empty), str(empty)]) == 1
