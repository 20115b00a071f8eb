# ==============================================================================
# test_model.py : known answers for the real-number modulator model
# ==============================================================================
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import run_model  # noqa: E402
import spectrum  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASE = os.path.join(ROOT, "tests", "cases", "model_params_tt.txt")
VFS = 0.5
RATE_HZ = spectrum.RATE_HZ

# Short spectra: 2^16 frames, 8 Hz a bin, the band from bin 3 to bin 256
SHORT = 2 ** 16
SHORT_BINS = (7, 9, 11)


@pytest.fixture(scope="module")
def parameters():
    run_model.build()
    return run_model.read_parameters(CASE)


def quiet(parameters, **changes):
    """The case's parameters with every noise part set to zero, then changed."""
    values = dict(parameters, ktc_v2=0.0, white_v2=0.0, flicker_v2_1hz=0.0)
    values.update(changes)
    return values


def band_power_v2(row, points=SHORT):
    """Input-referred noise in the band, DC and the first bins left out."""
    power = spectrum.power_spectrum(row[-points:]) * VFS ** 2
    edge = spectrum.band_edge(points)
    return float(np.sum(power[spectrum.LOWEST_BIN:edge + 1])), \
        (edge - spectrum.LOWEST_BIN + 1) / (points / 2)


# ------------------------------------------------------------------------------
# Exact ties after reset (R5)
# ------------------------------------------------------------------------------
def ideal(parameters, **changes):
    values = quiet(parameters, **{f"gain{index}_{level}_db": 200.0 for index in (1, 2)
                                  for level in ("mid", "100", "200", "300", "edge")}, tau1_ns=0.0, cmp_hyst_mv=0.0, carry1=0.0,
                   retain1=1.0, retain2=1.0)
    values.update(changes)
    return values


# Without leaks the first decision is made on v2 = 0 exactly, and the inputs of
# use case 1 bring the loop back to exact ties every 8 frames, so the sign of
# the offset sets channel 1's density.
@pytest.mark.parametrize("offset_mv, first, densities", [
    (5.0,  -1, (0.46875, -0.25, 0.125)),
    (-5.0,  1, (0.5, -0.25, 0.125)),
])
def test_exact_tie_follows_offset(parameters, tmp_path, offset_mv, first, densities):
    values = ideal(parameters, cmp_offset_mv=offset_mv)
    bits, _, _ = run_model.simulate(values, str(tmp_path), 64, offsets=run_model.USE_CASE_1)
    assert bits[0][0] == first
    assert tuple(np.mean(bits, axis=1)) == densities


def test_use_case_1_runner(tmp_path, capsys):
    assert run_model.main(["uc1", "--params", CASE, "--out", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    densities = [float(printed[f"density_ch{channel}"]) for channel in (1, 2, 3)]
    assert densities == [0.46875, -0.25, 0.125]
    for density, wanted in zip(densities, run_model.USE_CASE_1):
        assert abs(density - wanted) <= 0.05


# ------------------------------------------------------------------------------
# Known densities
# ------------------------------------------------------------------------------
def test_known_input_density(parameters, tmp_path):
    bits, _, _ = run_model.simulate(parameters, str(tmp_path), 4096, offsets=(0.3, -0.15, 0.0))
    densities = np.mean(bits, axis=1)
    assert densities == pytest.approx([0.3, -0.15, 0.0], abs=0.003)


# ------------------------------------------------------------------------------
# OTA1 offset referred to the input (R13)
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("cp_pf, referred_mv", [(1.0, 1.25), (0.0, 1.0)])
def test_ota1_offset_is_referred_by_cp(parameters, tmp_path, cp_pf, referred_mv):
    frames = 2 ** 15
    inputs = (0.1, -0.3, 0.2)
    shifts = []
    for offset_mv in (0.0, 1.0):
        values = quiet(parameters, cp_pf=cp_pf, ota1_offset_mv=offset_mv)
        bits, _, _ = run_model.simulate(values, str(tmp_path / f"{offset_mv}"), frames,
                                        offsets=inputs, chop=0)
        shifts.append(np.mean(bits, axis=1))
    measured_mv = (shifts[1] - shifts[0]) * VFS * 1e3
    assert measured_mv == pytest.approx([referred_mv] * 3, abs=0.08)


# ------------------------------------------------------------------------------
# Retention (R9)
# ------------------------------------------------------------------------------
def tones_sndr(values, folder):
    bits, _, _ = run_model.simulate(values, folder, SHORT, amplitudes=(0.5,) * 3,
                                    bins=SHORT_BINS, points=SHORT, settle=256)
    return spectrum.figures(bits, SHORT_BINS, SHORT)["sndr_db"]


def test_retention_lowers_sndr(parameters, tmp_path):
    kept = tones_sndr(quiet(parameters, retain1=1.0, retain2=1.0), str(tmp_path / "kept"))
    leaky = tones_sndr(quiet(parameters, retain1=0.99, retain2=0.92), str(tmp_path / "leaky"))
    assert kept > 80.0
    assert kept - leaky > 8.0


# ------------------------------------------------------------------------------
# Noise parts
# ------------------------------------------------------------------------------
def noise_run(values, folder, seed=3, frames=SHORT, chop=0):
    bits, _, _ = run_model.simulate(values, folder, frames, offsets=(0.05, -0.05, 0.1),
                                    points=frames, settle=256, noise=True, seed=seed, chop=chop)
    return bits


# Each channel draws its own samples, so the three channels are averaged. One
# channel's band holds some 170 independent bins, about 8% of scatter.
@pytest.mark.parametrize("part", ["ktc_v2", "white_v2"])
def test_white_part_in_band(parameters, tmp_path, part):
    variance = 1e-6
    bits = noise_run(quiet(parameters, **{part: variance}), str(tmp_path))
    ratios = []
    for row in bits:
        measured, fraction = band_power_v2(row)
        ratios.append(measured / (variance * fraction))
    assert np.mean(ratios) == pytest.approx(1.0, abs=0.15)
    assert ratios == pytest.approx([1.0] * 3, abs=0.3)


# One OTA serves every channel, so the three channels carry the same flicker
# and only channel 1 is read. An octave of 16 bins scatters by about 1.3 dB,
# so the level is taken over the whole band and the slope by a fit.
def test_flicker_follows_one_over_f(parameters, tmp_path):
    density = 1.6e-8
    referred = density * ((parameters["cs1_pf"] + parameters["cp_pf"]) / parameters["cs1_pf"]) ** 2
    bits = noise_run(quiet(parameters, flicker_v2_1hz=density), str(tmp_path))
    frequencies = np.arange(SHORT // 2 + 1) * RATE_HZ / SHORT
    power = spectrum.power_spectrum(bits[0]) * VFS ** 2 / (RATE_HZ / SHORT)
    normalised = power * frequencies / referred

    band = (frequencies >= 32) & (frequencies < 2048)
    assert 10 * np.log10(np.mean(normalised[band])) == pytest.approx(0.0, abs=1.0)

    octaves = [10 * np.log10(np.mean(normalised[(frequencies >= low) & (frequencies < 2 * low)]))
               for low in (32, 64, 128, 256, 512, 1024)]
    slope = np.polyfit(np.arange(len(octaves)), octaves, 1)[0]
    assert abs(slope) < 0.5
    assert octaves == pytest.approx([0.0] * len(octaves), abs=3.0)


# ------------------------------------------------------------------------------
# Loop equations
# ------------------------------------------------------------------------------
def reference_bits(inputs, offset_v, ota1_v=None):
    """Each channel's bits from the loop equations, one sample of delay.
    ota1_v adds OTA1's error at each sample, referred to the input."""
    bits = []
    for row in inputs:
        v1 = v2 = 0.0
        channel = []
        if ota1_v is not None:
            row = np.asarray(row) + ota1_v
        for u in row:
            y = 1.0 if v2 - offset_v > 0.0 else -1.0
            v1, v2 = v1 + 0.25 * (u - y * VFS), v2 + 0.5 * v1 - 0.25 * y * VFS
            channel.append(y)
        bits.append(channel)
    return np.array(bits)


def test_ideal_model_follows_loop_equations(parameters, tmp_path):
    frames, points, bins = 4096, 4096, (5, 7, 9)
    values = ideal(parameters)
    bits, _, _ = run_model.simulate(values, str(tmp_path), frames, amplitudes=(0.5,) * 3,
                                    bins=bins, points=points)
    samples = np.arange(frames)
    inputs = [VFS * 0.5 * np.sin(2 * np.pi * bin_index * samples / points) for bin_index in bins]
    expected = reference_bits(inputs, values["cmp_offset_mv"] * 1e-3)
    assert np.array_equal(bits, expected)


# ------------------------------------------------------------------------------
# OTA1 chopper
# ------------------------------------------------------------------------------
def refer(values):
    return (values["cs1_pf"] + values["cp_pf"]) / values["cs1_pf"]


def density_shift(values, folder, frames, **changes):
    """Change of each channel's density when the given values are applied."""
    inputs = (0.1, -0.3, 0.2)
    before, _, _ = run_model.simulate(values, os.path.join(folder, "before"), frames,
                                      offsets=inputs, chop=changes.get("chop"))
    after, _, _ = run_model.simulate(dict(values, **changes), os.path.join(folder, "after"),
                                     frames, offsets=inputs, chop=changes.get("chop"))
    return np.mean(after, axis=1) - np.mean(before, axis=1)


# Over an even number of frames the chopped offset sums to zero at every
# channel's input, so only the loop's end state can move the density, by a
# few decisions of 4096.
@pytest.mark.parametrize("chop", [0, 1])
def test_chopped_offset_leaves_density(parameters, tmp_path, chop):
    values = quiet(parameters)
    shift = density_shift(values, str(tmp_path), 4096, ota1_offset_mv=10.0, chop=chop)
    expected = 0.0 if chop else refer(values) * 10e-3 / VFS
    assert shift == pytest.approx([expected] * 3, abs=0.002)


def test_residual_offset_is_not_chopped(parameters, tmp_path):
    values = quiet(parameters)
    shift = density_shift(values, str(tmp_path), 4096, ota1_residual_mv=10.0, chop=1)
    assert shift == pytest.approx([refer(values) * 10e-3 / VFS] * 3, abs=0.002)


# The phase is low after reset and toggles in slot 1's eq tick of every frame,
# the first frame included, so frame 1 sees the offset with a minus sign.
@pytest.mark.parametrize("first_sign, follows", [(-1.0, True), (1.0, False)])
def test_chopper_phase_follows_frames(parameters, tmp_path, first_sign, follows):
    frames, points, bins = 4096, 4096, (5, 7, 9)
    values = ideal(parameters, ota1_offset_mv=20.0)
    bits, _, _ = run_model.simulate(values, str(tmp_path), frames, amplitudes=(0.5,) * 3,
                                    bins=bins, points=points, chop=1)
    samples = np.arange(frames)
    inputs = [VFS * 0.5 * np.sin(2 * np.pi * bin_index * samples / points) for bin_index in bins]
    signs = first_sign * (-1.0) ** samples
    expected = reference_bits(inputs, values["cmp_offset_mv"] * 1e-3,
                              refer(values) * 20e-3 * signs)
    assert np.array_equal(bits, expected) == follows


# A large flicker density (31.6 uV/rtHz at 1 Hz) lifts the moved flicker
# above the quantization noise next to half the sample rate. Seed 3 gives a
# fall of 19.4 dB in band and a rise of 12.5 dB in the two top bins. The fall
# stops there because the chopper also brings the flicker near half the rate
# down into the band, and the rise is smaller because the loop passes an
# input at half the rate with some 14 dB of loss.
def test_chopper_moves_flicker_to_half_rate(parameters, tmp_path):
    frames = 2 ** 14
    values = quiet(parameters, flicker_v2_1hz=1e-3)
    edge = spectrum.band_edge(frames)
    in_band, near_half = [], []
    for chop in (0, 1):
        bits = noise_run(values, str(tmp_path / f"chop{chop}"), frames=frames, chop=chop)
        power = np.mean([spectrum.power_spectrum(row) for row in bits], axis=0) * VFS ** 2
        in_band.append(np.sum(power[spectrum.LOWEST_BIN:edge + 1]))
        near_half.append(np.sum(power[-2:]))
    assert 10 * np.log10(in_band[0] / in_band[1]) > 10.0
    assert 10 * np.log10(near_half[1] / near_half[0]) > 6.0


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
def write_case(folder, drop=None, replace=None):
    lines = []
    with open(CASE) as handle:
        for line in handle:
            name = line.split("=")[0].strip()
            if name == drop:
                continue
            if replace and name == replace[0]:
                line = f"{name} = {replace[1]}\n"
            lines.append(line)
    path = os.path.join(folder, "params.txt")
    with open(path, "w") as handle:
        handle.writelines(lines)
    return path


def test_missing_parameter_fails(tmp_path):
    path = write_case(str(tmp_path), drop="retain2")
    with pytest.raises(run_model.ModelError, match="retain2"):
        run_model.read_parameters(path)
    assert run_model.main(["uc1", "--params", path, "--out", str(tmp_path)]) == 1


@pytest.mark.parametrize("value", ["0.9995x", "nan", ""])
def test_garbled_parameter_fails(tmp_path, value):
    path = write_case(str(tmp_path), replace=("retain2", value))
    with pytest.raises(run_model.ModelError):
        run_model.read_parameters(path)


def test_unused_names_are_ignored(tmp_path):
    path = write_case(str(tmp_path))
    with open(path, "a") as handle:
        handle.write("settle_ns = 120.5\n")
    assert run_model.read_parameters(path)["settle_ns"] == 120.5


def test_failed_simulation_fails(parameters, tmp_path):
    values = dict(parameters)
    del values["carry1"]
    with pytest.raises(run_model.ModelError, match="simulation failed"):
        run_model.simulate(values, str(tmp_path), 64)


# ------------------------------------------------------------------------------
# Run lengths for the overload threshold
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("row, longest", [
    ([1, 1, -1, -1, -1, 1], 3),
    ([-1, 1, 1, 1, 1], 4),
    ([1, -1, 1, -1], 1),
    ([-1] * 7, 7),
])
def test_longest_run(row, longest):
    assert run_model.longest_run(row) == longest


@pytest.mark.parametrize("row", [[], [1, 0, -1], [[1, 1], [1, -1]]])
def test_longest_run_refuses_bad_rows(row):
    with pytest.raises(run_model.ModelError):
        run_model.longest_run(row)


# A DC input at the edge of the stable range keeps its runs well inside the
# sequencer's threshold, while one beyond full scale crosses it at once.
def test_run_lengths_against_threshold(parameters, tmp_path):
    lengths = run_model.run_lengths(parameters, str(tmp_path), levels=(0.8, -0.8, 1.2),
                                    frames=8192)
    assert max(lengths[0.8] + lengths[-0.8]) <= 20
    assert min(lengths[1.2]) > 24


# ------------------------------------------------------------------------------
# Overload reset around the sequencer
# ------------------------------------------------------------------------------
# The loop testbench drives channel 1 at 1.2 FS for 24 frames after use case 1.
# The bank reset must clear channel 1's states in both integrators, and the
# flag must fall 64 frames after the last reset, with channels 2 and 3 left
# alone (the testbench's own checks, counted in loop_failures).
def test_overload_resets_channel_and_clears_flag(parameters):
    import subprocess
    result = subprocess.run(["make", "-s", "-C", ROOT, "build/loop_tb.vvp"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    arguments = ["vvp", "-n", os.path.join(ROOT, "build", "loop_tb.vvp"), "+noise=0"]
    arguments += [f"+{name}={value:.12g}" for name, value in parameters.items()]
    result = subprocess.run(arguments, capture_output=True, text=True, cwd=ROOT)
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert int(printed["loop_failures"]) == 0, result.stdout[-3000:]
    assert int(printed["loop_unknown_outputs"]) == 0
    assert int(printed["loop_overload_resets"]) >= 1
    assert float(printed["loop_reset_state_v"]) == 0.0
    assert int(printed["loop_flag_clear_frames"]) == 64
    assert 0 <= int(printed["loop_recovery_frames"]) <= 16
