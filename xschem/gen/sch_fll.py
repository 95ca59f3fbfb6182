"""xschem writer of the gm, f2v and integ leaves (generators gm.py, f2v.py, integ.py).

Sch places devices on a grid of 12 columns and names every device pin with a lab_pin (no wires), with a short
comment under each device, and builds static gates (inverter, NAND2, transmission gate, monotone complex gate)
from devices; sym() writes the box symbol, one B line a pin in port order.
"""
from common import sym_comment

class Sch:
    def __init__(self, name, header, ports):
        self.name, self.header, self.ports = name, header, ports
        self.body = []
        self.k = 0          # device slot
        self.nl = 0         # label counter
        self.cnt = {'N': 0, 'C': 0, 'R': 0}
        self.cols = 12

    def _slot(self):
        x = 300 + (self.k % self.cols) * 260
        y = 100 + (self.k // self.cols) * 180
        self.k += 1
        return x, y

    def _lab(self, x, y, net):
        self.nl += 1
        self.body.append('C {lab_pin.sym} %d %d 0 0 {name=l%d lab=%s}' % (x, y, self.nl, net))

    def _txt(self, x, y, s):
        if s:
            s = s.replace('{', '(').replace('}', ')')
            self.body.append('T {%s} %d %d 0 0 0 0.12 0.12 {}' % (s, x, y))

    def fet(self, typ, model, nfin, d, g, s, b=None, note=''):
        x, y = self._slot()
        self.cnt['N'] += 1
        nm = 'N%d' % self.cnt['N']
        if b is None:
            b = 'VSS' if typ == 'n' else 'VDD'
        sym = 'nfet.sym' if typ == 'n' else 'pfet.sym'
        self.body.append('C {%s} %d %d 0 0 {name=%s model=%s nfin=%d}' % (sym, x, y, nm, model, nfin))
        if typ == 'n':
            self._lab(x + 20, y - 30, d); self._lab(x + 20, y + 30, s)
        else:
            self._lab(x + 20, y - 30, s); self._lab(x + 20, y + 30, d)
        self._lab(x - 20, y, g); self._lab(x + 20, y, b)
        self._txt(x + 40, y + 40, note)
        return nm

    def cap(self, p, m, value, note=''):
        x, y = self._slot()
        self.cnt['C'] += 1
        self.body.append('C {capa.sym} %d %d 0 0 {name=C%d value=\\{%s\\}}' % (x, y, self.cnt['C'], value))
        self._lab(x, y - 30, p); self._lab(x, y + 30, m)
        self._txt(x + 20, y + 40, note)

    def res(self, p, m, value, note=''):
        x, y = self._slot()
        self.cnt['R'] += 1
        self.body.append('C {res.sym} %d %d 0 0 {name=R%d value=\\{%s\\}}' % (x, y, self.cnt['R'], value))
        self._lab(x, y - 30, p); self._lab(x, y + 30, m)
        self._txt(x + 20, y + 40, note)

    def wire(self, net, note=''):
        self.cap(net, 'VSS', 'cwire', note or 'wire load')

    # --- gates built from devices (n = nfin of the NMOS, p = nfin of the PMOS) ---
    def inv(self, a, y, n=2, p=2, model='slvt', note=''):
        self.fet('n', 'nmos_' + model, n, y, a, 'VSS', note=note)
        self.fet('p', 'pmos_' + model, p, y, a, 'VDD')

    def nand2(self, a, b, y, n=4, p=2, note=''):
        mid = self.uniq('nd')
        self.fet('n', 'nmos_slvt', n, y, a, mid, note=note)
        self.fet('n', 'nmos_slvt', n, mid, b, 'VSS')
        self.fet('p', 'pmos_slvt', p, y, a, 'VDD')
        self.fet('p', 'pmos_slvt', p, y, b, 'VDD')

    def tg(self, a, b, gn, gp, n, p=None, model='slvt', note=''):
        self.fet('n', 'nmos_' + model, n, a, gn, b, note=note)
        self.fet('p', 'pmos_' + model, p or n, a, gp, b)

    def uniq(self, stem):
        self.nl += 1
        return '%s%d' % (stem, self.nl)

    # complex gate y = NOT(expr); expr: literal net | ('and', e1, e2) | ('or', e1, e2)
    def cgate(self, expr, y, n=2, p=2, note=''):
        self._pdn(expr, y, 'VSS', n, note)
        self._pun(expr, 'VDD', y, p)

    def _pdn(self, e, top, bot, n, note=''):
        if isinstance(e, str):
            self.fet('n', 'nmos_slvt', n, top, e, bot, note=note); return
        op, a, b = e
        if op == 'and':
            mid = self.uniq('pd'); self._pdn(a, top, mid, n, note); self._pdn(b, mid, bot, n)
        else:
            self._pdn(a, top, bot, n, note); self._pdn(b, top, bot, n)

    def _pun(self, e, top, bot, p):
        if isinstance(e, str):
            self.fet('p', 'pmos_slvt', p, bot, e, top); return
        op, a, b = e
        if op == 'or':
            mid = self.uniq('pu'); self._pun(a, top, mid, p); self._pun(b, mid, bot, p)
        else:
            self._pun(a, top, bot, p); self._pun(b, top, bot, p)

    def write(self, path):
        out = ['v {xschem version=3.4.6 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        out.append('T {%s} 0 -%d 0 0 0.3 0.3 {}' % (self.header.replace('{', '(').replace('}', ')'),
                                                   60 + 30 * (self.header.count('\n') + 1)))
        kinds = {'i': 'ipin.sym', 'o': 'opin.sym', 'b': 'iopin.sym'}
        for j, (p, k) in enumerate(self.ports):
            out.append('C {%s} 0 %d 0 0 {name=p%d lab=%s}' % (kinds[k], 60 + 30 * j, j + 1, p))
        out += self.body
        open(path, 'w').write('\n'.join(out) + '\n')


def sym(name, ports, path, gen):
    n = len(ports)
    h = 20 * n + 20
    out = ['v {xschem version=3.4.6 file_version=1.2}', sym_comment(gen), 'G {}',
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           'V {}', 'S {}', 'E {}']
    out += ['L 4 -60 -20 60 -20 {}', 'L 4 60 -20 60 %d {}' % (h - 20), 'L 4 60 %d -60 %d {}' % (h - 20, h - 20),
            'L 4 -60 %d -60 -20 {}' % (h - 20)]
    dirs = {'i': 'in', 'o': 'out', 'b': 'inout'}
    for j, (p, k) in enumerate(ports):
        y = 20 * j
        if k == 'o':
            out.append('L 4 60 %d 80 %d {}' % (y, y))
            out.append('B 5 77.5 %.1f 82.5 %.1f {name=%s dir=out}' % (y - 2.5, y + 2.5, p))
            out.append('T {%s} 55 %d 0 1 0.15 0.15 {}' % (p, y - 5))
        else:
            out.append('L 4 -80 %d -60 %d {}' % (y, y))
            out.append('B 5 -82.5 %.1f -77.5 %.1f {name=%s dir=%s}' % (y - 2.5, y + 2.5, p, dirs[k]))
            out.append('T {%s} -55 %d 0 0 0.15 0.15 {}' % (p, y - 5))
    out.append('T {@symname} 0 -35 0 0 0.2 0.2 {hcenter=true}')
    out.append('T {@name} 0 %d 0 0 0.2 0.2 {hcenter=true}' % (h - 15))
    open(path, 'w').write('\n'.join(out) + '\n')


def ge_expr(bits, val):
    """Monotone expression for (code >= val), bits MSB first."""
    if val == 0:
        return True
    n = len(bits)
    msb = (val >> (n - 1)) & 1
    rest = ge_expr(bits[1:], val & ((1 << (n - 1)) - 1)) if n > 1 else True
    if msb:
        return bits[0] if rest is True else ('and', bits[0], rest)
    return True if rest is True else ('or', bits[0], rest)
