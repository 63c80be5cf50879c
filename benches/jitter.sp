Jitter estimate at code 111 from .noise

* supply
vsup vdd 0 {vdd}

* lone poly resistor for the noise check, about 10 kOhm
ichk 0 rchk dc 1u ac 1
xrchk rchk 0 0 sky130_fd_pr__res_high_po w=0.35 l=10

* absolute temperature for 4kT
btk tk 0 v=temper+273.15

* threshold on tap 113 of the string model, with vref through 1 kOhm and its decoupling
* The select's 1 kOhm is noiseless, so the threshold's noise is the string's and the switches' own.
vvref vrefsrc 0 0.6
rvref vrefsrc vref 1k
xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.include benches/dac_string.spice
xstring vdd 0 vref 0 0 sel113 vth dac_string
rsel113 vdd sel113 1k noisy=0
cwvth vth 0 20f

* loop current and the mirror's gate and cascode bias, as in the channel
.include benches/comp_bias.spice

* ramp node, the ramp capacitor behind a quiet source
* The 1 kOhm is noiseless, so the ramp node's noise here is the comparator's own kickback.
* vhold sets the level for the sweeps and the noise, and vrise adds the slope in the transient.
vhold hold 0 dc 0 ac 1
vrise rise hold pwl(0 0 10n 0 11n 0.3 {11n + 0.3/slope} 0.6)
rhold rise ramp 1k noisy=0
xcr ramp 0 sky130_fd_pr__cap_mim_m3_1 w=29.38 l=29.38
cwramp ramp 0 10f
.param slope = {0.537/100n}

* device under test and its load, the clock generator's nand2 and the wires to it
xdut vdd 0 ramp vth vgp vgc fire nepramp_comp
xload fire vdd 0 0 vdd vdd nload sky130_fd_sc_hd__nand2_2
cfire fire 0 15f

* clk to rst_g as in the clock generator, with each gate's loads
vclk clks 0 pulse(0 {vdd} 20n 0.2n 0.2n 40n 100n)
rclk clks clk 1k
xckb clk 0 0 vdd vdd ckb sky130_fd_sc_hd__clkinv_4
xck ckb 0 0 vdd vdd ck sky130_fd_sc_hd__clkinv_4
xqn ck vdd 0 0 0 vdd vdd rst_g sky130_fd_sc_hd__a21oi_4
xa1 ckb 0 0 0 vdd vdd a1 sky130_fd_sc_hd__nor2_2
xp ckb 0 0 0 vdd vdd p sky130_fd_sc_hd__nor2_1
xa2 ck 0 0 0 vdd vdd a2 sky130_fd_sc_hd__nor2_2
xrp ck pr 0 sky130_fd_pr__res_high_po w=0.35 l=18
xcp pr 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xrst 0 rst_g 0 0 sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.6 ps=14.6 nf=1
xq rst_g 0 0 0 0 vdd vdd q sky130_fd_sc_hd__nor3_1
cwrst_g rst_g 0 20f

* fire to out, behind the comparator's load gate
xoq nload vdd 0 0 vdd vdd out sky130_fd_sc_hd__nand2_8
xoqn out vdd 0 0 vdd vdd oqn sky130_fd_sc_hd__nand2_1
xout out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_4
cout out 0 30f

* the same gates held at their switching points for .noise
* A noiseless 1 MOhm from output to input sets the operating point, and 10 pF holds the input
* still above a few hundred kHz, so each gate's own noise is seen into its loads.
xn1 n1i 0 0 vdd vdd n1 sky130_fd_sc_hd__clkinv_4
xn1a n1 0 0 vdd vdd n1a sky130_fd_sc_hd__clkinv_4
xn1b n1 0 0 0 vdd vdd n1b sky130_fd_sc_hd__nor2_2
xn1c n1 0 0 0 vdd vdd n1c sky130_fd_sc_hd__nor2_1
xn2 n2i 0 0 vdd vdd n2 sky130_fd_sc_hd__clkinv_4
xn2a n2 vdd 0 0 0 vdd vdd n2a sky130_fd_sc_hd__a21oi_4
xn2b n2 0 0 0 vdd vdd n2b sky130_fd_sc_hd__nor2_2
xn2r n2 n2r 0 sky130_fd_pr__res_high_po w=0.35 l=18
xn2c n2r 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xn3 n3i vdd 0 0 0 vdd vdd n3 sky130_fd_sc_hd__a21oi_4
xn3a 0 n3 0 0 sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.6 ps=14.6 nf=1
xn3b n3 0 0 0 0 vdd vdd n3b sky130_fd_sc_hd__nor3_1
cn3 n3 0 20f
xn4 n4i vdd 0 0 vdd vdd n4 sky130_fd_sc_hd__nand2_2
xn4a n4 vdd 0 0 vdd vdd n4a sky130_fd_sc_hd__nand2_8
xn5 n5i vdd 0 0 vdd vdd n5 sky130_fd_sc_hd__nand2_8
xn5a n5 vdd 0 0 vdd vdd n5a sky130_fd_sc_hd__nand2_1
xn5b n5 0 0 vdd vdd n5b sky130_fd_sc_hd__inv_4
cn5 n5 0 30f
rf1 n1 n1i 1meg noisy=0
rf2 n2 n2i 1meg noisy=0
rf3 n3 n3i 1meg noisy=0
rf4 n4 n4i 1meg noisy=0
rf5 n5 n5i 1meg noisy=0
ci1 n1i 0 10p
ci2 n2i 0 10p
ci3 n3i 0 10p
ci4 n4i 0 10p
ci5 n5i 0 10p

.csparam vhalf = {vdd/2}

.control
set num_threads=1

* operating point with the ramp low
op
let kelvin = v(tk)
let rcheck = v(rchk)/1e-6
let tap = v(vth)
let pin = v(vref)
set kelvin = "$&kelvin"
set rcheck = "$&rcheck"
set vtap = "$&tap"
set vpin = "$&pin"
echo "vth_v = $&tap"
echo "vref_pin_v = $&pin"

* check that the kit's poly resistors make noise
noise v(rchk) ichk dec 1 1e6 1e7
setplot previous
let ratio = -1
let ratio = onoise_spectrum[0]^2/(4*1.380649e-23*$kelvin*$rcheck)
echo "poly_noise_ratio = $&ratio"
if ratio < 0.5
  echo "error: res_high_po makes no noise in .noise, so there is no jitter figure"
  quit 1
end

* comparator delay at tap 113, from a ramp at the channel's slope
tran 10p 55n 0 20p
let tcross = -1
let tfire = -1
meas tran tcross when v(ramp)=$vtap rise=1 td=12n
meas tran tfire when v(fire)=vhalf rise=1 td=12n
if tcross < 0 | tfire < 0
  echo "error: no crossing or no fire edge at tap 113"
  quit 1
end
let delay = (tfire - tcross)*1e9
echo "comp_delay_ns = $&delay"
set delay = "$&delay"

* slope of each edge gate's output at half the supply
* ckb falls, ck rises, rst_g falls, the load gate's output falls and out rises.
let dckb = deriv(v(ckb))
let dck = deriv(v(ck))
let drst = deriv(v(rst_g))
let dload = deriv(v(nload))
let dout = deriv(v(out))
let at1 = -1
let at2 = -1
let at3 = -1
let at4 = -1
let at5 = -1
meas tran at1 when v(ckb)=vhalf fall=1 td=10n
meas tran at2 when v(ck)=vhalf rise=1 td=10n
meas tran at3 when v(rst_g)=vhalf fall=1 td=10n
meas tran at4 when v(nload)=vhalf fall=1 td=30n
meas tran at5 when v(out)=vhalf rise=1 td=30n
if at1 < 0 | at2 < 0 | at3 < 0 | at4 < 0 | at5 < 0
  echo "error: an edge gate did not switch"
  quit 1
end
meas tran sr1 find dckb at=$&at1
meas tran sr2 find dck at=$&at2
meas tran sr3 find drst at=$&at3
meas tran sr4 find dload at=$&at4
meas tran sr5 find dout at=$&at5
let slope1 = abs(sr1)
let slope2 = abs(sr2)
let slope3 = abs(sr3)
let slope4 = abs(sr4)
let slope5 = abs(sr5)
set slope1 = "$&slope1"
set slope2 = "$&slope2"
set slope3 = "$&slope3"
set slope4 = "$&slope4"
set slope5 = "$&slope5"

* find the trip, where the last stage balances
let lo = $vtap - 0.015
let hi = $vtap + 0.015
set lo = "$&lo"
set hi = "$&hi"
dc vhold $lo $hi 1m
let trip = -1
meas dc trip when v(xdut.d3a)=v(xdut.d3b) cross=1
if trip < 0
  echo "error: the last stage did not balance within 15 mV of tap 113"
  quit 1
end
set vtrip = "$&trip"
let offset = (trip - $vtap)*1e3
echo "trip_offset_mv = $&offset"

* hold the ramp at the trip and read the gain from the ramp node
alter vhold dc = $vtrip
op
let balance = abs(v(xdut.d3a) - v(xdut.d3b))
echo "d3_unbalance_v = $&balance"
if balance > 0.05
  echo "error: the last stage is not balanced at the trip"
  quit 1
end
ac dec 40 1e3 10e9
set acplot = "$curplot"
let gain = mag(v(xdut.d3a) - v(xdut.d3b))/mag(v(ramp))
let gain_dc = gain[0]
echo "comp_gain_dc = $&gain_dc"

* input-referred noise at the ramp node
* The band runs from 1 kHz, slower than 10^4 periods and so read as drift rather than jitter,
* up to 1/(2 td). The comparator resolves the crossing over about its own delay td, and an
* average over td has a noise bandwidth of 1/(2 td).
noise v(xdut.d3a, xdut.d3b) vhold dec 40 1e3 10e9 1
setplot previous
let band = 0.5/($delay*1e-9)
let inside = frequency le band

* threshold's part, from vref's resistor, the switches and every strip of the string
let threshold = onoise_rvref^2 + onoise.m.xstring.xcolumn.msky130_fd_pr__nfet_01v8^2
foreach leaf 2 66 113
  let threshold = threshold + onoise.m.xstring.xleaf{$leaf}.msky130_fd_pr__nfet_01v8^2
end
let index = 0
while index lt 128
  set unit = "$&index"
  foreach strip 0 1 2
    let threshold = threshold + onoise_r.xstring.xu{$unit}.xr{$strip}.rhead^2 + onoise_r.xstring.xu{$unit}.xr{$strip}.rbody^2
  end
  let index = index + 1
end

* input-referred totals in the band
let total_sq = integ(inside*(onoise_spectrum/{$acplot}.gain)^2)
let string_sq = integ(inside*threshold/{$acplot}.gain^2)
let last = length(total_sq) - 1
if string_sq[last] ge total_sq[last]
  echo "error: the string's noise is not inside the total"
  quit 1
end
let total_uv = sqrt(total_sq[last])*1e6
let string_uv = sqrt(string_sq[last])*1e6
let comp_uv = sqrt(total_sq[last] - string_sq[last])*1e6
let density = onoise_spectrum[120]/{$acplot}.gain[120]*1e9
let band_mhz = band/1e6
echo "noise_band_mhz = $&band_mhz"
echo "input_noise_nv_rthz_1mhz = $&density"
echo "input_noise_uv = $&total_uv"
set comp_uv = "$&comp_uv"
set string_uv = "$&string_uv"

* output noise of each edge gate at its switching point
* Dividing the settled noise by the edge's slope overstates the jitter, since an edge passes
* faster than the noise builds up.
foreach gate 1 2 3 4 5
  let sigma = -1
  noise v(n$gate) vhold dec 10 10e6 100e9
  let sigma = onoise_total
  if sigma le 0
    echo "error: no noise from edge gate $gate"
    quit 1
  end
  set sigma$gate = "$&sigma"
end
let clkgen_sq = ($sigma1/$slope1)^2 + ($sigma2/$slope2)^2 + ($sigma3/$slope3)^2
let clkgen_sq = clkgen_sq + ($sigma4/$slope4)^2 + ($sigma5/$slope5)^2

* jitter estimates at code 111 from .noise, each part and their rss
* The ramp's own noise, from the mirror current and the reset switch's kT/C on Cr, is not included.
let ramp_slope = $vpin/100e-9
let slope_mv_ns = ramp_slope*1e-6
let comparator_ps = $comp_uv*1e-6/ramp_slope*1e12
let string_ps = $string_uv*1e-6/ramp_slope*1e12
let clkgen_ps = sqrt(clkgen_sq)*1e12
let code111_rms_ps = -1
let code111_rms_ps = sqrt(comparator_ps^2 + string_ps^2 + clkgen_ps^2)
if code111_rms_ps le 0
  echo "error: no jitter figure"
  quit 1
end
echo "ramp_slope_mv_per_ns = $&slope_mv_ns"
echo "comparator_ps = $&comparator_ps"
echo "string_ps = $&string_ps"
echo "clkgen_ps = $&clkgen_ps"
echo "code111_rms_ps = $&code111_rms_ps"
rusage totaltime
.endc

.end
