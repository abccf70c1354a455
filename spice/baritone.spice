* ----------------------------------------------------------------------------
* baritone.spice  receive filter macro top level
* ----------------------------------------------------------------------------
* ctrl is not included here: a bench includes its co-simulated view
* (spice/ctrl_cosim.spice) or its mapped standard cells (build/ctrl/ctrl_cells.spice).

.include spice/clkgen.spice
.include spice/ladder.spice

.subckt baritone INP INN OUTP OUTN VCM IBIAS CLK PD READY VDD VDDD VSS

* control logic on VDDD
Xctrl      CLK PD CLKL CHOPL RSTL PDAL HOLDL READY VDDD VSS ctrl

* phases at VDD
Xclkgen    CLKL CHOPL RSTL PDAL HOLDL P1 P1B P1E P1EB P2 P2B P2E P2EB
+          CH1 CH1B CH2 CH2B RST RSTB PDH PDHB HOLD VDDD VDD VSS clkgen

* op-amp bias currents
Xbias      IBIAS IBP1 IBP2 IBP3 PDH PDHB VDD VSS bias

* filter core
Xladder    INP INN OUTP OUTN VCM P1 P1B P1E P1EB P2 P2B P2E P2EB
+          CH1 CH1B CH2 CH2B RST RSTB PDH PDHB HOLD IBP1 IBP2 IBP3 VDD VSS ladder

* pin wire estimates (the inputs and outputs carry theirs in the ladder)
xw_vcm     VCM   VSS cparasitic C=20f
xw_ibias   IBIAS VSS cparasitic C=10f
xw_clk     CLK   VSS cparasitic C=10f
xw_pd      PD    VSS cparasitic C=10f
xw_ready   READY VSS cparasitic C=5f

.ends baritone
