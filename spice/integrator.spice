* ----------------------------------------------------------------------------
* integrator  bottom-plate SC integrator with op-amp and CMFB
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Integrator
* ----------------------------------------------------------------------------
* SJP drives the op-amp's inverting input, so charge into SJP pulls OUTP down.
.subckt integrator SJP SJN TOPP TOPN OUTP OUTN VCM SE TE P1 P1B P2 P2B
+ CH1 CH1B CH2 CH2B RST RSTB PDH PDHB HOLD IBP VDD VSS cw=36.5u cl=36.5u
xamp  SJN SJP OUTP OUTN CMC VCMB CH1 CH1B CH2 CH2B IBP PDH PDHB HOLD VDD VSS opamp
xbody SJP SJN TOPP TOPN OUTP OUTN CMC VCMB VCM SE TE P1 P1B P2 P2B RST RSTB
+ PDH PDHB VDD VSS integrator_body cw={cw} cl={cl}
.ends integrator

* ----------------------------------------------------------------------------
* Integrator without its op-amp
* ----------------------------------------------------------------------------
* Kept as a cell of its own so that the stability testbench can break the
* loop between the op-amp outputs and this network.
.subckt integrator_body SJP SJN TOPP TOPN OUTP OUTN CMC VCMB VCM SE TE P1 P1B
+ P2 P2B RST RSTB PDH PDHB VDD VSS cw=36.5u cl=36.5u

* integrating caps, bottom plates on the outputs
xcip  SJP  OUTP cap_cmim w={cw} l={cl} m=1
xcin  SJN  OUTN cap_cmim w={cw} l={cl} m=1
xcbp  OUTP VSS  cparasitic c={0.05*(1.5e-3*cw*cl+80e-12*(cw+cl))}
xcbn  OUTN VSS  cparasitic c={0.05*(1.5e-3*cw*cl+80e-12*(cw+cl))}

* common-mode feedback
xcmfb OUTP OUTN CMC VCM VCMB P1 P1B P2 P2B RST RSTB PDH PDHB VDD VSS cmfb

* shared top-plate switches
* 2u/0.45u is 1.7 kOhm at ss_cold, so 1.5 pF of branch caps settle in 20 ns.
xm1   TOPP SE VCM  VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xm2   TOPN SE VCM  VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xm3   TOPP TE SJP  VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xm4   TOPN TE SJN  VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1

* reset switches
* 1u/0.45u is ample against an op-amp output resistance of hundreds of kOhm.
xm5   OUTP RST VCM VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xm6   OUTN RST VCM VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xm7   SJP  RST VCM VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xm8   SJN  RST VCM VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* wire loads
xw1   SJP  VSS cparasitic c=5f
xw2   SJN  VSS cparasitic c=5f
xw3   TOPP VSS cparasitic c=5f
xw4   TOPN VSS cparasitic c=5f
xw5   OUTP VSS cparasitic c=10f
xw6   OUTN VSS cparasitic c=10f
.ends integrator_body
