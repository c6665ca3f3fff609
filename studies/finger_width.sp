* =============================================================================
* finger_width.sp  one wide finger against fingers of 1 um
* =============================================================================
* ngspice bins a device by the width of one finger, so n fingers of 1 um
* carry n times the 1 um table at tt, and one wide finger does not.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

Vgate   g  0  -0.54
Vdrain  d  0  -0.5

* ---------------------------------------------------------------- devices
xone    d g 0 0  sky130_fd_pr__pfet_01v8_lvt  w=1 l=1
xtwo    d g 0 0  sky130_fd_pr__pfet_01v8_lvt  w=2 l=1 nf=2
xwide   d g 0 0  sky130_fd_pr__pfet_01v8_lvt  w=2 l=1
xfour   d g 0 0  sky130_fd_pr__pfet_01v8_lvt  w=4 l=1 nf=4

.control
op
let one  = abs(@m.xone.msky130_fd_pr__pfet_01v8_lvt[id])
let two  = abs(@m.xtwo.msky130_fd_pr__pfet_01v8_lvt[id])
let wide = abs(@m.xwide.msky130_fd_pr__pfet_01v8_lvt[id])
let four = abs(@m.xfour.msky130_fd_pr__pfet_01v8_lvt[id])
let two_fingers_over_one = two / one
let wide_over_two_ones   = wide / (2 * one)
let four_fingers_over_one = four / one
echo two_fingers_over_one = $&two_fingers_over_one
echo wide_over_two_ones = $&wide_over_two_ones
echo four_fingers_over_one = $&four_fingers_over_one
.endc
.end
