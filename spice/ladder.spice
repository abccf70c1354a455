* ----------------------------------------------------------------------------
* ladder.spice  third-order LDI ladder of three integrators
* ----------------------------------------------------------------------------

.include spice/ladder_caps.spice
.include spice/branch.spice
.include spice/integrator.spice

.subckt ladder INP INN OUTP OUTN VCM P1 P1B P1E P1EB P2 P2B P2E P2EB
+ CH1 CH1B CH2 CH2B RST RSTB PDH PDHB HOLD IBP1 IBP2 IBP3 VDD VSS

* ----------------------------------------------------------------------------
* Integrators
* ----------------------------------------------------------------------------
* int1 and int3 sample on P1 and take their charge on P2, int2 the reverse.

Xint1   SJ1P SJ1N TOP1P TOP1N O1P O1N VCM P1E P2E P1 P1B P2 P2B
+       CH1 CH1B CH2 CH2B RST RSTB PDH PDHB HOLD IBP1 VDD VSS integrator cw={ci1_w} cl={ci1_l}
Xint2   SJ2P SJ2N TOP2P TOP2N O2P O2N VCM P2E P1E P1 P1B P2 P2B
+       CH1 CH1B CH2 CH2B RST RSTB PDH PDHB HOLD IBP2 VDD VSS integrator cw={ci2_w} cl={ci2_l}
Xint3   SJ3P SJ3N TOP3P TOP3N OUTP OUTN VCM P1E P2E P1 P1B P2 P2B
+       CH1 CH1B CH2 CH2B RST RSTB PDH PDHB HOLD IBP3 VDD VSS integrator cw={ci3_w} cl={ci3_l}

* ----------------------------------------------------------------------------
* Branches
* ----------------------------------------------------------------------------
* A branch wired straight (INP to the source's P side) is non-inverting.
* The damping branches and the two return couplings are swapped, so both
* resonator loops and both terminations are negative feedback.

* into int1, sampled on P1
Xin1    INP  INN  TOP1P TOP1N VCM P1 P1B P2 P2B VDD VSS branch cw={c_in1_w} cl={c_in1_l}
X11     O1N  O1P  TOP1P TOP1N VCM P1 P1B P2 P2B VDD VSS branch cw={c_11_w}  cl={c_11_l}
X21     O2N  O2P  TOP1P TOP1N VCM P1 P1B P2 P2B VDD VSS branch cw={c_21_w}  cl={c_21_l}

* into int2, sampled on P2
X12     O1P  O1N  TOP2P TOP2N VCM P2 P2B P1 P1B VDD VSS branch cw={c_12_w}  cl={c_12_l}
X32     OUTN OUTP TOP2P TOP2N VCM P2 P2B P1 P1B VDD VSS branch cw={c_32_w}  cl={c_32_l}

* into int3, sampled on P1
X23     O2P  O2N  TOP3P TOP3N VCM P1 P1B P2 P2B VDD VSS branch cw={c_23_w}  cl={c_23_l}
X33     OUTN OUTP TOP3P TOP3N VCM P1 P1B P2 P2B VDD VSS branch cw={c_33_w}  cl={c_33_l}

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* Each integrator output runs to two or three branches and its CMFB.

XWO1P   O1P  VSS cparasitic c=8f
XWO1N   O1N  VSS cparasitic c=8f
XWO2P   O2P  VSS cparasitic c=8f
XWO2N   O2N  VSS cparasitic c=8f
XWO3P   OUTP VSS cparasitic c=8f
XWO3N   OUTN VSS cparasitic c=8f
XWIP    INP  VSS cparasitic c=5f
XWIN    INN  VSS cparasitic c=5f

.ends ladder
