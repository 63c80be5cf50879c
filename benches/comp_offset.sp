Comparator input offset at mid-scale

* supplies
vsup vdd 0 {vdd}

* bias generator, 12 uA into four mirror units with their cascodes
ibias vgp 0 12u
xr0 nr0 vgp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
xr1 nr1 vgp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
xr2 nr2 vgp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
xr3 nr3 vgp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
xc0 vgp vgc nr0 vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
xc1 vgp vgc nr1 vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
xc2 vgp vgc nr2 vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
xc3 vgp vgc nr3 vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
icasc vgc 0 3u
xcd vgc vgc vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.44 as=0.44 pd=3.58 ps=3.58 nf=1

* inputs, the ramp swept slowly through tap 66
vramp ramp 0 0.309375
vtap vth 0 0.309375

* device under test and its load
xdut vdd 0 ramp vth vgp vgc fire nepramp_comp
xload fire vdd 0 0 vdd vdd nload sky130_fd_sc_hd__nand2_1

.csparam vhalf = {vdd/2}

.control
set num_threads=1
save v(fire)

* sweep the ramp 15 mV either side of the tap
dc vramp 0.294375 0.324375 0.05m
let vtrip = -1
meas dc vtrip when v(fire)=vhalf rise=1
if vtrip lt 0
  echo "error: fire did not switch within 15 mV of the tap"
  quit 1
end
let offset = (vtrip - 0.309375) * 1e3
echo "offset_mv = $&offset"
.endc

.end
