Threshold DAC tap error and settling

* supplies and reference
vsup vdd 0 {vdd}
vvref vrefsrc 0 0.6
rvref vrefsrc vref 1k
xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ the current source's vref decoupling, about 1.8 pF

* code bits, one 40 ns window a code: 0 111 0 1 63 64 110 127
vb0 s0 0 pwl(0 0 40n 0 40.2n {vdd} 80n {vdd} 80.2n 0 120n 0 120.2n {vdd} 200n {vdd} 200.2n 0 280n 0 280.2n {vdd})
vb1 s1 0 pwl(0 0 40n 0 40.2n {vdd} 80n {vdd} 80.2n 0 160n 0 160.2n {vdd} 200n {vdd} 200.2n 0 240n 0 240.2n {vdd})
vb2 s2 0 pwl(0 0 40n 0 40.2n {vdd} 80n {vdd} 80.2n 0 160n 0 160.2n {vdd} 200n {vdd} 200.2n 0 240n 0 240.2n {vdd})
vb3 s3 0 pwl(0 0 40n 0 40.2n {vdd} 80n {vdd} 80.2n 0 160n 0 160.2n {vdd} 200n {vdd} 200.2n 0 240n 0 240.2n {vdd})
vb4 s4 0 pwl(0 0 160n 0 160.2n {vdd} 200n {vdd} 200.2n 0 280n 0 280.2n {vdd})
vb5 s5 0 pwl(0 0 40n 0 40.2n {vdd} 80n {vdd} 80.2n 0 160n 0 160.2n {vdd} 200n {vdd} 200.2n 0 240n 0 240.2n {vdd})
vb6 s6 0 pwl(0 0 40n 0 40.2n {vdd} 80n {vdd} 80.2n 0 200n 0 200.2n {vdd})

* source impedance of the code lines
rb0 s0 c0 1k
rb1 s1 c1 1k
rb2 s2 c2 1k
rb3 s3 c3 1k
rb4 s4 c4 1k
rb5 s5 c5 1k
rb6 s6 c6 1k

* select drivers, kit inverters as in the logic
xa0 c0 0 0 vdd vdd cb0 sky130_fd_sc_hd__inv_1
xa1 c1 0 0 vdd vdd cb1 sky130_fd_sc_hd__inv_1
xa2 c2 0 0 vdd vdd cb2 sky130_fd_sc_hd__inv_1
xa3 c3 0 0 vdd vdd cb3 sky130_fd_sc_hd__inv_1
xa4 c4 0 0 vdd vdd cb4 sky130_fd_sc_hd__inv_1
xa5 c5 0 0 vdd vdd cb5 sky130_fd_sc_hd__inv_1
xa6 c6 0 0 vdd vdd cb6 sky130_fd_sc_hd__inv_1
xs0 cb0 0 0 vdd vdd sel0 sky130_fd_sc_hd__inv_4
xs1 cb1 0 0 vdd vdd sel1 sky130_fd_sc_hd__inv_4
xs2 cb2 0 0 vdd vdd sel2 sky130_fd_sc_hd__inv_4
xs3 cb3 0 0 vdd vdd sel3 sky130_fd_sc_hd__inv_4
xs4 cb4 0 0 vdd vdd sel4 sky130_fd_sc_hd__inv_4
xs5 cb5 0 0 vdd vdd sel5 sky130_fd_sc_hd__inv_4
xs6 cb6 0 0 vdd vdd sel6 sky130_fd_sc_hd__inv_4
xn0 c0 0 0 vdd vdd selb0 sky130_fd_sc_hd__inv_4
xn1 c1 0 0 vdd vdd selb1 sky130_fd_sc_hd__inv_4
xn2 c2 0 0 vdd vdd selb2 sky130_fd_sc_hd__inv_4
xn3 c3 0 0 vdd vdd selb3 sky130_fd_sc_hd__inv_4
xn4 c4 0 0 vdd vdd selb4 sky130_fd_sc_hd__inv_4
xn5 c5 0 0 vdd vdd selb5 sky130_fd_sc_hd__inv_4
xn6 c6 0 0 vdd vdd selb6 sky130_fd_sc_hd__inv_4

* device under test
xdut vdd 0 vref sel0 sel1 sel2 sel3 sel4 sel5 sel6 selb0 selb1 selb2 selb3 selb4 selb5 selb6 vth nepramp_dac

* comparator vth input
cload vth 0 0.1p

* test current out of vth at code 64, for the mid-scale source resistance
itest vth 0 pwl(0 0 204n 0 205n 2u 219.5n 2u 220.5n 0)

.csparam vhalf = {vdd/2}

.control
set num_threads=1
save v(vth) v(vref) v(sel6) i(vvref)
tran 10p 320n 0 20p

* static error at the end of each window, in LSB of the vref pin
compose taps values 2 113 2 3 65 66 112 113
let worst = 0
let missing = 0
let k = 0
while k < 8
  let at = 40e-9*(k + 1) - 0.5e-9
  let level = 1e9
  let top = 1e9
  meas tran level find v(vth) at=$&at
  meas tran top find v(vref) at=$&at
  if level > 1e8
    let missing = missing + 1
  end
  if top > 1e8
    let missing = missing + 1
  end
  let error = abs(128*level/top - taps[k])
  echo window $&k error $&error LSB
  if error > worst
    let worst = error
  end
  let k = k + 1
end

* string current from the reference
let current = 1e9
meas tran current find i(vvref) at=39.5n
let string_ua = -1e6*current
if current > 1e8
  let missing = missing + 1
end

* source resistance at vth, code 64, against the settled level at the window's end
let quiet = 1e9
let loaded = 1e9
meas tran quiet find v(vth) at=239.5n
meas tran loaded find v(vth) at=219.5n
let string_thevenin_kohm = (quiet - loaded)/2e-6/1e3
if quiet > 1e8
  let missing = missing + 1
end
if loaded > 1e8
  let missing = missing + 1
end

* settling after the step up, 0 to 111
let start = 1e9
let final = 1e9
let ready = 1e9
meas tran start when v(sel6)=$&vhalf rise=1 from=40n
meas tran final find v(vth) at=79.5n
let tolerance = 0.05*top/128
let distance = abs(v(vth) - final)
meas tran ready when distance=$&tolerance fall=last from=40n to=79.5n
let settle_ns_up = 1e9*(ready - start)
if ready > 1e8
  let missing = missing + 1
end

* settling after the step down, 111 to 0
let start = 1e9
let final = 1e9
let ready = 1e9
meas tran start when v(sel6)=$&vhalf fall=1 from=80n
meas tran final find v(vth) at=119.5n
let distance = abs(v(vth) - final)
meas tran ready when distance=$&tolerance fall=last from=80n to=119.5n
let settle_ns_down = 1e9*(ready - start)
if ready > 1e8
  let missing = missing + 1
end

* figures, withheld when a measure failed
if missing > 0
  echo error: $&missing measures failed
else
  let worst_tap_error_lsb = worst
  print worst_tap_error_lsb
  print settle_ns_up
  print settle_ns_down
  print string_ua
  print string_thevenin_kohm
end
.endc
.end
