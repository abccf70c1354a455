* ----------------------------------------------------------------------------
* fixture.spice  bench sources, pin meters and loads around baritone
* ----------------------------------------------------------------------------
* The including deck supplies vdd_src, vss, srcp, srcn and pd, and includes
* the macro and one view of ctrl.

.include spice/baritone.spice

* KLU solves the same equations as Sparse at about a tenth less CPU a clock
* period of the whole filter. The decks of ctrl alone, which do not include
* this fixture, stay on Sparse, because KLU slows them down many times.
.option klu

* ----------------------------------------------------------------------------
* Pin meters
* ----------------------------------------------------------------------------
* Each 0 V source sits in series with one pin of the macro, so the bench's
* own mirror reference is never counted in a supply figure.
Vi_vdd     vdd_src    vdd       0
Vi_vddd    vddd_src   vddd      0
Vi_ibias   ibias_src  ibias     0
Vi_vcm     vcm_r      vcm       0
Vi_inp     inp_r      inp       0
Vi_inn     inn_r      inn       0

* ----------------------------------------------------------------------------
* Logic supply and clock
* ----------------------------------------------------------------------------
.include benches/clock.spice

* ----------------------------------------------------------------------------
* Bias reference
* ----------------------------------------------------------------------------
* An ideal 10 uA feeds a kit PMOS mirror on the bench's VDD, so the current
* into IBIAS collapses once PD opens the pin.
Iref       mirror     0         10u
XMref      mirror     mirror    vdd_src   vdd_src   sg13_hv_pmos w=4u l=2u ng=1 m=1
XMout      ibias_src  mirror    vdd_src   vdd_src   sg13_hv_pmos w=4u l=2u ng=1 m=1

* ----------------------------------------------------------------------------
* References and source impedances
* ----------------------------------------------------------------------------
Vvcm       vcm_src    0         1.5
Rvcm       vcm_src    vcm_r     1k
Rinp       srcp       inp_r     1k
Rinn       srcn       inn_r     1k

* ----------------------------------------------------------------------------
* Macro and its loads
* ----------------------------------------------------------------------------
Xdut       inp inn outp outn vcm ibias clk pd ready vdd vddd vss baritone
Cloadp     outp       0         5p
Cloadn     outn       0         5p
Cready     ready      0         10f

* Pin loads of the routing that reaches each input pin on the chip
Cpin_inp   inp        0         0.2p
Cpin_inn   inn        0         0.2p
Cpin_vcm   vcm        0         1p
Cpin_ibias ibias      0         0.2p
Cpin_clk   clk        0         0.2p
Cpin_pd    pd         0         0.2p
