# Adaplex

Adaplex is a three-channel, time-multiplexed, second-order switched-capacitor delta-sigma modulator for IHP SG13G2 on 1.2 V sg13_lv devices. It is the rail-telemetry ADC of a power-management chip. The three channels are sampled together at 524288 Hz and converted one after another by one modulator clocked at 2.097152 MHz, which gives an oversampling ratio of 128 in a 2048 Hz band. Each channel has its own bank of integrating capacitors in both integrators, so every channel keeps its own noise-shaping state.

```
 inp1/inn1 -> [sampler 1] --\
 inp2/inn2 -> [sampler 2] ---[mux]--> [ota+cmfb, int1_bank] --> [int2_bank, ota+cmfb] --> [comparator] --> cmp
 inp3/inn3 -> [sampler 3] --/                 int1                        int2
 vrefp/vrefn -> samplers, int2_bank        bias -> vcmi, vcmo, bias currents
 clk, rst_n, cmp -> [sequencer] -> phases, selects, reference selects (through kit inverters), bit1..3, frame
```

## 1 Results

The table below holds every figure measured so far on the schematic netlists (no layout is drawn yet), with the bench and corner that made it. Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives). A row of the specification that is not met, or not measured yet, stands in `signoff/pending` with its reason.

| Figure | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Channel 1 density error, +0.5 FS, 64 frames from reset | 0.05 FS max | 0 | 0 | 0.031 | modulator |
| Channel 2 density error, -0.25 FS | 0.05 FS max | 0 | 0.031 | 0.031 | modulator |
| Channel 3 density error, +0.125 FS | 0.05 FS max | 0 | 0 | 0 | modulator |
| Analog supply current, last 32 frames | 1.0 mA max at tt | 0.397 mA | 0.222 mA | 0.616 mA | modulator |
| Integrator 1 peak differential swing | | 0.362 V | 0.373 V | 0.347 V | modulator |
| Integrator 2 peak differential swing | | 0.204 V | 0.205 V | 0.180 V | modulator |
| Integrator 1 step settling to 0.05% | 200 ns max | 81.7 ns | 188.6 ns | 55.3 ns | int1_step |
| OTA1 loop phase margin, lowest of three states | 55 deg min | 61.6 deg | 61.9 deg | 59.9 deg | ota1_loop |
| OTA1 common-mode loop phase margin | 45 deg min | 80.5 deg | 79.4 deg | 82.6 deg | ota1_loop |
| OTA2 loop phase margin, lowest of three states | 55 deg min | 75.7 deg | 76.0 deg | 74.0 deg | ota2_loop |
| OTA2 common-mode loop phase margin | 45 deg min | 82.7 deg | 83.5 deg | 82.3 deg | ota2_loop |
| OTA2 DC gain, lowest at 0 and +-0.2 V differential output | | 55.8 dB | 56.5 dB | 55.3 dB | ota2_gain |
| Integrator 2 step settling to 0.1%, 0.25 V through Cr2 | | 96.4 ns | 151.5 ns | 68.3 ns | int2_step |
| OTA1 supply rejection, 10 Hz to 100 kHz, worst mismatch sample | 50 dB min | 69.5 dB (20 samples from 69.5 to 90.7 dB) | not run | not run | ota1_psrr |
| OTA1 flicker noise at 1 Hz, referred to its input | 1.66 uV/rtHz max | 1.34 uV/rtHz | not run | not run | ota1_noise |
| Bias settling to 1% after a 1 us ramp | 20 us max | 0 us | 0.03 us | 0 us | bias_start |
| Bias settling to 1% after a 100 us ramp | 20 us max | 0 us | 0 us | 0 us | bias_start |

A loop deck prints 0 for a state whose operating point is not a DC solution or whose OTA misbiases. The density, current and swing rows were measured before OTA2 became its own leaf.

## 2 Use

Two commands serve a new user. The first builds what the whole circuit needs and runs use case 1 (three rails converted from reset) on transistors at the typical corner, and the second runs every check of a landing.

| Command | What it does |
|---|---|
| `make sim` | leaf netlists and the sequencer from source, then the whole circuit from reset at tt for 64 frames (modulator bench, schematic); prints err_ch1..3, ianalog_ma, each integrator's peak swing, the run's time in seconds (run_s), the time points per simulated microsecond (points_per_us) and the MOS devices in the simulated netlist (devices) |
| `make check` | netlists and RTL from source, the project's tests, `signoff run` on each configuration, then the open items |

Once `make all` has built the netlists, `signoff sim signoff/adaplex.toml modulator --corner slow` runs the same bench at another corner, and `--at frames=8` shortens it to about 21 us for design work. `make floor` runs the modulator deck's sequencer, bridges and drivers with the analog core replaced by its estimated gate loads (8 frames, tt) and prints its time points per microsecond.

## 3 Tools

The project needs the tools below on PATH and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.

| Tool | Use |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| xschem | leaf netlists |
| ngspice 45 | benches, with d_cosim for the sequencer |
| Icarus Verilog | sequencer simulation and co-simulation |
| Python 3 with numpy and pytest | measurement scripts and their tests |

## 4 Run time

The whole-circuit run holds 393 MOS devices (273 in the analog blocks and 120 in the kit's inverters and buffers) and simulates 64 frames after reset, about 128 us. Its cost is set by the time points, because nearly all of its CPU time goes into device evaluation. The deck clocks the sequencer from a smooth 200 ps edge that sets no breakpoints, behind 100 ohm and 5 fF of pin load, and runs at reltol 1e-3 with trtol restored to 7 (ngspice lowers it to 1 for any XSPICE device). Each bank's park switches take their gates from the bank's own output-side driver, so no driver is spent on them.

The table below gives the run at each corner on one thread, with the three corners side by side on an 8-core machine shared with other runs (modulator bench, schematic). Run time is counted from the deck being written to the waveform table being written, and time points are the accepted and rejected points of the transient.

| Corner | Run time | Time points per simulated us | MOS devices |
|---|---|---|---|
| tt | 1439 s | 1405 | 393 |
| slow | 1334 s | 1295 | 393 |
| fast | 1568 s | 1496 | 393 |

The density errors, the analog current and the swings of section 1 come from the same three runs. The first cut (pulse clock, reltol 1e-4, 405 devices) took 2716 to 2775 s a corner and 3170 points a microsecond at tt, with the same density errors at every corner.

`make floor` measures what the sequencer, its bridges and the drivers cost alone, with the analog core replaced by its gate loads and the comparator held low. Over 8 frames at tt it took 1426 points a microsecond, against 1356 for the whole circuit over the same 8 frames (modulator bench, tt, schematic), so the logic edges and the clock pin set the cost and the analog blocks add little. Its loads are linear capacitors sized from the switches' gate areas, not the switches themselves.

A corner still takes 22 to 26 minutes, so the three corners take about 50 minutes of CI on a 2-core machine, and a whole CI run misses the 30-minute aim of the specification. While designing, `--at frames=8` runs the same deck in about 3.5 minutes at tt.
