gm/id tables of sg13_lv_nmos and sg13_lv_pmos

* the nmos is one 5 um finger as the extraction of the drawn core writes it:
* its own diffusion on each side and pre_layout=0, which drops the kit's
* estimate of overlap and fringe that the extracted wiring now carries
* the pmos is one 5 um x 1 um finger of the bias mirror row and one 5 um x 0.5 um
* finger of its cascodes, and the sink one 4 um x 2 um finger of the iref sinks, all
* with the kit's own estimate
* every table device has a copy 2 nm longer (the kit's dl_mm), whose current
* gives the sizing script the length term of the mismatch

.lib cornerMOSlv.lib mos_tt
.temp 27

vgn gn 0 0.5
vdn dn 0 0.3
xn dn gn 0 0 sg13_lv_nmos w=5u l=0.13u ad=0.95p pd=5.38u as=0.95p ps=5.38u pre_layout=0
xn_long dn gn 0 0 sg13_lv_nmos w=5u l=0.132u ad=0.95p pd=5.38u as=0.95p ps=5.38u pre_layout=0

* pmos mirrored in sign: source and bulk at 0, gate and drain negative
vgp gp 0 -0.5
vdp dp 0 -0.3
xp dp gp 0 0 sg13_lv_pmos w=5u l=1u ng=1
xp_long dp gp 0 0 sg13_lv_pmos w=5u l=1.002u ng=1
xpc dp gp 0 0 sg13_lv_pmos w=5u l=0.5u ng=1
xpc_long dp gp 0 0 sg13_lv_pmos w=5u l=0.502u ng=1

vgsink gsink 0 0.5
vdsink dsink 0 0.3
xsink dsink gsink 0 0 sg13_lv_nmos w=4u l=2u ng=1
xsink_long dsink gsink 0 0 sg13_lv_nmos w=4u l=2.002u ng=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

save @n.xn.nsg13_lv_nmos[ids] @n.xn.nsg13_lv_nmos[gm] @n.xn.nsg13_lv_nmos[gds] @n.xn.nsg13_lv_nmos[gmb]
+ @n.xn.nsg13_lv_nmos[cgs] @n.xn.nsg13_lv_nmos[cgd] @n.xn.nsg13_lv_nmos[cgb] @n.xn.nsg13_lv_nmos[cdd]
+ @n.xn.nsg13_lv_nmos[cgsol] @n.xn.nsg13_lv_nmos[cgdol] @n.xn.nsg13_lv_nmos[cjs] @n.xn.nsg13_lv_nmos[cjd]
+ @n.xn.nsg13_lv_nmos[sid] @n.xn.nsg13_lv_nmos[vdss] @n.xn.nsg13_lv_nmos[vth] gn dn
+ @n.xn_long.nsg13_lv_nmos[ids]
dc vgn 0.2 1.0 0.01 vdn 0.1 1.0 0.1
wrdata nmos.dat @n.xn.nsg13_lv_nmos[ids] @n.xn.nsg13_lv_nmos[gm] @n.xn.nsg13_lv_nmos[gds] @n.xn.nsg13_lv_nmos[gmb]
+ @n.xn.nsg13_lv_nmos[cgs] @n.xn.nsg13_lv_nmos[cgd] @n.xn.nsg13_lv_nmos[cgb] @n.xn.nsg13_lv_nmos[cdd]
+ @n.xn.nsg13_lv_nmos[cgsol] @n.xn.nsg13_lv_nmos[cgdol] @n.xn.nsg13_lv_nmos[cjs] @n.xn.nsg13_lv_nmos[cjd]
+ @n.xn.nsg13_lv_nmos[sid] @n.xn.nsg13_lv_nmos[vdss] @n.xn.nsg13_lv_nmos[vth] v(gn) v(dn)
wrdata nmos_long.dat @n.xn_long.nsg13_lv_nmos[ids] v(gn) v(dn)

save @n.xp.nsg13_lv_pmos[ids] @n.xp.nsg13_lv_pmos[gm] @n.xp.nsg13_lv_pmos[gds]
+ @n.xp.nsg13_lv_pmos[vdss] @n.xp.nsg13_lv_pmos[vth] @n.xp_long.nsg13_lv_pmos[ids] gp dp
dc vgp -0.2 -1.0 -0.01 vdp -0.1 -1.0 -0.05
wrdata pmos.dat @n.xp.nsg13_lv_pmos[ids] @n.xp.nsg13_lv_pmos[gm] @n.xp.nsg13_lv_pmos[gds]
+ @n.xp.nsg13_lv_pmos[vdss] @n.xp.nsg13_lv_pmos[vth] @n.xp_long.nsg13_lv_pmos[ids] v(gp) v(dp)

save @n.xpc.nsg13_lv_pmos[ids] @n.xpc.nsg13_lv_pmos[gm] @n.xpc.nsg13_lv_pmos[gds]
+ @n.xpc.nsg13_lv_pmos[vdss] @n.xpc.nsg13_lv_pmos[vth] @n.xpc_long.nsg13_lv_pmos[ids] gp dp
dc vgp -0.2 -1.0 -0.01 vdp -0.1 -1.0 -0.05
wrdata pmos_cascode.dat @n.xpc.nsg13_lv_pmos[ids] @n.xpc.nsg13_lv_pmos[gm] @n.xpc.nsg13_lv_pmos[gds]
+ @n.xpc.nsg13_lv_pmos[vdss] @n.xpc.nsg13_lv_pmos[vth] @n.xpc_long.nsg13_lv_pmos[ids] v(gp) v(dp)

save @n.xsink.nsg13_lv_nmos[ids] @n.xsink.nsg13_lv_nmos[gm] @n.xsink.nsg13_lv_nmos[gds]
+ @n.xsink.nsg13_lv_nmos[vdss] @n.xsink.nsg13_lv_nmos[vth] @n.xsink_long.nsg13_lv_nmos[ids] gsink dsink
dc vgsink 0.2 1.0 0.01 vdsink 0.1 1.0 0.05
wrdata sink.dat @n.xsink.nsg13_lv_nmos[ids] @n.xsink.nsg13_lv_nmos[gm] @n.xsink.nsg13_lv_nmos[gds]
+ @n.xsink.nsg13_lv_nmos[vdss] @n.xsink.nsg13_lv_nmos[vth] @n.xsink_long.nsg13_lv_nmos[ids] v(gsink) v(dsink)
.endc
.end
