"""xschem writer of the ring, wcomp and buf leaves (generators ring.py, wcomp.py, buf.py).

Places devices column by column, 12 to a column, and names every device pin with a lab_pin (no wires), as the
project's leaves do; writes a box symbol with inputs on the left, outputs on the right, one B line a pin in port order.
"""
from common import sym_comment


class Sch:
    def __init__(s, header):
        # header: a literal backslash-n in the text also breaks the line
        s.lines = ['v {xschem version=3.4.6 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        s.lines.append('T {%s} 0 -560 0 0 0.25 0.25 {}' % header.replace('\\n', '\n'))
        s.nl = 0; s.nc = 0; s.col = 0; s.row = 0; s.nports = 0

    def lab(s, x, y, net):
        s.nl += 1
        s.lines.append('C {lab_pin.sym} %d %d 0 0 {name=l%d lab=%s}' % (x, y, s.nl, net))

    def port(s, kind, net):
        s.nports += 1
        s.lines.append('C {%s.sym} %d %d 0 0 {name=p%d lab=%s}' % (kind, -200, -300 + 30 * s.nports, s.nports, net))

    def pos(s):
        x = 200 + 420 * s.col; y = -200 + 140 * s.row
        s.row += 1
        if s.row >= 12: s.row = 0; s.col += 1
        return x, y

    def newcol(s):
        if s.row: s.row = 0; s.col += 1

    def text(s, x, y, t):
        s.lines.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (t, x, y))

    def mos(s, typ, name, model, nfin, d, g, src, b, note=''):
        x, y = s.pos()
        s.lines.append('C {%s.sym} %d %d 0 0 {name=%s model=%s nfin=%d}' % (typ, x, y, name, model, nfin))
        if typ == 'nfet':
            s.lab(x + 20, y - 30, d); s.lab(x + 20, y + 30, src)
        else:
            s.lab(x + 20, y - 30, src); s.lab(x + 20, y + 30, d)
        s.lab(x - 20, y, g); s.lab(x + 20, y, b)
        if note: s.text(x + 60, y - 10, note)

    def n(s, *a, **k): s.mos('nfet', *a, **k)

    def p(s, *a, **k): s.mos('pfet', *a, **k)

    def cap(s, name, value, a, b, note=''):
        x, y = s.pos()
        s.lines.append('C {capa.sym} %d %d 0 0 {name=%s value=%s}' % (x, y, name, value))
        s.lab(x, y - 30, a); s.lab(x, y + 30, b)
        if note: s.text(x + 60, y - 10, note)

    def write(s, path):
        open(path, 'w').write('\n'.join(s.lines) + '\n')


def sym(ins, outs):
    # box with the inputs (and supplies) on the left and the outputs on the right
    L = ['v {xschem version=3.4.6 file_version=1.2}', 'G {}',
         'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', 'V {}', 'S {}', 'E {}']
    n = max(len(ins), len(outs)); h = 20 * n + 20
    top = -h // 2 // 10 * 10 - 10; bot = top + 20 * (n + 1)
    L += ['L 4 -40 %d 40 %d {}' % (top, top), 'L 4 40 %d 40 %d {}' % (top, bot),
          'L 4 40 %d -40 %d {}' % (bot, bot), 'L 4 -40 %d -40 %d {}' % (bot, top)]
    pins = []
    for i, (nm, d) in enumerate(ins): pins.append((nm, d, -60, top + 20 + 20 * i))
    for i, (nm, d) in enumerate(outs): pins.append((nm, d, 60, top + 20 + 20 * i))
    return L, pins


def write_sym(path, order, ins, outs, gen):
    """Symbol of the leaf: pins of ins on the left, outs on the right, B lines in the port order `order`."""
    L, pins = sym(ins, outs)
    L.insert(1, sym_comment(gen))
    pd = {p[0]: p for p in pins}
    for nm in order:
        _, d, x, y = pd[nm]
        if x < 0: L.append('L 4 -60 %d -40 %d {}' % (y, y)); L.append('T {%s} -35 %d 0 0 0.15 0.15 {}' % (nm, y - 5))
        else: L.append('L 4 40 %d 60 %d {}' % (y, y)); L.append('T {%s} 35 %d 0 1 0.15 0.15 {}' % (nm, y - 5))
    # the B lines come in port order: xschem takes the subcircuit's port order from them
    for nm in order:
        _, d, x, y = pd[nm]
        L.append('B 5 %.1f %.1f %.1f %.1f {name=%s dir=%s}' % (x - 2.5, y - 2.5, x + 2.5, y + 2.5, nm, d))
    L.append('T {@symname} 0 %d 0 0 0.2 0.2 {hcenter=true}' % (pd[order[0]][3] - 40))
    L.append('T {@name} 0 %d 0 0 0.2 0.2 {hcenter=true}' % (max(p[3] for p in pins) + 25))
    open(path, 'w').write('\n'.join(L) + '\n')
