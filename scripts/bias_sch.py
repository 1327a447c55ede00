#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bias_sch.py: types out the reference schematic
# ---------------------------------------------------------------------------
import sys

from schematic import Schematic

SEG_L = 46
SEGMENTS = 8

sch = Schematic('kistra_bias.sch: beta-multiplier reference, typed out by scripts/bias_sch.py')

# ports
sch.port('iopin', 1, -700, 'vdd')
sch.port('iopin', 2, -660, 'vss')
sch.port('opin', 3, -620, 'vbp')

sch.text('PMOS mirror', 0, -620, 0.4)
for i, k in enumerate('abc'):
    sch.fet('p', 'MP1' + k, 60 + 200 * i, -500, 'vbn', 'vbp', 'vdd', 'vdd', 2, 1, 'pfet_01v8_lvt',
            'vbn side, 1/3 of 150 nA;\nunit W=2 L=1 as the consumers' if k == 'a' else 'as MP1a')
    sch.fet('p', 'MP2' + k, 760 + 200 * i, -500, 'vbp', 'vbp', 'vdd', 'vdd', 2, 1, 'pfet_01v8_lvt',
            'vbp diode, 1/3 of 150 nA;\nW=2 units, narrow-width effect\nmakes W=6 differ' if k == 'a' else 'as MP2a')

sch.text('NMOS core, 1:4', 0, -300, 0.4)
sch.fet('n', 'MN1', 60, -180, 'vbn', 'vbn', 'vss', 'vss', 4, 4, 'nfet_01v8_lvt',
        'unit side, 16 um2 for\nabout 3 % current sigma')
for i, k in enumerate('abcd'):
    sch.fet('n', 'MN2' + k, 460 + 200 * i, -180, 'vbp', 'vbn', 'res_top', 'vss', 4, 4, 'nfet_01v8_lvt',
            'K = 4 as four copies of the\nunit side, n Ut ln4 = 50 mV' if k == 'a' else 'as MN2a')

sch.text('Degeneration, %d x %g um' % (SEGMENTS, SEG_L), 0, 20, 0.4)
nodes = ['res_top'] + ['res%d' % i for i in range(1, SEGMENTS)] + ['vss']
for i in range(SEGMENTS):
    sch.res('R%d' % (i + 1), 60 + 160 * i, 140, nodes[i], nodes[i + 1], 'vss', 0.35, SEG_L,
            '%d x %g um, about 375 kOhm, sets\n50 nA in the unit mirror at tt' % (SEGMENTS, SEG_L) if i == 0 else 'as R1')

sch.text('Start-up', 1400, -300, 0.4)
sch.fet('p', 'MS2', 1460, -500, 'start', 'vbn', 'vdd', 'vdd', 0.42, 8, 'pfet_01v8',
        'weak pull-up, standard Vt and L=8;\n1.4 nA left at ff_hot once running')
sch.fet('n', 'MS3', 1460, -180, 'start', 'vbn', 'vss', 'vss', 0.42, 4, 'nfet_01v8_lvt',
        'mirrors vbn, about 15 nA once running,\nten times the pull-up; L=4 keeps it weak\nwhile vbn floats in the zero state')
sch.fet('n', 'MS1', 1760, -180, 'vbp', 'start', 'vss', 'vss', 0.42, 1, 'nfet_01v8_lvt',
        'pulls vbp down while start is high;\nlvt so a low start level already kicks')

sch.text('Wire estimates', 1400, 20, 0.4)
sch.cap('Cwire_vbn', 1460, 140, 'vbn', '2f', 'wire estimate')
sch.cap('Cwire_vbp', 1600, 140, 'vbp', '3f', 'wire estimate')
sch.cap('Cwire_res_top', 1740, 140, 'res_top', '2f', 'wire estimate')
sch.cap('Cwire_start', 1880, 140, 'start', '1f', 'wire estimate')

sch.write(sys.argv[1] if len(sys.argv) > 1 else 'xschem/kistra_bias.sch')
