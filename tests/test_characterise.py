# ==============================================================================
# test_characterise.py : known answers for the model's block figures
# ==============================================================================
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import characterise as ch  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# ------------------------------------------------------------------------------
# Printed values and logs
# ------------------------------------------------------------------------------
def test_printed_values_known():
    log = "dc_op = 9.9990001000e-01\nnode_c = 1.01e-11\ncs1 = 4.0e-12\n"
    values = ch.printed_values(log, ["dc_op", "node_c", "cs1"])
    assert values == {"dc_op": 0.9999000100, "node_c": 1.01e-11, "cs1": 4.0e-12}


@pytest.mark.parametrize("log", [
    "node_c = 1e-11\n",                      # missing
    "cs1 = 4e-12\ncs1 = 4e-12\n",            # twice
    "cs1 = four\n",                          # garbled
    "cs1 = nan\n",                           # not finite
])
def test_printed_values_fail(log):
    with pytest.raises(ch.CharacterisationError):
        ch.printed_values(log, ["cs1"])


def test_log_errors_fail():
    ch.check_log("deck", "Warning: Dynamic gmin stepping failed\nnode_c = 1e-11\n")
    for line in ("Error: no such vector v(x)", "doAnalyses: TRAN:  Timestep too small"):
        with pytest.raises(ch.CharacterisationError):
            ch.check_log("deck", line + "\n")


def test_operating_point_fallback_fails():
    ch.check_operating_point("deck", 0.9999)
    with pytest.raises(ch.CharacterisationError):
        ch.check_operating_point("deck", 0.02)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def test_load_table_known():
    table = ch.load_table(os.path.join(CASES, "char_ota_gain_small.dat"))
    assert list(table) == ["v-sweep", "vod1", "vie1", "vod2", "vie2"]
    assert table["vie2"][2] == pytest.approx(1e-4)


def test_load_table_garbled(tmp_path):
    lines = open(os.path.join(CASES, "char_ota_gain_small.dat")).read().splitlines()
    short = tmp_path / "short.dat"
    short.write_text("\n".join([lines[0]] + [" ".join(line.split()[:4]) for line in lines[1:]]))
    with pytest.raises(ch.CharacterisationError):
        ch.load_table(short)
    with pytest.raises(ch.CharacterisationError):
        ch.load_table(tmp_path / "missing.dat")


def test_load_raw_known():
    vectors = ch.load_raw(os.path.join(CASES, "char_noise_small.txt"))
    assert ch.single(vectors, "frequency").tolist() == [1.0, 10.0, 100.0]
    assert len(vectors["onoise_n.xota1.x3.nsg13_lv_pmos_flicker"]) == 2
    assert ch.single(vectors, "onoise_spectrum")[1] == pytest.approx(4e-6)


def test_load_raw_truncated(tmp_path):
    text = open(os.path.join(CASES, "char_noise_small.txt")).read().rstrip().splitlines()
    cut = tmp_path / "cut.raw"
    cut.write_text("\n".join(text[:-2]) + "\n")
    with pytest.raises(ch.CharacterisationError):
        ch.load_raw(cut)


# ------------------------------------------------------------------------------
# OTA gain
# ------------------------------------------------------------------------------
def sweep(gain_of_output):
    """Output and input error of an amplifier whose slope is gain_of_output."""
    output = np.linspace(-0.6, 0.6, 2401)
    slope = 1 / gain_of_output(output)
    error = np.concatenate([[0.0], np.cumsum((slope[1:] + slope[:-1]) / 2 * np.diff(output))])
    return output, error


def test_ota_gain_known():
    output, error = sweep(lambda v: 2000 * (1 - (v / 0.8) ** 2))
    mid, edge = ch.ota_gains(output, error)
    assert mid == pytest.approx(20 * math.log10(2000), abs=0.02)
    assert edge == pytest.approx(20 * math.log10(1500), abs=0.02)


def test_ota_gain_curve_known():
    output, error = sweep(lambda v: 2000 * (1 - (v / 0.8) ** 2))
    curve = ch.ota_gain_curve(output, error, (0.0, 0.2, 0.4))
    expected = [20 * math.log10(2000 * (1 - (level / 0.8) ** 2)) for level in (0.0, 0.2, 0.4)]
    assert curve == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("sign", [1, -1])
def test_ota_gain_curve_picks_lower_side(sign):
    output, error = sweep(lambda v: 2000 * (1 - sign * v))
    _, inner = ch.ota_gain_curve(output, error, (0.0, 0.2))
    assert inner == pytest.approx(20 * math.log10(1600), abs=0.02)


@pytest.mark.parametrize("sign", [1, -1])
def test_ota_gain_picks_lower_edge(sign):
    output, error = sweep(lambda v: 2000 * (1 - sign * v))
    mid, edge = ch.ota_gains(output, error)
    assert edge == pytest.approx(20 * math.log10(1200), abs=0.02)


def test_ota_gain_inverting_and_short_sweep():
    output, error = sweep(lambda v: np.full_like(v, 1000.0))
    mid, _ = ch.ota_gains(output, -error)
    assert mid == pytest.approx(60.0, abs=0.01)
    with pytest.raises(ch.CharacterisationError):
        ch.ota_gains(output[800:1600], error[800:1600])


# ------------------------------------------------------------------------------
# Step, carry-over and retention
# ------------------------------------------------------------------------------
def slewed_step(time_axis, start, size, tau, slew, kick=0.0):
    """First-order step limited to slew, after an opening jump by kick."""
    value = np.zeros_like(time_axis)
    for index in range(1, len(time_axis)):
        step = time_axis[index] - time_axis[index - 1]
        if time_axis[index] <= start:
            continue
        previous = value[index - 1] if time_axis[index - 1] > start else kick
        rate = min((size - previous) / tau, slew)
        value[index] = previous + rate * step
    return value


def test_settling_known():
    time_axis = np.arange(0, 200e-9, 0.02e-9)
    # feedthrough jumps the other way first
    output = slewed_step(time_axis, 10e-9, 0.25, 4e-9, 20e6, kick=-0.25)
    tau, slew = ch.settling(time_axis, output, 5e-9, 199e-9)
    assert tau == pytest.approx(4e-9, rel=0.02)
    assert slew == pytest.approx(20e6, rel=0.03)


@pytest.mark.parametrize("size", [0.25, -0.25])
def test_settling_either_sign(size):
    time_axis = np.arange(0, 200e-9, 0.02e-9)
    output = slewed_step(time_axis, 10e-9, size, 8e-9, 20e6) if size > 0 else \
        -slewed_step(time_axis, 10e-9, -size, 8e-9, 20e6)
    tau, slew = ch.settling(time_axis, output, 5e-9, 199e-9)
    assert tau == pytest.approx(8e-9, rel=0.02)
    assert slew == pytest.approx(20e6, rel=0.03)


def test_settling_dead_integrator_fails():
    time_axis = np.arange(0, 200e-9, 0.1e-9)
    with pytest.raises(ch.CharacterisationError):
        ch.settling(time_axis, np.full_like(time_axis, 0.1), 5e-9, 199e-9)


def frame_tables(carry=3e-5, retain1=0.999, retain2=0.998, witness=1.0):
    """Runs with channel 1's bit up (no step) and down (0.25 V step)."""
    tick = ch.TICK
    time_axis = np.arange(0, (ch.FRAME_START + 90) * tick, 0.05e-9)
    ticks = time_axis / tick - ch.FRAME_START
    tables = {}
    for name, held in (("up", 0.0), ("down", 0.25)):
        step = slewed_step(time_axis, ch.tick_time(9), held, 4e-9, 20e6) if held else 0 * ticks
        v1 = np.where(ticks < 16, step, 0.0)
        v1 = np.where((ticks >= 16) & (ticks < 32), -0.25 + carry * held, v1)
        v1 = np.where((ticks >= 32) & (ticks < 64), 0.25, v1)
        v1 = np.where(ticks >= 64, retain1 * held, v1)
        v2 = np.where(ticks < 9, 0.0, 0.1 + held)
        v2 = np.where(ticks >= 64, retain2 * (0.1 + held), v2)
        tables[name] = {
            "time": time_axis,
            "v(op1)": 0.6 + v1 / 2, "v(on1)": 0.6 - v1 / 2,
            "v(op2)": 0.6 + v2 / 2, "v(on2)": 0.6 - v2 / 2,
            "v(vrefp)": np.full_like(time_axis, 0.85), "v(vrefn)": np.full_like(time_axis, 0.35),
            "v(dcwit)": np.full_like(time_axis, witness),
        }
    return tables["up"], tables["down"]


def test_frame_known():
    up, down = frame_tables()
    figures = ch.frame_figures(up, down)
    assert figures["a1"] == pytest.approx(0.25, rel=1e-3)
    assert figures["carry1"] == pytest.approx(3e-5, rel=1e-3)
    assert figures["retain1"] == pytest.approx(0.999, abs=1e-5)
    assert figures["retain2"] == pytest.approx(0.998, abs=1e-5)
    assert figures["tau1_ns"] == pytest.approx(4.0, rel=0.03)
    assert figures["slew1_v_per_us"] == pytest.approx(20.0, rel=0.03)


def test_frame_negative_carry_kept():
    figures = ch.frame_figures(*frame_tables(carry=-2e-5))
    assert figures["carry1"] == pytest.approx(-2e-5, rel=1e-3)


def test_frame_swapped_runs_fail():
    up, down = frame_tables()
    with pytest.raises(ch.CharacterisationError):
        ch.frame_figures(down, up)


def test_frame_transient_fallback_fails():
    with pytest.raises(ch.CharacterisationError):
        ch.frame_figures(*frame_tables(witness=0.01))


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
def noise_vectors(white=1e-16, corner=2e7, flicker=4e-12, gain=2.0, ota="xota1"):
    """Output density white / (1 + (f/corner)^2) plus OTA flicker flicker / f."""
    frequency = np.logspace(0, 10, 501)
    output2 = white / (1 + (frequency / corner) ** 2) + flicker / frequency
    half = np.sqrt(flicker / (2 * frequency))
    return {
        "frequency": [frequency],
        "onoise_spectrum": [np.sqrt(output2)],
        "inoise_spectrum": [np.sqrt(output2) / gain],
        f"onoise_n.{ota}.x3.nsg13_lv_pmos_flicker": [0 * half, half],
        f"onoise_n.{ota}.x24.nsg13_lv_pmos_flicker": [half],
        f"onoise_n.{ota}.x24.nsg13_lv_pmos": [half],
    }


def test_noise_known():
    figures = ch.noise_figures(noise_vectors(), a1=0.25)
    white = 1e-16 * 2e7 * (math.pi / 2 - math.atan(1e5 / 2e7))
    # two halves of 4e-12/f reach the output, and the gain to it is 2
    assert figures["flicker_v2_1hz"] == pytest.approx(1e-12, rel=0.01, abs=0)
    assert figures["flicker_uv_1hz"] == pytest.approx(1.0, rel=0.01)
    assert figures["white_v2"] == pytest.approx(white / 0.25 ** 2, rel=0.02, abs=0)


def test_integrate_known():
    frequency = np.logspace(0, 10, 101)
    assert ch.integrate(frequency, 1 / frequency, 2, 2048) == pytest.approx(math.log(1024), rel=1e-6)
    assert ch.integrate(frequency, np.full_like(frequency, 3.0), 1e5, 1e7) == \
        pytest.approx(3.0 * (1e7 - 1e5), rel=0.01)
    with pytest.raises(ch.CharacterisationError):
        ch.integrate(frequency, 1 / frequency, 0.5, 10)


def test_noise_without_ota_sources_fails():
    with pytest.raises(ch.CharacterisationError):
        ch.noise_figures(noise_vectors(ota="xota2"), a1=0.25)


def test_noise_short_sweep_fails():
    vectors = noise_vectors()
    keep = slice(0, 300)
    short = {name: [column[keep] for column in columns] for name, columns in vectors.items()}
    with pytest.raises(ch.CharacterisationError):
        ch.noise_figures(short, a1=0.25)


# ------------------------------------------------------------------------------
# Comparator and output
# ------------------------------------------------------------------------------
def test_comparator_known_both_orders():
    figures = ch.comparator_figures(4.0e-3, 5.0e-3)
    assert figures["cmp_offset_mv"] == pytest.approx(4.5)
    assert figures["cmp_hyst_mv"] == pytest.approx(-1.0)
    figures = ch.comparator_figures(5.0e-3, 4.0e-3)
    assert figures["cmp_hyst_mv"] == pytest.approx(1.0)


def test_comparator_hysteresis_below_resolution_is_zero():
    figures = ch.comparator_figures(4.00e-3, 4.05e-3)
    assert figures["cmp_hyst_mv"] == 0.0
    assert figures["cmp_offset_mv"] == pytest.approx(4.025)


def test_comparator_failed_bracket():
    with pytest.raises(ch.CharacterisationError):
        ch.comparator_figures(1.0, 4e-3)


def test_format_parameters():
    values = {name: 1.0 for name, _ in ch.PARAMETERS}
    text = ch.format_parameters(values)
    assert text.splitlines()[0] == "a1 = 1.000000"
    assert len(text.splitlines()) == len(ch.PARAMETERS)
    del values["retain2"]
    with pytest.raises(ch.CharacterisationError):
        ch.format_parameters(values)
