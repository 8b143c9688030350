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

Every figure below is a transistor-level simulation in ngspice 45, except the SNDR rows, which come from the real-number model whose parameters the same run measured on the transistors at that corner. The modulator testbenches simulate the drawn core (both DACs and the integrator 1 sources) from its extraction, Magic's capacitance with parallel fingers merged, and every other block from its schematic with junction areas and estimated wire loads. signoff labels such mixed runs "on the schematic". The figures come from run CI-2a843a8: `bash .ci/run` with `CI=true` and an empty HOME in a fresh clone of commit 2a843a8, on 2026-12-23 (8 cores). Both configurations ended SIGNOFF PASS: every row of the specification is met at every corner, every project row is met, and all seven planted faults are caught. The stretch row jitter_loss is missed at every corner; signoff prints it and does not gate it, and it is listed in `signoff/pending`. A second clean-clone run, CI-d70f225, of the commit that aims the DAC2 capacitor fault at a row at tt alone, gave every row figure identical, met the new row dac2_coefficient_typical with 0.408, and ended SIGNOFF PASS for both configurations in 1677 s of `make test`.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| Offset, 3 sigma of 30 samples (% FS) | within +-8 | -2.04 / +2.02 | -1.77 / +1.78 | -1.60 / +1.58 | -2.39 / +2.34 | met |
| Offset, stretch (% FS) | within +-4 | as above | | | | met (stretch) |
| DAC1 mismatch, 3 sigma of 30 samples (%) | within +-0.2 | -0.126 / +0.160 | | | | met |
| DAC1 charge change per 1% width, modulator (%) | at most 0.15 | 0.055 | 0.089 | 0.091 | 0.037 | met |
| DAC1 charge change per 1% width, core alone, extracted (%) | at most 0.15 | 0.051 | 0.093 | 0.091 | 0.027 | met |
| DAC2 charge change per 1% width (%) | at most 0.15 | 0.029 | 0.104 | 0.088 | 0.004 | met |
| Integrator 1 DC gain (dB) | at least 40 | 62.8 | 64.7 | 55.6 | 58.9 | met |
| Integrator 2 DC gain (dB) | at least 40 | 56.6 | 49.8 | 49.6 | 50.7 | met |
| Peak SNDR at -6 dBFS, 1% width jitter, noise from .noise, smallest of 8 seeds (dB, model) | at least 56 | 63.5 | 63.8 | 61.8 | 62.4 | met |
| SNDR loss from 0% to 3% width jitter, mean of 8 seeds (dB, model) | at most 1 | 2.59 | 6.04 | 4.44 | 1.14 | missed (stretch) |
| Power at 1.2 V, 27 C (mW) | at most 1.5 | 0.975 | | | | met |
| Tracking error at -0.5, 0, +0.5 FS (% FS) | at most 2 | 0.159 | 0.134 | 0.159 | 0.195 | met |
| Model against transistors, decoded means (% FS) | at most 2 | 0.098 | 0.073 | 0.024 | 0.110 | met |
| CMFB 1 phase margin (deg) | at least 45 | 64.0 | 70.0 | 70.7 | 60.5 | met |
| CMFB 2 phase margin (deg) | at least 45 | 63.0 | 69.5 | 70.8 | 60.7 | met |
| Bias loop phase margin (deg) | at least 45 | 79.4 | 90.3 | 77.9 | 68.3 | met |
| Start-up current ratio | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | met |
| Start-up settling (us) | at most 10 | 0.64 | 3.25 | 2.42 | 0 | met |

The project adds rows of its own, which are not locked. The DAC2 coefficient holds the loop's second feedback within the range where the model's SNDR at tt stays within 1 dB of its value at the design 0.4 (about 0.25 to 0.55, `tools/dac2_coefficient.py`), and the decimator chain counts the decimation filter's words of each transistor bitstream that differ from its golden model's.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| DAC2 charge over DAC1 charge, same run (extracted) | 0.3 to 0.5 | 0.408 | 0.403 | 0.412 | 0.411 | met |
| Decimator words of the transistor bitstreams unlike the golden model's | 0 | 0 | 0 | 0 | 0 | met |

The logic's rows are judged once, in Icarus and in the kit's OpenROAD flow, as listed below. The logic bench runs once with every cell at the same delay and six times with each cell's delay drawn from a seeded range (design note on the logic bench delays).

| Row | Limit | Figure | Status |
|---|---|---|---|
| Logic bench failures, reset test included | 0 | 0 | met |
| Logic bench checks | at least 100 | 195406 | met |
| Setup slack, slow and fast Liberty corners, 5% derate (ns) | at least 0 | +0.039 | met |
| Hold slack, slow and fast Liberty corners, 5% derate (ns) | at least 0 | +0.006 | met |
| Detailed-route violations | 0 | 0 | met |
| Decimator bench failures, reset test included | 0 | 0 | met |
| Decimator bench checks | at least 925000 | 928409 | met |
| Decimator setup slack, slow and fast Liberty corners, 5% derate (ns) | at least 0 | +9.01 | met |
| Decimator hold slack, slow and fast Liberty corners, 5% derate (ns) | at least 0 | +0.129 | met |
| Decimator detailed-route violations | 0 | 0 | met |

The hold and setup slacks are the non-overlap of each pair of phase outputs against 0.3 ns and 1 ns, timed from the last pin that the off and on paths share. Their margins are small because that window is close to what static gates hold between the two Liberty corners (design note on the non-overlap timing). The flip-flops alone have 14.6 ns of setup and 15.8 ns of hold slack.

The same run printed the figures below for the design review. Full scale is the DAC1 charge a period at DC over T, from runs at ones densities of 3/4 and 1/4, because a pulse's charge depends on the decisions before it.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Full scale (uA) | 11.26 | 12.09 | 12.09 | 10.33 |
| Ones density at +0.5 FS | 0.748 | 0.748 | 0.751 | 0.751 |
| DOUT bits against DAC1 phase, errors | 0 | 0 | 0 | 0 |
| Largest Y1 excursion a leg (mV) | 46.6 | 51.0 | 47.1 | 49.5 |
| Model state extremes, Y1 / Y2 at -6 dBFS, largest of 8 seeds (mV), against the swing held | 46.3 / 47.8 of 204 / 189 | 45.0 / 47.3 of 138 / 173 | 47.9 / 42.7 of 172 / 162 | 48.1 / 55.4 of 257 / 198 |
| Largest X1 excursion during a pulse (mV) | 12.0 | 10.0 | 11.4 | 14.3 |
| Smallest V_ds - V_dsat in the integrator 1 stack and boosters (mV) | 52.2, xcore.xmp1p | 34.2, xint1.xmcn | 20.3, xcore.xmp1n | 33.0, xcore.xmp1p |
| Smallest input cascode current in a DAC1 pulse at +0.5 FS (uA) | 88.7 | 74.7 | 84.7 | 100.7 |
| Booster phase margin, differential / common mode (deg) | 72.9 / 89.9 | 72.3 / 85.3 | 75.6 / 90.8 | 73.0 / 89.3 |
| X1P - X1N at rest, mean / sigma of 30 samples (mV) | -0.013 / 0.181 | | | |
| Charge after the same sign against after the other (%) | 1.03 (mean of 30 samples) | | | |
| Smallest rppd share of the DAC1 loop at 0.2, 0.5, 1.5 RC (%) | 89.92 (smallest of 30 samples) | | | |
| Phase non-overlap t_no at the DAC switch gates (ns) | 0.523 to 0.585 | 0.829 to 0.939 | 0.841 to 0.939 | 0.378 to 0.415 |
| Input noise in band, from .noise (nA rms) | 2.17 | 1.91 | 2.25 | 2.41 |
| Width slope the model used, DAC1 (% a 1% width change) | 0.055 | 0.089 | 0.091 | 0.037 |
| Comparator offset / resolution of its bisection, in the model (nA) | 0 / 0.39 | 0 / 0.39 | 0 / 0.39 | 0 / 0.39 |
| Decimator reading at -0.5 / 0 / +0.5 FS, last valid word at R = 64 | -0.49851 / +0.00014 / +0.49845 | -0.49871 / -0.00018 / +0.49876 | -0.49854 / +0.00003 / +0.49854 | -0.49811 / 0.00000 / +0.49832 |

The conversion command reads t_no from its own runs, with the real comparator and DAC loads. No gate holds it, because signoff's goals bound only the rows' figures. The phase_timing testbench, which no row runs, also sweeps the release of reset around a clock edge. Run at commit 9858466 with `signoff sim` at the four locked corners, it gave t_no of 0.369 ns to 0.855 ns, no runt pulse and no overlap. The SNDR and the jitter loss are taken over eight noise and jitter seeds, because one seed moves the loss by up to 2 dB. The loss follows the square of the DAC1 width slope at every corner, and even at RC = T/10 exactly it would be 1.16 dB, so the 1 dB stretch is out of reach of the present DACs (design note on the jitter loss stretch).

The 300-sample mismatch runs of `make mismatch300` are recorded in doc/design_review.rst (section 4): DAC1 mismatch -0.148% to +0.150% at 3 sigma and offset -2.18% to +2.21% FS at tt, on the phase gates before commit fea3d2d. `make crossings` at commit 9858466 ran the short testbenches at five corners between the locked ones, and every row was met there, with t_no of 0.342 ns to 0.856 ns and no runt or overlap at reset release (doc/crossings.md).

The drawn core measures 148.6 um by 346.1 um (51,429 um2), passes the kit's DRC deck and matches its schematic in LVS (30 devices, 18 ports). Its picture, `doc/seam_core.png`, is written by `layout/plot_core.py`.

![seam_core](doc/seam_core.png)

The wall time of each sign-off run in CI-d70f225 is given below, from `make times` (each ngspice process runs on one core, the conversion command runs its three inputs side by side, the model and conversion commands run their parameter testbenches on three threads, and the decimator flow runs OpenROAD on two). The sign-off runs took 173.2 core-minutes in all, and `make test` 1677 s on 8 cores, under the 30 minutes that CI must stay under. In CI-2a843a8 it had taken 1885 s, 330 s of it the planted faults, because the DAC2 capacitor fault reran its row at four corners on two slots. With that fault aimed at dac2_coefficient_typical, one run at tt, as the row conversion_typical does for the conversion, the faults took 98 s. No solver setting or record length was loosened for time, so no check against a tight run was needed. The margin is not reliable: CI-2b35db8, a clean-clone run of the next commit with the same benches and identical figures, took 1935 s, with every bench 10% to 20% slower (238 against 204 core-minutes of CPU), so CI time stands in `signoff/pending`.

| Bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| conversion | 899 s | 840 s | 807 s | 803 s |
| dac1 | 2384 s (30 runs) |  |  |  |
| dac2 | 149 s | 128 s | 118 s | 221 s |
| decimator | 18 s |  |  |  |
| decimator_flow | 554 s |  |  |  |
| flow | 63 s |  |  |  |
| integrator | 2 s | 2 s | 2 s | 2 s |
| logic | 1 s |  |  |  |
| model | 312 s | 291 s | 274 s | 282 s |
| offset | 278 s (30 runs) | 287 s (30 runs) | 282 s (30 runs) | 301 s (30 runs) |
| power | 190 s |  |  |  |
| pulse_width | 191 s | 156 s | 216 s | 218 s |
| stability | 14 s | 16 s | 14 s | 14 s |
| startup | 16 s | 16 s | 13 s | 13 s |

## 2 Decimation filter

The decimation filter `rtl/decimator.sv` turns DOUT into words. It is a sinc3 Hogenauer filter, three integrators at the clock rate on DOUT taken as +1 or -1 and three combs at the output rate, with the ratio R = 64 x 2^k set by RATIO. Its 38-bit registers put every ratio's word on the same full scale of +-2^36, so all ones reads exactly +2^36. A restart (reset release, a change of RATIO or CHOP, or code 7) clears the filter and keeps VALID low for the next three words. A word is strobed three CLK periods after its last bit, and the first valid word comes 4R + 3 periods after the first rising CLK edge with RST_N high. Its golden model is integer arithmetic in `seam/sinc3.py`. The ports are listed below.

| Port | Direction | Function |
|---|---|---|
| CLK | input | the modulator's 32 MHz clock; DOUT is sampled on the rising edge |
| RST_N | input | active-low asynchronous reset |
| DOUT | input | the modulator's bitstream, launched on the falling CLK edge |
| RATIO[2:0] | input | from the CLK domain; codes 0 to 6 give R = 64 to 4096 (500 kHz to 7.8 kHz), code 7 holds the filter with VALID low |
| CHOP | input | from the CLK domain; the modulator's mode, and any change restarts the filter |
| DATA[37:0] | output | signed word, +-2^36 at full scale |
| VALID | output | high for one CLK period with each settled word |
| OVER | output | high with VALID when the word's magnitude passes 0.93 FS, the largest stable DC input of the worst corner in `doc/overload.md` |

Routed by the kit's OpenROAD flow at 32 MHz in CI-2a843a8, it takes 41,406 um2 of cells with +9.01 ns of setup and +0.129 ns of hold slack, and the flow estimates 0.96 mW at the fast corner with its default activity, most of it the clock of 287 flip-flops (flow estimate). The datasheet (doc/datasheet.rst, section 8) gives the modes and the readings.

## 3 Use

`make` installs the Python packages of `requirements.txt` on first use, draws and extracts the core if it has not been built, then converts DC inputs of -0.5, 0 and +0.5 of full scale with the whole modulator at the typical corner. As each run ends it prints the input's sinc2-decoded mean and the decimation filter's reading (its last valid word at R = 64, from the RTL in Icarus), followed by the model's decoded values and their agreement with the transistors. It ends with exit status 0 in about 10 minutes on a free machine. `make test` runs the measurement tests, draws and extracts the core, and then signs off both configurations whole, `signoff/seam_core.toml` first. `make bench BENCH=dac1 CORNER=ss_hot` runs one testbench at one corner.

Other targets, which CI does not run:

| Target | What it does |
|---|---|
| `make layout` | draws the core into `build/layout/seam_core.gds` |
| `make extracted` | extracts it with Magic through signoff and merges parallel fingers (`tools/merge_fingers.py`) |
| `make crossings` | runs the short testbenches at the corners between the locked ones and writes `doc/crossings.md` |
| `make mismatch300` | runs dac1 and offset at tt with 300 mismatch samples into `build/mismatch300.txt` |
| `make times` | prints the wall time of every run of the last sign-off |
| `make logic` | runs the phase logic's Icarus testbench and reset test |
| `make flow` | runs the phase gates through the kit's OpenROAD flow and prints the routed timing |
| `make decimator` | runs the decimator's Icarus testbench and reset test against the golden model's vectors |
| `make decimator-cases` | writes the decimator vectors in `tests/cases/` again from the model and the golden model |
| `make flow-decimator` | runs the decimator through the kit's OpenROAD flow and prints slack, violations, area and power |
| `make flow-decimator-known-answer` | checks the decimator flow script's figures against known answers on the last routed run |
| `make comparator-known-answer` | runs the comparator offset testbench with known offset currents in one leg at tt and ss_cold |
| `make overload` | runs the model bench at the four corners, then the model from 0.8 FS to 1.2 FS, into `doc/overload.md` |
| `make spectrum` | the same model bench runs, then long spectra, SNDR against level and jitter and the DC transfer as CSV in `build/model/spectrum` |
| `make datasheet` | the datasheet's plots in `doc/`, from `make spectrum` and the last sign-off (`tools/datasheet_plots.py`) |

The sign-off command `signoff` is a tool that this project needs and does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed, with its reason, in `signoff/pending`. CI (`.ci/run`) checks that the tools are installed and runs `make test`.

## 4 Repository

The project is laid out as follows.

| Path | Content |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and `seam.spice`, which wires them |
| benches/ | ngspice testbenches and the command testbenches `conversion.py`, `model.py`, `logic.py` and `decimator.py` |
| seam/ | Python measurement code: readers, sinc2 decode, charge, spectrum, model parameters, the golden sinc3 model and the Icarus runs |
| model/ | the real-number SystemVerilog model and its Icarus testbench, with the overload and spectrum scripts |
| rtl/, tb/ | the phase gates as a netlist of kit cells and the decimation filter, with their Icarus testbenches and reset tests |
| flow/ | the ORFS configurations, constraints and routed timing scripts of the phase gates and, in `flow/decimator/`, of the decimation filter |
| tests/ | pytest tests, the project's own cases in `tests/cases/`, planted faults in `tests/faults/` |
| layout/ | `seam_core.py`, the klayout.db script that draws the core, and `plot_core.py`, which writes `doc/seam_core.png` |
| signoff/ | `seam.toml` and `seam_core.toml` with their locked limits, and the list of open items, `pending` |
| doc/ | datasheet with its plots, design review table, model description, the integrator 1 input stage plan, the crossings and overload tables, design notes and the core's picture |
| tools/ | bench times of the last sign-off, the finger merge, the extraction and crossings configurations, the datasheet plots, the jitter stretch and DAC2 coefficient analyses, known-answer scripts |
