* pll_core: the fabric clock PLL (architecture, Signal path). NAND tri-state PFD, current-steering pump
* of M unit currents, second-order passive filter with preset, the oscillator block, the counter
* dividing D2 by M (N = 2M) and the output buffer (its 20 fF load is the deck's). M, the trim code
* T15..T1 (thermometer) and BAND are static codes from the logic, which is not part of this level.
* Polarity (architecture, Polarity): REF leading FB gives UP; UP raises VCTRL; higher VCTRL, higher
* frequency.
* Ports: REF M3..M0 T15..T1 B2..B0 FRST EN FAST PRESET | OUT OSC FB CK8 UP DN VCTRL VTUNE WHI WLO WOUT VREF | VDD VSS.
.subckt pll_core REF M3 M2 M1 M0 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 B2 B1 B0
+ FRST EN FAST PRESET OUT OSC FB CK8 UP DN VCTRL VTUNE WHI WLO WOUT VREF VDD VSS
Xpfd REF FB PRESET UP UPB DN DNB VDD VSS pfd
Xcp  UP UPB DN DNB M3 M2 M1 M0 IBIAS VCTRL VDD VSS cp
Xlf  VCTRL VMID PRESET VSS lf
Xosc VCTRL M3 M2 M1 M0 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 B2 B1 B0 FRST EN FAST
+    OSC Q2 CK8 WHI WLO WOUT IBIAS VREF VMID VTUNE VDD VSS osc_block
Xcnt Q2 M3 M2 M1 M0 FRST FB VDD VSS cnt
Xbuf OSC OUT VDD VSS buf
.ends pll_core

* pll_core_beh: the same loop with the ring and the dividers behavioural (osc_block_beh), for settling
* from preset codes; the rest (PFD, pump, filter, bias, transconductor, converter, integrator, window
* comparator) on transistors. The band is the ring table's. osc = 0 holds OSC at VSS (ring_beh).
.subckt pll_core_beh REF M3 M2 M1 M0 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1
+ FRST EN FAST PRESET OSC FB VCTRL VTUNE WHI WLO WOUT VREF VDD VSS
+ nhalf=12 tdiv2=0 tcnt=0 phi0=0 osc=1
Xpfd REF FB PRESET UP UPB DN DNB VDD VSS pfd
Xcp  UP UPB DN DNB M3 M2 M1 M0 IBIAS VCTRL VDD VSS cp
Xlf  VCTRL VMID PRESET VSS lf
Xosc VCTRL M3 M2 M1 M0 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 FRST EN FAST
+    OSC FB CK8 WHI WLO WOUT IBIAS VREF VMID VTUNE VDD VSS osc_block_beh nhalf={nhalf}
+    tdiv2={tdiv2} tcnt={tcnt} phi0={phi0} osc={osc}
.ends pll_core_beh
