#!/usr/bin/env python3
import sys

from writer import Schematic

GENERATOR = 'tools/schematic/comparator.py'

N, P, NL, PL = 'nfet_01v8', 'pfet_01v8', 'nfet_01v8_lvt', 'pfet_01v8_lvt'

# column and row pitch
COLUMN = 700
ROW = 200
BUFFERS = 6 * COLUMN + 100
LATCH = BUFFERS + 4 * COLUMN + 100

# SIZING TABLE
# model, column x, row, name, gate, drain, source, body, W, L, reason
STRONGARM = [
    (PL, 0 * COLUMN, 0, 'M1', 'clk', 'fn', 'vdd', 'vdd', 0.42, 0.35, 'reset fn; small, only has to pull up within the low phase'),
    (PL, 1 * COLUMN, 0, 'M2', 'clk', 'on', 'vdd', 'vdd', 0.42, 0.35, 'reset on; LVT to stay on at 1.62 V -40 C'),
    (PL, 2 * COLUMN, 0, 'M3', 'op', 'on', 'vdd', 'vdd', 1, 0.35, 'cross-coupled pull-up; LVT, sets the regeneration gm'),
    (PL, 3 * COLUMN, 0, 'M4', 'on', 'op', 'vdd', 'vdd', 1, 0.35, 'cross-coupled pull-up; matches M3'),
    (PL, 4 * COLUMN, 0, 'M5', 'clk', 'op', 'vdd', 'vdd', 0.42, 0.35, 'reset op; matches M2'),
    (PL, 5 * COLUMN, 0, 'M6', 'clk', 'fp', 'vdd', 'vdd', 0.42, 0.35, 'reset fp; matches M1'),
    (N, 2 * COLUMN, 1, 'M7', 'op', 'on', 'fn', 'vss', 1, 0.15, 'cross-coupled NMOS, minimum length for speed'),
    (N, 3 * COLUMN, 1, 'M8', 'on', 'op', 'fp', 'vss', 1, 0.15, 'cross-coupled NMOS; matches M7'),
    (NL, 2 * COLUMN, 2, 'M9', 'inp', 'fn', 'tail', 'vss', 2, 0.15, 'input pair; LVT for overdrive at 0.8 V common mode at ss -40 C, 2 um keeps kickback small'),
    (NL, 3 * COLUMN, 2, 'M10', 'inn', 'fp', 'tail', 'vss', 2, 0.15, 'input pair; matches M9'),
    (N, 2.5 * COLUMN, 3, 'M11', 'clk', 'tail', 'vss', 'vss', 2, 0.15, 'tail switch; as wide as one input device so the pair sets the current'),
]

ISOLATING_BUFFERS = [
    (P, BUFFERS, 0, 'M12', 'on', 'xon', 'vdd', 'vdd', 0.84, 0.15, 'isolates on from the latch, whose input load depends on its state'),
    (N, BUFFERS, 1, 'M13', 'on', 'xon', 'vss', 'vss', 0.42, 0.15, 'minimum NMOS keeps the load on on small'),
    (P, BUFFERS + COLUMN, 0, 'M14', 'xon', 'son', 'vdd', 'vdd', 0.84, 0.15, 'restores the active-low set for the NAND latch'),
    (N, BUFFERS + COLUMN, 1, 'M15', 'xon', 'son', 'vss', 'vss', 0.42, 0.15, 'second inverter; same sizes as the first'),
    (P, BUFFERS + 2 * COLUMN, 0, 'M16', 'op', 'xop', 'vdd', 'vdd', 0.84, 0.15, 'matches M12'),
    (N, BUFFERS + 2 * COLUMN, 1, 'M17', 'op', 'xop', 'vss', 'vss', 0.42, 0.15, 'matches M13'),
    (P, BUFFERS + 3 * COLUMN, 0, 'M18', 'xop', 'sop', 'vdd', 'vdd', 0.84, 0.15, 'matches M14'),
    (N, BUFFERS + 3 * COLUMN, 1, 'M19', 'xop', 'sop', 'vss', 'vss', 0.42, 0.15, 'matches M15'),
]

SR_LATCH = [
    (P, LATCH, 0, 'M20', 'son', 'd', 'vdd', 'vdd', 1, 0.15, 'NAND pull-up; drives d into one buf_2 input'),
    (P, LATCH + COLUMN, 0, 'M21', 'db', 'd', 'vdd', 'vdd', 1, 0.15, 'NAND pull-up; feedback input'),
    (N, LATCH, 1, 'M22', 'son', 'd', 'sd', 'vss', 1, 0.15, 'NAND stack; 1 um keeps the series pair fast into the buffer'),
    (N, LATCH, 2, 'M23', 'db', 'sd', 'vss', 'vss', 1, 0.15, 'NAND stack; feedback input'),
    (P, LATCH + 2 * COLUMN, 0, 'M24', 'sop', 'db', 'vdd', 'vdd', 1, 0.15, 'NAND pull-up; mirrors M20'),
    (P, LATCH + 3 * COLUMN, 0, 'M25', 'd', 'db', 'vdd', 'vdd', 1, 0.15, 'NAND pull-up; mirrors M21'),
    (N, LATCH + 2 * COLUMN, 1, 'M26', 'sop', 'db', 'sdb', 'vss', 1, 0.15, 'NAND stack; mirrors M22'),
    (N, LATCH + 2 * COLUMN, 2, 'M27', 'd', 'sdb', 'vss', 'vss', 1, 0.15, 'NAND stack; mirrors M23'),
]

WIRE_LOADS = [('on', '1f'), ('op', '1f'), ('fn', '0.5f'), ('fp', '0.5f'), ('d', '2f'), ('db', '2f')]

PORTS = [('vdd', 'inout'), ('vss', 'inout'), ('inp', 'in'), ('inn', 'in'), ('clk', 'in'), ('d', 'out'), ('db', 'out')]


def place(sheet, rows):
    for model, x, row, name, gate, drain, source, body, w, l, reason in rows:
        if model.startswith('n'):
            pins = dict(G=gate, D=drain, S=source, B=body)
        else:
            pins = dict(G=gate, S=source, D=drain, B=body)
        sheet.mos(name, model, w, l, pins, reason, at=(x, row * ROW))


def comparator(folder):
    sheet = Schematic('comparator', PORTS, GENERATOR, reason_offset=(60, -20), ports_at=(-400, -200))

    place(sheet, STRONGARM)
    place(sheet, ISOLATING_BUFFERS)
    place(sheet, SR_LATCH)
    sheet.text('The inverter pairs keep the latch off on and op. The NAND inputs load them by an amount that depends '
               'on the held state, which gave the previous decision back for inputs of a few mV.', BUFFERS, -200)

    # wire loads
    for index, (node, value) in enumerate(WIRE_LOADS):
        sheet.capacitor('C%d' % (index + 1), value, dict(p=node, m='vss'), 'estimated wire load',
                        at=(index * COLUMN, 4 * ROW))

    sheet.write(folder)


if __name__ == '__main__':
    comparator(sys.argv[1] if len(sys.argv) > 1 else 'xschem')
