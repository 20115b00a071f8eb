# ==============================================================================
# test_sequencer.py : sequencer bench in Icarus and co-simulation in ngspice
# ==============================================================================
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2")

TICK = 1.0 / 33.554432e6
START = 35.5 * TICK
VDDD = 1.2
TIME_TOLERANCE = 0.1 * TICK
LEVEL_TOLERANCE = 0.1 * VDDD

# Edge times in ticks after 0.0 of slot 1 of the reset frame. Output sides and
# transfers wait for the next frame, summing sides stay closed through the reset
# frame, and eq stays high until 1.5 of its slot 1.
EDGES = {
    "t_eq_rise":    64 + 16 + 0.5,
    "t_eq_fall":    64 + 1.5,
    "t_phi1_rise":  3.0,
    "t_cmp_rise":   8.0,
    "t_phi2_rise":  9.0,
    "t_sel2_rise":  64 + 16 + 9.0,
    "t_sel2_fall":  64 + 16 + 15.5,
    "t_sh_rise":    48 + 1.0,
    "t_she_fall":   48 + 14.5,
    "t_bs3_rise":   64 + 32 + 2.0,
    "t_bs3_fall":   64.0,
    "t_rst_fall":   64.0,
    "t_frame_rise": 64 + 48 + 4.0,
    "t_frame_fall": 64 + 48 + 12.0,
}

# Levels as a fraction of vddd; the deck's comparator decides 1, 1, 0
LEVELS = {
    "pk1_reset":  1,
    "rst_reset":  1,
    "eq_reset":   1,
    "pk1_frame0": 1,
    "eq_frame0":  1,
    "bs3_frame0": 1,
    "bit1_frame": 1,
    "bit2_frame": 1,
    "bit3_frame": 0,
    "ref1p_sel1": 1,
    "ref3n_sel3": 1,
    "refp_sel3":  0,
}


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def run(command, cwd, timeout):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                            timeout=timeout)
    log = result.stdout + result.stderr
    assert result.returncode == 0, f"{' '.join(command)} failed:\n{log[-3000:]}"
    return log


def measures(log):
    pattern = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
    values = {}
    for line in log.splitlines():
        match = pattern.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


@pytest.fixture(scope="module")
def vvp_file():
    tool("make")
    tool("iverilog")
    run(["make", "rtl"], ROOT, 300)
    path = os.path.join(ROOT, "build", "seq.vvp")
    assert os.path.isfile(path), "make rtl wrote no build/seq.vvp"
    return path


# ------------------------------------------------------------------------------
# Icarus bench
# ------------------------------------------------------------------------------
def test_icarus_bench(vvp_file, tmp_path):
    tool("vvp")
    compiled = str(tmp_path / "bench.vvp")
    run(["iverilog", "-g2012", "-I", os.path.join(ROOT, "tb"), "-o", compiled, "-s", "adaplex_seq_tb",
         os.path.join(ROOT, "rtl", "adaplex_seq.sv"),
         os.path.join(ROOT, "rtl", "adaplex_seq_cosim.sv"),
         os.path.join(ROOT, "tb", "adaplex_seq_tb.sv")], tmp_path, 120)

    result = subprocess.run(["vvp", "-n", compiled], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    closing = re.findall(r"^(\d+) passed, (\d+) failed$", result.stdout, re.M)
    assert closing, f"no closing line:\n{log[-3000:]}"

    passed, failed = (int(number) for number in closing[-1])
    assert failed == 0, log[-3000:]
    assert passed > 10000, f"only {passed} checks ran"
    assert result.returncode == 0, log[-3000:]
    assert measures(result.stdout).get("unknown_outputs") == 0


# ------------------------------------------------------------------------------
# Co-simulation deck
# ------------------------------------------------------------------------------
def test_cosim_deck(vvp_file, tmp_path):
    ngspice = tool("ngspice")
    for part in ("libs.tech/ngspice/osdi/psp103.osdi",
                 "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"):
        assert os.path.isfile(os.path.join(KIT, part)), f"kit file {part} missing"

    # ngspice lowers the case of sim_args, so the deck names the vvp by a
    # relative path inside the run folder.
    folder = str(tmp_path)
    shutil.copy(vvp_file, os.path.join(folder, "seq.vvp"))

    with open(os.path.join(ROOT, "benches", "seq_cosim.sp")) as handle:
        deck = handle.read()
    assert "$ROOT/build/seq.vvp" in deck
    deck = deck.replace("$ROOT/build/seq.vvp", "./seq.vvp")
    deck = deck.replace("$PDK_ROOT", PDK_ROOT)
    with open(os.path.join(folder, "seq_cosim.sp"), "w") as handle:
        handle.write(deck)

    # Models load from the kit by name, never through $PDK
    osdi = os.path.join(KIT, "libs.tech", "ngspice", "osdi")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
            handle.write(f"osdi '{os.path.join(osdi, model)}.osdi'\n")

    log = run([ngspice, "-b", "seq_cosim.sp"], folder, 600)
    values = measures(log)

    for name, ticks in EDGES.items():
        assert name in values, f"measure {name} failed:\n{log[-3000:]}"
        expected = START + ticks * TICK
        assert abs(values[name] - expected) < TIME_TOLERANCE, (
            f"{name} at {values[name] * 1e9:.2f} ns, "
            f"expected {expected * 1e9:.2f} ns")

    for name, high in LEVELS.items():
        assert name in values, f"measure {name} failed:\n{log[-3000:]}"
        assert abs(values[name] - high * VDDD) < LEVEL_TOLERANCE, (
            f"{name} is {values[name]:.3f} V, expected {high * VDDD:.1f} V")
