Comparator input offset at mid-scale

* supply
vsup vdd 0 {vdd}

* loop current at the corner's MIM capacitance, with vref at its value in the channel
.param csc = {sw_cap_mim_ca*pow(21.5 + sw_cap_mim_dw*1e6, 2)}
.param iloop = {2*csc*10e6*0.553/(1 - 0.14/2)}

* mirror reference branch as in the ramp, four units with their cascodes
ibias vgp 0 {iloop}
xr0 nr vgp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1
xr1 nr vgp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1
xr2 nr vgp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1
xr3 nr vgp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1
xc0 vgp vgc nr vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 nf=1
xc1 vgp vgc nr vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 nf=1
xc2 vgp vgc nr vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 nf=1
xc3 vgp vgc nr vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 nf=1
cwvgp vgp 0 30f

* cascode gate legs of the current source
xmpb vbn vgp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=10 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xmnb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmgs vgc vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xmgb vgc vgc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=19 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
cwvgc vgc 0 30f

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
