Comparator delay against the threshold tap

* supplies
vsup vdd 0 {vdd}
vdut vddc 0 {vdd}
vnob vddn 0 {vdd}
vcin vddi 0 {vdd}

* loop current and the mirror's gate and cascode bias, as in the channel
.include benches/comp_bias.spice

* ramp node, emptied after each crossing
* Periods of 100 ns cross taps 2, 66 and 113, then tap 66 again from a stiff source,
* held past the crossing so that fire's settled high level can be read.
vramp rampsrc 0 pwl(0 0 20n 0 30n 0.06 31n 0 120n 0 182n 0.372 183n 0 220n 0 315n 0.57 316n 0 320n 0 382n 0.372 405n 0.372 406n 0)
rramp rampsrc ramp 1k
cramp ramp 0 2p

* reference through 1 kOhm with the current source's decoupling, and the one string on it
vvref vrefsrc 0 0.6
rvref vrefsrc vref 1k
xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* string at taps 2, 66 and 113, one leaf on a period, then none during the stiff period
.include benches/dac_string.spice
xstring vdd 0 vref sel2 sel66 sel113 vth dac_string
vsel2 s2 0 dc 0 pwl(0 {vdd} 110n {vdd} 110.2n 0)
vsel66 s66 0 dc 0 pwl(0 0 110.3n 0 110.5n {vdd} 210n {vdd} 210.2n 0)
vsel113 s113 0 dc 0 pwl(0 0 210.3n 0 210.5n {vdd} 317n {vdd} 317.2n 0)
rsel2 s2 sel2 1k
rsel66 s66 sel66 1k
rsel113 s113 sel113 1k
cwvth vth 0 20f

* test current for the source resistance, zero in the transient
itest vth 0 dc 0 ac 1

* stiff tap 66 for the last period, set to the tap's own level before the transient
vts tstiff 0 0
vcs cs 0 pwl(0 0 317.3n 0 317.4n 1)
sst tstiff vth cs 0 swtap
.model swtap sw vt=0.5 vh=0.1 ron=1 roff=1e12

* device under test and its load, the clock generator's nand2 and the wires to it
xdut vddc 0 ramp vth vgp vgc fire nepramp_comp
xload fire vdd 0 0 vdd vdd nload sky130_fd_sc_hd__nand2_2
cfire fire 0 15f

* copy with no bias current
xnob vddn 0 ramp tapn vddn vgc firen nepramp_comp
vtapn tapn 0 0.2
xloadn firen vdd 0 0 vdd vdd nloadn sky130_fd_sc_hd__nand2_2
cfiren firen 0 15f

* copy whose ramp pin is driven at 6 mV/ns to 9.4 mV below a stiff tap 66
* The deck moves vthi and the ramp's end to tap 66's own level before the transient.
vrampi rampi 0 pwl(0 0 20n 0 70n 0.3)
vthi vthi 0 0
xcin vddi 0 rampi vthi vgp vgc firei nepramp_comp
xloadi firei vdd 0 0 vdd vdd nloadi sky130_fd_sc_hd__nand2_2
cfirei firei 0 15f

.csparam vhalf = {vdd/2}
.csparam vselect = {vdd}

.control
set num_threads=1

* level and source resistance of each tap at the vth pin, one leaf on at a time
foreach tap 2 66 113
  alter vsel$tap dc = $&vselect
  op
  let position = -1
  let position = 128*v(vth)/v(vref)
  if abs(position - $tap) gt 0.5
    echo "error: tap $tap reads $&position/128 of vref"
    quit 1
  end
  let level = v(vth)
  set level$tap = "$&level"
  ac lin 1 1e3 1e3
  let ohms = -1
  let ohms = -real(v(vth))
  if ohms le 0
    echo "error: no source resistance at tap $tap"
    quit 1
  end
  set ohms$tap = "$&ohms"
  alter vsel$tap dc = 0
end
echo "tap2_v = $level2"
echo "tap66_v = $level66"
echo "tap113_v = $level113"
let kohm2 = $ohms2/1e3
let kohm66 = $ohms66/1e3
let kohm113 = $ohms113/1e3
echo "tap2_kohm = $&kohm2"
echo "tap66_kohm = $&kohm66"
echo "tap113_kohm = $&kohm113"

* tap 2 selected at the start, the stiff source and the copy's ramp end at tap 66's level
* ngspice starts a transient from a source's dc value where one is given, not from its pwl, so
* tap 2's select gets its dc value back.
alter vsel2 dc = $&vselect
alter vts dc = $level66
alter vthi dc = $level66
let rampend = $level66 - 0.009375
let tend = 20e-9 + rampend/6e6
alter @vrampi[pwl] = [ 0 0 20e-9 0 $&tend $&rampend ]

save v(ramp) v(vth) v(fire) v(firen) v(vgp) v(vgc) i(vdut) i(vrampi)
tran 10p 420n 0 20p

* crossings of the ramp through each quiet tap level, and fire's rising edges
let tc1 = -1
let tc2 = -1
let tc3 = -1
let tc4 = -1
let tf1 = -1
let tf2 = -1
let tf3 = -1
let tf4 = -1
meas tran tc1 when v(ramp)=$level2 rise=1 td=15n
meas tran tc2 when v(ramp)=$level66 rise=1 td=115n
meas tran tc3 when v(ramp)=$level113 rise=1 td=215n
meas tran tc4 when v(ramp)=$level66 rise=1 td=321n
meas tran tf1 when v(fire)=vhalf rise=1 td=15n
meas tran tf2 when v(fire)=vhalf rise=1 td=115n
meas tran tf3 when v(fire)=vhalf rise=1 td=215n
meas tran tf4 when v(fire)=vhalf rise=1 td=321n
let ok = tc1 gt 0 and tc2 gt 0 and tc3 gt 0 and tc4 gt 0 and tf1 gt 0 and tf2 gt 0 and tf3 gt 0 and tf4 gt 0
if ok = 0
  echo "error: a crossing or a fire edge is missing"
  quit 1
end

* delays and their spread over the taps
let d2 = (tf1 - tc1) * 1e9
let d66 = (tf2 - tc2) * 1e9
let d113 = (tf3 - tc3) * 1e9
let d66s = (tf4 - tc4) * 1e9
let dmax = max(d2, max(d66, d113))
let dmin = min(d2, min(d66, d113))
echo "delay_ns_tap2 = $&d2"
echo "delay_ns_tap66 = $&d66"
echo "delay_ns_tap113 = $&d113"
let spread = (dmax - dmin) * 1e3
echo "delay_spread_ps = $&spread"
echo "delay_ns_tap66_stiff = $&d66s"

* effective vth-side capacitance behind tap 66's own source resistance
let cin = (d66 - d66s) * 1e-9 / $ohms66 * 1e15
let bow = (d66 - d66s) / 0.78125
echo "vth_cin_ff = $&cin"
echo "vth_bow_lsb = $&bow"

* ramp-side input capacitance, 0.25 to 0.05 V below the tap
let ramp_cin = -1
let window_start = 20e-9 + ($level66 - 0.25)/6e6
let window_end = 20e-9 + ($level66 - 0.05)/6e6
meas tran iramp avg i(vrampi) from=$&window_start to=$&window_end
let ramp_cin = -iramp / 6e6 * 1e15
if ramp_cin le 0
  echo "error: no current into the ramp pin"
  quit 1
end
echo "ramp_cin_ff = $&ramp_cin"

* fire's level 20 ns after the stiff period's edge
let thigh = tf4 + 20n
let fh = -1
meas tran fh find v(fire) at=thigh
if fh lt 0
  echo "error: no fire level after the stiff period's edge"
  quit 1
end
echo "fire_high_v = $&fh"

* fire cleared before each ramp
meas tran fl2 find v(fire) at=115n
meas tran fl3 find v(fire) at=215n
meas tran fl4 find v(fire) at=319.5n
let flmax = max(fl2, max(fl3, fl4))
echo "fire_idle_v = $&flmax"

* supply current over the mid-scale period
meas tran iavg avg i(vdut) from=110n to=210n
let supply = -iavg * 1e6
echo "supply_ua = $&supply"

* copy with no bias
meas tran nobias max v(firen) from=5n to=420n
echo "nobias_fire_v = $&nobias"

* kick on vgp when the ramp empties from tap 113
meas tran vgp0 find v(vgp) at=305n
meas tran vgphi max v(vgp) from=305n to=330n
meas tran vgplo min v(vgp) from=305n to=330n
let kick = max(vgphi - vgp0, vgp0 - vgplo) * 1e3
echo "vgp_kick_mv = $&kick"
rusage totaltime
.endc

.end
