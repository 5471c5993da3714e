rapello bias operating points

.include harness.sp
.include ../circuits/rapello.sp
.include ../circuits/lna_core.sp

rsource rf_in 0 50
rload rf_out 0 50

vsupply vdd_ext 0 {vdd}
xbench rf_in rf_out vdd_ext det_out harness bias_from=0 bias_to=0

.control
* bias_en low: iref must still find its way to ground
op
let iref_off_v = v(xbench.iref)
let iref_headroom_v = v(vdd_ext) - v(xbench.iref)
print iref_off_v iref_headroom_v

alterparam harness bias_from=1
alterparam harness bias_to=1
reset
save all @n.xbench.xdut.xcore.xstage.xm1.nsg13_lv_nmos[ids] @n.xbench.xdut.xcore.xstage.xm1.nsg13_lv_nmos[vds]
+ @n.xbench.xdut.xcore.xstage.xm1.nsg13_lv_nmos[vdss] @n.xbench.xdut.xcore.xstage.xm2.nsg13_lv_nmos[vds]
+ @n.xbench.xdut.xcore.xstage.xm2.nsg13_lv_nmos[vdss]
op
let m1_current_ma = @n.xbench.xdut.xcore.xstage.xm1.nsg13_lv_nmos[ids] * 1e3
let m1_margin_mv = (@n.xbench.xdut.xcore.xstage.xm1.nsg13_lv_nmos[vds] - @n.xbench.xdut.xcore.xstage.xm1.nsg13_lv_nmos[vdss]) * 1e3
let m2_margin_mv = (@n.xbench.xdut.xcore.xstage.xm2.nsg13_lv_nmos[vds] - @n.xbench.xdut.xcore.xstage.xm2.nsg13_lv_nmos[vdss]) * 1e3
let m1_vgs = v(xbench.xdut.xcore.gate) - v(xbench.xdut.src)
let reference_vgs = v(xbench.iref) - v(xbench.xdut.xcore.xbias.ref_source)
let vgs_match_mv = abs(m1_vgs - reference_vgs) * 1e3
let drain_v = v(xbench.xdut.drain)
print m1_current_ma m1_margin_mv m2_margin_mv vgs_match_mv drain_v

* the external supply over its whole range
dc vsupply 1.08 1.32 0.02
let supply_current = @n.xbench.xdut.xcore.xstage.xm1.nsg13_lv_nmos[ids]
let m1_supply_error_pct = vecmax(abs(supply_current / 5m - 1)) * 100
print m1_supply_error_pct
.endc
.end
