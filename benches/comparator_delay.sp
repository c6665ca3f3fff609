* comparator_delay bench
* =============================================================================
* comparator_delay.sp  decision time of the clocked comparator, both polarities
* =============================================================================
* t_decide_ns runs from clk at half vdd to the rising output at half vdd, the
* worse of the two decisions, each of which flips the latch.

* defaults for a hand run, overridden by signoff's later .param lines
.param vdd       = 1.8
.param cm        = 0.22
.param overdrive = 1m
.param cload     = 15f

* ---------------------------------------------------------------- supplies and clock
* 50 MHz, clk high is evaluate, rising at 10, 30 and 50 ns
Vsupply  vdd   0     {vdd}
Vground  vss   0     0
Vclock   clk   0     pulse(0 {vdd} 10n 100p 100p 9.9n 20n)

* ---------------------------------------------------------------- input
* steps land in the reset phase, 5 ns before each strobe
* first decision to outn, so that the outp and outn decisions after it both flip the latch
Vcommon  cm    0     {cm}
Vdiff    diff  0     pwl(0 {-overdrive}  25n {-overdrive}  25.1n {overdrive}
+                        45n {overdrive}  45.1n {-overdrive})
Einp     inp   cm    diff  0   0.5
Einn     inn   cm    diff  0  -0.5

* ---------------------------------------------------------------- comparator and load
xdut     inp inn clk outp outn vdd vss comparator
Cloadp   outp  0     {cload}
Cloadn   outn  0     {cload}

* ---------------------------------------------------------------- run
.csparam half = {vdd/2}

.control
tran 5p 60n 0 10p

* each delay runs to the rising output, the later one of an SR NOR latch
meas tran t_rise_outp trig v(clk) val=$&half td=25n rise=1 targ v(outp) val=$&half td=25n rise=1
meas tran t_rise_outn trig v(clk) val=$&half td=45n rise=1 targ v(outn) val=$&half td=45n rise=1

* supply charge of the outp decision and its reset, as current at 50 MHz
meas tran supply_avg avg i(Vsupply) from=25n to=45n

* ---------------------------------------------------------------- figures
* the larger of the two, as (a + b + |a - b|) / 2
let t_decide_ns = 1e9 * (t_rise_outp + t_rise_outn + abs(t_rise_outp - t_rise_outn)) / 2
let t_outp_ns   = 1e9 * t_rise_outp
let t_outn_ns   = 1e9 * t_rise_outn
let current_ua  = -1e6 * supply_avg
print t_decide_ns
print t_outp_ns
print t_outn_ns
print current_ua
.endc

.end
