* osc_block: bias, transconductor, converter, integrator, ring, window comparator, dividers
* VREF is a port so that a deck can put the converter's mean current on it at the operating point.
* Each of CK4, CK4B, CK8, CK8B drives about 115 fF of the converter's switch gates, which a div2 output
* cannot swing at 1.5 GHz (the FLL then runs VTUNE to VSS), so each passes a buf.
.subckt osc_block VCTRL M3 M2 M1 M0 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1
+ B2 B1 B0 FRST EN FAST OSC Q2 CK8 WHI WLO WOUT IBIAS VREF VMID VTUNE VDD VSS
Xbias EN FAST IBIAS IBGM VREF VMID VH VL VHH VLL VDD VSS bias
Xgm   VCTRL FAST M3 M2 M1 M0 IBGM GMO VDD VSS gm
Xf2v  CK8 CK8B CK4 CK4B T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 FRST VREF VMID GMO SUM VDD VSS f2v
Xint  SUM VTUNE FRST T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 VMID VDD VSS integ
Xring VTUNE B2 B1 B0 OSC VDD VSS ring
Xwc   VTUNE VH VL VHH VLL WHI WLO WOUT VDD VSS wcomp
Xd2   OSC FRST Q2 Q2B VDD VSS div2
Xd4   Q2 FRST C4 C4B VDD VSS div2
Xd8   C4 FRST C8 C8B VDD VSS div2
Xb4   C4 CK4 VDD VSS buf
Xb4b  C4B CK4B VDD VSS buf
Xb8   C8 CK8 VDD VSS buf
Xb8b  C8B CK8B VDD VSS buf
.ends osc_block

* osc_block_beh: ring, dividers and counter behavioural (ring_beh, one band), FB in place of Q2;
* osc = 0 holds OSC at VSS
.subckt osc_block_beh VCTRL M3 M2 M1 M0 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1
+ FRST EN FAST OSC FB CK8 WHI WLO WOUT IBIAS VREF VMID VTUNE VDD VSS
+ nhalf=12 tdiv2=0 tcnt=0 phi0=0 osc=1
Xbias EN FAST IBIAS IBGM VREF VMID VH VL VHH VLL VDD VSS bias
Xgm   VCTRL FAST M3 M2 M1 M0 IBGM GMO VDD VSS gm
Xf2v  CK8 CK8B CK4 CK4B T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 FRST VREF VMID GMO SUM VDD VSS f2v
Xint  SUM VTUNE FRST T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 VMID VDD VSS integ
Xwc   VTUNE VH VL VHH VLL WHI WLO WOUT VDD VSS wcomp
Xbeh  VTUNE OSC Q2 CK4 CK4B CK8 CK8B FB VDD VSS ring_beh nhalf={nhalf} tdiv2={tdiv2} tcnt={tcnt}
+     phi0={phi0} tedge=25p osc={osc}
.ends osc_block_beh
