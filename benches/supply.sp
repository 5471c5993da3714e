rapello supply transfer

.include harness.sp
.include ../circuits/rapello.sp
.include ../circuits/lna_core.sp

rsource rf_in 0 50
rload rf_out 0 50

* ripple enters ahead of the bond wire
vsupply vdd_ext 0 dc {vdd} ac 1
xbench rf_in rf_out vdd_ext det_out harness

.control
ac dec 100 10meg 3g
let transfer = db(v(rf_out))
meas ac transfer_db max transfer

* frequency of the worst point, found by index
* a missed peak leaves found at -1, and the index error voids the run
let peak = vecmax(transfer)
let found = -1
let index = 0
while index < length(transfer)
  if transfer[index] >= peak
    let found = index
  end
  let index = index + 1
end
let transfer_peak_mhz = real(frequency[found]) / 1e6
print transfer_peak_mhz
.endc
.end
