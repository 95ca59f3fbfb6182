"""xschem writer of the pfd, cp and lf leaves (generators pfd.py, cp.py, lf.py).

Sch places devices on a grid of 8 columns and names every device pin with a lab_pin (no wires); its write()
also writes the box symbol, one B line a pin in port order. G builds static gates from devices and puts the
wire load (cwire) on each net it drives.
"""
from common import sym_comment


class Sch:
    def __init__(s, header):
        s.lines = ['v {xschem version=3.4.6 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        s.lines.append('T {%s} 0 -400 0 0 0.3 0.3 {}' % header)
        s.nl = 0; s.x = 0; s.y = 0; s.col = 0; s.ports = []
    def lab(s, x, y, net):
        s.nl += 1
        s.lines.append('C {lab_pin.sym} %d %d 0 0 {name=l%d lab=%s}' % (x, y, s.nl, net))
    def port(s, kind, net):
        n = len(s.ports)
        s.ports.append((kind, net))
        s.lines.append('C {%s.sym} %d %d 0 0 {name=p%d lab=%s}' % (kind, -300, -300 + 30 * n, n + 1, net))
    def _pos(s):
        x = 200 * (s.col % 8); y = 200 * (s.col // 8)
        s.col += 1
        return x, y
    def fet(s, name, model, nfin, d, g, src, b, why=''):
        x, y = s._pos()
        p = model.startswith('p')
        s.lines.append('C {%s.sym} %d %d 0 0 {name=%s model=%s nfin=%d}' % ('pfet' if p else 'nfet', x, y, name, model, nfin))
        s.lab(x + 20, y + (30 if p else -30), d)
        s.lab(x - 20, y, g)
        s.lab(x + 20, y + (-30 if p else 30), src)
        s.lab(x + 20, y, b)
        if why:
            s.lines.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (why, x + 30, y + 40))
    def cap(s, name, value, a, b, why=''):
        x, y = s._pos()
        s.lines.append('C {capa.sym} %d %d 0 0 {name=%s value=%s}' % (x, y, name, value))
        s.lab(x, y - 30, a); s.lab(x, y + 30, b)
        if why:
            s.lines.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (why, x + 30, y + 40))
    def res(s, name, value, a, b, why=''):
        x, y = s._pos()
        s.lines.append('C {res.sym} %d %d 0 0 {name=%s value=%s}' % (x, y, name, value))
        s.lab(x, y - 30, a); s.lab(x, y + 30, b)
        if why:
            s.lines.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (why, x + 30, y + 40))
    def note(s, text):
        x, y = s._pos()
        s.lines.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (text, x, y))
    def write(s, path, gen):
        # path without extension: writes path.sch and path.sym
        open(str(path) + '.sch', 'w').write('\n'.join(s.lines) + '\n')
        n = len(s.ports)
        h = 20 * n + 20
        sym = ['v {xschem version=3.4.6 file_version=1.2}', sym_comment(gen), 'G {}',
               'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', 'V {}', 'S {}', 'E {}']
        top = -h // 2
        sym += ['L 4 -40 %d 40 %d {}' % (top, top), 'L 4 40 %d 40 %d {}' % (top, -top),
                'L 4 40 %d -40 %d {}' % (-top, -top), 'L 4 -40 %d -40 %d {}' % (-top, top)]
        bs = []; ts = []
        for i, (k, net) in enumerate(s.ports):
            y = top + 20 + 20 * i
            d = {'ipin': 'in', 'opin': 'out', 'iopin': 'inout'}[k]
            if k == 'opin':
                sym.append('L 4 40 %d 60 %d {}' % (y, y))
                bs.append('B 5 57.5 %.1f 62.5 %.1f {name=%s dir=%s}' % (y - 2.5, y + 2.5, net, d))
                ts.append('T {%s} 35 %d 0 1 0.15 0.15 {}' % (net, y - 5))
            else:
                sym.append('L 4 -60 %d -40 %d {}' % (y, y))
                bs.append('B 5 -62.5 %.1f -57.5 %.1f {name=%s dir=%s}' % (y - 2.5, y + 2.5, net, d))
                ts.append('T {%s} -35 %d 0 0 0.15 0.15 {}' % (net, y - 5))
        sym += bs + ts
        sym += ['T {@symname} 0 %d 0 0 0.2 0.2 {hcenter=true}' % (top - 15), 'T {@name} 0 %d 0 0 0.2 0.2 {hcenter=true}' % (-top + 5)]
        open(str(path) + '.sym', 'w').write('\n'.join(sym) + '\n')


class G:
    def __init__(s, sch, vdd='VDD', vss='VSS'):
        s.s = sch; s.n = 0; s.c = 0; s.vdd = vdd; s.vss = vss; s.x = 0
    def nm(s):
        s.n += 1; return 'N%d' % s.n
    def wire(s, net):
        s.c += 1
        s.s.cap('C%d' % s.c, '\\{cwire\\}', net, s.vss)
    def inv(s, a, y, pm='pmos_lvt', nm='nmos_lvt', pf=1, nf=1, why=''):
        s.s.fet(s.nm(), pm, pf, y, a, s.vdd, s.vdd, why)
        s.s.fet(s.nm(), nm, nf, y, a, s.vss, s.vss)
        s.wire(y)
    def nand(s, ins, y, pm='pmos_lvt', nm='nmos_lvt', pf=1, nf=1, why=''):
        first = True
        for a in ins:
            s.s.fet(s.nm(), pm, pf, y, a, s.vdd, s.vdd, why if first else '')
            first = False
        top = y
        for i, a in enumerate(ins):
            s.x += 1
            bot = s.vss if i == len(ins) - 1 else '%s_s%d' % (y, i + 1)
            s.s.fet(s.nm(), nm, nf, top, a, bot, s.vss)
            top = bot
        s.wire(y)
    def tg(s, a, y, pm='pmos_lvt', nm='nmos_lvt', pf=1, nf=1, why=''):
        s.s.fet(s.nm(), nm, nf, y, s.vdd, a, s.vss, why)
        s.s.fet(s.nm(), pm, pf, y, s.vss, a, s.vdd)
        s.wire(y)
