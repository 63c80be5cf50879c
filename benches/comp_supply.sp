Comparator delay shift over the supply range

* supply, stepped between runs
vsup vdd 0 1.62

* loop current and the mirror's gate and cascode bias, as in the channel
.include benches/comp_bias.spice

* ramp node rising at 6 mV/ns through tap 66
vramp rampsrc 0 pwl(0 0 10n 0 72n 0.372)
rramp rampsrc ramp 1k
cramp ramp 0 2p

* tap 66 of a 30 kOhm string
vtap tap 0 0.309375
rth tap vth 7.49k
cth vth 0 0.1p

* device under test and its load, the clock generator's nand2 and the wires to it
xdut vdd 0 ramp vth vgp vgc fire nepramp_comp
xload fire vdd 0 0 vdd vdd nload sky130_fd_sc_hd__nand2_2
cfire fire 0 15f

* copy whose ramp pin is driven at 6 mV/ns below a stiff tap 66
vrampi rampi 0 pwl(0 0 10n 0 60n 0.3)
vthi vthi 0 0.309375
xcin vdd 0 rampi vthi vgp vgc firei nepramp_comp
xloadi firei vdd 0 0 vdd vdd nloadi sky130_fd_sc_hd__nand2_2
cfirei firei 0 15f

.control
set num_threads=1
save v(ramp) v(fire) i(vrampi)

* delay and ramp-side capacitance at 1.62 V
tran 10p 72n 0 20p
let tc = -1
let tf = -1
let iramp = 1
meas tran tc when v(ramp)=0.309375 rise=1
meas tran tf when v(fire)=0.81 rise=1
meas tran iramp avg i(vrampi) from=19.896n to=53.229n
if tc lt 0 or tf lt 0 or iramp ge 0
  echo "error: no crossing, no fire edge or no ramp current at 1.62 V"
  quit 1
end
let dlow = (tf - tc) * 1e9
let clow = -iramp / 6e6 * 1e15
set dlowtext = "$&dlow"
set clowtext = "$&clow"

* the same at 1.98 V
alter vsup dc = 1.98
tran 10p 72n 0 20p
let tc = -1
let tf = -1
let iramp = 1
meas tran tc when v(ramp)=0.309375 rise=1
meas tran tf when v(fire)=0.99 rise=1
meas tran iramp avg i(vrampi) from=19.896n to=53.229n
if tc lt 0 or tf lt 0 or iramp ge 0
  echo "error: no crossing, no fire edge or no ramp current at 1.98 V"
  quit 1
end
let dhigh = (tf - tc) * 1e9
let chigh = -iramp / 6e6 * 1e15

echo "delay_ns_1v62 = $dlowtext"
echo "delay_ns_1v98 = $&dhigh"
let shift = (dhigh - $dlowtext) * 1e3
echo "supply_shift_ps = $&shift"
echo "ramp_cin_ff_1v62 = $clowtext"
echo "ramp_cin_ff_1v98 = $&chigh"
let cshift = chigh - $clowtext
echo "ramp_cin_shift_ff = $&cshift"
.endc

.end
