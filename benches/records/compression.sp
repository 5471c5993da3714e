rapello single-tone compression in both gain modes, test mode off

* a record, not a row: run by make records on the schematic at tt
.include ../harness.sp
.include ../../circuits/rapello.sp
.include ../../circuits/lna_core.sp

* -30, -20, -15, -10, -7, -4, -1, 2 dbm available from 50 ohm, one run each, with gain_low low
* and then high; compression_G_K.dat holds gain_low G at level K
.param level=0.02 gain_low=0
vtone emf 0 dc 0 sin(0 {level} 3g 20n)
rsource emf rf_in 50
rload rf_out 0 50

vsupply vdd_ext 0 {vdd}
xbench rf_in rf_out vdd_ext det_out harness gain_from={gain_low} gain_to={gain_low}

.control
foreach gain_low 0 1
  alterparam gain_low=$gain_low
  let index = 0
  foreach level 0.02 0.063246 0.11247 0.2 0.28251 0.39905 0.56368 0.79621
    alterparam level=$level
    reset
    save rf_out emf xbench.xdut.src_bus
    tran 2p 60n 0 4p
    wrdata compression_{$gain_low}_{$&index}.dat v(rf_out) v(emf) v(xbench.xdut.src_bus)
    let index = index + 1
  end
end
.endc
.end
