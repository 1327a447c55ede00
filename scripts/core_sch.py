#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# core_sch.py: types out the preamp, hysteresis and output schematics
# ---------------------------------------------------------------------------
import sys

from schematic import Schematic

# ---------------------------------------------------------------------------
# Device sizes
# ---------------------------------------------------------------------------

TAIL_UNITS   = 4
PAIR_W       = 40
PAIR_L       = 0.15
LOAD_W       = 16
LOAD_L       = 2
SHIFT_W      = 16
SHIFT_BIAS_W = 2
SHIFT_BIAS_L = 2
MIRROR_COUNT = 2
DIODE_UNITS  = 8
CROSS_UNITS  = 9
UNIT_W       = 2
UNIT_L       = 4


def preamp(sch):
    sch.port('iopin', 1, -700, 'vdd')
    sch.port('iopin', 2, -660, 'vss')
    sch.port('ipin', 3, -620, 'vbp')
    sch.port('ipin', 4, -580, 'inp')
    sch.port('ipin', 5, -540, 'inn')
    sch.port('opin', 6, -500, 'outp')
    sch.port('opin', 7, -460, 'outn')

    sch.text('Tail, %d reference units' % TAIL_UNITS, 0, -620, 0.4)
    for i in range(TAIL_UNITS):
        sch.fet('p', 'MT%d' % (i + 1), 60 + 200 * i, -500, 'tail', 'vbp', 'vdd', 'vdd', 2, 1, 'pfet_01v8_lvt',
                'reference unit, 50 nA at tt;\nfour give the 200 nA tail' if i == 0 else 'as MT1')

    sch.text('DTMOS pair, each half in its own well', 0, -320, 0.4)
    pair = [('MIP1', 'inp', 'drain_n'), ('MIP2', 'inp', 'drain_n'), ('MIN1', 'inn', 'drain_p'), ('MIN2', 'inn', 'drain_p')]
    for i, (name, gate, drain) in enumerate(pair):
        sch.fet('p', name, 60 + 260 * i, -200, drain, gate, 'tail', gate, PAIR_W, PAIR_L, 'pfet_01v8',
                'well on gate; L=0.15 so the channel\ncarries far more than the junction;\n'
                '2 x 40 um keeps Vsg 0.36 V at ss 0 C' if i == 0 else 'half of %s' % gate)

    sch.text('Loads with shifted gates', 0, 20, 0.4)
    for i, side in enumerate('np'):
        x = 60 + 780 * i
        first = side == 'n'
        sch.fet('n', 'ML' + side.upper(), x, 140, 'drain_' + side, 'out' + side, 'vss', 'vss', LOAD_W, LOAD_L,
                'nfet_01v8_lvt',
                '32 um2 for 1 mV sigma; L=2 keeps\nits mirrors clear of DIBL' if first else 'as MLN')
        sch.fet('n', 'MS' + side.upper(), x + 260, 140, 'out' + side, 'out' + side, 'drain_' + side, 'vss',
                SHIFT_W, LOAD_L, 'nfet_01v8_lvt',
                'gate shift; holds the pair drain\nnear 50 mV, so the pair stays out\nof triode with its inputs at 0 V' if first else 'as MSN')
        sch.fet('p', 'MB' + side.upper(), x + 520, -50, 'out' + side, 'vbp', 'vdd', 'vdd', SHIFT_BIAS_W, SHIFT_BIAS_L,
                'pfet_01v8_lvt', 'about 25 nA from vbp\nbiases the shift' if first else 'as MBN')

    sch.text('Wire estimates', 1700, 20, 0.4)
    sch.cap('Cwire_tail', 1760, 140, 'tail', '4f', 'wire estimate')
    sch.cap('Cwire_drain_p', 1900, 140, 'drain_p', '3f', 'wire estimate')
    sch.cap('Cwire_drain_n', 2040, 140, 'drain_n', '3f', 'wire estimate')
    sch.cap('Cwire_outp', 2180, 140, 'outp', '3f', 'wire estimate')
    sch.cap('Cwire_outn', 2320, 140, 'outn', '3f', 'wire estimate')


def hyst(sch):
    sch.port('iopin', 1, -700, 'vdd')
    sch.port('iopin', 2, -660, 'vss')
    sch.port('ipin', 3, -620, 'outp')
    sch.port('ipin', 4, -580, 'outn')
    sch.port('opin', 5, -540, 'hp')
    sch.port('opin', 6, -500, 'hn')

    sch.text('Diodes %d units, cross-coupled %d units' % (DIODE_UNITS, CROSS_UNITS), 0, -620, 0.4)
    column = 0
    for side, other in (('hp', 'hn'), ('hn', 'hp')):
        for i in range(DIODE_UNITS):
            first = side == 'hp' and i == 0
            sch.fet('p', 'MD%s%d' % (side[1].upper(), i + 1), 60 + 200 * column, -500, side, side, 'vdd', 'vdd',
                    UNIT_W, UNIT_L, 'pfet_01v8_lvt',
                    'unit W=2 L=4, eight make the diode;\nL=4 keeps DIBL from eating the\nratio at ff 70 C'
                    if first else 'diode unit')
            column += 1
        for i in range(CROSS_UNITS):
            first = side == 'hp' and i == 0
            sch.fet('p', 'MX%s%d' % (side[1].upper(), i + 1), 60 + 200 * column, -500, side, other, 'vdd', 'vdd',
                    UNIT_W, UNIT_L, 'pfet_01v8_lvt',
                    'nine units against eight,\nalpha 1.125, about 11 mV\nof hysteresis at tt'
                    if first else 'cross unit')
            column += 1

    sch.text('Mirrors of the preamp loads, 1:%d' % MIRROR_COUNT, 0, -300, 0.4)
    for i in range(MIRROR_COUNT):
        sch.fet('n', 'MMP%d' % (i + 1), 60 + 200 * i, -180, 'hp', 'outp', 'vss', 'vss', LOAD_W, LOAD_L, 'nfet_01v8_lvt',
                'copies of the load, so the stage\nruns at twice the pair current\nfor speed' if i == 0 else 'as MMP1')
        sch.fet('n', 'MMN%d' % (i + 1), 60 + 200 * (i + MIRROR_COUNT), -180, 'hn', 'outn', 'vss', 'vss', LOAD_W, LOAD_L,
                'nfet_01v8_lvt', 'as MMP1')

    sch.text('Wire estimates', 1000, -300, 0.4)
    sch.cap('Cwire_hp', 1060, -180, 'hp', '4f', 'wire estimate')
    sch.cap('Cwire_hn', 1200, -180, 'hn', '4f', 'wire estimate')


def outbuf(sch):
    sch.port('iopin', 1, -700, 'vdd')
    sch.port('iopin', 2, -660, 'vss')
    sch.port('ipin', 3, -620, 'hp')
    sch.port('ipin', 4, -580, 'hn')
    sch.port('opin', 5, -540, 'out')

    sch.text('Pull-up from hp, pull-down from hn', 0, -620, 0.4)
    sch.fet('p', 'MPU', 60, -500, 'out', 'hp', 'vdd', 'vdd', UNIT_W, UNIT_L, 'pfet_01v8_lvt',
            'one unit, an eighth of the side\ncurrent; off once hp is high')
    sch.fet('p', 'MPD', 320, -500, 'down', 'hn', 'vdd', 'vdd', UNIT_W, UNIT_L, 'pfet_01v8_lvt', 'as MPU')
    sch.fet('n', 'MND', 320, -180, 'down', 'down', 'vss', 'vss', 1, UNIT_L, 'nfet_01v8_lvt',
            'folds the hn current\nto the pull-down')
    sch.fet('n', 'MNO', 60, -180, 'out', 'down', 'vss', 'vss', 1, UNIT_L, 'nfet_01v8_lvt', '1:1 with MND')

    sch.text('Wire estimates', 700, -300, 0.4)
    sch.cap('Cwire_down', 760, -180, 'down', '2f', 'wire estimate')
    sch.cap('Cwire_out', 900, -180, 'out', '3f', 'wire estimate')


CELLS = {
    'kistra_preamp': (preamp, 'DTMOS preamplifier'),
    'kistra_hyst':   (hyst,   'hysteresis stage'),
    'kistra_outbuf': (outbuf, 'push-pull output stage'),
}

cell = sys.argv[1]
build, title = CELLS[cell]
sch = Schematic('%s.sch: %s, typed out by scripts/core_sch.py' % (cell, title))
build(sch)
sch.write(sys.argv[2] if len(sys.argv) > 2 else 'xschem/%s.sch' % cell)
