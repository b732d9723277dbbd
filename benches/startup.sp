bias start-up from a 10 us supply ramp, every output loaded by its ota
.options method=gear reltol=1e-4

* separate ramps for the bias cell and the otas, so the bias current is seen alone
vramp ramp 0 pwl(0 0 10u {vdd})
rsource ramp vdd 10
vramp_ota ramp_ota 0 pwl(0 0 10u {vdd})
rsource_ota ramp_ota vdd_ota 10

xdut vdd 0 ibias_e1 ibias_e2 ibias_e3 ibias_e4 ibias_e5 bias

* loads
vin cm 0 {vcm}
xe1 vdd_ota 0 cm cm out1 ibias_e1 ota_e1
xe2 vdd_ota 0 cm cm out2 ibias_e2 0 vdd_ota vdd_ota 0 ota_e2
xe3 vdd_ota 0 cm cm out3 ibias_e3 ota_e3
xe4 vdd_ota 0 cm cm out4 ibias_e4 ota_e4
xe5 vdd_ota 0 cm cm out5 ibias_e5 ota_e5

.control
save vdd vramp#branch
tran 10n 60u 0 20n uic

let supply = v(vdd)
let ibias = -vramp#branch
meas tran vfinal avg supply from=55u to=60u
meas tran ifinal avg ibias from=55u to=60u
meas tran t90 when supply=0.9*vfinal rise=1

* last sample outside the 2% band, counted from the 90% point
let outside = abs(ibias - ifinal) gt 0.02 * ifinal
let late = time ge t90
let tlast = vecmax(outside * late * time)

* a reference that never started prints no figure
if ifinal gt 2u
  if tlast gt t90
    let start_us = (tlast - t90) * 1e6
  else
    let start_us = 0
  end
  let idd_ua = ifinal * 1e6
  print start_us idd_ua
else
  echo "reference did not start"
end
.endc
.end
