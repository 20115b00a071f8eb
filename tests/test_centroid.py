# ==============================================================================
# test_centroid.py : centroids of matched groups in built and planted GDS
# ==============================================================================
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SCRIPT = os.path.join(ROOT, "scripts", "centroid.py")
PATCH = os.path.join(ROOT, "tests", "cases", "ota_quad_mirrored.patch")

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import centroid  # noqa: E402

db = centroid.db


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def run(command, cwd, env=None, timeout=900):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, env=env, timeout=timeout)
    return result.returncode, result.stdout + result.stderr


def private_env(tmp_path):
    """The kit's PCell library writes temporary files of fixed names, so each
    KLayout run gets its own TMPDIR."""
    folder = tmp_path / "tmp"
    folder.mkdir(exist_ok=True)
    env = dict(os.environ, TMPDIR=str(folder))
    env.setdefault("PDK_ROOT", "/opt/pdk")
    return env


def offsets(output):
    """(cell, group) -> offset in um, or None where it reads missing."""
    table = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) < 4 or words[0] not in centroid.GROUPS:
            continue
        for group, _, _ in centroid.GROUPS[words[0]]:
            if line[11:].startswith(group + " "):
                table[(words[0], group)] = None if words[-1] == "missing" else float(words[-1])
    return table


# ------------------------------------------------------------------------------
# Synthetic GDS
# ------------------------------------------------------------------------------
def write_fingers(path, tags, rotate=True):
    """One active strip with gates at x 1, 3, 5 and 7 um (0.5 um long, 2 um
    wide), a 1 um and a 2 um gate on a second strip, in a subcell placed
    mirrored about the diagonal and moved by (20, 5) um. tags: (name, x, y)
    in the subcell's um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("quad")
    row = layout.create_cell("row")
    activ = layout.layer(*centroid.ACTIV)
    poly = layout.layer(*centroid.GATPOLY)
    tag = layout.layer(*centroid.TAG)
    um = lambda value: int(round(value * 1000))
    row.shapes(activ).insert(db.Box(0, 0, um(10), um(2)))
    for x in (1, 3, 5, 7):
        row.shapes(poly).insert(db.Box(um(x), um(-0.5), um(x + 0.5), um(2.5)))
    row.shapes(activ).insert(db.Box(0, um(4), um(8), um(6)))
    row.shapes(poly).insert(db.Box(0, um(3.5), um(1), um(6.5)))
    row.shapes(poly).insert(db.Box(um(4), um(3.5), um(6), um(6.5)))
    for name, x, y in tags:
        row.shapes(tag).insert(db.Text(name, db.Trans(um(x), um(y))))
    trans = db.Trans(db.Trans.M45, um(20), um(5)) if rotate else db.Trans()
    top.insert(db.CellInstArray(row.cell_index(), trans))
    layout.write(str(path))


SCHEMATIC = {"MA": ("mos", 2, ()), "MB": ("mos", 2, ()), "MC": ("mos", 2, ())}
TAGS = [("MA", 1.25, 1), ("MB", 3.25, 1), ("MB", 5.25, 1), ("MA", 7.25, 1), ("MC", 0.5, 5), ("MC", 5, 5)]


# ------------------------------------------------------------------------------
# Arithmetic on a synthetic GDS
# ------------------------------------------------------------------------------
def test_synthetic_centroids(tmp_path):
    gds = tmp_path / "quad.gds"
    write_fingers(gds, TAGS)
    centroids, errors = centroid.measure(str(gds), "quad", SCHEMATIC)
    assert errors == []
    # (x, y) becomes (y + 20, x + 5) under the placement
    assert centroids["MA"][0] == 2
    assert centroids["MA"][2:] == pytest.approx((21.0, 9.25), abs=1e-6)
    assert centroids["MB"][2:] == pytest.approx((21.0, 9.25), abs=1e-6)
    # area-weighted: a 2 um2 gate at x 0.5 and a 4 um2 gate at x 5
    assert centroids["MC"][2:] == pytest.approx((25.0, 8.5), abs=1e-6)

    rows = centroid.judge("quad", [("pair", "pair", ("MA", "MB")), ("skew", "pair", ("MA", "MC"))],
                          SCHEMATIC, centroids)
    assert rows[0][3] == pytest.approx(0.0, abs=1e-6)
    assert rows[1][3] == pytest.approx(((25 - 21) ** 2 + (8.5 - 9.25) ** 2) ** 0.5, abs=1e-6)


def write_units(path, p_corners):
    """Four 5 um MIM squares at the corners of a 15 um square, the p side on
    p_corners and the n side on the others."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("array")
    mim = layout.layer(*centroid.MIM)
    tag = layout.layer(*centroid.TAG)
    corners = [(0, 0), (10, 0), (0, 10), (10, 10)]
    count = {"p": 0, "n": 0}
    for corner in corners:
        x, y = corner
        top.shapes(mim).insert(db.Box(x * 1000, y * 1000, (x + 5) * 1000, (y + 5) * 1000))
        side = "p" if corner in p_corners else "n"
        count[side] += 1
        top.shapes(tag).insert(db.Text("CF1%s%d" % (side.upper(), count[side]),
                                       db.Trans(x * 1000 + 2500, y * 1000 + 2500)))
    layout.write(str(path))


ARRAY = {"CF1P1": ("mim", 1, ("s1p", "o1p")), "CF1P2": ("mim", 1, ("s1p", "o1p")),
         "CF1N1": ("mim", 1, ("s1n", "o1n")), "CF1N2": ("mim", 1, ("s1n", "o1n"))}
BANK = [("bank 1 p", "array", ("s1p", "o1p")), ("bank 1 n", "array", ("s1n", "o1n"))]


@pytest.mark.parametrize("p_corners, offset", [([(0, 0), (10, 10)], 0.0), ([(0, 0), (10, 0)], 5.0)])
def test_synthetic_array_group(tmp_path, p_corners, offset):
    gds = tmp_path / "array.gds"
    write_units(gds, p_corners)
    centroids, errors = centroid.measure(str(gds), "array", ARRAY)
    assert errors == []
    rows = centroid.judge("array", BANK, ARRAY, centroids)
    assert [row[2] for row in rows] == [["CF1P1", "CF1P2"], ["CF1N1", "CF1N2"]]
    assert [row[3] for row in rows] == pytest.approx([offset, offset], abs=1e-6)


def test_tag_off_a_gate_fails(tmp_path):
    gds = tmp_path / "stray.gds"
    write_fingers(gds, TAGS + [("MA", 2.0, 1)])
    centroids, errors = centroid.measure(str(gds), "quad", SCHEMATIC)
    assert any("lies on 0 mos shapes" in error for error in errors)


def test_wrong_finger_count_fails(tmp_path):
    gds = tmp_path / "short.gds"
    write_fingers(gds, TAGS[1:])
    centroids, errors = centroid.measure(str(gds), "quad", SCHEMATIC)
    rows = centroid.judge("quad", [("pair", "pair", ("MA", "MB"))], SCHEMATIC, centroids)
    assert rows[0][3] is None
    assert "1 fingers tagged, 2 in the schematic" in rows[0][4][0]


def test_missing_gds_fails(tmp_path):
    code, output = run([sys.executable, SCRIPT, "--gds", str(tmp_path), "ota"], ROOT)
    assert code == 1
    assert "verdict: FAIL" in output
    assert "missing" in output


# ------------------------------------------------------------------------------
# Built layouts
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def built(tmp_path_factory):
    tool("make")
    tool("klayout")
    env = private_env(tmp_path_factory.mktemp("layout"))
    code, log = run(["make", "layout"], ROOT, env)
    assert code == 0, f"make layout failed:\n{log[-3000:]}"
    for cell in centroid.GROUPS:
        assert os.path.isfile(os.path.join(ROOT, "build", "gds", cell + ".gds")), f"no build/gds/{cell}.gds"
    return env


def test_built_gds_is_centred(built):
    code, output = run([sys.executable, SCRIPT], ROOT)
    table = offsets(output)
    expected = {(cell, group) for cell, groups in centroid.GROUPS.items() for group, _, _ in groups}
    assert set(table) == expected, output
    for key, offset in table.items():
        assert offset is not None and offset <= centroid.LIMIT_UM, f"{key}: {offset}\n{output}"
    assert code == 0, output
    assert output.strip().splitlines()[-1].startswith("verdict: PASS")


def test_planted_mirrored_quad_fails(built, tmp_path):
    tool("patch")
    copy = tmp_path / "copy"
    shutil.copytree(os.path.join(ROOT, "layout"), copy / "layout")
    (copy / "build" / "spice").mkdir(parents=True)
    shutil.copy(os.path.join(ROOT, "build", "spice", "ota.spice"), copy / "build" / "spice")
    code, log = run(["patch", "-p1", "--no-backup-if-mismatch", "-i", PATCH], copy)
    assert code == 0, log

    code, log = run(["klayout", "-b", "-r", "layout/ota.py"], copy, private_env(tmp_path))
    gds = copy / "build" / "gds" / "ota.gds"
    assert code == 0 and gds.is_file(), f"the patched layout wrote no GDS:\n{log[-3000:]}"

    code, output = run([sys.executable, SCRIPT, "--gds", str(copy / "build" / "gds"),
                        "--spice", str(copy / "build" / "spice"), "ota"], ROOT)
    table = offsets(output)
    assert code == 1, output
    # the two devices then lie half a tier apart, whatever the pair's size
    assert table[("ota", "input pair")] > 10 * centroid.LIMIT_UM, output
    assert table[("ota", "nmos sinks")] <= centroid.LIMIT_UM
    assert table[("ota", "pmos sources")] <= centroid.LIMIT_UM
