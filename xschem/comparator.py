#!/usr/bin/env python3
"""Types out xschem/comparator.sch, the NAND2 comparator, from the unit counts below.

    python3 xschem/comparator.py > xschem/comparator.sch
"""

import argparse
import sys

# UNIT COUNTS
INPUT_UNITS = 6
FEEDBACK_UNITS = 16
INPUT_DUMMIES = 2                       # one at each end of the input row
FEEDBACK_DUMMIES = 4                    # one at each end of both feedback rows

# N-WELL OF THE GATES THAT READ X AND Y
# On vdd rather than vpb, the weaker PMOS put their threshold below the weak high
# that the winning node reaches at cm = vdd, slow.
READER_NWELL = "vdd"

# CK_LATE DELAY
# One NAND2 stage loaded by a MIM capacitor: 3.8, 11.0 and 1.7 ns at tt, slow and
# fast. That is enough to keep the decision right at low common mode at typical,
# and 8 um cost 24 ns at slow.
DELAY_CAP_UM = 4.0

# ESTIMATED WIRE AND DRAIN LOADS
# The kit's cell netlists carry no junction areas, so each drain on a node is
# counted here at 0.6 fF, on top of the wire.
DRAIN_FF = 0.6
WIRE_FF = {"x": 3.0, "y": 3.0, "ck": 8.0, "ck_late": 8.0, "q": 1.5, "qb": 1.5}

PINS = [
    ("ipin", "inp"), ("ipin", "inn"), ("ipin", "clock"), ("ipin", "enable"),
    ("opin", "q"), ("opin", "qb"),
    ("iopin", "vpb"), ("iopin", "vnb"), ("iopin", "vdd"), ("iopin", "vss"),
]


def nand_cells(input_units, feedback_units, reader_nwell):
    """(group, name, size, A, B, Y, p-well, n-well) for every cell, in drawing order."""
    cells = []

    # input gates: the input on A, the top of the stack, and the clock at the bottom
    # With the input at the bottom, the node between the two devices keeps the last
    # decision through the reset at low common mode and the comparator follows it.
    for index in range(input_units):
        cells.append(("input gates I1", f"I1_{index}", 1, "inp", "ck", "x", "vss", "vpb"))
    for index in range(input_units):
        cells.append(("input gates I2", f"I2_{index}", 1, "inn", "ck", "y", "vss", "vpb"))

    # feedback gates onto the same nodes, in the isolated p-well
    for index in range(feedback_units):
        cells.append(("feedback gates I3", f"I3_{index}", 1, "ck_late", "y", "x", "vnb", "vpb"))
    for index in range(feedback_units):
        cells.append(("feedback gates I4", f"I4_{index}", 1, "ck_late", "x", "y", "vnb", "vpb"))

    # dummies at the ends of the unit rows in the layout, outputs open
    # The input row's dummy at the end where ck runs on the lane above the pins has its
    # inputs on vss, so that its ties run down and leave that lane free; the other's are high.
    for index in range(INPUT_DUMMIES):
        tie = "vss" if index == 1 else "vdd"
        cells.append(("dummies", f"DI_{index}", 1, tie, tie, f"dummy_i{index}", "vss", "vpb"))
    for index in range(FEEDBACK_DUMMIES):
        cells.append(("dummies", f"DF_{index}", 1, "vdd", "vdd", f"dummy_f{index}", "vnb", "vpb"))

    # output latch behind two inverting stages
    # The latch gate whose output rises couples back into its input. Fed straight from
    # x and y, that kick favours the previous decision by more than 20 mV.
    # The first stage sits in the forward-biased p-well, so that its threshold lies
    # below the weak high that the winning node reaches at cm = vdd.
    cells.append(("latch buffers", "B1", 1, "vdd", "x", "xb", "vnb", reader_nwell))
    cells.append(("latch buffers", "B2", 1, "vdd", "y", "yb", "vnb", reader_nwell))
    cells.append(("latch buffers", "B3", 1, "vdd", "xb", "xset", "vss", "vpb"))
    cells.append(("latch buffers", "B4", 1, "vdd", "yb", "yset", "vss", "vpb"))
    cells.append(("output latch", "I5", 1, "xset", "qb", "q", "vss", "vpb"))
    cells.append(("output latch", "I6", 1, "yset", "q", "qb", "vss", "vpb"))

    # done detector: x and y differ
    # The first gate is split in two with its inputs swapped, so that x and y
    # carry equal loads. The gates that read x and y share the buffers' p-well.
    cells.append(("done detector", "D1a", 1, "x", "y", "same", "vnb", reader_nwell))
    cells.append(("done detector", "D1b", 1, "y", "x", "same", "vnb", reader_nwell))
    cells.append(("done detector", "D2", 1, "x", "same", "xhighb", "vnb", reader_nwell))
    cells.append(("done detector", "D3", 1, "y", "same", "yhighb", "vnb", reader_nwell))
    cells.append(("done detector", "D4", 1, "xhighb", "yhighb", "differ", "vss", "vpb"))
    cells.append(("done detector", "D5", 1, "differ", "differ", "setb", "vss", "vpb"))

    # stop latch, cleared while the bench clock is high
    cells.append(("stop latch", "S1", 1, "setb", "run", "stop", "vss", "vpb"))
    cells.append(("stop latch", "S2", 1, "clockb", "stop", "run", "vss", "vpb"))

    # clock gate: ck = enable and not clock and run
    cells.append(("clock gate", "G1", 1, "clock", "clock", "clockb", "vss", "vpb"))
    cells.append(("clock gate", "G2", 1, "clockb", "enable", "gated", "vss", "vpb"))
    cells.append(("clock gate", "G3", 1, "gated", "gated", "evaluate", "vss", "vpb"))
    cells.append(("clock gate", "G4", 1, "evaluate", "run", "ckb", "vss", "vpb"))
    cells.append(("clock gate", "G5", 4, "ckb", "ckb", "ck", "vss", "vpb"))

    # late clock: ck_late = ck and ck delayed, so it rises late and falls with ck
    cells.append(("late clock", "L1", 1, "ck", "ck", "delayb", "vss", "vpb"))
    cells.append(("late clock", "L2", 1, "delayb", "delayb", "delayed", "vss", "vpb"))
    cells.append(("late clock", "L3", 1, "ck", "delayed", "lateb", "vss", "vpb"))
    # L4 is the smallest NAND2, so that the late clock rises slowly enough for the feedback
    # gates' NMOS to take up its kick through the wiring onto x and y. With nand2_4 the kick
    # lifted x and y above vdd at slow, where the input PMOS conducting backwards turned
    # decisions at low common mode the wrong way round.
    cells.append(("late clock", "L4", 1, "lateb", "lateb", "ck_late", "vss", "vpb"))
    return cells


def drains(cells, node):
    return sum(cell[2] for cell in cells if cell[5] == node)


def schematic(input_units, feedback_units, delay_cap_um, reader_nwell):
    cells = nand_cells(input_units, feedback_units, reader_nwell)
    lines = ["v {xschem version=3.4.4 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    labels = 0

    def label(x, y, net, right):
        nonlocal labels
        labels += 1
        flip = 1 if right else 0
        lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{labels} lab={net}}}")

    lines.append(
        f"T {{{input_units} input and {feedback_units} feedback units a side, "
        f"typed out by comparator.py}} 0 -500 0 0 0.3 0.3 {{}}"
    )
    for index, (kind, net) in enumerate(PINS):
        lines.append(f"C {{{kind}.sym}} {60 + 100 * index} -420 0 0 {{name=p{index + 1} lab={net}}}")

    # one column of cells a group
    groups = []
    for cell in cells:
        if not groups or groups[-1][0] != cell[0]:
            groups.append((cell[0], []))
        groups[-1][1].append(cell)

    for column, (group, members) in enumerate(groups):
        x = 100 + 260 * column
        lines.append(f"T {{{group}}} {x - 60} -330 0 0 0.25 0.25 {{}}")
        for row, (_, name, size, a, b, y_net, pwell, nwell) in enumerate(members):
            y = -260 + 80 * row
            power = f"VGND=vss VNB={pwell} VPB={nwell} VPWR=vdd prefix=sky130_fd_sc_hd__"
            lines.append(f"C {{sky130_stdcells/nand2_{size}.sym}} {x} {y} 0 0 {{name=x{name.lower()} {power}}}")
            label(x - 60, y - 20, a, False)
            label(x - 60, y + 20, b, False)
            label(x + 60, y, y_net, True)

    # delay capacitor of the late clock
    x = 100 + 260 * len(groups)
    lines.append(f"T {{late clock delay}} {x - 60} -330 0 0 0.25 0.25 {{}}")
    lines.append(
        f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} -260 0 0 "
        f"{{name=C0 model=cap_mim_m3_1 W={delay_cap_um:g} L={delay_cap_um:g} MF=1 spiceprefix=X}}"
    )
    label(x, -290, "delayb", False)
    label(x, -230, "vss", False)

    # wire and drain loads
    x += 260
    lines.append(f"T {{estimated wire and drain loads}} {x - 60} -330 0 0 0.25 0.25 {{}}")
    for row, (net, wire) in enumerate(WIRE_FF.items()):
        value = wire + DRAIN_FF * drains(cells, net)
        y = -260 + 100 * row
        lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name=C{row + 1} m=1 value={value:.3g}f}}")
        label(x, y - 30, net, False)
        label(x, y + 30, "vss", False)

    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--input-units", type=int, default=INPUT_UNITS)
    parser.add_argument("--feedback-units", type=int, default=FEEDBACK_UNITS)
    parser.add_argument("--delay-cap-um", type=float, default=DELAY_CAP_UM)
    parser.add_argument("--reader-nwell", choices=["vdd", "vpb"], default=READER_NWELL)
    args = parser.parse_args()
    sys.stdout.write(schematic(args.input_units, args.feedback_units, args.delay_cap_um, args.reader_nwell))


if __name__ == "__main__":
    main()
