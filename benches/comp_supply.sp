Comparator delay shift over the supply range

* supply, stepped between runs
vsup vdd 0 1.62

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

* ramp node rising at 6 mV/ns through tap 66
vramp rampsrc 0 pwl(0 0 10n 0 72n 0.372)
rramp rampsrc ramp 1k
cramp ramp 0 2p

* tap 66 of a 30 kOhm string
vtap tap 0 0.309375
rth tap vth 7.49k
cth vth 0 0.1p

* device under test and its load
xdut vdd 0 ramp vth vgp vgc fire nepramp_comp
xload fire vdd 0 0 vdd vdd nload sky130_fd_sc_hd__nand2_1
cfire fire 0 5f

.control
set num_threads=1
save v(ramp) v(fire)

* delay at 1.62 V
tran 10p 72n 0 20p
let tc = -1
let tf = -1
meas tran tc when v(ramp)=0.309375 rise=1
meas tran tf when v(fire)=0.81 rise=1
if tc lt 0 or tf lt 0
  echo "error: no crossing or no fire edge at 1.62 V"
  quit 1
end
let dlow = (tf - tc) * 1e9
set dlowtext = "$&dlow"

* delay at 1.98 V
alter vsup dc = 1.98
tran 10p 72n 0 20p
let tc = -1
let tf = -1
meas tran tc when v(ramp)=0.309375 rise=1
meas tran tf when v(fire)=0.99 rise=1
if tc lt 0 or tf lt 0
  echo "error: no crossing or no fire edge at 1.98 V"
  quit 1
end
let dhigh = (tf - tc) * 1e9

echo "delay_ns_1v62 = $dlowtext"
echo "delay_ns_1v98 = $&dhigh"
let shift = (dhigh - $dlowtext) * 1e3
echo "supply_shift_ps = $&shift"
.endc

.end
