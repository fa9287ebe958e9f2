# ------------------------------------------------------------------------------
# test_tables.py   device and stage delay table lookup
# ------------------------------------------------------------------------------

import csv

import pytest

from sizing import sweep, tables

GATES  = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6]
DRAINS = [0.05, 0.1, 0.3, 0.6]


# ------------------------------------------------------------------------------
# Synthetic tables
# ------------------------------------------------------------------------------

# Bilinear in gate and drain voltage, so linear interpolation is exact, and
# unequal in the two axes, so a swap shows.
def current(gate, drain, stack):
    return (1e-6 + 20e-6 * gate + 3e-6 * drain + 40e-6 * gate * drain) / stack


def gm_id(gate):
    return 30.0 if gate == 0 else 40.0 - 50.0 * gate


def device_rows(gate_name="vgs", drain_name="vds"):
    rows = [["stack", gate_name, drain_name] + list(tables.QUANTITIES)]
    for stack in (1, 2):
        for gate in GATES:
            for drain in DRAINS:
                rows.append([stack, gate, drain, current(gate, drain, stack),
                             1e-5 * gate, 2e-6 * drain, gm_id(gate), 5e-17 + 1e-17 * gate,
                             1e-17 + 1e-17 * drain])
    return rows


def stage_figures(nfin, load, vstarve):
    rise = 10 + 8 / nfin + 6 * load - 5 * vstarve
    fall = 7 + 4 / nfin + 5 * load - 3 * vstarve
    return rise, fall, (rise + fall) / 2


def stage_rows():
    rows = [list(tables.STAGE_KEYS) + list(tables.STAGE_FIGURES)]
    for nfin in (1, 2, 4, 8):
        for stack in (1, 2):
            for load in (0.5, 1, 2):
                for vstarve in (0.3, 0.5, 0.7):
                    rise, fall, delay = stage_figures(nfin, load, vstarve)
                    rows.append([nfin, stack, load, vstarve, rise * stack, fall * stack, delay * stack])
    return rows


def write(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        csv.writer(handle).writerows(rows)


@pytest.fixture
def root(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "TABLE_ROOT", tmp_path)
    write(tmp_path / "tt" / "nmos_lvt.csv", device_rows())
    write(tmp_path / "tt" / "pmos_lvt.csv", device_rows("vsg", "vsd"))
    write(tmp_path / "tt" / "stage_delay.csv", stage_rows())
    return tmp_path / "tt"


# ------------------------------------------------------------------------------
# Device lookup
# ------------------------------------------------------------------------------

def test_grid_point(root):
    table = tables.device("tt", "nmos_lvt")
    assert table.lookup("id", 0.3, 0.1) == pytest.approx(current(0.3, 0.1, 1), rel=1e-12)
    assert table.lookup("id", 0.3, 0.1, stack=2) == pytest.approx(current(0.3, 0.1, 2), rel=1e-12)


def test_interpolation_between_points(root):
    table = tables.device("tt", "nmos_lvt")
    for gate, drain in ((0.234, 0.17), (0.17, 0.234), (0.55, 0.45)):
        assert table.lookup("id", gate, drain) == pytest.approx(current(gate, drain, 1), rel=1e-12)
    assert table.lookup("cgg", 0.25, 0.2) == pytest.approx(5.25e-17, rel=1e-12)
    assert table.lookup("gds", 0.25, 0.2) == pytest.approx(4e-7, rel=1e-12)


def test_axes_not_swapped(root):
    table = tables.device("tt", "nmos_lvt")
    assert table.lookup("id", 0.5, 0.1) == pytest.approx(13.3e-6, rel=1e-12)
    assert table.lookup("id", 0.1, 0.5) == pytest.approx(6.5e-6, rel=1e-12)


def test_pmos_reads_magnitudes(root):
    table = tables.device("tt", "pmos_lvt")
    assert table.lookup("id", 0.45, 0.2) == pytest.approx(current(0.45, 0.2, 1), rel=1e-12)


def test_vgs_for_takes_the_inversion_branch(root):
    table = tables.device("tt", "nmos_lvt")
    assert table.vgs_for(20.0, 0.3) == pytest.approx(0.4, abs=1e-12)
    assert table.vgs_for(32.0, 0.3) == pytest.approx(0.16, abs=1e-12)
    assert table.vgs_for(12.5, 0.2, stack=2) == pytest.approx(0.55, abs=1e-12)


def test_id_density(root):
    table = tables.device("tt", "nmos_lvt")
    assert table.id_density(20.0, 0.3) == pytest.approx(current(0.4, 0.3, 1), rel=1e-12)
    assert table.id_density(20.0, 0.3, stack=2) == pytest.approx(current(0.4, 0.3, 2), rel=1e-12)


# ------------------------------------------------------------------------------
# Stage delay
# ------------------------------------------------------------------------------

def test_stage_delay_grid_and_between(root):
    figures = tables.stage_delay("tt", 2, 1, 1, 0.5)
    assert figures["rise_ps"] == pytest.approx(stage_figures(2, 1, 0.5)[0], rel=1e-12)
    assert figures["fall_ps"] == pytest.approx(stage_figures(2, 1, 0.5)[1], rel=1e-12)

    figures = tables.stage_delay("tt", 3, 2, 1.5, 0.4)
    expected = [2 * value for value in stage_figures(3, 1.5, 0.4)]
    assert [figures[name] for name in tables.STAGE_FIGURES] == pytest.approx(expected, rel=1e-12)


def test_stage_delay_full_on(root):
    assert tables.stage_delay("tt", 4, 1, 2) == tables.stage_delay("tt", 4, 1, 2, 0.7)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_point_outside_table(root):
    table = tables.device("tt", "nmos_lvt")
    with pytest.raises(tables.TableError, match="nmos_lvt.csv"):
        table.lookup("id", 0.65, 0.3)
    with pytest.raises(tables.TableError, match="vds"):
        table.lookup("id", 0.3, 0.01)
    with pytest.raises(tables.TableError, match="stack 4"):
        table.lookup("id", 0.3, 0.3, stack=4)
    with pytest.raises(tables.TableError, match="outside"):
        table.vgs_for(45.0, 0.3)
    with pytest.raises(tables.TableError, match="stage_delay.csv"):
        tables.stage_delay("tt", 16, 1, 1)
    with pytest.raises(tables.TableError, match="load_ff"):
        tables.stage_delay("tt", 2, 1, 4)


def test_missing_file(root):
    with pytest.raises(tables.TableError, match="ss.nmos_lvt.csv"):
        tables.device("ss", "nmos_lvt")
    with pytest.raises(tables.TableError, match="stage_delay.csv"):
        tables.stage_delay("ss", 2, 1, 1)


def test_missing_column(root):
    rows = [[field for position, field in enumerate(row) if position != 6] for row in device_rows()]
    write(root / "nmos_lvt.csv", rows)
    with pytest.raises(tables.TableError, match=r"nmos_lvt.csv: missing column gm_id"):
        tables.device("tt", "nmos_lvt")

    write(root / "pmos_lvt.csv", device_rows())
    with pytest.raises(tables.TableError, match=r"pmos_lvt.csv: missing column vsg, vsd"):
        tables.device("tt", "pmos_lvt")


@pytest.mark.parametrize("damage", ["text", "short", "nan"])
def test_garbled_row(root, damage):
    rows = device_rows()
    if damage == "text":
        rows[9][3] = "1.2e-6x"
    elif damage == "short":
        rows[9] = rows[9][:-2]
    else:
        rows[9][4] = "nan"
    write(root / "nmos_lvt.csv", rows)
    with pytest.raises(tables.TableError, match="nmos_lvt.csv: line 10"):
        tables.device("tt", "nmos_lvt")


def test_incomplete_grid(root):
    rows = stage_rows()
    del rows[5]
    write(root / "stage_delay.csv", rows)
    with pytest.raises(tables.TableError, match="stage_delay.csv: stack"):
        tables.stage_delay("tt", 2, 1, 1)


def test_repeated_point(root):
    rows = device_rows()
    rows[5] = list(rows[4])
    write(root / "nmos_lvt.csv", rows)
    with pytest.raises(tables.TableError, match="repeats"):
        tables.device("tt", "nmos_lvt")


# ------------------------------------------------------------------------------
# Sweep grids
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("vdd", [0.665, 0.7, 0.735])
def test_sweep_grids_end_at_vdd(vdd):
    gates = sweep.grid(vdd, sweep.VGS_STEP)
    assert gates[0] == 0 and gates[-1] == pytest.approx(vdd)
    assert all(0.0049 < high - low < 0.0101 for low, high in zip(gates, gates[1:]))

    drains = sweep.drain_points(vdd)
    assert drains[-1] == pytest.approx(vdd)
    assert {0.05, 0.1, 0.2, 0.35} <= set(drains) and round(vdd / 2, 6) in drains
