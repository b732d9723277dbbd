bias currents at two output voltages, after a supply ramp
.options method=gear reltol=1e-4

vsup vdd 0 pwl(0 0 10u {vdd})

xdut vdd 0 ibias_e1 ibias_e2 ibias_e3 ibias_e4 ibias_e5 bias

* outputs held at the load voltage
vo1 ibias_e1 0 0.3
vo2 ibias_e2 0 0.3
vo3 ibias_e3 0 0.3
vo4 ibias_e4 0 0.3
vo5 ibias_e5 0 0.3

.control
save vsup#branch vo1#branch vo2#branch vo3#branch vo4#branch vo5#branch xdut.x xdut.y xdut.vp xdut.vn
foreach vout 0.3 0.5
  alter vo1 dc = $vout
  alter vo2 dc = $vout
  alter vo3 dc = $vout
  alter vo4 dc = $vout
  alter vo5 dc = $vout
  tran 0.2u 60u uic
  meas tran idd avg vsup#branch from=50u to=60u
  meas tran i1 avg vo1#branch from=50u to=60u
  meas tran i2 avg vo2#branch from=50u to=60u
  meas tran i3 avg vo3#branch from=50u to=60u
  meas tran i4 avg vo4#branch from=50u to=60u
  meas tran i5 avg vo5#branch from=50u to=60u
  meas tran vx find v(xdut.x) at=60u
  meas tran vy find v(xdut.y) at=60u
  meas tran vp find v(xdut.vp) at=60u
  meas tran vn find v(xdut.vn) at=60u
  let tag = $vout * 10
  echo "output voltage $vout V"
  let i_e1_ua = i1 * 1e6
  let i_e2_ua = i2 * 1e6
  let i_e3_ua = i3 * 1e6
  let i_e4_ua = i4 * 1e6
  let i_e5_ua = i5 * 1e6
  let idd_ua = -idd * 1e6
  let core_ua = idd_ua - i_e1_ua - i_e2_ua - i_e3_ua - i_e4_ua - i_e5_ua
  print i_e1_ua i_e2_ua i_e3_ua i_e4_ua i_e5_ua idd_ua core_ua vx vy vp vn
  destroy all
end
.endc
.end
