rapello bias operating points

.include harness.sp
.include ../circuits/rapello.sp
.include ../circuits/lna_core.sp

rsource rf_in 0 50
rload rf_out 0 50

vsupply vdd_ext 0 {vdd}
xbench rf_in rf_out vdd_ext det_out harness bias_from=0 bias_to=0

* probe devices
* each copies one device of the macro from its net voltages, so that no row depends on
* the device names inside the extracted core; the series sources read their currents
.subckt nprobe d g s b w=5u l=0.13u ng=1
vcurrent d inner 0
xdevice inner g s b sg13_lv_nmos w={w} l={l} ng={ng}
.ends nprobe
.subckt pprobe d g s b w=5u l=0.5u ng=1
vcurrent inner d 0
xdevice inner g s b sg13_lv_pmos w={w} l={l} ng={ng}
.ends pprobe

* net copies
evdd p_vdd 0 xbench.vdd 0 1
eiref p_iref 0 xbench.iref 0 1
egate p_gate 0 xbench.xdut.xcore.gate 0 1
esrc p_src 0 xbench.xdut.src 0 1
ecascode p_cascode 0 xbench.xdut.xcore.xstage_cascode 0 1
ecas_gate p_cas_gate 0 xbench.xdut.xcore.cas_gate 0 1
edrain p_drain 0 xbench.xdut.drain 0 1
edet_bias p_det_bias 0 xbench.xdut.xcore.det_bias 0 1
esink_gate p_sink_gate 0 xbench.xdut.xcore.xbias_sink_gate 0 1
emirror p_mirror 0 xbench.xdut.xcore.xbias_mirror 0 1
emirror_drain p_mirror_drain 0 xbench.xdut.xcore.xbias_mirror_drain 0 1
eref_gate p_ref_gate 0 xbench.xdut.xcore.xbias_ref_gate 0 1
eref_top p_ref_top 0 xbench.xdut.xcore.xbias_ref_top 0 1
eref_drain p_ref_drain 0 xbench.xdut.xcore.xbias_ref_drain 0 1
eref_source p_ref_source 0 xbench.xdut.xcore.xbias_ref_source 0 1
ein_mid p_in_mid 0 xbench.xdut.xcore.xbias_in_mid 0 1
ein_drain p_in_drain 0 xbench.xdut.xcore.xbias_in_drain 0 1
emirror_mid p_mirror_mid 0 xbench.xdut.xcore.xbias_mirror_mid 0 1
eloop_mid p_loop_mid 0 xbench.xdut.xcore.xbias_loop_mid 0 1
edet_drain p_det_drain 0 xbench.xdut.xcore.xbias_det_drain 0 1
estack p_stack 0 xbench.xdut.xcore.xbias_stack 0 1
estack_copy p_stack_copy 0 xbench.xdut.xcore.xbias_stack_copy 0 1
estack_sense p_stack_sense 0 xbench.xdut.xcore.xbias_stack_sense 0 1
estack_source p_stack_source 0 xbench.xdut.xcore.xbias_stack_source 0 1

* one finger of m1, m2 and the reference cascode for vdsat
xm1_finger p_cascode p_gate p_src 0 nprobe
xm2_finger p_drain p_cas_gate p_cascode 0 nprobe
xref_cascode_finger p_ref_top p_stack p_ref_drain 0 nprobe

* mirror copies at full size
xin_copy p_in_drain p_iref p_in_mid 0 nprobe w=20u l=2u ng=5
xn_mirror_copy p_mirror p_sink_gate p_mirror_mid 0 nprobe w=40u l=2u ng=10
xn_loop_copy p_ref_gate p_sink_gate p_loop_mid 0 nprobe w=8u l=2u ng=2
xp_diode_copy p_mirror_drain p_mirror p_vdd p_vdd pprobe w=100u l=1u ng=20
xp_ref_copy p_ref_top p_mirror p_vdd p_vdd pprobe w=515u l=1u ng=103
xp_stack_copy p_stack_copy p_mirror p_vdd p_vdd pprobe w=50u l=1u ng=10
xp_det_copy p_det_drain p_mirror p_vdd p_vdd pprobe w=5u l=1u ng=1
xref_copy p_ref_drain p_ref_gate p_ref_source 0 nprobe w=100u l=0.13u ng=20
xstack_replica_copy p_stack_sense p_stack p_stack_source 0 nprobe w=5u l=0.13u ng=1
xstack_feed_copy p_stack p_mirror p_vdd p_vdd pprobe w=30u l=1u ng=6

.control
* bias_en low: iref must still find its way to ground
op
let iref_off_v = v(xbench.iref)
let iref_headroom_v = v(vdd_ext) - v(xbench.iref)
print iref_off_v iref_headroom_v

alterparam harness bias_from=1
alterparam harness bias_to=1
reset
save all @r.xbench.xdut.xls.rseries[i] @n.xm1_finger.xdevice.nsg13_lv_nmos[vdss]
+ @n.xm2_finger.xdevice.nsg13_lv_nmos[vdss] @n.xref_cascode_finger.xdevice.nsg13_lv_nmos[vdss]
op

* stage
let m1_current_ma = @r.xbench.xdut.xls.rseries[i] * 1e3
let m1_margin_mv = (v(p_cascode) - v(p_src) - @n.xm1_finger.xdevice.nsg13_lv_nmos[vdss]) * 1e3
let m2_margin_mv = (v(p_drain) - v(p_cascode) - @n.xm2_finger.xdevice.nsg13_lv_nmos[vdss]) * 1e3
let ref_cascode_margin_mv = (v(p_ref_top) - v(p_ref_drain) - @n.xref_cascode_finger.xdevice.nsg13_lv_nmos[vdss]) * 1e3
let m1_vgs = v(p_gate) - v(p_src)
let reference_vgs = v(p_ref_gate) - v(p_ref_source)
let vgs_match_uv = abs(m1_vgs - reference_vgs) * 1e6
let drain_v = v(xbench.xdut.drain)
let ref_top_v = v(p_ref_top)
print m1_current_ma m1_margin_mv m2_margin_mv ref_cascode_margin_mv vgs_match_uv drain_v ref_top_v

* copies, in ua
let in_ua = v.xin_copy.vcurrent#branch * 1e6
let n_mirror_ua = v.xn_mirror_copy.vcurrent#branch * 1e6
let n_loop_ua = v.xn_loop_copy.vcurrent#branch * 1e6
let p_diode_ua = v.xp_diode_copy.vcurrent#branch * 1e6
let p_ref_ua = v.xp_ref_copy.vcurrent#branch * 1e6
let p_stack_ua = v.xp_stack_copy.vcurrent#branch * 1e6
let p_det_ua = v.xp_det_copy.vcurrent#branch * 1e6
let reference_ua = v.xref_copy.vcurrent#branch * 1e6
let stack_replica_ua = v.xstack_replica_copy.vcurrent#branch * 1e6
let stack_feed_ua = v.xstack_feed_copy.vcurrent#branch * 1e6
let m1_ratio = m1_current_ma * 1e3 / reference_ua
print in_ua n_mirror_ua n_loop_ua p_diode_ua p_ref_ua p_stack_ua p_det_ua reference_ua stack_replica_ua stack_feed_ua m1_ratio

* the external supply over its whole range
dc vsupply 1.08 1.32 0.02
let supply_current = @r.xbench.xdut.xls.rseries[i]
let m1_supply_error_pct = vecmax(abs(supply_current / 5m - 1)) * 100
print m1_supply_error_pct
.endc
.end
