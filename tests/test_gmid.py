import numpy as np
import pytest

from sizing import gmid

KP = 100e-6
VTO = 0.7
LENGTH = 2.0
NOMINAL = 27  # level 1 parameters hold as given at TNOM

SQUARE_LAW = gmid.Device("nlev1", 1, "m1 d g s b nlev1 w={w} l={l}", "m1",
                         f".model nlev1 nmos level=1 kp={KP} vto={VTO} lambda=0 gamma=0", capacitance="cgs")
SQUARE_LAW_P = gmid.Device("plev1", -1, "m1 d g s b plev1 w={w} l={l}", "m1",
                           f".model plev1 pmos level=1 kp={KP} vto={-VTO} lambda=0 gamma=0", capacitance="cgs")


@pytest.fixture(scope="module")
def square_rows(tmp_path_factory):
    return gmid.run_length(SQUARE_LAW, LENGTH, tmp_path_factory.mktemp("square"), temp=NOMINAL)


def saturated(rows):
    overdrive = rows[:, 1] - VTO
    return rows[(overdrive > 0.2) & (rows[:, 2] > overdrive) & (rows[:, 1] < gmid.VGS_MAX - 0.05)]


def test_current_follows_square_law(square_rows):
    rows = saturated(square_rows)
    expected = KP / 2 / LENGTH * (rows[:, 1] - VTO) ** 2
    assert len(rows) > 100
    np.testing.assert_allclose(rows[:, 4], expected, rtol=0.01)


def test_gm_over_id_is_two_over_overdrive(square_rows):
    rows = saturated(square_rows)
    np.testing.assert_allclose(rows[:, 5], 2 / (rows[:, 1] - VTO), rtol=0.01)


def test_pmos_table_reads_as_magnitudes(tmp_path):
    rows = saturated(gmid.run_length(SQUARE_LAW_P, LENGTH, tmp_path, temp=NOMINAL))
    np.testing.assert_allclose(rows[:, 4], KP / 2 / LENGTH * (rows[:, 1] - VTO) ** 2, rtol=0.01)


def test_lookup_finds_vgs_for_gm_id(square_rows, tmp_path):
    table = gmid.Table(square_rows)
    point = table.lookup(LENGTH, vds=3.0, vsb=0.0, gm_id=4.0)
    assert point["vgs"] == pytest.approx(VTO + 0.5, abs=0.01)
    assert point["id_w"] == pytest.approx(KP / 2 / LENGTH * 0.25, rel=0.02)


def test_lookup_off_grid_fails(square_rows):
    with pytest.raises(gmid.TableError, match="not on the grid"):
        gmid.Table(square_rows).lookup(3.3, vds=3.0, vsb=0.0, gm_id=4.0)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(gmid.TableError, match="missing"):
        gmid.read_sweep(tmp_path / "nothing.txt")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("v-sweep idabs gdsabs cggabs\n0 1 2 3\n0.1 x 2 3\n0.2 1 2 3\n", "not numeric"),
    ("v-sweep idabs gdsabs cggabs\n0 1 2\n0.1 1 2\n0.2 1 2\n", "four numeric columns"),
    ("v-sweep idabs gdsabs cggabs\n0 1 2 3\n", "too few"),
    ("v-sweep idabs gdsabs cggabs\n0 1 2 3\n0.1 nan 2 3\n0.2 1 2 3\n", "not finite"),
])
def test_garbled_sweep_fails(tmp_path, text, message):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(gmid.TableError, match=message):
        gmid.read_sweep(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.TableError, match="make tables"):
        gmid.Table.load("nfet_g5v0d10v5", folder=tmp_path)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "nfet_g5v0d10v5_tt.csv").write_text("# header\n1,2,3\n")
    with pytest.raises(gmid.TableError):
        gmid.Table.load("nfet_g5v0d10v5", folder=tmp_path)
