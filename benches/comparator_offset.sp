* comparator_offset bench
* =============================================================================
* comparator_offset.sp  input offset of one mismatch sample, by bisection
* =============================================================================
* offset_mv is input-referred, inp minus inn at the trip point, in mV.  A
* positive offset means inp must exceed inn by that much before outp goes high.
* It is the mean of the trip points found rising from outp low and falling
* from outp high.

* statistical models, which signoff replaces by its section for the sample
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm

* defaults for a hand run, overridden by signoff's later .param lines
.param vdd    = 1.8
.param cm     = 0.22
.param preset = 60m
.param cload  = 15f

* ---------------------------------------------------------------- supplies and clock
* 25 ns of evaluation and 10 ns of reset, rising at 10, 45, 80 and 115 ns.
* A bisection step can land microvolts from the trip point, where the latch
* takes far longer than at 1 mV; the column strobes at 5 MHz, so a longer
* evaluation than 50 MHz gives is the column's own case.
Vsupply  vdd     0     {vdd}
Vground  vss     0     0
Vclock   clk     0     pulse(0 {vdd} 10n 100p 100p 24.9n 35n)

* ---------------------------------------------------------------- input
* four decisions a run, inputs stepping in the reset phases
*   10 ns   preset low, inp - inn = -preset
*   45 ns   rising test at v(rise_level)
*   80 ns   preset high, inp - inn = +preset
*   115 ns  falling test at v(fall_level)
Vrise    rise_level 0  dc 0
Vfall    fall_level 0  dc 0
Vpreset  preset_part 0 pwl(0 {-preset}  40n {-preset}  40.1n 0  75n 0  75.1n {preset}
+                          110n {preset}  110.1n 0)
Vrisewin rise_window 0 pwl(0 0  40n 0  40.1n 1  75n 1  75.1n 0)
Vfallwin fall_window 0 pwl(0 0  110n 0  110.1n 1)
Bdiff    diff    0     v = v(preset_part) + v(rise_window) * v(rise_level) + v(fall_window) * v(fall_level)

Vcommon  cm      0     {cm}
Einp     inp     cm    diff  0   0.5
Einn     inn     cm    diff  0  -0.5

* ---------------------------------------------------------------- comparator and load
xdut     inp inn clk outp outn vdd vss comparator
Cloadp   outp    0     {cload}
Cloadn   outn    0     {cload}

* ---------------------------------------------------------------- search
* Alter the two dc levels and rerun the transient, with no reset, so the
* sample keeps its mismatch and the models load once.  Eleven halvings of
* the +-30 mV range leave a bracket of 29 uV for each trip point.
.csparam half = {vdd/2}

.control
set range = 0.03
set steps = 11
set rise_low  = -$range
set rise_high = $range
set fall_low  = -$range
set fall_high = $range

let step    = 0
let decided = 0
while step lt $steps
  let rise_mid = ($rise_low + $rise_high) / 2
  let fall_mid = ($fall_low + $fall_high) / 2
  alter vrise dc = $&rise_mid
  alter vfall dc = $&fall_mid
  tran 10p 140n 0 20p

  * outp minus outn at the end of each evaluate phase
  let split = v(outp) - v(outn)
  meas tran split_low  find split at=34.5n
  meas tran split_rise find split at=69.5n
  meas tran split_high find split at=104.5n
  meas tran split_fall find split at=139.5n

  * count the runs where both presets reached their rails and both tests took
  * a side; a test within microvolts of the trip point may still be
  * regenerating at the end of evaluate, so its sign alone decides
  let decided = decided + (split_low lt -half) * (split_high gt half) * (abs(split_rise) gt 10m) * (abs(split_fall) gt 10m)

  * outp high means the level lies above the trip point
  if split_rise gt 0
    set rise_high = "$&rise_mid"
  else
    set rise_low = "$&rise_mid"
  end
  if split_fall gt 0
    set fall_high = "$&fall_mid"
  else
    set fall_low = "$&fall_mid"
  end

  let step = step + 1
end

* ---------------------------------------------------------------- figures
let rise_trip = ($rise_low + $rise_high) / 2
let fall_trip = ($fall_low + $fall_high) / 2
let inside    = (abs(rise_trip) lt 0.99 * $range) * (abs(fall_trip) lt 0.99 * $range)
if decided ne $steps
  echo "Error: a preset did not reach its rail or a test took no side"
else
  if inside eq 0
    echo "Error: a trip point lies at the edge of the +-30 mV search"
  else
    let offset_mv     = 500 * (rise_trip + fall_trip)
    let hysteresis_mv = 1000 * (rise_trip - fall_trip)
    print offset_mv
    print hysteresis_mv
  end
end
.endc

.end
