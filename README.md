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

Every figure below is a transistor-level simulation in ngspice 45. The modulator testbenches simulate the drawn core (both DACs and the integrator 1 sources) from its extraction, Magic's capacitance with parallel fingers merged, and every other block from its schematic with junction areas and estimated wire loads. signoff labels such mixed runs "on the schematic". The figures come from run CI-8b32f28: `bash .ci/run` with `CI=true` in a fresh clone of commit 8b32f28, on 2026-12-22 (8 cores, 1239 s in all). It ended SIGNOFF OPEN: every row that has a bench is met at every corner, both planted circuit faults are caught, and the model and logic rows wait in `signoff/pending` for the behavioural model and the phase logic. The runs before it on the same circuits, CI-ac46e42 (empty HOME and a bare environment) and CI-02fa1f1, gave the same row figures. CI-02fa1f1 failed only on two goals that signoff cannot read (design note on goals).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| Offset, 3 sigma of 30 samples (% FS) | within +-8 | -2.04 / +2.02 | -1.77 / +1.78 | -1.60 / +1.58 | -2.39 / +2.34 | met |
| Offset, stretch (% FS) | within +-4 | as above | | | | met (stretch) |
| DAC1 mismatch, 3 sigma of 30 samples (%) | within +-0.2 | -0.152 / +0.158 | | | | met |
| DAC1 charge change per 1% width, modulator (%) | at most 0.15 | 0.052 | 0.090 | 0.090 | 0.045 | met |
| DAC1 charge change per 1% width, core alone, extracted (%) | at most 0.15 | 0.051 | 0.093 | 0.091 | 0.027 | met |
| DAC2 charge change per 1% width (%) | at most 0.15 | 0.028 | 0.104 | 0.086 | 0.004 | met |
| Integrator 1 DC gain (dB) | at least 40 | 62.8 | 64.7 | 55.6 | 58.9 | met |
| Integrator 2 DC gain (dB) | at least 40 | 56.6 | 49.8 | 49.6 | 50.7 | met |
| Power at 1.2 V, 27 C (mW) | at most 1.5 | 0.973 | | | | met |
| Tracking error at -0.5, 0, +0.5 FS (% FS) | at most 2 | 0.147 | 0.122 | 0.134 | 0.159 | met |
| CMFB 1 phase margin (deg) | at least 45 | 64.0 | 70.0 | 70.7 | 60.5 | met |
| CMFB 2 phase margin (deg) | at least 45 | 63.0 | 69.5 | 70.8 | 60.7 | met |
| Bias loop phase margin (deg) | at least 45 | 79.4 | 90.3 | 77.9 | 68.3 | met |
| Start-up current ratio | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | met |
| Start-up settling (us) | at most 10 | 0.64 | 3.25 | 2.42 | 0 | met |
| Peak SNDR, jitter loss, model agreement | | | | | | not built, pending |
| Logic bench and flow rows | | | | | | not built, pending |

The same run printed the figures below for the design review. Full scale is the DAC1 charge a period at DC over T, from runs at ones densities of 3/4 and 1/4, because a pulse's charge depends on the decisions before it.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Full scale (uA) | 11.27 | 12.09 | 12.09 | 10.34 |
| Ones density at +0.5 FS | 0.751 | 0.748 | 0.751 | 0.751 |
| DOUT bits against DAC1 phase, errors | 0 | 0 | 0 | 0 |
| Largest Y1 excursion a leg (mV) | 46.7 | 50.8 | 47.7 | 50.1 |
| Largest X1 excursion during a pulse (mV) | 11.9 | 9.9 | 11.4 | 14.3 |
| Smallest V_ds - V_dsat in the integrator 1 stack and boosters (mV) | 52.1, xcore.xmp1p | 34.4, xint1.xmcp | 20.3, xcore.xmp1n | 32.9, xcore.xmp1p |
| Smallest input cascode current in a DAC1 pulse at +0.5 FS (uA) | 88.7 | 76.8 | 84.6 | 100.7 |
| Booster phase margin, differential / common mode (deg) | 72.9 / 89.9 | 72.3 / 85.3 | 75.6 / 90.8 | 73.0 / 89.3 |
| X1P - X1N at rest, mean / sigma of 30 samples (mV) | -0.013 / 0.181 | | | |
| Charge after the same sign against after the other (%) | 0.99 (mean of 30 samples) | | | |
| Smallest rppd share of the DAC1 loop at 0.2, 0.5, 1.5 RC (%) | 89.99 (smallest of 30 samples) | | | |
| Phase non-overlap t_no at the DAC switch gates (ns) | 0.478 to 0.544 | 0.782 to 0.916 | 0.768 to 0.880 | 0.349 to 0.377 |

The rppd share at the other corners, from single runs without mismatch of the same circuits, was 90.96% at ss_cold, 91.45% at ss_hot and 86.8% at ff_hot. The conversion command reads t_no from its own runs, with the real comparator and DAC loads. No gate holds it, because signoff's goals bound only the rows' figures. The phase_timing testbench, which no row runs, also sweeps the release of reset around a clock edge. Run at commit 2b1fee0 with `signoff sim`, it gave no runt pulse and no overlap at the locked corners, and `make crossings` gave none at the crossings.

The 300-sample mismatch runs of `make mismatch300` are recorded in doc/design_review.rst (section 4): DAC1 mismatch -0.148% to +0.150% at 3 sigma and offset -2.18% to +2.21% FS at tt, beside -0.152% to +0.158% and -2.04% to +2.02% from the 30 samples above. `make crossings` ran the short testbenches at five corners between the locked ones, and every row was met there (doc/crossings.md).

The drawn core measures 148.6 um by 346.1 um (51,429 um2), passes the kit's DRC deck and matches its schematic in LVS (30 devices, 18 ports). Its picture, `doc/seam_core.png`, is written by `layout/plot_core.py`.

![seam_core](doc/seam_core.png)

The wall time of each sign-off run in CI-8b32f28 is given below, from `make times` (each ngspice process runs on one core, and the conversion command runs its three inputs side by side). The sign-off runs took 121.3 core-minutes in all, and the whole of CI 1239 s on 8 cores.

| Bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| conversion | 632 s | 637 s | 601 s | 585 s |
| dac1 | 2550 s (30 runs) |  |  |  |
| integrator | 3 s | 2 s | 2 s | 2 s |
| offset | 463 s (30 runs) | 397 s (30 runs) | 336 s (30 runs) | 335 s (30 runs) |
| power | 120 s |  |  |  |
| pulse_width | 116 s | 119 s | 115 s | 124 s |
| stability | 19 s | 19 s | 17 s | 16 s |
| startup | 16 s | 21 s | 17 s | 16 s |

## 2 Use

`make` installs the Python packages of `requirements.txt` on first use, draws and extracts the core if it has not been built, then converts DC inputs of -0.5, 0 and +0.5 of full scale with the whole modulator at the typical corner and prints each decoded value as its run ends (8 minutes in a fresh clone on 8 cores). Until the behavioural model is built, the model_agreement row of that bench is reported as not measured, so `make` ends with an error after printing the figures. `make test` runs the measurement tests, draws and extracts the core, and then signs off both configurations whole, `signoff/seam_core.toml` first. `make bench BENCH=dac1 CORNER=ss_hot` runs one testbench at one corner.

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
