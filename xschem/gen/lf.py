"""Writes xschem/lf.sch and xschem/lf.sym: the loop filter with its preset switch.

Run from the repository root: python3 xschem/gen/lf.py (or make schematics).
"""
from common import XSCHEM, header
from sch_pump import Sch
NSW = 96   # fins of the preset switch
s = Sch(header('lf', 'lf: second-order passive loop filter with a preset switch.\n'
        'Ports: VCTRL VMID PRESET VSS (architecture, Blocks and ports).\n'
        'Polarity: pump current into VCTRL raises it (UP raises VCTRL, higher VCTRL is a faster oscillator block).\n'
        'PRESET high connects VCTRL to VMID (reset sequence: VCTRL preset to VMID).\n'
        'Budget: R = 6 kOhm, C1 = 103 pF, C2 = 2.2 pF (C1/C2 = 47, zero 258 kHz = fc/7 at tt), all x rscale, cscale.'))
for k, n in [('iopin', 'VCTRL'), ('ipin', 'VMID'), ('ipin', 'PRESET'), ('iopin', 'VSS')]:
    s.port(k, n)
s.res('R1', '\\{6k*rscale\\}', 'VCTRL', 'VZ', 'R = 6 kOhm: Icp.R = 0.074 V at N = 24 (architecture, Loop budgets)')
s.cap('C1', '\\{103p*cscale\\}', 'VZ', 'VSS', 'C1 = 103 pF: zero 1/(2.pi.R.C1) = 258 kHz = fc/7')
s.cap('C2', '\\{2.2p*cscale\\}', 'VCTRL', 'VSS', 'C2 = 2.2 pF: C1/C2 = 47, pole 48 fz')
s.fet('N1', 'nmos_slvt', NSW, 'VMID', 'PRESET', 'VCTRL', 'VSS', 'preset switch, NMOS pass gate (no VDD port for a complement): %d slvt fins, Ron about 1/50 of R so VCTRL is within 1 %% of VMID in under 1 us; gate 0 V when off, VCTRL and VMID at or above 0.25 V hold it well off' % NSW)
s.cap('C3', '\\{cwire\\}', 'VCTRL', 'VSS', 'wire load')
s.cap('C4', '\\{cwire\\}', 'VZ', 'VSS', 'wire load')
s.write(XSCHEM / 'lf', 'lf')
