#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_cases.py    generates the measurement test cases
# ----------------------------------------------------------------------------

from pathlib import Path

HERE = Path(__file__).resolve().parent

PERIOD    = 31.25e-9
DELAY     = 1.0e-9
EDGE      = 0.1e-9
VDD       = 1.2
LOGIC_U   = 0.3
LOGIC_N   = 64
SHORT_N   = 40


# ----------------------------------------------------------------------------
# Bitstreams
# ----------------------------------------------------------------------------

def first_order_bits(u, count):
    state, bits = 0.0, []
    for _ in range(count):
        bit = 1 if state >= 0 else 0
        state += u - (2 * bit - 1)
        bits.append(bit)
    return bits


def write_bitstreams():
    (HERE / "bits_075.txt").write_text("\n".join("1101" * 4096) + "\n")
    (HERE / "bits_025.txt").write_text("0010" * 4096 + "\n")
    (HERE / "bits_bad.txt").write_text("1101\n1021\n")


# ----------------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------------

def logic_rows(bits):
    """Rows of time, v(qp), v(qn), the output changing DELAY after a clock."""
    level = 0.0
    rows = [(0.0, level)]
    for k, bit in enumerate(bits):
        start = k * PERIOD + DELAY
        rows.append((start, level))
        level = VDD * bit
        rows.append((start + EDGE, level))
    rows.append((len(bits) * PERIOD, level))
    return [(time, qp, VDD - qp) for time, qp in rows]


def wrdata_line(time, *values):
    """One row as ngspice wrdata prints it, time repeated before each value."""
    return "".join(f" {time:.8e}  {value:.8e} " for value in values)


def write_wrdata():
    bits = first_order_bits(LOGIC_U, LOGIC_N)
    (HERE / "logic_bits.txt").write_text("".join(map(str, bits)) + "\n")

    lines = [wrdata_line(*row) for row in logic_rows(bits)]
    short = [wrdata_line(*row) for row in logic_rows(bits[:SHORT_N])]
    middle = len(lines) // 2

    cases = {
        "wrdata_logic.txt":      lines,
        "wrdata_short.txt":      short,
        "wrdata_truncated.txt":  lines[:-1] + [lines[-1][:40]],
        "wrdata_nonnumeric.txt": edit(lines, middle, 3, "1.2000000O+00"),
        "wrdata_missing.txt":    edit(lines, middle, 3, ""),
        "wrdata_nan.txt":        edit(lines, middle, 1, "nan"),
        "wrdata_disagree.txt":   edit(lines, middle, 2, "1.00000000e-06"),
        "wrdata_backwards.txt":  swap(lines, middle),
        "wrdata_empty.txt":      [],
    }
    for name, case in cases.items():
        (HERE / name).write_text("".join(line + "\n" for line in case))


# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------

FINGERS = """\
* fingers.spice: three fingers of one transistor, one of them drawn with
* drain and source swapped, a lone transistor and a resistor, as Magic
* writes an extracted cell, for tests/test_merge_fingers.py.
.subckt cell A B G VSS
X0 A G B VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=5u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=5u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=5u pre_layout=0
X3 A G B VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X4 A VSS VSS rppd l=14.3u w=1u b=0
Cw0 A B 1.5e-15
.ends cell
"""


def write_netlists():
    (HERE / "fingers.spice").write_text(FINGERS)


# ----------------------------------------------------------------------------
# Phase gates RTL
# ----------------------------------------------------------------------------

PHASE_RTL = HERE.parent.parent / "rtl/phase_gates.sv"

PHASE_EDITS = {
    "phase_gates_net_swapped.sv":  (".D(Q),", ".D(QB),"),
    "phase_gates_pins_swapped.sv": (".A(Q),  .B(qb_n)", ".A(qb_n), .B(Q)"),
}


def write_phase_gates():
    text = PHASE_RTL.read_text()
    for name, (old, new) in PHASE_EDITS.items():
        if text.count(old) != 1:
            raise SystemExit(f"{PHASE_RTL}: {old!r} is not found exactly once")
        (HERE / name).write_text(text.replace(old, new))


def edit(lines, row, column, field):
    fields = lines[row].split()
    fields[column] = field
    return lines[:row] + ["  ".join(fields)] + lines[row + 1:]


def swap(lines, row):
    return lines[:row] + [lines[row + 1], lines[row]] + lines[row + 2:]


if __name__ == "__main__":
    write_bitstreams()
    write_wrdata()
    write_netlists()
    write_phase_gates()
