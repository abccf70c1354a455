* bias_pd  bias block current in PD and in operation
* ----------------------------------------------------------------------------
* bias_pd.sp  IBIAS pin current with PD asserted, then released
* ----------------------------------------------------------------------------
* The bias block alone, fed as in the macro's fixture: an ideal 10 uA into a
* kit PMOS mirror on the bench's VDD, through a 0 V meter into IBIAS. Each
* mirror output is loaded by a diode-connected PMOS like the op-amp's bias
* diode. PDH is driven through 50 Ohm with real edges and falls at 20 us.

.param period = 3.90625u
.param edge   = 2n

Vsupply    vdd        0         {vdd}
Vground    vss        0         0

* PD lines at VDD, released at 20 us
Vpdh       pdh_src    0         pwl(0 {vdd} 20u {vdd} {20u+edge} 0)
Rpdh       pdh_src    pdh       50
Vpdhb      pdhb_src   0         pwl(0 0 20u 0 {20u+edge} {vdd})
Rpdhb      pdhb_src   pdhb      50

* bench mirror
Iref       mirror     0         10u
XMref      mirror     mirror    vdd       vdd       sg13_hv_pmos w=4u l=2u ng=1 m=1
XMout      ibias_src  mirror    vdd       vdd       sg13_hv_pmos w=4u l=2u ng=1 m=1
Vi_ibias   ibias_src  ibias     0
Cpin_ibias ibias      0         0.2p

Xbias      ibias ibp1 ibp2 ibp3 pdh pdhb vdd vss bias

* op-amp bias diodes as loads
XMl1       ibp1       ibp1      vdd       vdd       sg13_hv_pmos w=8u l=1u ng=1 m=1
XMl2       ibp2       ibp2      vdd       vdd       sg13_hv_pmos w=8u l=1u ng=1 m=1
XMl3       ibp3       ibp3      vdd       vdd       sg13_hv_pmos w=8u l=1u ng=1 m=1

.save i(vi_ibias)

.control
tran 10n 40u 0 uic
rusage all
meas tran pd_ibias avg i(vi_ibias) from=10u to=20u
meas tran on_ibias avg i(vi_ibias) from=30u to=40u
let bias_pd_ua = 1e6 * abs(pd_ibias)
let bias_on_ua = 1e6 * abs(on_ibias)
print bias_pd_ua bias_on_ua
.endc
.end
