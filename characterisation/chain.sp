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

.control
op
let vmon_v = v(vmon)
let vctrl_v = v(vctrl)
let vbp_v = v(vbp)
let bias_ua = @n.xring.xbias.nsg13_lv_nmos[ids]*1e6
let chain_ua = -i(vsupply)*1e6
print vmon_v vctrl_v vbp_v bias_ua chain_ua

* Saturation margins, |vds| less |vdsat|, of the devices that carry the signal
let margin_mirror_mv = 1000*(abs(@n.xmonitor.xmirror.nsg13_lv_pmos[vds]) - abs(@n.xmonitor.xmirror.nsg13_lv_pmos[vdss]))
let margin_follower_mv = 1000*(abs(@n.xscaler.xfollower.nsg13_lv_pmos[vds]) - abs(@n.xscaler.xfollower.nsg13_lv_pmos[vdss]))
let margin_common_source_mv = 1000*(abs(@n.xscaler.xcommon_source.nsg13_lv_nmos[vds]) - abs(@n.xscaler.xcommon_source.nsg13_lv_nmos[vdss]))
let margin_bias_mv = 1000*(abs(@n.xring.xbias.nsg13_lv_nmos[vds]) - abs(@n.xring.xbias.nsg13_lv_nmos[vdss]))
print margin_mirror_mv margin_follower_mv margin_common_source_mv margin_bias_mv
.endc

.end
