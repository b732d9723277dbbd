bias start-up from a 10 us supply ramp
.options method=gear reltol=1e-4

* supply ramp with a little source resistance
vramp ramp 0 pwl(0 0 10u {vdd})
rsource ramp vdd 10

xdut vdd 0 iprobe ibias_e2 ibias_e3 ibias_e4 ibias_e5 bias

* ammeter on e1, then an ota-like input diode on every output
vprobe iprobe ibias_e1 0
xload1 ibias_e1 ibias_e1 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload2 ibias_e2 ibias_e2 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload3 ibias_e3 ibias_e3 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload4 ibias_e4 ibias_e4 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload5 ibias_e5 ibias_e5 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

.control
save vdd vprobe#branch
tran 10n 60u 0 20n uic

let supply = v(vdd)
let iout = vprobe#branch
meas tran vfinal avg supply from=55u to=60u
meas tran ifinal avg iout from=55u to=60u
meas tran t90 when supply=0.9*vfinal rise=1

* last sample outside the 2% band, counted from the 90% point
let outside = abs(iout - ifinal) gt 0.02 * ifinal
let late = time ge t90
let tlast = vecmax(outside * late * time)

* a reference that never started prints no figure
if ifinal gt 0.2u
  if tlast gt t90
    let start_us = (tlast - t90) * 1e6
  else
    let start_us = 0
  end
  let ifinal_ua = ifinal * 1e6
  print start_us ifinal_ua
else
  echo "reference did not start"
end
.endc
.end
