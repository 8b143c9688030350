# SEAM

SEAM is a current-input, second-order continuous-time sigma-delta modulator for IHP SG13G2, made for the sensor channel of an industrial measurement chip. It converts a differential input current of up to 10 uA peak at 32 MHz (OSR 64, 250 kHz band). Both feedback DACs are half-delayed return-to-zero exponential DACs: a cap_cmim capacitor is precharged to VREFP - VREFN while CLK is high and discharges through rppd resistors into the integrator input while CLK is low, with RC = T/10. The fed-back charge then depends on the pulse width only through the small tail left at the end of the pulse, so clock jitter barely moves it (J. San Pablo et al., "Continuous-time sigma-delta modulator with exponential feedback for reduced jitter sensitivity", sections II and III.B).

```
          INP/INN (i_p = +i_d, i_n = -i_d)
             |
             v          x1/4 (current)                 i2
 DAC1 --> [ INTEGRATOR 1 ] -----------> [ INTEGRATOR 2 ] ----> [ COMPARATOR ] --> Q/QB
 100 uA pk   regulated cascodes   DAC2 -->  regulated cascodes    preamp, latch,      |
   ^         9.5 pF a leg         40 uA pk  6.5 pF a leg          C2MOS latches       |
   |                                ^                                                 v
   +--------------------------------+---------- [ PHASE GATES ] <--- CLK, RST_N   DOUT (flip-flop
        PRE while CLK high, FB while CLK low, steered by Q and QB                 on CLK falling)
 BIAS: VREFP - VREFN forced across an 80 k rppd replica, 10 uA units to every block, start-up
```

## 1 Results

The table below gives the figures of the sign-off run named under it. Every figure is a transistor-level schematic simulation in ngspice 45 with junction areas and estimated wire loads. Nothing is extracted yet, and the model rows wait for the behavioural model.

RESULTS_TABLE

## 2 Use

`make` converts DC inputs of -0.5, 0 and +0.5 of full scale with the whole modulator at the typical corner and prints the decoded values (about 18 minutes of one core). `make test` runs the measurement tests and then the whole sign-off, `signoff run signoff/seam.toml`. `make bench BENCH=dac1 CORNER=ss_hot` runs one testbench at one corner.

The sign-off command `signoff` is a tool that this project needs and does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed, with its reason, in `signoff/pending`. CI (`.ci/run`) installs the Python packages of `requirements.txt` and runs `make test`.

## 3 Repository

The project is laid out as follows.

| Path | Content |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and `seam.spice`, which wires them |
| benches/ | ngspice testbenches and the command testbench `conversion.py` |
| seam/ | Python measurement code: readers, sinc2 decode, charge, spectrum |
| tests/ | pytest tests, the project's own cases in `tests/cases/`, planted faults in `tests/faults/` |
| signoff/ | `seam.toml`, the locked `seam.limits.toml` and the list of open items, `pending` |
| doc/ | design review table and design notes |
