* =============================================================================
* packet_channel_charge.sp  packet charge with the transfer channel counted
* =============================================================================
* Transfer switch at the drain, so the channel forms from the precharged node,
* against the switch at the source, so the channel starts and ends empty.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option reltol=1e-4 abstol=1e-15 vntol=1e-7

.param vdd     = 1.8
.param vbucket = 0.22
.param cbucket = 6p

* ---------------------------------------------------------------- switches
* ideal, so only the pfet adds charge
.model switch sw vt=0.9 vh=0 ron=1k roff=1e13

* ---------------------------------------------------------------- clock
* 200 ns cycle, precharge 0 to 45 ns, transfer 50 to 95 ns, three cycles
Vsupply  vdd   0  {vdd}
Vpre     pre   0  pwl(0 1.8  45n 1.8  46n 0  200n 0  201n 1.8  245n 1.8  246n 0
+                     400n 0  401n 1.8  445n 1.8  446n 0)
Vxfer    xfer  0  pwl(0 0  50n 0  51n 1.8  95n 1.8  96n 0  250n 0  251n 1.8
+                     295n 1.8  296n 0  450n 0  451n 1.8  495n 1.8  496n 0)
Vgatehi  g10   0  1.0
Vgatelo  g06   0  0.6
Vbucket  vbk   0  {vbucket}

* ---------------------------------------------------------------- transfer switch at the drain
.subckt drain_switch gate pre xfer vdd bucket cpacket=106f w=2 l=2
Sprecharge vdd p    pre  0 switch
Cpacket    p   0    {cpacket}
Xtransfer  d   gate p    p sky130_fd_pr__pfet_01v8_lvt w={w} l={l}
+          ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
Stransfer  d   bucket xfer 0 switch
.ends

* ---------------------------------------------------------------- transfer switch at the source
.subckt source_switch gate pre xfer vdd bucket cpacket=106f w=2 l=2
Sprecharge vdd    p    pre  0 switch
Cpacket    p      0    {cpacket}
Stransfer  p      s    xfer 0 switch
Xtransfer  bucket gate s    s sky130_fd_pr__pfet_01v8_lvt w={w} l={l}
+          ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends

* ---------------------------------------------------------------- benches
* name: m5 or m14, d or s for the switch, 10 or 06 for the gate
Xm5d10   g10 pre xfer vdd b_m5d10  drain_switch  cpacket=106f w=2   l=2
Xm5d06   g06 pre xfer vdd b_m5d06  drain_switch  cpacket=106f w=2   l=2
Xm14d10  g10 pre xfer vdd b_m14d10 drain_switch  cpacket=212f w=0.7 l=0.35
Xm14d06  g06 pre xfer vdd b_m14d06 drain_switch  cpacket=212f w=0.7 l=0.35
Xm5s10   g10 pre xfer vdd b_m5s10  source_switch cpacket=106f w=2   l=2
Xm5s06   g06 pre xfer vdd b_m5s06  source_switch cpacket=106f w=2   l=2
Xm14s10  g10 pre xfer vdd b_m14s10 source_switch cpacket=212f w=0.7 l=0.35
Xm14s06  g06 pre xfer vdd b_m14s06 source_switch cpacket=212f w=0.7 l=0.35

* buckets, each held at 0.22 V by 1 GOhm between cycles
Cm5d10   b_m5d10  0 {cbucket}
Cm5d06   b_m5d06  0 {cbucket}
Cm14d10  b_m14d10 0 {cbucket}
Cm14d06  b_m14d06 0 {cbucket}
Cm5s10   b_m5s10  0 {cbucket}
Cm5s06   b_m5s06  0 {cbucket}
Cm14s10  b_m14s10 0 {cbucket}
Cm14s06  b_m14s06 0 {cbucket}
Rm5d10   b_m5d10  vbk 1G
Rm5d06   b_m5d06  vbk 1G
Rm14d10  b_m14d10 vbk 1G
Rm14d06  b_m14d06 vbk 1G
Rm5s10   b_m5s10  vbk 1G
Rm5s06   b_m5s06  vbk 1G
Rm14s10  b_m14s10 vbk 1G
Rm14s06  b_m14s06 vbk 1G

* ---------------------------------------------------------------- run
.control
tran 0.1n 650n 0 0.1n

* cycles 2 and 3, precharge end to precharge end
* packet voltage, end of cycle-2 transfer
foreach bench m5d10 m5d06 m14d10 m14d06 m5s10 m5s06 m14s10 m14s06
  meas tran v1_$bench find v(b_$bench) at=247.5n
  meas tran v2_$bench find v(b_$bench) at=447.5n
  meas tran v3_$bench find v(b_$bench) at=647.5n
  meas tran end_$bench find v(x{$bench}.p) at=294n
end

* ---------------------------------------------------------------- figures
* charge in fC from the 6 pF bucket
echo "bench    q_cycle2_fc  q_cycle3_fc  v_end_v"
foreach bench m5d10 m5d06 m14d10 m14d06 m5s10 m5s06 m14s10 m14s06
  let q2 = 6e3 * (v2_$bench - v1_$bench)
  let q3 = 6e3 * (v3_$bench - v2_$bench)
  let ve = end_$bench
  echo "$bench  $&q2  $&q3  $&ve"
end

* gain between the gate levels against the packet capacitor alone
echo "pair   dq_fc  c_dv_fc  ratio  excess10_fc  excess06_fc"
foreach pair m5d m5s
  let dq   = 6e3 * ((v2_{$pair}06 - v1_{$pair}06) - (v2_{$pair}10 - v1_{$pair}10))
  let cdv  = 106 * (end_{$pair}10 - end_{$pair}06)
  let ratio = dq / cdv
  let ex10 = 6e3 * (v2_{$pair}10 - v1_{$pair}10) - 106 * (1.8 - end_{$pair}10)
  let ex06 = 6e3 * (v2_{$pair}06 - v1_{$pair}06) - 106 * (1.8 - end_{$pair}06)
  echo "$pair  $&dq  $&cdv  $&ratio  $&ex10  $&ex06"
end
foreach pair m14d m14s
  let dq   = 6e3 * ((v2_{$pair}06 - v1_{$pair}06) - (v2_{$pair}10 - v1_{$pair}10))
  let cdv  = 212 * (end_{$pair}10 - end_{$pair}06)
  let ratio = dq / cdv
  let ex10 = 6e3 * (v2_{$pair}10 - v1_{$pair}10) - 212 * (1.8 - end_{$pair}10)
  let ex06 = 6e3 * (v2_{$pair}06 - v1_{$pair}06) - 212 * (1.8 - end_{$pair}06)
  echo "$pair  $&dq  $&cdv  $&ratio  $&ex10  $&ex06"
end
.endc

.end
