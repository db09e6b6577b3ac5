Bias chain bench: monitor and scaler operating point, gains and saturation margins

.include ../circuits/monitor.sp
.include ../circuits/scaler.sp
.param vdd=1.2

* supply, awake
Vsupply vdd 0 {vdd}
Vsleep sleep_source 0 0
Rsleep sleep_source sleep 1k
Vwake wake_source 0 {vdd}
Rwake wake_source sleep_b 1k

* monitor, then the scaler through a test source on vmon
xmonitor vdd 0 sleep sleep_b vgp vmon monitor
Vstep vmon vmon_in 0
xscaler vdd 0 sleep sleep_b vmon_in vctrl scaler

* ring bias gate, the DC load of vctrl
xbias bias_drain vctrl 0 0 sg13_lv_nmos w=3u l=33u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
Vbias vdd bias_drain 0

.control
op
let vmon_v = v(vmon)
let vfol_v = v(xscaler.vfol)
let vctrl_v = v(vctrl)
let bias_ua = i(Vbias)*1e6
print vmon_v
print vfol_v
print vctrl_v
print bias_ua

* saturation margins of the mirror, the follower and the common-source device
let mirror_margin_mv = 1000*(abs(@n.xmonitor.xmp2.nsg13_lv_pmos[vds]) - abs(@n.xmonitor.xmp2.nsg13_lv_pmos[vdss]))
let follower_margin_mv = 1000*(abs(@n.xscaler.xmp2.nsg13_lv_pmos[vds]) - abs(@n.xscaler.xmp2.nsg13_lv_pmos[vdss]))
let common_source_margin_mv = 1000*(abs(@n.xscaler.xmn1.nsg13_lv_nmos[vds]) - abs(@n.xscaler.xmn1.nsg13_lv_nmos[vdss]))
print mirror_margin_mv
print follower_margin_mv
print common_source_margin_mv

* scaler gain from a 10 mV step on its input
alter Vstep dc = 0.01
op
let scaler_gain = (v(vctrl) - op1.vctrl_v)/0.01
print scaler_gain

* supply slopes from a 10 mV step on vdd
alter Vstep dc = 0
let vdd_up = v(vdd) + 0.01
alter Vsupply dc = $&vdd_up
alter Vwake dc = $&vdd_up
op
let monitor_slope = (v(vmon) - op1.vmon_v)/0.01
let vctrl_slope = (v(vctrl) - op1.vctrl_v)/0.01
print monitor_slope
print vctrl_slope
.endc
