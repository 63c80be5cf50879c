Nepramp model fit: mirror ratio and ramp node capacitance against the ramp level

* The model bench sets vgp, vgc and x to their means in its ramp run at the same corner, and the
* threshold to tap 113, above every level swept here.
.param vgp_level=0.48 vgc_level=0.084 x_level=0.537 vth_level=0.474

* supply and the loop's levels
vsupply vdd 0 {vdd}
vgpsrc vgp 0 {vgp_level}
vgcsrc vgc 0 {vgc_level}
vxsrc x 0 {x_level}
vthsrc vth 0 {vth_level}

* ramp held by a source, reset switch off
vrst rst_g 0 0
vramp ramp 0 dc 0.3 ac 1
xramp vdd 0 vgp vgc x ramp rst_g nepramp_ramp

* comparator on the ramp with its load, and the wire estimate, as in the channel
xcomp vdd 0 ramp vth vgp vgc fire nepramp_comp
xload fire vdd 0 0 vdd vdd fire_load sky130_fd_sc_hd__nand2_2
cwramp ramp 0 10f
cwfire fire 0 10f

.control
set num_threads=1

* mirror ratio from the operating point, capacitance from a 1 MHz small signal, at each level
set point = 0
foreach level 0.02 0.1 0.2 0.3 0.4 0.46
  alter vramp dc = $level
  op
  let ratio = i(vramp)/i(vxsrc)
  echo "level_$point = $level"
  echo "mirror_ratio_$point = $&ratio"
  ac lin 1 1meg 1meg
  let cap = -imag(i(vramp))/(2*pi*1e6)*1e15
  echo "ramp_cap_ff_$point = $&cap"
  let next = $point + 1
  set point = "$&next"
end
rusage totaltime
.endc
.end
