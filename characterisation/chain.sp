Chain delivery: monitor, scaler and ring bias at their operating point

* Bench settings
* bias_ok is held low, so stage 1 of the ring holds it still and the operating point is static.
.param vdd=1.2

* Supply, awake
vsupply vdd 0 {vdd}
vsleep sleep 0 0
vsleep_b sleep_b 0 {vdd}
vbias_ok bias_ok 0 0

* Monitor, scaler and ring
xmonitor vdd 0 sleep sleep_b vgp vmon monitor
xscaler vdd 0 sleep sleep_b vmon vctrl scaler
xring vdd 0 sleep sleep_b bias_ok vctrl vbp clk ring

* Replica rail device
* A copy of the ring stage's rail device (xstarve, 3.2/0.8 um in two fingers) reads the delivered rail current. A
* threshold offset of the diode moves vbp and the rails but not the diode's own current, so the
* sensitivities are taken on this current. Its drain is held at vdd/2, where a rising stage output
* meets the next stage's trip point, and it has its own supply, so chain_ua leaves it out.
vreplica replica_vdd 0 {vdd}
vrail_drain rail_drain_held 0 {vdd/2}
vrail_meter rail_drain rail_drain_held 0
xreplica rail_drain vbp replica_vdd replica_vdd sg13_lv_pmos w=3.2u l=0.8u ng=2

* Start every operating point with gmin stepping. A plain Newton start ran into NaN at some points
* (fast_wcs_cold, 1.08 V, with a threshold shifted) and no stepping recovered from it.
.option noopiter

.control
* Chain devices, one a line: name in the figures, instance path, kit model
* The delivered current is read from the device named diode.
set chain = ( )
set chain = ( $chain sense_p xmonitor.xsense_p sg13_lv_pmos )
set chain = ( $chain sense_n xmonitor.xsense_n sg13_lv_nmos )
set chain = ( $chain mirror xmonitor.xmirror sg13_lv_pmos )
set chain = ( $chain follower xscaler.xfollower sg13_lv_pmos )
set chain = ( $chain common_source xscaler.xcommon_source sg13_lv_nmos )
set chain = ( $chain bias xring.xbias sg13_lv_nmos )
set chain = ( $chain diode xring.xdiode sg13_lv_pmos )

set shift_mv = 1

* Solve the nominal point
op
set solved = 0
if length(v(vbp)) > 0
  set solved = 1
end
if $solved = 0
  echo error: chain: no operating point at the nominal thresholds
  quit 1
end

* Print the chain's levels and currents
let vmon_v = v(vmon)
let vctrl_v = v(vctrl)
let vbp_v = v(vbp)
let rail_ua = i(vrail_meter)*1e6
let chain_ua = -i(vsupply)*1e6
print vmon_v vctrl_v vbp_v rail_ua chain_ua
set rail_nominal = $&rail_ua

* Print each device's saturation margin, |vds| less |vdsat|, and threshold sigma
* The loop state is kept in variables, because every op opens a new plot and vectors stay behind in
* the old one. The threshold mismatch constants, in mV um, are sg13g2_lv_nmos_delvto_mm and
* sg13g2_lv_pmos_delvto_mm of the kit's models/sg13g2_moslv_mismatch.lib.
set delivered = none
set entry = 1
while $entry < $#chain
  set name = $chain[$entry]
  let field = $entry + 1
  set path = $chain[$&field]
  let field = $entry + 2
  set model = $chain[$&field]
  let field = $entry + 3
  set entry = $&field

  let margin = 1000*(abs(@n.{$path}.n{$model}[vds]) - abs(@n.{$path}.n{$model}[vdss]))
  let area_um2 = @n.{$path}.n{$model}[w]*@n.{$path}.n{$model}[l]*@n.{$path}.n{$model}[mult]*1e12
  set constant = none
  strcmp is_model $model sg13_lv_nmos
  if $is_model = 0
    set constant = 3.9
  end
  strcmp is_model $model sg13_lv_pmos
  if $is_model = 0
    set constant = 2.2
  end
  strcmp unknown $constant none
  if $unknown = 0
    echo error: chain: no mismatch constant for $model of $name
    quit 1
  end
  let sigma = $constant/sqrt(area_um2)
  echo margin_{$name}_mv = $&margin
  echo sigma_vt_{$name}_mv = $&sigma

  strcmp is_diode $name diode
  if $is_diode = 0
    let delivered_ua = abs(@n.{$path}.n{$model}[ids])*1e6
    echo delivered_ua = $&delivered_ua
    set delivered = $name
  end
end
strcmp found $delivered diode
if $found <> 0
  echo error: chain: no device named diode in the chain table
  quit 1
end

* Shift each threshold by 1 mV, solve again and set it back
set entry = 1
while $entry < $#chain
  set name = $chain[$entry]
  let field = $entry + 1
  set path = $chain[$&field]
  let field = $entry + 2
  set model = $chain[$&field]
  let field = $entry + 3
  set entry = $&field

  let delvto = @n.{$path}.n{$model}[delvto]
  set delvto_nominal = $&delvto
  let shifted = delvto + $shift_mv/1000
  alter @n.{$path}.n{$model}[delvto] = $&shifted
  op
  set solved = 0
  if length(v(vbp)) > 0
    set solved = 1
  end
  if $solved = 0
    echo error: chain: no operating point with the threshold of $name shifted
    quit 1
  end
  let sensitivity = 100*(i(vrail_meter)*1e6/$rail_nominal - 1)/$shift_mv
  echo sens_{$name}_pct_mv = $&sensitivity
  alter @n.{$path}.n{$model}[delvto] = $delvto_nominal
end
.endc

.end
