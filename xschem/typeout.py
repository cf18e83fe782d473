#!/usr/bin/env python3
# ----------------------------------------------------------------------
# typeout.py  Types out the bias and test-cell schematics
# ----------------------------------------------------------------------
"""Writes xschem/bias.sch and xschem/gm_test.sch from the device tables below.

Both schematics are generated; change a size here and run this script.
A MOS row is (kind, name, drain, gate, source, bulk, w, l, fingers, note),
a resistor row (model, name, a, b, w, l, note).
"""
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
HEADER = "v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {}\nV {}\nS {}\nE {}"
RULE = "T {---------------------------------------------------------------} -400 %d 0 0 0.3 0.3 {}"
PITCH_X, PITCH_Y, PER_ROW = 400, 100, 8

# ---------------------------------------------------------------- device tables

BIAS = dict(
    title = 'Constant-gm bias with start-up and input-stack replica',
    ports = ['vbp', 'vbpc', 'vbn', 'vbnc', 'vbs', 'vcm', 'vdd', 'vss'],
    sections = [
        ('Constant-gm core', [
            ('p', 'MHALF1',     'core_stack', 'vbp',   'vdd',        'vdd', '16u',   '2u',    2, 'two units in series: the vbp diode'),
            ('p', 'MHALF2',     'vbp',        'vbp',   'core_stack', 'vdd', '16u',   '2u',    2, None),
            ('n', 'MWIDE1',     'vbp',        'vbn',   'core_source','vss', '4u',    '1u',    1, 'four times the unit diode'),
            ('n', 'MWIDE2',     'vbp',        'vbn',   'core_source','vss', '4u',    '1u',    1, None),
            ('n', 'MWIDE3',     'vbp',        'vbn',   'core_source','vss', '4u',    '1u',    1, None),
            ('n', 'MWIDE4',     'vbp',        'vbn',   'core_source','vss', '4u',    '1u',    1, None),
            ('rppd', 'RCORE',      'core_source','vss',   '1u',    '69u',   'sets the unit current'),
            ('p', 'MFEEDN',     'vbn',        'vbp',   'vdd',        'vdd', '16u',   '2u',    2, 'feeds the unit diode'),
            ('n', 'MUNIT',      'vbn',        'vbn',   'vss',        'vss', '4u',    '1u',    2, 'unit diode: vbn for every sink'),
        ]),
        ('Start-up', [
            ('p', 'MPULL',      'start',      'vss',   'vdd',        'vdd', '0.15u', '20u',   1, 'weak pull-up'),
            ('n', 'MRUN',       'start',      'vbn',   'vss',        'vss', '4u',    '1u',    1, 'holds start low once running'),
            ('n', 'MKICK',      'vbp',        'start', 'vss',        'vss', '1u',    '0.5u',  1, 'pulls vbp down at power-up'),
        ]),
        ('Replica of the input stack', [
            ('p', 'MFEED',      'fold',       'vbp',   'vdd',        'vdd', '21u',   '2u',    3, "as the cell's follower source"),
            ('p', 'MQUARTER',   'vbnc',       'vbp',   'vdd',        'vdd', '4u',    '2u',    1, 'as the cascode-gate source'),
            ('n', 'MFOLLOWER',  'fold',       'vcm',   'vbs',        'vss', '10u',   '1u',    2, 'follower at vcm; its source is vbs'),
            ('n', 'MGATE',      'vbnc',       'vbnc',  'vbs',        'vss', '8u',    '1u',    2, 'vbnc: cascode gate on S'),
            ('n', 'MBOTTOM',    'vbs',        'vbg',   'vss',        'vss', '4u',    '2u',    4, "copy of the cell's mirror master"),
            ('n', 'MCLAMP',     'vbg',        'vbg',   'vbs',        'vss', '2u',    '1u',    1, None),
            ('p', 'MFOLD',      'vbg',        'vss',   'fold',       'vdd', '4u',    '2u',    2, 'fold from a grounded gate, so the replica cannot rest with vbg low'),
            ('n', 'MSINK',      'vbg',        'vbn',   'vss',        'vss', '2u',    '1u',    1, "as the cell's folded sink"),
        ]),
        ('vcm level shift at one unit', [
            ('p', 'MSHIFT',     'vcm',        'vbp',   'vdd',        'vdd', '16u',   '2u',    2, None),
            ('rppd', 'RSHIFT',     'vcm',        'vbg',   '1u',    '26u',   'vcm - vbg puts S about 60 mV above the saturation of M3'),
            ('n', 'MRETURN',    'vbg',        'vbn',   'vss',        'vss', '4u',    '1u',    2, 'returns the shift current'),
        ]),
        ('vbpc at I1/4', [
            ('p', 'MPDIODE',    'vbpc',       'vbpc',  'vdd',        'vdd', '1.4u',  '2.5u',  1, 'sets the source VSD under the PMOS cascodes'),
            ('n', 'MPCASCODE1', 'vbpc',       'vbn',   'pcascode_1', 'vss', '4u',    '1u',    1, 'four units in series'),
            ('n', 'MPCASCODE2', 'pcascode_1', 'vbn',   'pcascode_2', 'vss', '4u',    '1u',    1, None),
            ('n', 'MPCASCODE3', 'pcascode_2', 'vbn',   'pcascode_3', 'vss', '4u',    '1u',    1, None),
            ('n', 'MPCASCODE4', 'pcascode_3', 'vbn',   'vss',        'vss', '4u',    '1u',    1, None),
        ]),
    ],
    loads = ['vbp', 'vbn', 'vbnc', 'vbpc', 'vcm', 'core_source', 'vbs', 'start', 'fold', 'vbg'],
    load = '6f',
)

GM_TEST = dict(
    title = 'Split test-mode transconductor, clipped and linear halves',
    ports = ['inp', 'inn', 'refp', 'refn', 'opa', 'ona', 'opb', 'onb', 'test', 'vtune', 'vbp', 'vbn', 'vbnc', 'vbs', 'vdd', 'vss'],
    sections = [
        ('Enable', [
            ('p', 'MIP',        'testb',      'test',  'vdd',        'vdd', '0.5u',  '0.13u', 1, None),
            ('n', 'MIN',        'testb',      'test',  'vss',        'vss', '0.3u',  '0.13u', 1, None),
            ('p', 'MGP',        'gp',         'testb', 'vbp',        'vdd', '0.5u',  '0.13u', 1, 'pass vbp in test mode'),
            ('p', 'MGU',        'gp',         'test',  'vdd',        'vdd', '0.5u',  '0.13u', 1, 'sources off in normal mode'),
            ('n', 'MGC',        'gc',         'test',  'vbnc',       'vss', '0.5u',  '0.13u', 1, 'cascode gate in test mode'),
            ('n', 'MGO',        'gc',         'testb', 'vss',        'vss', '0.5u',  '0.13u', 1, 'outputs open in normal mode'),
        ]),
        ('Clipped half, reversed polarity, 3G/4', [
            ('p', 'MPAP',       'dap',        'gp',    'vdd',        'vdd', '8u',    '2u',    2, 'follower, extra and fold currents'),
            ('n', 'M1AP',       'dap',        'inp',   'sap',        'vss', '4u',    '1u',    1, 'gates on inp and refn, so S sits at their mean and the input common modes cancel'),
            ('n', 'M2AP',       'dap',        'refn',  'sap',        'vss', '4u',    '1u',    1, None),
            ('p', 'MFAP',       'xap',        'vbs',   'dap',        'vdd', '1u',    '0.5u',  1, 'folds the follower drain up by its VGS'),
            ('n', 'MSAP',       'xap',        'vbn',   'vss',        'vss', '0.5u',  '8u',    1, 'long sink, so X keeps its gain down to the clip'),
            ('n', 'MKAP',       'sap',        'vbn',   'vss',        'vss', '1.65u', '1u',    1, 'extra follower current, which M3 does not carry. MPAP less this sets the clip point'),
            ('n', 'M3AP',       'sap',        'xap',   'vss',        'vss', '4u',    '1u',    4, 'mirror master, short fingers so X stays fast'),
            ('n', 'M5AP',       'cap',        'xap',   'vss',        'vss', '1u',    '1u',    1, 'one finger of M3, a quarter'),
            ('n', 'MCAP',       'opa',        'gc',    'cap',        'vss', '1u',    '1u',    1, 'p copy to opa, so the current grows with inp'),
            ('p', 'MOAP',       'opa',        'gp',    'vdd',        'vdd', '0.5u',  '3u',    1, 'balances the copy, so n3 keeps its common mode'),
            ('p', 'MPAN',       'dan',        'gp',    'vdd',        'vdd', '8u',    '2u',    2, None),
            ('n', 'M1AN',       'dan',        'refp',  'san',        'vss', '4u',    '1u',    1, None),
            ('n', 'M2AN',       'dan',        'inn',   'san',        'vss', '4u',    '1u',    1, None),
            ('p', 'MFAN',       'xan',        'vbs',   'dan',        'vdd', '1u',    '0.5u',  1, None),
            ('n', 'MSAN',       'xan',        'vbn',   'vss',        'vss', '0.5u',  '8u',    1, None),
            ('n', 'MKAN',       'san',        'vbn',   'vss',        'vss', '1.65u', '1u',    1, None),
            ('n', 'M3AN',       'san',        'xan',   'vss',        'vss', '4u',    '1u',    4, None),
            ('n', 'M5AN',       'can',        'xan',   'vss',        'vss', '1u',    '1u',    1, None),
            ('n', 'MCAN',       'ona',        'gc',    'can',        'vss', '1u',    '1u',    1, None),
            ('p', 'MOAN',       'ona',        'gp',    'vdd',        'vdd', '0.5u',  '3u',    1, None),
            ('n', 'MRA1',       'sap',        'vtune', 'san',        'vss', '1.36u', '2.56u', 2, "three units of gm_cell's triode give 3G, a quarter to each output"),
            ('n', 'MRA2',       'sap',        'vtune', 'san',        'vss', '1.36u', '2.56u', 2, None),
            ('n', 'MRA3',       'sap',        'vtune', 'san',        'vss', '1.36u', '2.56u', 2, None),
        ]),
        ('Linear half, normal polarity, G/2', [
            ('p', 'MPBP',       'dbp',        'gp',    'vdd',        'vdd', '4u',    '2u',    1, 'follower and fold currents'),
            ('n', 'M1BP',       'dbp',        'inp',   'sbp',        'vss', '1.8u',  '1u',    1, 'gates as in the clipped half'),
            ('n', 'M2BP',       'dbp',        'refn',  'sbp',        'vss', '1.8u',  '1u',    1, None),
            ('p', 'MFBP',       'xbp',        'vbs',   'dbp',        'vdd', '1u',    '0.5u',  1, None),
            ('n', 'MSBP',       'xbp',        'vbn',   'vss',        'vss', '0.5u',  '2u',    1, 'sink of the folded share'),
            ('n', 'M3BP',       'sbp',        'xbp',   'vss',        'vss', '2u',    '2u',    2, 'mirror master'),
            ('n', 'M5BP',       'cbp',        'xbp',   'vss',        'vss', '1u',    '2u',    1, 'one finger of M3, a half'),
            ('n', 'MCBP',       'onb',        'gc',    'cbp',        'vss', '2u',    '1u',    1, 'p copy to onb, normal polarity'),
            ('p', 'MOBP',       'onb',        'gp',    'vdd',        'vdd', '1.25u', '2u',    1, 'balances the copy'),
            ('p', 'MPBN',       'dbn',        'gp',    'vdd',        'vdd', '4u',    '2u',    1, None),
            ('n', 'M1BN',       'dbn',        'refp',  'sbn',        'vss', '1.8u',  '1u',    1, None),
            ('n', 'M2BN',       'dbn',        'inn',   'sbn',        'vss', '1.8u',  '1u',    1, None),
            ('p', 'MFBN',       'xbn',        'vbs',   'dbn',        'vdd', '1u',    '0.5u',  1, None),
            ('n', 'MSBN',       'xbn',        'vbn',   'vss',        'vss', '0.5u',  '2u',    1, None),
            ('n', 'M3BN',       'sbn',        'xbn',   'vss',        'vss', '2u',    '2u',    2, None),
            ('n', 'M5BN',       'cbn',        'xbn',   'vss',        'vss', '1u',    '2u',    1, None),
            ('n', 'MCBN',       'opb',        'gc',    'cbn',        'vss', '2u',    '1u',    1, None),
            ('p', 'MOBN',       'opb',        'gp',    'vdd',        'vdd', '1.25u', '2u',    1, None),
            ('n', 'MRB1',       'sbp',        'vtune', 'sbn',        'vss', '1.36u', '2.56u', 2, 'one unit gives G, a half to each output'),
        ]),
    ],
    loads = ['xap', 'xan', 'sap', 'san', 'dap', 'dan', 'xbp', 'xbn', 'sbp', 'sbn', 'dbp', 'dbn', 'opa', 'ona', 'opb', 'onb', 'gp', 'gc'],
    load = '4f',
)

CELLS = {"bias": BIAS, "gm_test": GM_TEST}


# ---------------------------------------------------------------- schematic text

class Sheet:
    def __init__(self):
        self.lines, self.labels = [], 0

    def label(self, x, y, net, flip=1):
        self.labels += 1
        self.lines.append("C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}" % (x, y, flip, self.labels, net))

    def text(self, words, x, y, size):
        self.lines.append("T {%s} %d %d 0 0 %s %s {}" % (words, x, y, size, size))

    def mos(self, row, x, y):
        kind, name, drain, gate, source, bulk, w, l, fingers, note = row
        symbol = "sg13_lv_pmos" if kind == "p" else "sg13_lv_nmos"
        self.lines.append("C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s l=%s w=%s ng=%d m=1 model=%s spiceprefix=X}"
                          % (symbol, x, y, name, l, w, fingers, symbol))
        top, bottom = (source, drain) if kind == "p" else (drain, source)
        self.label(x + 20, y - 30, top)
        self.label(x - 20, y, gate, 0)
        self.label(x + 20, y + 30, bottom)
        self.label(x + 20, y, bulk)
        if note:
            self.text(note, x + 60, y - 10, 0.2)

    def resistor(self, row, x, y):
        model, name, a, b, w, l, note = row
        self.lines.append("C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s w=%s l=%s model=%s body=vss b=0 m=1 spiceprefix=X}"
                          % (model, x, y, name, w, l, model))
        self.label(x, y - 30, a)
        self.label(x, y + 30, b)
        if note:
            self.text(note, x + 60, y - 10, 0.2)

    def load(self, index, net, value, x, y):
        self.lines.append("C {sg13g2_pr/cap_cpara.sym} %d %d 0 0 {name=CW%d model=cparasitic C=%s spiceprefix=X}"
                          % (x, y, index, value))
        self.label(x, y - 30, net)
        self.label(x, y + 30, "vss")


def schematic(name, cell):
    sheet = Sheet()
    sheet.lines += [HEADER, RULE % -640,
                    "T {%s.sch  %s} -400 -620 0 0 0.3 0.3 {}" % (name, cell["title"]),
                    RULE % -600]
    for index, port in enumerate(cell["ports"]):
        sheet.lines.append("C {iopin.sym} -380 %d 0 0 {name=p%d lab=%s}" % (-540 + 30 * index, index + 1, port))

    # each section a block of rows below the last
    y = -580
    for title, rows in cell["sections"]:
        sheet.text(title, 0, y, 0.3)
        for index, row in enumerate(rows):
            x, at = PITCH_X * (index % PER_ROW), y + 100 + PITCH_Y * (index // PER_ROW)
            (sheet.mos if len(row) == 10 else sheet.resistor)(row, x, at)
        y += 100 + PITCH_Y * ((len(rows) - 1) // PER_ROW + 1) + 60

    sheet.text("Estimated wire loads", 0, y, 0.3)
    for index, net in enumerate(cell["loads"]):
        sheet.load(index + 1, net, cell["load"], 100 * index, y + 80)
    sheet.text("Written by typeout.py from its device table", 0, y + 160, 0.2)
    return "\n".join(sheet.lines) + "\n"


def main(names):
    for name in names or CELLS:
        if name not in CELLS:
            print(f"typeout: no table for {name}", file=sys.stderr)
            return 2
        (HERE / f"{name}.sch").write_text(schematic(name, CELLS[name]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
