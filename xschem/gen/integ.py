"""Writes xschem/integ.sch and xschem/integ.sym: the OTA-C integrator of the oscillator block.

Run from the repository root: python3 xschem/gen/integ.py (or make schematics).
"""
from common import XSCHEM, header
from sch_fll import Sch, sym, ge_expr

CIMIN = 0.5e-12 / 2 ** 0.5     # Cint at code 0; 0.5 pF at mid code, a 0.556 copy of the Cf array
CC = '20f'    # Miller capacitor
K = 3         # OTA scale: pair, mirror, stage 2 and tail fins are multiples of K
RZ = '150'    # nulling resistor (ohm)
ports = [('SUM', 'b'), ('VTUNE', 'o'), ('FRST', 'i'), ('TRIM3', 'i'), ('TRIM2', 'i'), ('TRIM1', 'i'), ('TRIM0', 'i'),
         ('VMID', 'i'), ('VDD', 'b'), ('VSS', 'b')]
hdr = """integ: OTA-C integrator of the oscillator block. Inverting input SUM (virtual ground at VMID), non-inverting VMID,
Cint from VTUNE to SUM: VTUNE = VMID - integral(i into SUM)/Cint.
Polarity (architecture, Polarity): the converter's charge into SUM lowers VTUNE (slower ring); the transconductor's
current drawn out of SUM raises it. FRST high pulls VTUNE to VSS (the slow end), holds SUM at VMID and turns the
output PMOS off, so on release VTUNE starts from the slow end with Cint holding VMID.
Cint: CIMIN*2^(code/15), CIMIN = 0.354 pF (0.5 pF at mid code), a 0.556 copy of the converter's Cf array on the
same TRIM, so the FLL bandwidth Kring*k*Cf*VREF/(8*Cint) does not move with trim: 150 MHz at Kring = 3 GHz/V.
OTA: two stages (NMOS pair with stacked PMOS mirror; stacked PMOS common source with stacked NMOS load), Miller
capacitor with a nulling resistor; bias from an ideal resistor x rscale (no bias pin on this leaf).
Budget (architecture, Blocks and ports): VTUNE flat at lock, ripple <= 1 mV pp; OTA power 0.4 mW."""
s = Sch('integ', header('integ', hdr), ports)
bits = ['TRIM3', 'TRIM2', 'TRIM1', 'TRIM0']
for i in range(1, 16):
    e = ge_expr(bits, i)
    s.cgate(e, 'TB%d' % i, 2, 2, note='T%d = (code >= %d), monotone complex gate' % (i, i))
    s.inv('TB%d' % i, 'T%d' % i, 2, 2)
    s.wire('TB%d' % i); s.wire('T%d' % i)
# integrating capacitor
s.cap('VTUNE', 'SUM', '%.4gf*cscale' % (CIMIN * 1e15), note='base of Cint, code 0')
for i in range(1, 16):
    dc = CIMIN * (2 ** (i / 15) - 2 ** ((i - 1) / 15))
    ci = 'CI%d' % i
    s.cap('VTUNE', ci, '%.4gf*cscale' % (dc * 1e15), note='increment %d, 4.7 %% a code like Cf' % i)
    s.fet('n', 'nmos_lvt', 8, ci, 'T%d' % i, 'SUM', note='static trim switch on the SUM side (~VMID, Vgs 0.35 V); lvt for low leakage')
    s.res(ci, 'VMID', '10meg*rscale', note='bleed: defines the node while its switch is off')
    s.wire(ci)
# bias
s.res('VDD', 'NB', '20k*rscale', note='~20 uA reference: (VDD - Vgs)/R')
s.fet('n', 'nmos_slvt', 4, 'NB', 'NB', 'VSS', note='bias diode')
s.wire('NB')
# stage 1
s.fet('n', 'nmos_slvt', 20 * K, 'TL', 'NB', 'VSS', note='tail ~%d uA (%dx the diode)' % (100 * K, 5 * K))
s.fet('n', 'nmos_slvt', 32 * K, 'X', 'VMID', 'TL', note='pair, non-inverting side: 1.6 uA/fin, moderate inversion for gm/Id')
s.fet('n', 'nmos_slvt', 32 * K, 'Y', 'SUM', 'TL', note='pair, inverting side (SUM) on the mirror diode')
s.fet('p', 'pmos_slvt', 8 * K, 'Y', 'Y', 'YM', note='mirror diode, two in series for ro')
s.fet('p', 'pmos_slvt', 8 * K, 'YM', 'Y', 'VDD')
s.fet('p', 'pmos_slvt', 8 * K, 'X', 'Y', 'XM', note='mirror output: SUM up pushes X up')
s.fet('p', 'pmos_slvt', 8 * K, 'XM', 'Y', 'VDD')
# stage 2
s.fet('p', 'pmos_slvt', 32 * K, 'VTUNE', 'X', 'VM', note='common source, 4x the mirror: ~%d uA; X up pulls VTUNE down' % (200 * K))
s.fet('p', 'pmos_slvt', 32 * K, 'VM', 'X', 'VDD')
s.fet('n', 'nmos_slvt', 64 * K, 'VTUNE', 'NB', 'VL', note='stacked current-source load ~%d uA' % (200 * K))
s.fet('n', 'nmos_slvt', 64 * K, 'VL', 'NB', 'VSS')
s.cap('VTUNE', 'CZ', '%s*cscale' % CC, note='Miller capacitor: splits the poles')
s.res('CZ', 'X', '%s*rscale' % RZ, note='nulling resistor ~1/gm2')
# reset
s.inv('FRST', 'FRSTB', 4, 4, note='reset inverse')
s.fet('n', 'nmos_slvt', 64, 'VTUNE', 'FRST', 'VSS', note='FRST: VTUNE to the slow end')
s.fet('p', 'pmos_slvt', 16, 'X', 'FRSTB', 'VDD', note='FRST: output PMOS off, no fight with the pull-down')
s.tg('SUM', 'VMID', 'FRST', 'FRSTB', 32, note='FRST: SUM held at VMID so Cint holds VMID on release')
for n in ('TL', 'X', 'Y', 'YM', 'XM', 'VM', 'VL', 'CZ', 'FRSTB', 'VTUNE', 'SUM'):
    s.wire(n)
s.write(XSCHEM / 'integ.sch')
sym('integ', ports, XSCHEM / 'integ.sym', 'integ')
