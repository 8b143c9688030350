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

Every figure below is a transistor-level simulation in ngspice 45, except the SNDR rows, which come from the real-number model whose parameters the same run measured on the transistors at that corner. The modulator testbenches simulate the drawn core (both DACs and the integrator 1 sources) from its extraction, Magic's capacitance with parallel fingers merged, and every other block from its schematic with junction areas and estimated wire loads. signoff labels such mixed runs "on the schematic". The figures come from run CI-c68071b: `bash .ci/run` with `CI=true` and an empty HOME in a fresh clone of commit c68071b, on 2026-12-24 (8 cores, nothing else running). seam_core and seam both ended SIGNOFF PASS, and run CI-e33c476 gave the same figures in every row. Every row of the specification is met at every corner, the CHOP rows of section 3 are met except the two stretch goals, and the stretch row jitter_loss is missed at every corner. These misses are listed in `signoff/pending`, which CI prints at its end. An earlier run, CI-38e7c57, ended SIGNOFF FAIL because the base-mode conversion outlasted signoff's default 30 minutes at every corner, and the conversion testbenches now have 90 minutes (design note on the conversion start). The model's white noise comes from the fitted spectra, which integrate the input density from 1 kHz to 250 kHz exactly, about 1.4 dB below ngspice's band total, and its flicker term costs about 0.2 dB of the eight-seed mean SNDR at tt (replays of the model bench's logs in a scratch folder). All eight planted faults were caught, among them the load chopper taking its phase inverted (row chop_unchopped_slow) and the decimator ignoring a change of CHOP.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| Offset, 3 sigma of 30 samples (% FS) | within +-8 | -2.01 / +1.91 | -1.72 / +1.66 | -1.56 / +1.48 | -2.37 / +2.21 | met |
| Offset, stretch (% FS) | within +-4 | as above | | | | met (stretch) |
| DAC1 mismatch, 3 sigma of 30 samples (%) | within +-0.2 | -0.117 / +0.128 | | | | met |
| DAC1 charge change per 1% width, modulator (%) | at most 0.15 | 0.057 | 0.089 | 0.089 | 0.037 | met |
| DAC1 charge change per 1% width, core alone, extracted (%) | at most 0.15 | 0.052 | 0.093 | 0.077 | 0.027 | met |
| DAC2 charge change per 1% width (%) | at most 0.15 | 0.029 | 0.103 | 0.086 | 0.004 | met |
| Integrator 1 DC gain (dB) | at least 40 | 62.6 | 64.6 | 55.2 | 58.8 | met |
| Integrator 2 DC gain (dB) | at least 40 | 56.6 | 49.8 | 49.6 | 50.7 | met |
| Peak SNDR at -6 dBFS, 1% width jitter, noise from .noise, smallest of 8 seeds (dB, model) | at least 56 | 63.9 | 64.3 | 62.7 | 62.7 | met |
| SNDR loss from 0% to 3% width jitter, mean of 8 seeds (dB, model) | at most 1 | 2.73 | 6.60 | 4.78 | 1.35 | missed (stretch) |
| Power at 1.2 V, 27 C (mW) | at most 1.5 | 0.975 | | | | met |
| Tracking error at -0.5, 0, +0.5 FS (% FS) | at most 2 | 0.147 | 0.159 | 0.171 | 0.195 | met |
| Model against transistors, decoded means (% FS) | at most 2 | 0.073 | 0.098 | 0.012 | 0.098 | met |
| CMFB 1 phase margin (deg) | at least 45 | 63.9 | 69.7 | 70.6 | 60.4 | met |
| CMFB 2 phase margin (deg) | at least 45 | 63.0 | 69.5 | 70.8 | 60.8 | met |
| Bias loop phase margin (deg) | at least 45 | 79.4 | 90.3 | 77.9 | 68.3 | met |
| Start-up current ratio | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | met |
| Start-up settling (us) | at most 10 | 0.63 | 3.24 | 2.41 | 0 | met |

The project adds rows of its own, which are not locked. The DAC2 coefficient holds the loop's second feedback within the range where the model's SNDR at tt stays within 1 dB of its value at the design 0.4 (about 0.25 to 0.55, `tools/dac2_coefficient.py`), and the decimator chain counts the decimation filter's words of each transistor bitstream that differ from its golden model's.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| DAC2 charge over DAC1 charge, same run (extracted) | 0.3 to 0.5 | 0.408 | 0.403 | 0.412 | 0.410 | met |
| Decimator words of the transistor bitstreams unlike the golden model's | 0 | 0 | 0 | 0 | 0 | met |

The logic's rows are judged once, in Icarus and in the kit's OpenROAD flow, as listed below. The logic bench runs once with every cell at the same delay and six times with each cell's delay drawn from a seeded range (design note on the logic bench delays).

| Row | Limit | Figure | Status |
|---|---|---|---|
| Logic bench failures, reset test included | 0 | 0 | met |
| Logic bench checks | at least 100 | 279987 | met |
| Setup slack, slow and fast Liberty corners, 5% derate (ns) | at least 0 | +0.033 | met |
| Hold slack, slow and fast Liberty corners, 5% derate (ns) | at least 0 | +0.004 | met |
| Detailed-route violations | 0 | 0 | met |
| Decimator bench failures, reset test included | 0 | 0 | met |
| Decimator bench checks | at least 1072000 | 1076234 | met |
| Decimator setup slack, slow and fast Liberty corners, 5% derate (ns) | at least 0 | +9.39 | met |
| Decimator hold slack, slow and fast Liberty corners, 5% derate (ns) | at least 0 | +0.125 | met |
| Decimator detailed-route violations | 0 | 0 | met |

The hold and setup slacks are the non-overlap of each pair of phase outputs against 0.3 ns and 1 ns, timed from the last pin that the off and on paths share. Their margins are small because that window is close to what static gates hold between the two Liberty corners (design note on the non-overlap timing). The flip-flops alone have 14.6 ns of setup and 0.160 ns of hold slack, the hold being the chopper phase flop's loop from Q_N to D.

The conversion, model, dac1 and stability testbenches of CI-c68071b printed the figures below for the design review. Against CI-2a843a8, before the chopper, the smallest V_ds - V_dsat at ss_hot fell from 20.3 mV to 15.8 mV, the drop of the load switch. Full scale is the DAC1 charge a period at DC over T, from runs at ones densities of 3/4 and 1/4, because a pulse's charge depends on the decisions before it.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Full scale (uA) | 11.26 | 12.09 | 12.09 | 10.33 |
| Ones density at +0.5 FS | 0.748 | 0.748 | 0.751 | 0.751 |
| DOUT bits against DAC1 phase, errors | 0 | 0 | 0 | 0 |
| Largest Y1 excursion a leg (mV) | 52.0 | 51.3 | 47.4 | 50.7 |
| Model state extremes, Y1 / Y2 at -6 dBFS, largest of 8 seeds (mV), against the swing held | 46.3 / 47.7 of 205 / 189 | 45.0 / 47.0 of 139 / 173 | 48.0 / 42.8 of 170 / 162 | 47.2 / 53.9 of 258 / 198 |
| Largest X1 excursion during a pulse (mV) | 11.8 | 9.9 | 11.3 | 14.1 |
| Smallest V_ds - V_dsat in the integrator 1 stack and boosters (mV) | 49.2, xcore.xmp1p | 35.0, xint1.xmcn | 15.8, xcore.xmp1p | 30.7, xcore.xmp1p |
| Smallest input cascode current in a DAC1 pulse at +0.5 FS (uA) | 86.0 | 74.6 | 84.6 | 100.8 |
| Booster phase margin, differential / common mode (deg) | 72.8 / 89.8 | 72.2 / 85.1 | 75.5 / 90.7 | 73.0 / 89.2 |
| X1P - X1N at rest, mean / sigma of 30 samples (mV) | +0.005 / 0.156 | | | |
| Charge after the same sign against after the other (%) | 1.07 (mean of 30 samples) | | | |
| Smallest rppd share of the DAC1 loop at 0.2, 0.5, 1.5 RC (%) | 89.96 (smallest of 30 samples) | | | |
| Phase non-overlap t_no at the DAC switch gates (ns) | 0.513 to 0.568 | 0.819 to 0.921 | 0.814 to 0.907 | 0.368 to 0.406 |
| Input noise in band, from .noise (nA rms) | 2.17 | 1.91 | 2.25 | 2.41 |
| Width slope the model used, DAC1 (% a 1% width change) | 0.057 | 0.089 | 0.089 | 0.037 |
| Comparator offset / resolution of its bisection, in the model (nA) | 0 / 0.39 | 0 / 0.39 | 0 / 0.39 | 0 / 0.39 |
| Decimator reading at -0.5 / 0 / +0.5 FS, last valid word at R = 64 | -0.49845 / 0.00000 / +0.49834 | -0.49870 / 0.00000 / +0.49862 | -0.49812 / 0.00000 / +0.49815 | -0.49818 / +0.00003 / +0.49825 |

The conversion command reads t_no from its own runs, with the real comparator and DAC loads. No gate holds it, because signoff's goals bound only the rows' figures. The phase_timing testbench, which no row runs, also sweeps the release of reset around a clock edge. Run at commit 9858466 with `signoff sim` at the four locked corners, it gave t_no of 0.369 ns to 0.855 ns, no runt pulse and no overlap. The SNDR and the jitter loss are taken over eight noise and jitter seeds, because one seed moves the loss by up to 2 dB. The loss follows the square of the DAC1 width slope at every corner, and even at RC = T/10 exactly it would be 1.16 dB, so the 1 dB stretch is out of reach of the present DACs (design note on the jitter loss stretch).

The 300-sample mismatch runs of `make mismatch300` are recorded in doc/design_review.rst (section 4): DAC1 mismatch -0.148% to +0.150% at 3 sigma and offset -2.18% to +2.21% FS at tt, on the phase gates before commit fea3d2d. `make crossings` at commit 9858466 ran the short testbenches at five corners between the locked ones, and every row was met there, with t_no of 0.342 ns to 0.856 ns and no runt or overlap at reset release (doc/crossings.md).

The drawn core measures 148.6 um by 346.1 um (51,429 um2), passes the kit's DRC deck and matches its schematic in LVS (30 devices, 20 ports, in CI-c68071b). Its picture, `doc/seam_core.png`, is written by `layout/plot_core.py`.

![seam_core](doc/seam_core.png)

The wall time of each sign-off run in CI-c68071b is given below, from `make times` (each ngspice process runs on one core, the conversion commands run their three inputs side by side, the model and conversion commands run their parameter testbenches on three threads, and the decimator flow runs OpenROAD on two). The runs took 460 bench core-minutes and `make test` 4387 s (73 minutes), against the 30 minutes that CI must stay under. The base-mode conversion, at its tighter truncation tolerance, took 30 to 32 minutes at each corner, and the CHOP rows about 120 core-minutes. CI-e33c476 took 4226 s. In CI-d70f225, before the chopper, the runs had taken 173 core-minutes and `make test` 1677 s. CI time stands in `signoff/pending`.

| Bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| conversion | 1907 s | 1883 s | 1837 s | 1796 s |
| conversion_chop | 882 s |  | 892 s |  |
| dac1 | 4583 s (30 runs) |  |  |  |
| dac2 | 256 s | 222 s | 256 s | 348 s |
| decimator | 39 s |  |  |  |
| decimator_flow | 843 s |  |  |  |
| flow | 92 s |  |  |  |
| integrator | 3 s | 5 s | 3 s | 3 s |
| logic | 2 s |  |  |  |
| model | 542 s | 567 s | 536 s | 531 s |
| offset | 584 s (30 runs) | 507 s (30 runs) | 446 s (30 runs) | 508 s (30 runs) |
| offset_chop | 4651 s (30 runs) |  | 544 s (8 runs) |  |
| offset_parked |  |  | 236 s (8 runs) |  |
| power | 404 s |  |  |  |
| pulse_width | 279 s | 347 s | 424 s | 422 s |
| stability | 36 s | 36 s | 21 s | 21 s |
| startup | 29 s | 29 s | 24 s | 21 s |

## 2 Decimation filter

The decimation filter `rtl/decimator.sv` turns DOUT into words. It is a sinc3 Hogenauer filter, three integrators at the clock rate on DOUT taken as +1 or -1 and three combs at the output rate, with the ratio R = 64 x 2^k set by RATIO. Its 38-bit registers put every ratio's word on the same full scale of +-2^36, so all ones reads exactly +2^36. A restart (reset release, a change of RATIO or CHOP, or code 7) clears the filter and keeps VALID low for the next three words. A word is strobed three CLK periods after its last bit, and the first valid word comes 4R + 3 periods after the first rising CLK edge with RST_N high. VALID does not wait for the modulator to recover from reset, so with an input near full scale present during reset the first valid words read high, up to full scale (datasheet section 5). Apply the input after reset release, or discard those words. Its golden model is integer arithmetic in `seam/sinc3.py`. The ports are listed below.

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

## 3 Chopped first integrator

With CHOP high, `circuits/chopper.spice` exchanges the legs of integrator 1's X1 sinks and of every source into Z1 (the core's loads and the CMFB sources) on each falling CLK edge, half a period after the last DAC pulse, so their mismatch and flicker noise move to fs/2, where the sinc3 filter has a zero. The boosters, the input and DAC paths and the Y1 capacitors are the same in both states, and CHOP low clears the phase and holds both choppers straight, which is the base mode in which every row of section 1 is met. The phase logic derives the chop phase from CLK, and the decimator restarts its VALID on any change of CHOP. The design, its budget and its testbenches are in `doc/chopper.rst`.

The CHOP rows are the project's own. They run at tt and ss_hot in CI, with the results below from run CI-c68071b, and every corner in `make chop` (`doc/chop.md`).

| Row | Limit | tt | ss_hot | Status |
|---|---|---|---|---|
| CHOP offset, 3 sigma (% FS; 30 samples at tt, 8 at ss_hot) | within +-8 | -1.005 / +1.032 | -0.860 / +0.629 | met |
| CHOP offset against a tenth of the base mode's (% FS) | within +-0.204 | -1.005 / +1.032 | | missed (stretch) |
| Offset left in place with the chopper parked, 3 sigma of 8 (% FS) | within +-0.16 | | -0.104 / +0.067 | met |
| Tracking error at -0.5, 0, +0.5 FS in CHOP mode (% FS) | at most 2 | 0.244 | 0.366 | met |
| Model in CHOP mode against transistors (% FS) | at most 2 | 0.159 | 0.110 | met |
| DAC1 full scale, chopper running against straight (%) | within +-0.5 | +1.335 | +1.317 | missed (stretch) |

The offset that the chopper leaves is about half of the base mode's, against the goal of a tenth, because the chopper switches leave a charge each chop cycle that their mismatch sets; three attempts are recorded in the design note on the CHOP mode offset residual, and the stretch row stands in `signoff/pending`. DAC1's full scale moves by about 1.3% when the chopper runs, against the goal of 0.5%, so a system calibration must be taken in the mode that is used. The offset drift from -40 C to 105 C (`make drift`, `make drift-chop`) and the reading noise at every output rate in both modes (`make readings`, model) are in `doc/drift_offset.md`, `doc/drift_offset_chop.md` and `doc/readings.md`, and summarised in the datasheet (section 9).

## 4 Use

`make` installs the Python packages of `requirements.txt` on first use, draws and extracts the core if it has not been built, then converts DC inputs of -0.5, 0 and +0.5 of full scale with the whole modulator at the typical corner. As each run ends it prints the input's sinc2-decoded mean and the decimation filter's reading (its last valid word at R = 64, from the RTL in Icarus), followed by the model's decoded values and their agreement with the transistors. It ends with exit status 0 in about 13 minutes on a free machine (805 s in a fresh clone of commit 7b316f9). `make test` runs the measurement tests, draws and extracts the core, and then signs off both configurations whole, `signoff/seam_core.toml` first. `make bench BENCH=dac1 CORNER=ss_hot` runs one testbench at one corner.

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
| `make chop` | runs offset_chop with 30 samples, offset_parked with 8 and conversion_chop at every corner, into `doc/chop.md` |
| `make drift` | runs the offset testbench at tt and 1.2 V at -40, 27 and 105 C with the same 30 samples, into `doc/drift_offset.md` |
| `make drift-chop` | the same with offset_chop, into `doc/drift_offset_chop.md` |
| `make readings` | runs the readings command (block testbenches, then the model through the golden sinc3 filter at every ratio) at every corner and in CHOP mode at tt and ss_hot, into `doc/readings.md` |

The sign-off command `signoff` is a tool that this project needs and does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed, with its reason, in `signoff/pending`. CI (`.ci/run`) checks that the tools are installed and runs `make test`.

## 5 Repository

The project is laid out as follows.

| Path | Content |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and `seam.spice`, which wires them |
| benches/ | ngspice testbenches and the command testbenches `conversion.py`, `model.py`, `readings.py`, `logic.py` and `decimator.py` |
| seam/ | Python measurement code: readers, sinc2 decode, charge, spectrum, model parameters, the golden sinc3 model and the Icarus runs |
| model/ | the real-number SystemVerilog model and its Icarus testbench, with the overload and spectrum scripts |
| rtl/, tb/ | the phase gates as a netlist of kit cells and the decimation filter, with their Icarus testbenches and reset tests |
| flow/ | the ORFS configurations, constraints and routed timing scripts of the phase gates and, in `flow/decimator/`, of the decimation filter |
| tests/ | pytest tests, the project's own cases in `tests/cases/`, planted faults in `tests/faults/` |
| layout/ | `seam_core.py`, the klayout.db script that draws the core, and `plot_core.py`, which writes `doc/seam_core.png` |
| signoff/ | `seam.toml` and `seam_core.toml` with their locked limits, and the list of open items, `pending` |
| doc/ | datasheet with its plots, design review table, model description, the integrator 1 input stage plan, the crossings and overload tables, design notes and the core's picture |
| tools/ | bench times of the last sign-off, the finger merge, the extraction and crossings configurations, the datasheet plots, the jitter stretch and DAC2 coefficient analyses, known-answer scripts |
