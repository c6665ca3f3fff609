* =============================================================================
* sink_gm_over_id.sp  gm/ID of a sink device below 0.1 V overdrive
* =============================================================================
* nfet_01v8 W/L 5/2, 10 um2 of gate, drain at 0.2 V, tt 27 C.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

.param width  = 5
.param length = 2

* ---------------------------------------------------------------- device
Vdrain  d  0  0.2
Vgate   g  0  0.5
Xsink   d  g  0  0  sky130_fd_pr__nfet_01v8 w={width} l={length}
+       ad={0.29*width} as={0.29*width} pd={2*(width+0.29)} ps={2*(width+0.29)}

.save v(g) i(Vdrain) @m.xsink.msky130_fd_pr__nfet_01v8[gm] @m.xsink.msky130_fd_pr__nfet_01v8[vth]

* ---------------------------------------------------------------- run
.control
dc Vgate 0.3 0.8 0.5m

let id        = -i(Vdrain)
let gm        = @m.xsink.msky130_fd_pr__nfet_01v8[gm]
let gm_over_id = gm / id
let overdrive = v(g) - @m.xsink.msky130_fd_pr__nfet_01v8[vth]

* ---------------------------------------------------------------- figures
echo "overdrive_v  vgs_v  id_ua  gm_over_id_per_v"
foreach level 0.05 0.08 0.10
  meas dc vgs_at find v(g) when overdrive=$level
  meas dc id_at find id when overdrive=$level
  meas dc ratio_at find gm_over_id when overdrive=$level
  let id_ua = 1e6 * id_at
  echo "$level  $&vgs_at  $&id_ua  $&ratio_at"
end

* the same at the 10 uA of the reviewed sink
meas dc vgs_10 find v(g) when id=10u
meas dc ov_10 find overdrive when id=10u
meas dc ratio_10 find gm_over_id when id=10u
echo "at 10 uA  vgs $&vgs_10  overdrive $&ov_10  gm/id $&ratio_10"
.endc

.end
