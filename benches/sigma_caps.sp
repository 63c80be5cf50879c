Slope capacitor ratio under mismatch

* switched capacitors, as xcsc1 and xcsc2 of the current source
* The capacitors share their nodes with switches and mirrors inside the blocks, so they are
* drawn here alone at the blocks' sizes. flow/sigma_split.py checks those sizes before it runs.
vc1 c1 0 dc 0 ac 1
vc2 c2 0 dc 0 ac 1
xcsc1 c1 0 sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
xcsc2 c2 0 sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5

* ramp capacitor, as xcr of the ramp
vcr cr 0 dc 0 ac 1
xcr cr 0 sky130_fd_pr__cap_mim_m3_1 w=29.38 l=29.38

.control
set num_threads=1
set numdgt=10
ac lin 1 1meg 1meg
let csc1 = imag(i(vc1))/(-2*pi*1e6)
let csc2 = imag(i(vc2))/(-2*pi*1e6)
let cr = imag(i(vcr))/(-2*pi*1e6)
let ratio = real((csc1 + csc2)/cr)
let csc1_pf = real(csc1)*1e12
let csc2_pf = real(csc2)*1e12
let cr_pf = real(cr)*1e12
print csc1_pf
print csc2_pf
print cr_pf
print ratio
.endc

.end
