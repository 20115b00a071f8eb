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

The table below holds every figure measured so far, with the bench, corner and netlist that made it. A row of the specification that is not met, or not measured yet, stands in `signoff/pending` with its reason.

| Figure | Value | Bench, corner, netlist |
|---|---|---|
| none yet | | the whole circuit is not assembled yet |

## 2 Use

Two commands serve a new user. The first runs use case 1 (three rails converted from reset) on transistors at the typical corner, and the second runs every check of a landing.

| Command | What it does |
|---|---|
| `signoff sim signoff/adaplex.toml modulator --corner tt` | whole circuit from reset, 64 frames, prints err_ch1..3, ianalog_ma and the run's CPU seconds |
| `make check` | netlists and RTL from source, the project's tests, `signoff run` on each configuration, then the open items |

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

The whole-circuit run has not been timed yet.
