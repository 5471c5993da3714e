gm/id tables of sg13_lv_nmos and sg13_lv_pmos at l = 0.13 um

* the nmos is one 5 um finger as the extraction of the drawn core writes it:
* its own diffusion on each side and pre_layout=0, which drops the kit's
* estimate of overlap and fringe that the extracted wiring now carries
* the pmos stays ten 5 um fingers with the kit's own estimate

.lib cornerMOSlv.lib mos_tt
.temp 27

vgn gn 0 0.5
vdn dn 0 0.3
xn dn gn 0 0 sg13_lv_nmos w=5u l=0.13u ad=0.95p pd=5.38u as=0.95p ps=5.38u pre_layout=0

* pmos mirrored in sign: source and bulk at 0, gate and drain negative
vgp gp 0 -0.5
vdp dp 0 -0.3
xp dp gp 0 0 sg13_lv_pmos w=50u l=0.13u ng=10

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

save @n.xn.nsg13_lv_nmos[ids] @n.xn.nsg13_lv_nmos[gm] @n.xn.nsg13_lv_nmos[gds] @n.xn.nsg13_lv_nmos[gmb]
+ @n.xn.nsg13_lv_nmos[cgs] @n.xn.nsg13_lv_nmos[cgd] @n.xn.nsg13_lv_nmos[cgb] @n.xn.nsg13_lv_nmos[cdd]
+ @n.xn.nsg13_lv_nmos[cgsol] @n.xn.nsg13_lv_nmos[cgdol] @n.xn.nsg13_lv_nmos[cjs] @n.xn.nsg13_lv_nmos[cjd]
+ @n.xn.nsg13_lv_nmos[sid] @n.xn.nsg13_lv_nmos[vdss] @n.xn.nsg13_lv_nmos[vth] gn dn
dc vgn 0.2 1.0 0.01 vdn 0.1 1.0 0.1
wrdata nmos.dat @n.xn.nsg13_lv_nmos[ids] @n.xn.nsg13_lv_nmos[gm] @n.xn.nsg13_lv_nmos[gds] @n.xn.nsg13_lv_nmos[gmb]
+ @n.xn.nsg13_lv_nmos[cgs] @n.xn.nsg13_lv_nmos[cgd] @n.xn.nsg13_lv_nmos[cgb] @n.xn.nsg13_lv_nmos[cdd]
+ @n.xn.nsg13_lv_nmos[cgsol] @n.xn.nsg13_lv_nmos[cgdol] @n.xn.nsg13_lv_nmos[cjs] @n.xn.nsg13_lv_nmos[cjd]
+ @n.xn.nsg13_lv_nmos[sid] @n.xn.nsg13_lv_nmos[vdss] @n.xn.nsg13_lv_nmos[vth] v(gn) v(dn)

save @n.xp.nsg13_lv_pmos[ids] @n.xp.nsg13_lv_pmos[gm] @n.xp.nsg13_lv_pmos[gds]
+ @n.xp.nsg13_lv_pmos[cgs] @n.xp.nsg13_lv_pmos[cgd] @n.xp.nsg13_lv_pmos[cgsol] @n.xp.nsg13_lv_pmos[cgdol]
+ @n.xp.nsg13_lv_pmos[vdss] @n.xp.nsg13_lv_pmos[vth] gp dp
dc vgp -0.2 -1.0 -0.01 vdp -0.1 -1.0 -0.1
wrdata pmos.dat @n.xp.nsg13_lv_pmos[ids] @n.xp.nsg13_lv_pmos[gm] @n.xp.nsg13_lv_pmos[gds]
+ @n.xp.nsg13_lv_pmos[cgs] @n.xp.nsg13_lv_pmos[cgd] @n.xp.nsg13_lv_pmos[cgsol] @n.xp.nsg13_lv_pmos[cgdol]
+ @n.xp.nsg13_lv_pmos[vdss] @n.xp.nsg13_lv_pmos[vth] v(gp) v(dp)
.endc
.end
