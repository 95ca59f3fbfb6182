* pll_core: the fabric clock PLL (architecture, Signal path). NAND tri-state PFD, current-steering
* pump of M unit cells, second-order passive filter with preset, the oscillator block, the counter
* dividing D2 by M (N = 2M) and the output buffer. M, TRIM and BAND are static codes until the logic
* exists. Polarity: REF leading FB gives UP; UP raises VCTRL; higher VCTRL, higher frequency.
.subckt pll_core REF M3 M2 M1 M0 TRIM3 TRIM2 TRIM1 TRIM0 B2 B1 B0 FRST EN FAST PRESET
+ OUT FB VCTRL VTUNE WHI WLO WOUT VDD VSS
Xpfd REF FB UP UPB DN DNB VDD VSS pfd
Xcp  UP UPB DN DNB M3 M2 M1 M0 IBIAS VCTRL VDD VSS cp
Xlf  VCTRL VMID PRESET VSS lf
Xosc VCTRL M3 M2 M1 M0 TRIM3 TRIM2 TRIM1 TRIM0 B2 B1 B0 FRST EN FAST
+    OSC Q2 CK8 WHI WLO WOUT IBIAS VMID VTUNE VDD VSS osc_block
Xcnt Q2 M3 M2 M1 M0 FB VDD VSS cnt
Xbuf OSC OUT VDD VSS buf
.ends pll_core

* pll_core_beh: the same loop with the ring and dividers behavioural (settling from preset codes).
.subckt pll_core_beh REF M3 M2 M1 M0 TRIM3 TRIM2 TRIM1 TRIM0 FRST EN FAST PRESET
+ FB VCTRL VTUNE WHI WLO WOUT VDD VSS nhalf=12 tdiv2=0 tcnt=0 phi0=0
Xpfd REF FB UP UPB DN DNB VDD VSS pfd
Xcp  UP UPB DN DNB M3 M2 M1 M0 IBIAS VCTRL VDD VSS cp
Xlf  VCTRL VMID PRESET VSS lf
Xosc VCTRL M3 M2 M1 M0 TRIM3 TRIM2 TRIM1 TRIM0 FRST EN FAST
+    OSC FB CK8 WHI WLO WOUT IBIAS VMID VTUNE VDD VSS osc_block_beh nhalf={nhalf}
+    tdiv2={tdiv2} tcnt={tcnt} phi0={phi0}
.ends pll_core_beh
