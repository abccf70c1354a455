model_caps  drawn ladder capacitors at the corner
* ----------------------------------------------------------------------------
* model_caps.sp  cap_cmim value of every drawn ladder size
* ----------------------------------------------------------------------------
* One of the decks of the model bench (scripts/model_bench.py). Each drawn
* size is driven by 1 V at 1 MHz, and its current gives the capacitance that
* the kit's model sets at the corner's cap_cmim scaling and temperature.
.include spice/ladder_caps.spice

* ----------------------------------------------------------------------------
* Capacitors
* ----------------------------------------------------------------------------
vci1   nci1   0 dc 0 ac 1
vci2   nci2   0 dc 0 ac 1
vci3   nci3   0 dc 0 ac 1
vc_in1 nc_in1 0 dc 0 ac 1
vc_11  nc_11  0 dc 0 ac 1
vc_21  nc_21  0 dc 0 ac 1
vc_12  nc_12  0 dc 0 ac 1
vc_32  nc_32  0 dc 0 ac 1
vc_23  nc_23  0 dc 0 ac 1
vc_33  nc_33  0 dc 0 ac 1

xci1   nci1   0 cap_cmim w={ci1_w}   l={ci1_l}
xci2   nci2   0 cap_cmim w={ci2_w}   l={ci2_l}
xci3   nci3   0 cap_cmim w={ci3_w}   l={ci3_l}
xc_in1 nc_in1 0 cap_cmim w={c_in1_w} l={c_in1_l}
xc_11  nc_11  0 cap_cmim w={c_11_w}  l={c_11_l}
xc_21  nc_21  0 cap_cmim w={c_21_w}  l={c_21_l}
xc_12  nc_12  0 cap_cmim w={c_12_w}  l={c_12_l}
xc_32  nc_32  0 cap_cmim w={c_32_w}  l={c_32_l}
xc_23  nc_23  0 cap_cmim w={c_23_w}  l={c_23_l}
xc_33  nc_33  0 cap_cmim w={c_33_w}  l={c_33_l}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
foreach name ci1 ci2 ci3 c_in1 c_11 c_21 c_12 c_32 c_23 c_33
  let value = imag(-i(v$name)) / omega
  echo "cap_$name = $&value"
end
.endc
.end
