bias currents with the outputs held at 0.3 v and 0.5 v, after a supply ramp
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
save vsup#branch vo1#branch vo2#branch vo3#branch vo4#branch vo5#branch xdut.x

* a transient from zero, because a failed op would quietly become one anyway
foreach vout 0.3 0.5
  alter vo1 dc = $vout
  alter vo2 dc = $vout
  alter vo3 dc = $vout
  alter vo4 dc = $vout
  alter vo5 dc = $vout
  tran 0.2u 60u uic
  let window = (time ge 50u)
  let share = mean(window)
  let idd_ua = -mean(vsup#branch * window) / share * 1e6
  let i_e1_ua = mean(vo1#branch * window) / share * 1e6
  let i_e2_ua = mean(vo2#branch * window) / share * 1e6
  let i_e3_ua = mean(vo3#branch * window) / share * 1e6
  let i_e4_ua = mean(vo4#branch * window) / share * 1e6
  let i_e5_ua = mean(vo5#branch * window) / share * 1e6
  let x_v = v(xdut.x)[length(time) - 1]
  if $vout eq 0.3
    let i_e1_ua_0v3 = i_e1_ua
    let i_e2_ua_0v3 = i_e2_ua
    let i_e3_ua_0v3 = i_e3_ua
    let i_e4_ua_0v3 = i_e4_ua
    let i_e5_ua_0v3 = i_e5_ua
    let idd_ua_0v3 = idd_ua
    let x_v_0v3 = x_v
    print i_e1_ua_0v3 i_e2_ua_0v3 i_e3_ua_0v3 i_e4_ua_0v3 i_e5_ua_0v3 idd_ua_0v3 x_v_0v3
  else
    let i_e1_ua_0v5 = i_e1_ua
    let i_e2_ua_0v5 = i_e2_ua
    let i_e3_ua_0v5 = i_e3_ua
    let i_e4_ua_0v5 = i_e4_ua
    let i_e5_ua_0v5 = i_e5_ua
    let idd_ua_0v5 = idd_ua
    let x_v_0v5 = x_v
    print i_e1_ua_0v5 i_e2_ua_0v5 i_e3_ua_0v5 i_e4_ua_0v5 i_e5_ua_0v5 idd_ua_0v5 x_v_0v5
  end
end
.endc
.end
