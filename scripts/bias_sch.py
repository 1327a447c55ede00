#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bias_sch.py: types out the reference schematic
# ---------------------------------------------------------------------------
import sys

SEG_L = 46
SEGMENTS = 8

FET_EXTRA = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
             'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')

out = []
def T(text, x, y, size=0.3, layer=None):
    attr = '{layer=%d}' % layer if layer else '{}'
    out.append('T {%s} %g %g 0 0 %g %g %s' % (text, x, y, size, size, attr))

def lab(x, y, net, right=False):
    # rotation 0 puts the text left of the pin, flipped puts it right
    out.append('C {lab_pin.sym} %g %g 0 %d {name=l%d sig_type=std_logic lab=%s}' % (x, y, 1 if right else 0, len(out), net))

def fet(kind, name, x, y, d, g, s, b, W, L, model, reason):
    sym = 'sky130_fd_pr/%s.sym' % ('pfet_01v8_lvt' if kind == 'p' and 'lvt' in model else
                                     'pfet_01v8' if kind == 'p' else
                                     'nfet_01v8_lvt' if 'lvt' in model else 'nfet_01v8')
    out.append('C {%s} %g %g 0 0 {name=%s W=%g L=%g nf=1 mult=1 %s model=%s spiceprefix=X}'
               % (sym, x, y, name, W, L, FET_EXTRA, model))
    if kind == 'p':
        lab(x + 20, y + 30, d, True); lab(x + 20, y - 30, s, True)
    else:
        lab(x + 20, y - 30, d, True); lab(x + 20, y + 30, s, True)
    lab(x - 20, y, g)
    lab(x + 20, y, b, True)
    if reason:
        T(reason, x - 60, y + 45, 0.25)

def res(name, x, y, p, m, b, W, L, reason):
    out.append('C {sky130_fd_pr/res_high_po.sym} %g %g 0 0 {name=%s W=%g L=%g model=res_high_po spiceprefix=X mult=1}'
               % (x, y, name, W, L))
    lab(x, y - 30, p, True); lab(x, y + 30, m, True); lab(x - 20, y, b)
    if reason:
        T(reason, x - 60, y + 45, 0.25)

def cap(name, x, y, p, value, reason):
    out.append('C {capa.sym} %g %g 0 0 {name=%s m=1 value=%s footprint=1206 device="wire estimate"}'
               % (x, y, name, value))
    lab(x, y - 30, p, True); lab(x, y + 30, 'vss', True)
    T(reason, x - 40, y + 45, 0.25)

out.append('v {xschem version=3.4.7 file_version=1.2}')
for k in 'GKVSE':
    out.append('%s {}' % k)
T('---------------------------------------------------------------------------\n'
  'kistra_bias.sch: beta-multiplier reference, typed out by scripts/bias_sch.py\n'
  '---------------------------------------------------------------------------', -200, -820, 0.4)

# ports
out.append('C {iopin.sym} -160 -700 0 0 {name=p1 lab=vdd}')
out.append('C {iopin.sym} -160 -660 0 0 {name=p2 lab=vss}')
out.append('C {opin.sym} -160 -620 0 0 {name=p3 lab=vbp}')

T('PMOS mirror', 0, -620, 0.4)
for i, k in enumerate('abc'):
    fet('p', 'MP1' + k, 60 + 200 * i, -500, 'vbn', 'vbp', 'vdd', 'vdd', 2, 1, 'pfet_01v8_lvt',
        'vbn side, 1/3 of 150 nA;\nunit W=2 L=1 as the consumers' if k == 'a' else 'as MP1a')
    fet('p', 'MP2' + k, 760 + 200 * i, -500, 'vbp', 'vbp', 'vdd', 'vdd', 2, 1, 'pfet_01v8_lvt',
        'vbp diode, 1/3 of 150 nA;\nW=2 units, narrow-width effect\nmakes W=6 differ' if k == 'a' else 'as MP2a')

T('NMOS core, 1:4', 0, -300, 0.4)
fet('n', 'MN1', 60, -180, 'vbn', 'vbn', 'vss', 'vss', 4, 4, 'nfet_01v8_lvt',
    'unit side, 16 um2 for\nabout 3 % current sigma')
for i, k in enumerate('abcd'):
    fet('n', 'MN2' + k, 460 + 200 * i, -180, 'vbp', 'vbn', 'res_top', 'vss', 4, 4, 'nfet_01v8_lvt',
        'K = 4 as four copies of the\nunit side, n Ut ln4 = 50 mV' if k == 'a' else 'as MN2a')

T('Degeneration, %d x %g um' % (SEGMENTS, SEG_L), 0, 20, 0.4)
nodes = ['res_top'] + ['res%d' % i for i in range(1, SEGMENTS)] + ['vss']
for i in range(SEGMENTS):
    res('R%d' % (i + 1), 60 + 160 * i, 140, nodes[i], nodes[i + 1], 'vss', 0.35, SEG_L,
        '%d x %g um, about 375 kOhm, sets\n50 nA in the unit mirror at tt' % (SEGMENTS, SEG_L) if i == 0 else 'as R1')

T('Start-up', 1400, -300, 0.4)
fet('p', 'MS2', 1460, -500, 'start', 'vbn', 'vdd', 'vdd', 0.42, 8, 'pfet_01v8',
    'weak pull-up, standard Vt and L=8;\n1.4 nA left at ff_hot once running')
fet('n', 'MS3', 1460, -180, 'start', 'vbn', 'vss', 'vss', 0.42, 4, 'nfet_01v8_lvt',
    'mirrors vbn, about 15 nA once running,\nten times the pull-up; L=4 keeps it weak\nwhile vbn floats in the zero state')
fet('n', 'MS1', 1760, -180, 'vbp', 'start', 'vss', 'vss', 0.42, 1, 'nfet_01v8_lvt',
    'pulls vbp down while start is high;\nlvt so a low start level already kicks')

T('Wire estimates', 1400, 20, 0.4)
cap('Cwire_vbn', 1460, 140, 'vbn', '2f', 'wire estimate')
cap('Cwire_vbp', 1600, 140, 'vbp', '3f', 'wire estimate')
cap('Cwire_res_top', 1740, 140, 'res_top', '2f', 'wire estimate')
cap('Cwire_start', 1880, 140, 'start', '1f', 'wire estimate')

output = sys.argv[1] if len(sys.argv) > 1 else 'xschem/kistra_bias.sch'
with open(output, 'w') as handle:
    handle.write('\n'.join(out) + '\n')
