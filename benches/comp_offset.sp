Comparator input offset at mid-scale

* supply
vsup vdd 0 {vdd}

* loop current and the mirror's gate and cascode bias, as in the channel
.include benches/comp_bias.spice

* inputs, the ramp swept slowly through tap 66
vramp ramp 0 0.309375
vtap vth 0 0.309375

* device under test and its load
xdut vdd 0 ramp vth vgp vgc fire nepramp_comp
xload fire vdd 0 0 vdd vdd nload sky130_fd_sc_hd__nand2_2

.control
set num_threads=1
save v(xdut.d3a) v(xdut.d3b)

* sweep the ramp 30 mV either side of the tap
* The trip is read where the last stage balances, so the output stage's own systematic
* offset, which the comp bench's delays include, is left out.
dc vramp 0.279375 0.339375 0.2m
let vtrip = -1
meas dc vtrip when v(xdut.d3a)=v(xdut.d3b) cross=1
if vtrip lt 0
  echo "error: the last stage did not switch within 30 mV of the tap"
  quit 1
end
let offset = (vtrip - 0.309375) * 1e3
echo "offset_mv = $&offset"
.endc

.end
