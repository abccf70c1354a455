* ----------------------------------------------------------------------------
* clkgen  level shifters, filter and chopper phases, drivers
* ----------------------------------------------------------------------------

.subckt clkgen CLKL CHOPL RSTL PDAL HOLDL P1 P1B P1E P1EB P2 P2B P2E P2EB
+ CH1 CH1B CH2 CH2B RST RSTB PDH PDHB HOLD VDDD VDD VSS

* ----------------------------------------------------------------------------
* Level shifters
* ----------------------------------------------------------------------------

* RST, PDH and HOLD are driven by the shifters' own output stages, which are
* sized for 0.5 pF.
xshift_clk  CLKL  clk  clkb  VDDD VDD VSS lshift
xshift_chop CHOPL chop chopb VDDD VDD VSS lshift
xshift_rst  RSTL  RST  RSTB  VDDD VDD VSS lshift
xshift_pd   PDAL  PDH  PDHB  VDDD VDD VSS lshift
xshift_hold HOLDL HOLD holdb VDDD VDD VSS lshift

* ----------------------------------------------------------------------------
* Filter phases
* ----------------------------------------------------------------------------

xphase clk n1 n1b n1e n1eb n2 n2b n2e n2eb VDD VSS nonoverlap

* Drivers
* Every driver inverts, so each line is fed from the opposite polarity of
* the phase generator. Widths scale with the line load to keep the delays
* of the late and early lines equal.
* 1.5 pF lines
xdrv_p1n   P1   n1b  VSS VSS sg13_hv_nmos w=4u   l=0.45u ng=1 m=1
xdrv_p1p   P1   n1b  VDD VDD sg13_hv_pmos w=10u  l=0.4u  ng=1 m=1
xdrv_p1bn  P1B  n1   VSS VSS sg13_hv_nmos w=4u   l=0.45u ng=1 m=1
xdrv_p1bp  P1B  n1   VDD VDD sg13_hv_pmos w=10u  l=0.4u  ng=1 m=1
xdrv_p2n   P2   n2b  VSS VSS sg13_hv_nmos w=4u   l=0.45u ng=1 m=1
xdrv_p2p   P2   n2b  VDD VDD sg13_hv_pmos w=10u  l=0.4u  ng=1 m=1
xdrv_p2bn  P2B  n2   VSS VSS sg13_hv_nmos w=4u   l=0.45u ng=1 m=1
xdrv_p2bp  P2B  n2   VDD VDD sg13_hv_pmos w=10u  l=0.4u  ng=1 m=1
* 0.5 pF early lines, a third of the late drivers
xdrv_p1en  P1E  n1eb VSS VSS sg13_hv_nmos w=1.4u l=0.45u ng=1 m=1
xdrv_p1ep  P1E  n1eb VDD VDD sg13_hv_pmos w=3.4u l=0.4u  ng=1 m=1
xdrv_p2en  P2E  n2eb VSS VSS sg13_hv_nmos w=1.4u l=0.45u ng=1 m=1
xdrv_p2ep  P2E  n2eb VDD VDD sg13_hv_pmos w=3.4u l=0.4u  ng=1 m=1
* 0.1 pF early complements, near minimum
xdrv_p1ebn P1EB n1e  VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xdrv_p1ebp P1EB n1e  VDD VDD sg13_hv_pmos w=1u   l=0.4u  ng=1 m=1
xdrv_p2ebn P2EB n2e  VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xdrv_p2ebp P2EB n2e  VDD VDD sg13_hv_pmos w=1u   l=0.4u  ng=1 m=1

* ----------------------------------------------------------------------------
* Chopper retiming
* ----------------------------------------------------------------------------

* Master latch open during P2, slave open from P2 falling to CLK falling
* The slave closes at CLK falling, a whole gap before the master opens at
* P2 rising, so the new chop cannot race through both latches. The
* master holds a value that has been settled for half a period. Latch
* devices are near minimum, as they drive only gates.
xmst_n   chop  P2   mst  VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmst_p   chop  P2B  mst  VDD sg13_hv_pmos w=0.5u l=0.4u  ng=1 m=1
xmsti_n  mstb  mst  VSS  VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmsti_p  mstb  mst  VDD  VDD sg13_hv_pmos w=1u   l=0.4u  ng=1 m=1
xslv_n   mstb  take  slv  VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xslv_p   mstb  takeb slv  VDD sg13_hv_pmos w=0.5u l=0.4u  ng=1 m=1
xslvi_n  slvb  slv  VSS  VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xslvi_p  slvb  slv  VDD  VDD sg13_hv_pmos w=1u   l=0.4u  ng=1 m=1
* PDH holds the slave in the CH1 state while the slave is closed in PD.
xslv_rst slv   PDHB VDD  VDD sg13_hv_pmos w=0.5u l=0.4u  ng=1 m=1

* Slave enable, take = NOR(clkb, P2)
* The long pull-up delays the slave opening by a few ns, so the chopper
* edges stay clear of P2 falling.
xtake_na take  clkb VSS  VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xtake_nb take  P2   VSS  VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xtake_pa tk    clkb VDD  VDD sg13_hv_pmos w=0.5u l=4u   ng=1 m=1
xtake_pb take  P2   tk   VDD sg13_hv_pmos w=0.5u l=4u   ng=1 m=1
xtakei_n takeb take VSS  VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xtakei_p takeb take VDD  VDD sg13_hv_pmos w=1u   l=0.4u  ng=1 m=1

* Break-before-make
* Each NOR waits for the other phase's driven line to fall. Minimum NORs
* keep the break well under half the smallest filter gap.
xbbm1_na ch1n  slvb VSS  VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xbbm1_nb ch1n  CH2  VSS  VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xbbm1_pa bbm1  slvb VDD  VDD sg13_hv_pmos w=1u   l=0.4u  ng=1 m=1
xbbm1_pb ch1n  CH2  bbm1 VDD sg13_hv_pmos w=1u   l=0.4u  ng=1 m=1
xbbm2_na ch2n  slv  VSS  VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xbbm2_nb ch2n  CH1  VSS  VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xbbm2_pa bbm2  slv  VDD  VDD sg13_hv_pmos w=1u   l=0.4u  ng=1 m=1
xbbm2_pb ch2n  CH1  bbm2 VDD sg13_hv_pmos w=1u   l=0.4u  ng=1 m=1

* 0.5 pF chopper lines, sized as the early phase drivers
xdrv_ch1bn CH1B ch1n VSS VSS sg13_hv_nmos w=1.4u l=0.45u ng=1 m=1
xdrv_ch1bp CH1B ch1n VDD VDD sg13_hv_pmos w=3.4u l=0.4u  ng=1 m=1
xdrv_ch1n  CH1  CH1B VSS VSS sg13_hv_nmos w=1.4u l=0.45u ng=1 m=1
xdrv_ch1p  CH1  CH1B VDD VDD sg13_hv_pmos w=3.4u l=0.4u  ng=1 m=1
xdrv_ch2bn CH2B ch2n VSS VSS sg13_hv_nmos w=1.4u l=0.45u ng=1 m=1
xdrv_ch2bp CH2B ch2n VDD VDD sg13_hv_pmos w=3.4u l=0.4u  ng=1 m=1
xdrv_ch2n  CH2  CH2B VSS VSS sg13_hv_nmos w=1.4u l=0.45u ng=1 m=1
xdrv_ch2p  CH2  CH2B VDD VDD sg13_hv_pmos w=3.4u l=0.4u  ng=1 m=1

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------

xw_clk  clk  VSS cparasitic C=5f
xw_chop chop VSS cparasitic C=5f
xw_n1b  n1b  VSS cparasitic C=3f
xw_n2b  n2b  VSS cparasitic C=3f
xw_n1   n1   VSS cparasitic C=3f
xw_n2   n2   VSS cparasitic C=3f
xw_mst  mst  VSS cparasitic C=1f
xw_slv  slv  VSS cparasitic C=1f
xw_take take VSS cparasitic C=2f

.ends clkgen
