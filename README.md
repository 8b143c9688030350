# SEAM

SEAM is a current-input, second-order continuous-time sigma-delta modulator for IHP SG13G2, made for the sensor channel of an industrial measurement chip. It converts a differential input current of up to 10 uA peak at 32 MHz (OSR 64, 250 kHz band). Both feedback DACs are half-delayed return-to-zero exponential DACs: a cap_cmim capacitor is precharged to VREFP - VREFN while CLK is high and discharges through rppd resistors into the integrator input while CLK is low, with RC = T/10. The fed-back charge then depends on the pulse width only through the small tail left at the end of the pulse, so clock jitter barely moves it (J. San Pablo et al., "Continuous-time sigma-delta modulator with exponential feedback for reduced jitter sensitivity", sections II and III.B).

```
          INP/INN (i_p = +i_d, i_n = -i_d)
             |
             v          x1/4 (current)                 i2
 DAC1 --> [ INTEGRATOR 1 ] -----------> [ INTEGRATOR 2 ] ----> [ COMPARATOR ] --> Q/QB
 100 uA pk   boosted cascodes     DAC2 -->  regulated cascodes    preamp, latch,      |
   ^         X1 held at XT        40 uA pk  6.5 pF a leg          C2MOS latches       |
   |         19 pF a leg            ^                                                 v
   +--------------------------------+---------- [ PHASE GATES ] <--- CLK, RST_N   DOUT (flip-flop
        PRE while CLK high, FB while CLK low, steered by Q and QB                 on CLK falling)
 BIAS: 0.65 (VREFP - VREFN) forced across a 52 k rppd replica, 10 uA units to every block, start-up
```

The input nodes X1P and X1N are held by regulated cascodes whose boosters (1200 um2 each) share a source node that a replica follower holds one booster V_gs below XT, a 10 uA into 33 k reference, so X1 rests near 0.36 V at every corner and X1P - X1N is set by the boosters' matching alone. A 12.2 pF capacitor across X1 and a 3 pF capacitor across the cascode gates hold the charge of a DAC1 pulse. The drawn core (`layout/seam_core.py`) holds both DACs and the integrator 1 sources in common centroid.

## 1 Results

Every figure below is a transistor-level schematic simulation in ngspice 45 with junction areas and estimated wire loads. Nothing is extracted yet, and the model rows wait for the behavioural model. The figures come from run CI-8ba63eb: `bash .ci/run` with `CI=true` and an empty HOME, in a fresh clone of commit 8ba63eb, on 2026-12-21 (8 cores, 900 s in all). Its verdict was SIGNOFF OPEN: every missed row is in `signoff/pending`.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Source | Status |
|---|---|---|---|---|---|---|---|
| Offset, 3 sigma of 30 samples (% FS) | within +-8 | -5.93 / +5.76 | -5.34 / +5.17 | -4.96 / +4.84 | -7.50 / +7.30 | schematic | met |
| Offset, stretch (% FS) | within +-4 | as above | | | | schematic | missed (stretch) |
| DAC1 mismatch, 3 sigma of 30 samples (%) | within +-0.2 | -5.37 / +9.95 | | | | schematic, bench-limited | open, see pending |
| DAC1 charge change per 1% width (%) | at most 0.15 | 0.012 | 0.103 | 0.120 | 0.006 | schematic | met on schematic, extracted pending |
| DAC2 charge change per 1% width (%) | at most 0.15 | 0.028 | 0.102 | 0.082 | 0.002 | schematic | met on schematic, extracted pending |
| Integrator 1 DC gain (dB) | at least 40 | 51.4 | 41.8 | 43.6 | 45.3 | schematic | met |
| Integrator 2 DC gain (dB) | at least 40 | 55.9 | 46.8 | 47.2 | 47.6 | schematic | met |
| Power at 1.2 V, 27 C (mW) | at most 1.5 | 0.936 | | | | schematic | met |
| Tracking error at -0.5, 0, +0.5 FS (% FS) | at most 2 | 0.52 | 0.65 | 0.52 | 1.04 | schematic, whole modulator | met |
| CMFB 1 phase margin (deg) | at least 45 | 64.1 | 68.6 | 72.3 | 64.6 | schematic | met |
| CMFB 2 phase margin (deg) | at least 45 | 63.3 | 67.9 | 71.0 | 62.1 | schematic | met |
| Bias loop phase margin (deg) | at least 45 | 59.5 | 71.6 | 63.4 | 47.3 | schematic | met |
| Start-up current ratio | 0.95 to 1.05 | 1.000 | 1.000 | 0.9999 | 1.000 | schematic | met |
| Start-up settling (us) | at most 10 | 0 | 0 | 0 | 0 | schematic | met |
| Peak SNDR, jitter loss, model agreement | | | | | | model | not built, pending |
| Logic bench and flow rows | | | | | | | not built, pending |

The same run printed the figures below for the design review. Full scale is the DAC1 charge per period over T at each corner.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Full scale (uA) | 10.99 | 11.66 | 11.81 | 10.05 |
| Decoded -0.5 / 0 / +0.5 FS | -0.4948 / 0.0000 / 0.4948 | -0.4935 / 0.0001 / 0.4937 | -0.4948 / -0.0001 / 0.4948 | -0.4896 / 0.0000 / 0.4899 |
| Ones density at +0.5 FS | 0.741 | 0.741 | 0.741 | 0.741 |
| DOUT bits against DAC1 phase, errors | 0 | 0 | 0 | 0 |
| Largest Y1 excursion a leg (mV) | 119 | 128 | 93 | 143 |
| Smallest V_ds - V_dsat, integrator 1 stack (mV) | -72 | -95 | -91 | -92 |
| Smallest input cascode current in a DAC1 pulse at +0.5 FS (uA) | 53 | 52 | 58 | 63 |
| Node resistance at Y1 / Y2 (Mohm) | 5.09 / 8.05 | 1.83 / 2.96 | 2.04 / 3.32 | 2.35 / 2.96 |
| rppd share of the DAC1 loop at the pulse peak (%) | 73.5 (mean of 30 samples) | | | |

A negative stack margin means that some device of the integrator 1 stack leaves saturation for part of the run, and the rppd share is below the plan's 85%. Both are open design work for the corner closure.

The wall time of each sign-off run in CI-8ba63eb is given below, from `make times` (each run is one ngspice process on one core). The whole spec check took 74 core-minutes, 15 minutes on 8 cores.

| Bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| conversion | 672 s | 682 s | 630 s | 615 s |
| dac1 | 489 s (30 samples) | | | |
| integrator | 5 s | 2 s | 1 s | 1 s |
| offset | 306 s (30 samples) | 251 s (30 samples) | 264 s (30 samples) | 243 s (30 samples) |
| power | 87 s | | | |
| pulse_width | 32 s | 30 s | 29 s | 29 s |
| stability | 12 s | 6 s | 16 s | 7 s |
| startup | 16 s | 15 s | 13 s | 12 s |

## 2 Use

`make` installs the Python packages of `requirements.txt` on first use, then converts DC inputs of -0.5, 0 and +0.5 of full scale with the whole modulator at the typical corner and prints each decoded value as its run ends (about 15 minutes). `make test` runs the measurement tests, draws and extracts the core, and then signs off both configurations whole, `signoff/seam_core.toml` first. `make bench BENCH=dac1 CORNER=ss_hot` runs one testbench at one corner.

Other targets, which CI does not run:

| Target | What it does |
|---|---|
| `make layout` | draws the core into `build/layout/seam_core.gds` |
| `make extracted` | extracts it with Magic through signoff and merges parallel fingers (`tools/merge_fingers.py`) |
| `make crossings` | runs the short testbenches at the corners between the locked ones and writes `doc/crossings.md` |
| `make mismatch300` | runs dac1 and offset at tt with 300 mismatch samples into `build/mismatch300.txt` |
| `make times` | prints the wall time of every run of the last sign-off |

The sign-off command `signoff` is a tool that this project needs and does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed, with its reason, in `signoff/pending`. CI (`.ci/run`) checks that the tools are installed and runs `make test`.

## 3 Repository

The project is laid out as follows.

| Path | Content |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and `seam.spice`, which wires them |
| benches/ | ngspice testbenches and the command testbench `conversion.py` |
| seam/ | Python measurement code: readers, sinc2 decode, charge, spectrum |
| tests/ | pytest tests, the project's own cases in `tests/cases/`, planted faults in `tests/faults/` |
| layout/ | `seam_core.py`, the klayout.db script that draws the core, and `plot_core.py`, which writes `doc/seam_core.png` |
| signoff/ | `seam.toml` and `seam_core.toml` with their locked limits, and the list of open items, `pending` |
| doc/ | design review table, the integrator 1 input stage plan, the crossings table, design notes and the core's picture |
| tools/ | bench times of the last sign-off, the finger merge, the extraction and crossings configurations |
