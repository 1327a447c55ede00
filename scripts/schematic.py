# ---------------------------------------------------------------------------
# schematic.py: xschem records for the typed-out leaf schematics
# ---------------------------------------------------------------------------

FET_EXTRA = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
             'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')

SYMBOLS = {
    'pfet_01v8_lvt': 'sky130_fd_pr/pfet_01v8_lvt.sym',
    'pfet_01v8':     'sky130_fd_pr/pfet_01v8.sym',
    'nfet_01v8_lvt': 'sky130_fd_pr/nfet_01v8_lvt.sym',
    'nfet_01v8':     'sky130_fd_pr/nfet_01v8.sym',
}


class Schematic:
    def __init__(self, banner):
        self.out = ['v {xschem version=3.4.7 file_version=1.2}']
        for key in 'GKVSE':
            self.out.append('%s {}' % key)
        rule = '-' * 75
        self.text('%s\n%s\n%s' % (rule, banner, rule), -200, -820, 0.4)

    def text(self, text, x, y, size=0.3):
        self.out.append('T {%s} %g %g 0 0 %g %g {}' % (text, x, y, size, size))

    def port(self, kind, number, y, net):
        self.out.append('C {%s.sym} -160 %g 0 0 {name=p%d lab=%s}' % (kind, y, number, net))

    def label(self, x, y, net, right=False):
        # rotation 0 puts the text left of the pin, flipped puts it right
        self.out.append('C {lab_pin.sym} %g %g 0 %d {name=l%d sig_type=std_logic lab=%s}'
                        % (x, y, 1 if right else 0, len(self.out), net))

    def fet(self, kind, name, x, y, d, g, s, b, W, L, model, reason):
        self.out.append('C {%s} %g %g 0 0 {name=%s W=%g L=%g nf=1 mult=1 %s model=%s spiceprefix=X}'
                        % (SYMBOLS[model], x, y, name, W, L, FET_EXTRA, model))
        if kind == 'p':
            self.label(x + 20, y + 30, d, True)
            self.label(x + 20, y - 30, s, True)
        else:
            self.label(x + 20, y - 30, d, True)
            self.label(x + 20, y + 30, s, True)
        self.label(x - 20, y, g)
        self.label(x + 20, y, b, True)
        if reason:
            self.text(reason, x - 60, y + 45, 0.25)

    def res(self, name, x, y, p, m, b, W, L, reason):
        self.out.append('C {sky130_fd_pr/res_high_po.sym} %g %g 0 0 {name=%s W=%g L=%g model=res_high_po spiceprefix=X mult=1}'
                        % (x, y, name, W, L))
        self.label(x, y - 30, p, True)
        self.label(x, y + 30, m, True)
        self.label(x - 20, y, b)
        if reason:
            self.text(reason, x - 60, y + 45, 0.25)

    def cap(self, name, x, y, p, value, reason):
        self.out.append('C {capa.sym} %g %g 0 0 {name=%s m=1 value=%s footprint=1206 device="wire estimate"}'
                        % (x, y, name, value))
        self.label(x, y - 30, p, True)
        self.label(x, y + 30, 'vss', True)
        self.text(reason, x - 40, y + 45, 0.25)

    def write(self, path):
        with open(path, 'w') as handle:
            handle.write('\n'.join(self.out) + '\n')
