* =============================================================================
* logic_column.spice  small column netlist for the load extraction
* =============================================================================
* Written for tests/test_column_logic.py. Every output of column_logic
* reaches kit devices, the select lines through two levels of subcircuit,
* and decision leaves the column by its port.

.subckt column image_in reset_in phi1 phi2 phi3 phi4 slt reset pedestal decision vdd vss
Xleft        precharge_b  transfer     transfer_b   image_in     bucket_left  vdd vss signal_packet
Xright       precharge_b  transfer     transfer_b   reset_in     bucket_right vdd vss signal_packet
Xreference   reference_precharge reference_precharge_b reference_transfer reference_transfer_b
+ first_coarse first_coarse_b first first_b second_coarse second_coarse_b second second_b
+ to_left to_right to_dump drain_reset coarse1 coarse2 vref1 vref2 vcm
+ bucket_left bucket_right vdd vss reference_packet
Xbuckets     bucket_left  bucket_right straight     cross        reset        vss buckets
Xcomparator  bucket_left  bucket_right strobe       raw          raw_b        vdd vss comparator_main
Xsinks       fire         fire_b       select       select_b     bucket_left  bucket_right vdd vss sinks
Xlogic       phi1 phi2 phi3 phi4 slt reset pedestal raw common_raw
+ precharge_b transfer transfer_b reference_precharge reference_precharge_b
+ reference_transfer reference_transfer_b first_coarse first_coarse_b first first_b
+ second_coarse second_coarse_b second second_b drain_reset strobe
+ to_left to_right to_dump straight cross fire fire_b select select_b decision vdd vss column_logic
.ends column

* ---------------------------------------------------------------- paths

.subckt signal_packet precharge_b transfer transfer_b input bucket vdd vss
XMPRE        store      precharge_b vdd       vdd      sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTRN        store      transfer   source     vss      sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XMTRP        store      transfer_b source     vdd      sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM5_1        bucket     input      source     source   sky130_fd_pr__pfet_01v8 w=1 l=1
XM5_2        bucket     input      source     source   sky130_fd_pr__pfet_01v8 w=1 l=1
XCPACKET_1   store      vss        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends signal_packet

.subckt reference_packet precharge precharge_b transfer transfer_b first_coarse first_coarse_b first first_b
+ second_coarse second_coarse_b second second_b to_left to_right to_dump drain_reset coarse1 coarse2 vref1 vref2 vcm
+ bucket_left bucket_right vdd vss
XMPRE        store      precharge_b vdd       vdd      sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMTRN        store      transfer   source     vss      sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMTRP        store      transfer_b source     vdd      sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMSOURCE     source     precharge  gate       vss      sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM15CN       coarse1    first_coarse gate     vss      sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XM15CP       coarse1    first_coarse_b gate   vdd      sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XM15N        vref1      first      gate       vss      sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XM15P        vref1      first_b    gate       vdd      sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XM16CN       coarse2    second_coarse gate    vss      sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XM16CP       coarse2    second_coarse_b gate  vdd      sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XM16N        vref2      second     gate       vss      sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XM16P        vref2      second_b   gate       vdd      sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XMLEFT       drain      to_left    bucket_left vss     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMRIGHT      drain      to_right   bucket_right vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMDUMP       drain      to_dump    vss        vss      sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMDRAIN      drain      drain_reset vcm       vss      sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends reference_packet

* ---------------------------------------------------------------- buckets

.subckt buckets bucket_left bucket_right straight cross reset vss
XMSTRAIGHTL  bucket_left straight  plate_left vss      sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMSTRAIGHTR  bucket_right straight plate_right vss     sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMCROSSL     bucket_left cross     plate_right vss     sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMCROSSR     bucket_right cross    plate_left vss      sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMRESETL     plate_left reset      vss        vss      sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends buckets

* ---------------------------------------------------------------- comparator

.subckt comparator_main inp inn clk outp outn vdd vss
XMCLKP       clock_bar  clk        vdd        vdd      sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMCLKN       clock_bar  clk        vss        vss      sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMINP        drain_inp  inp        tail       vdd      sky130_fd_pr__pfet_01v8 w=4 l=1
XMINN        drain_inn  inn        tail       vdd      sky130_fd_pr__pfet_01v8 w=4 l=1
.ends comparator_main

* ---------------------------------------------------------------- sinks
* two sinks under the block, each steered by select through its own cell

.subckt sinks fire fire_b select select_b bucket_left bucket_right vdd vss
Xa           fire       fire_b     select     select_b   bucket_left bucket_right vdd vss sink
Xb           fire       fire_b     select_b   select     bucket_left bucket_right vdd vss sink
.ends sinks

.subckt sink fire fire_b near far bucket_left bucket_right vdd vss
XMTAIL       tail_top   fire_b     tail       vdd      sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMOFF        boost      fire_b     vss        vss      sky130_fd_pr__nfet_01v8 w=1 l=0.15
XCKICK       boost      fire       sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
Xsteer       boost      near       far        left_gate right_gate vss steer
.ends sink

.subckt steer boost near far left_gate right_gate vss
XMSL         boost      near       left_gate  vss      sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMSR         boost      far        right_gate vss      sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMDL         left_gate  far        vss        vss      sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMDR         right_gate near       vss        vss      sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends steer

* ---------------------------------------------------------------- logic
* its devices are the logic's own, not loads

.subckt column_logic phi1 phi2 phi3 phi4 slt reset pedestal raw cm_raw
+ precharge_b transfer transfer_b reference_precharge reference_precharge_b
+ reference_transfer reference_transfer_b first_coarse first_coarse_b first first_b
+ second_coarse second_coarse_b second second_b drain_reset strobe
+ to_left to_right to_dump straight cross fire fire_b select select_b decision vdd vss
XMN          strobe     phi1       vss        vss      sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends column_logic
