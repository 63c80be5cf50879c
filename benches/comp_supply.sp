Comparator delay shift over the supply range

* supply, stepped between runs
vsup vdd 0 1.62

* loop current and the mirror's gate and cascode bias, as in the channel
.include benches/comp_bias.spice

* ramp node rising at 6 mV/ns through tap 66
vramp rampsrc 0 pwl(0 0 10n 0 72n 0.372)
rramp rampsrc ramp 1k
cramp ramp 0 2p

* reference through 1 kOhm with the current source's decoupling
vvref vrefsrc 0 0.6
rvref vrefsrc vref 1k
xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* string with tap 66 selected from the supply, as its decoder holds it
.include benches/dac_string.spice
xstring vdd 0 vref 0 sel66 0 vth dac_string
rsel66 vdd sel66 1k
cwvth vth 0 20f

* device under test and its load, the clock generator's nand2 and the wires to it
xdut vdd 0 ramp vth vgp vgc fire nepramp_comp
xload fire vdd 0 0 vdd vdd nload sky130_fd_sc_hd__nand2_2
cfire fire 0 15f

* copy whose ramp pin is driven at 6 mV/ns to 9.4 mV below a stiff tap 66
* The deck moves vthi and the ramp's end to tap 66's own level before the transients.
vrampi rampi 0 pwl(0 0 10n 0 60n 0.3)
vthi vthi 0 0
xcin vdd 0 rampi vthi vgp vgc firei nepramp_comp
xloadi firei vdd 0 0 vdd vdd nloadi sky130_fd_sc_hd__nand2_2
cfirei firei 0 15f

.control
set num_threads=1

* tap 66's level, for the crossing and the stiff copy
* No load current flows at the tap, so its level holds at both supplies.
op
let position = -1
let position = 128*v(vth)/v(vref)
if abs(position - 66) gt 0.5
  echo "error: tap 66 reads $&position/128 of vref"
  quit 1
end
let level = v(vth)
let rampend = level - 0.009375
let tend = 10e-9 + rampend/6e6
let window_start = 10e-9 + (level - 0.25)/6e6
let window_end = 10e-9 + (level - 0.05)/6e6
set level = "$&level"
set window_start = "$&window_start"
set window_end = "$&window_end"
alter vthi dc = $level
alter @vrampi[pwl] = [ 0 0 10e-9 0 $&tend $&rampend ]

* delay and ramp-side capacitance at 1.62 V
save v(ramp) v(fire) i(vrampi)
tran 10p 72n 0 20p
let tc = -1
let tf = -1
let iramp = 1
meas tran tc when v(ramp)=$level rise=1
meas tran tf when v(fire)=0.81 rise=1
meas tran iramp avg i(vrampi) from=$window_start to=$window_end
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
meas tran tc when v(ramp)=$level rise=1
meas tran tf when v(fire)=0.99 rise=1
meas tran iramp avg i(vrampi) from=$window_start to=$window_end
if tc lt 0 or tf lt 0 or iramp ge 0
  echo "error: no crossing, no fire edge or no ramp current at 1.98 V"
  quit 1
end
let dhigh = (tf - tc) * 1e9
let chigh = -iramp / 6e6 * 1e15

echo "tap66_v = $level"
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
