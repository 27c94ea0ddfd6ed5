"""Write an xschem leaf schematic from a device list."""
from pathlib import Path

PINS = {
    'n': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
    'p': {'S': (20, -30), 'G': (-20, 0), 'D': (20, 30), 'B': (20, 0)},
    'r': {'P': (0, -30), 'M': (0, 30), 'B': (-20, 0)},
    'c': {'c0': (0, -30), 'c1': (0, 30)},
}
SYM = {
    'n': 'sky130_fd_pr/nfet_g5v0d10v5.sym',
    'p': 'sky130_fd_pr/pfet_g5v0d10v5.sym',
    'c': 'sky130_fd_pr/cap_mim_m3_1.sym',
}


def fmt(v):
    if isinstance(v, float):
        s = ('%.4f' % v).rstrip('0').rstrip('.')
        return s
    return str(v)


class Sheet:
    def __init__(self):
        self.lines = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        self.nlab = 0

    def ports(self, names, x, y, kind='iopin'):
        for i, name in enumerate(names):
            self.lines.append('C {%s.sym} %d %d 0 0 {name=p%d lab=%s}' % (kind, x, y + 30 * i, i + 1, name))

    def label(self, net, x, y, flip):
        self.nlab += 1
        self.lines.append('C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}' % (x, y, flip, self.nlab, net))

    def mos(self, kind, name, x, y, d, g, s, b, W, L, nf=1, mult=1):
        model = 'nfet_g5v0d10v5' if kind == 'n' else 'pfet_g5v0d10v5'
        self.lines.append('C {%s} %d %d 0 0 {name=%s W=%s L=%s nf=%d mult=%d model=%s spiceprefix=X}'
                          % (SYM[kind], x, y, name, fmt(W), fmt(L), nf, mult, model))
        nets = {'D': d, 'G': g, 'S': s, 'B': b}
        for pin, (dx, dy) in PINS[kind].items():
            self.label(nets[pin], x + dx, y + dy, 0 if pin == 'G' else 1)

    def res(self, name, x, y, p, m, b, L, width='0p35', mult=1):
        self.lines.append('C {sky130_fd_pr/res_high_po_%s.sym} %d %d 0 0 {name=%s L=%s model=res_high_po_%s spiceprefix=X mult=%d}'
                          % (width, x, y, name, fmt(L), width, mult))
        nets = {'P': p, 'M': m, 'B': b}
        for pin, (dx, dy) in PINS['r'].items():
            self.label(nets[pin], x + dx, y + dy, 0 if pin == 'B' else 1)

    def cap(self, name, x, y, top, bottom, W, L, mf=1):
        self.lines.append('C {%s} %d %d 0 0 {name=%s model=cap_mim_m3_1 W=%s L=%s MF=%d spiceprefix=X}'
                          % (SYM['c'], x, y, name, fmt(W), fmt(L), mf))
        self.label(top, x, y - 30, 1)
        self.label(bottom, x, y + 30, 1)

    def text(self, s, x, y, size=0.3):
        self.lines.append('T {%s} %d %d 0 0 %s %s {}' % (s, x, y, size, size))

    def write(self, path):
        open(path, 'w').write('\n'.join(self.lines) + '\n')


def write_symbol(path, ports):
    # ports: list of (name, side, dir)
    nl = sum(1 for p in ports if p[1] == 'L')
    nr = sum(1 for p in ports if p[1] == 'R')
    rows = max(nl, nr)
    h = 20 * rows + 20
    top = -(h // 2)
    out = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}',
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           'V {}', 'S {}', 'E {}']
    out += ['L 4 -60 %d 60 %d {}' % (top, top), 'L 4 -60 %d 60 %d {}' % (-top, -top),
            'L 4 -60 %d -60 %d {}' % (top, -top), 'L 4 60 %d 60 %d {}' % (top, -top)]
    il = ir = 0
    for name, side, d in ports:
        if side == 'L':
            y = top + 20 + 20 * il
            il += 1
            out.append('B 5 -82.5 %.1f -77.5 %.1f {name=%s dir=%s}' % (y - 2.5, y + 2.5, name, d))
            out.append('L 4 -80 %d -60 %d {}' % (y, y))
            out.append('T {%s} -55 %d 0 0 0.2 0.2 {}' % (name, y - 4))
        else:
            y = top + 20 + 20 * ir
            ir += 1
            out.append('B 5 77.5 %.1f 82.5 %.1f {name=%s dir=%s}' % (y - 2.5, y + 2.5, name, d))
            out.append('L 4 60 %d 80 %d {}' % (y, y))
            out.append('T {%s} 55 %d 0 1 0.2 0.2 {}' % (name, y - 4))
    out.append('T {@symname} -50 %d 0 0 0.25 0.25 {}' % (top - 20))
    out.append('T {@name} -50 %d 0 0 0.2 0.2 {}' % (-top + 5))
    open(path, 'w').write('\n'.join(out) + '\n')


# NAME=VALUE arguments over the defaults, each cast to its default's type; out= names the output folder
def parameters(defaults, arguments):
    values = dict(defaults)
    for argument in arguments:
        key, value = argument.split('=')
        values[key] = type(values[key])(value) if key in values else value
    return values, values.get('out', str(Path(__file__).parent.parent))
