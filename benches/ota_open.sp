ota_open: gain, bandwidth, margin and current of each amplifier with its load

vdd vdd 0 {vdd}
vcm cm 0 {vcm}

* bias, one output per amplifier; spare outputs sink to ground
xbias1 vdd 0 ib_e1_t ib_e1_t1 ib_e1_t4 ib_e2_t1 ib_e3 bias
xbias2 vdd 0 ib_e4_t4 ib_e5 0 0 0 bias

* e1 in t
vss_e1_t s_e1_t 0 0
vin_e1_t i_e1_t 0 {vcm}
xe1_t vdd s_e1_t i_e1_t n_e1_t o_e1_t ib_e1_t ota_e1
vp_e1_t o_e1_t f_e1_t dc 0 ac 0
ip_e1_t 0 f_e1_t dc 0 ac 0
vfb_e1_t f_e1_t n_e1_t 0
xcs_e1_t n_e1_t cm cap_cmim w=22.307u l=22.307u
xcl0_e1_t cm f_e1_t cap_cmim w=22.307u l=22.307u

* e1 in t1
vss_e1_t1 s_e1_t1 0 0
vin_e1_t1 i_e1_t1 0 {vcm}
xe1_t1 vdd s_e1_t1 i_e1_t1 n_e1_t1 o_e1_t1 ib_e1_t1 ota_e1
vp_e1_t1 o_e1_t1 f_e1_t1 dc 0 ac 0
ip_e1_t1 0 f_e1_t1 dc 0 ac 0
xcf_e1_t1 n_e1_t1 f_e1_t1 cap_cmim w=33.323u l=33.323u
vsh_e1_t1 f_e1_t1 r_e1_t1 0
rf_e1_t1 r_e1_t1 n_e1_t1 100meg
xcs_e1_t1 n_e1_t1 cm cap_cmim w=34.556u l=34.556u
xcl0_e1_t1 cm f_e1_t1 cap_cmim w=24.726u l=24.726u

* e1 in t4
vss_e1_t4 s_e1_t4 0 0
vin_e1_t4 i_e1_t4 0 {vcm}
xe1_t4 vdd s_e1_t4 i_e1_t4 n_e1_t4 o_e1_t4 ib_e1_t4 ota_e1
vp_e1_t4 o_e1_t4 f_e1_t4 dc 0 ac 0
ip_e1_t4 0 f_e1_t4 dc 0 ac 0
xcf_e1_t4 n_e1_t4 f_e1_t4 cap_cmim w=67.723u l=67.723u
vsh_e1_t4 f_e1_t4 r_e1_t4 0
rf_e1_t4 r_e1_t4 n_e1_t4 100meg
xcs_e1_t4 n_e1_t4 cm cap_cmim w=34.556u l=34.556u
xcl0_e1_t4 cm f_e1_t4 cap_cmim w=63.928u l=63.928u
xcl1_e1_t4 cm f_e1_t4 cap_cmim w=22.307u l=22.307u

* e2 in t1
vss_e2_t1 s_e2_t1 0 0
vin_e2_t1 i_e2_t1 0 {vcm}
xe2_t1 vdd s_e2_t1 i_e2_t1 n_e2_t1 o_e2_t1 ib_e2_t1 0 vdd vdd 0 ota_e2
vp_e2_t1 o_e2_t1 f_e2_t1 dc 0 ac 0
ip_e2_t1 0 f_e2_t1 dc 0 ac 0
xcf_e2_t1 n_e2_t1 f_e2_t1 cap_cmim w=22.307u l=22.307u
vsh_e2_t1 f_e2_t1 r_e2_t1 0
rf_e2_t1 r_e2_t1 n_e2_t1 100meg
xcs_e2_t1 n_e2_t1 cm cap_cmim w=24.726u l=24.726u
xcl0_e2_t1 cm f_e2_t1 cap_cmim w=105.36u l=105.36u

* e3
vss_e3 s_e3 0 0
vin_e3 i_e3 0 {vcm}
xe3 vdd s_e3 i_e3 n_e3 o_e3 ib_e3 ota_e3
vp_e3 o_e3 f_e3 dc 0 ac 0
ip_e3 0 f_e3 dc 0 ac 0
xcf_e3 n_e3 f_e3 cap_cmim w=22.307u l=22.307u
vsh_e3 f_e3 r_e3 0
rf_e3 r_e3 n_e3 100meg
xcs_e3 n_e3 cm cap_cmim w=22.307u l=22.307u
xcl0_e3 cm f_e3 cap_cmim w=22.307u l=22.307u

* e4 in t4
vss_e4_t4 s_e4_t4 0 0
vin_e4_t4 i_e4_t4 0 {vcm}
xe4_t4 vdd s_e4_t4 i_e4_t4 n_e4_t4 o_e4_t4 ib_e4_t4 ota_e4
vp_e4_t4 o_e4_t4 f_e4_t4 dc 0 ac 0
ip_e4_t4 0 f_e4_t4 dc 0 ac 0
xcf_e4_t4 n_e4_t4 f_e4_t4 cap_cmim w=40.772u l=40.772u
vsh_e4_t4 f_e4_t4 r_e4_t4 0
rf_e4_t4 r_e4_t4 n_e4_t4 100meg
xcs_e4_t4 n_e4_t4 cm cap_cmim w=40.772u l=40.772u
xcl0_e4_t4 cm f_e4_t4 cap_cmim w=34.556u l=34.556u

* e5
vss_e5 s_e5 0 0
vin_e5 i_e5 0 {vcm}
xe5 vdd s_e5 i_e5 n_e5 o_e5 ib_e5 ota_e5
vp_e5 o_e5 f_e5 dc 0 ac 0
ip_e5 0 f_e5 dc 0 ac 0
vfb_e5 f_e5 n_e5 0
xcl0_e5 cm f_e5 cap_cmim w=57.682u l=57.682u

.options method=gear reltol=1e-4

.control
save v(o_e1_t) v(f_e1_t) v(n_e1_t) i(vp_e1_t) v(o_e1_t1) v(f_e1_t1) v(n_e1_t1) i(vp_e1_t1) v(o_e1_t4) v(f_e1_t4) v(n_e1_t4) i(vp_e1_t4) v(o_e2_t1) v(f_e2_t1) v(n_e2_t1) i(vp_e2_t1) v(o_e3) v(f_e3) v(n_e3) i(vp_e3) v(o_e4_t4) v(f_e4_t4) v(n_e4_t4) i(vp_e4_t4) v(o_e5) v(f_e5) v(n_e5) i(vp_e5)
save v(cm) i(vss_e1_t) i(vss_e1_t1) i(vss_e1_t4) i(vss_e2_t1) i(vss_e3) i(vss_e4_t4) i(vss_e5)
op
let idd_ua_e1 = i(vss_e1_t4)*1e6
print idd_ua_e1
let idd_ua_e2 = i(vss_e2_t1)*1e6
print idd_ua_e2
let idd_ua_e3 = i(vss_e3)*1e6
print idd_ua_e3
let idd_ua_e4 = i(vss_e4_t4)*1e6
print idd_ua_e4
let idd_ua_e5 = i(vss_e5)*1e6
print idd_ua_e5
let vcmdc = v(cm)
let vos_uv_e1 = (v(o_e1_t) - vcmdc)*1e6
print vos_uv_e1
set vcm_dc = "$&vcmdc"

* open-loop gain at the output levels; inputs stay at vcm
* vectors live in their own plot, so the running minimum is kept in a variable
foreach k e1_t4 e2_t1 e3 e4_t4
  set gain_low = 1000
  foreach level -0.3 0.3 0
    alter vsh_$k dc = $level
    alter vp_$k acmag=1
    ac dec 20 1 1g
    alter vp_$k acmag=0
    let gain = db(-v(o_$k)/v(n_$k))
    let gain_dc = gain[0]
    let gainmin = $gain_low
    if gain_dc < gainmin
      set gain_low = "$&gain_dc"
    end
  end
  set gain_$k = "$gain_low"
end

* the follower's input moves with its output
set gain_low = 1000
foreach level -0.3 0.3 0
  let level = $vcm_dc + $level
  alter vin_e5 dc = $&level
  alter vp_e5 acmag=1
  ac dec 20 1 1g
  alter vp_e5 acmag=0
  let gain = db(-v(o_e5)/v(n_e5))
  let gain_dc = gain[0]
  let gainmin = $gain_low
  if gain_dc < gainmin
    set gain_low = "$&gain_dc"
  end
end
set gain_e5 = "$gain_low"

foreach k e1_t e1_t1 e1_t4 e2_t1 e3 e4_t4 e5
  * voltage injection
  alter vp_$k acmag=1
  ac dec 20 1 1g
  alter vp_$k acmag=0
  let tv = -v(o_$k)/v(f_$k)
  let av = -v(o_$k)/v(n_$k)
  set vplot = $curplot

  * current injection
  alter ip_$k acmag=1
  ac dec 20 1 1g
  alter ip_$k acmag=0
  let iv = i(vp_$k)
  let ti = -iv/(1+iv)
  let tv = {$vplot}.tv
  let tl = (tv*ti - 1)/(tv + ti + 2)
  let mag = db(tl)
  let ph = 180/pi*cph(tl)
  let amag = db({$vplot}.av)
  let f = real(frequency)

  * least margin over every unity crossing; gbw as gain times frequency at 100 khz
  let n = length(mag)
  let i = 1
  let crossings = 0
  let pmin = 1000
  let gbw = 0
  while i < n
    if mag[i-1]*mag[i] <= 0
      let frac = mag[i-1]/(mag[i-1] - mag[i])
      let pm = 180 + ph[i-1] + frac*(ph[i] - ph[i-1])
      if pm < pmin
        let pmin = pm
      end
      let crossings = crossings + 1
    end
    if f[i-1] < 1e5
      if f[i] >= 1e5
        let gbw = f[i]*10^(amag[i]/20)
      end
    end
    let i = i + 1
  end
  if crossings > 0
    set pm_$k = "$&pmin"
  end
  set gbw_$k = "$&gbw"
end

let dc_gain_db_e1 = $gain_e1_t4
let gbw_mhz_e1 = $gbw_e1_t4/1e6
print dc_gain_db_e1 gbw_mhz_e1
if $?pm_e1_t
  let pm_deg_e1_t = $pm_e1_t
  print pm_deg_e1_t
end
if $?pm_e1_t1
  let pm_deg_e1_t1 = $pm_e1_t1
  print pm_deg_e1_t1
end
if $?pm_e1_t4
  let pm_deg_e1_t4 = $pm_e1_t4
  print pm_deg_e1_t4
end
let dc_gain_db_e2 = $gain_e2_t1
let gbw_mhz_e2 = $gbw_e2_t1/1e6
print dc_gain_db_e2 gbw_mhz_e2
if $?pm_e2_t1
  let pm_deg_e2_t1 = $pm_e2_t1
  print pm_deg_e2_t1
end
let dc_gain_db_e3 = $gain_e3
let gbw_mhz_e3 = $gbw_e3/1e6
print dc_gain_db_e3 gbw_mhz_e3
if $?pm_e3
  let pm_deg_e3 = $pm_e3
  print pm_deg_e3
end
let dc_gain_db_e4 = $gain_e4_t4
let gbw_mhz_e4 = $gbw_e4_t4/1e6
print dc_gain_db_e4 gbw_mhz_e4
if $?pm_e4_t4
  let pm_deg_e4_t4 = $pm_e4_t4
  print pm_deg_e4_t4
end
let dc_gain_db_e5 = $gain_e5
let gbw_mhz_e5 = $gbw_e5/1e6
print dc_gain_db_e5 gbw_mhz_e5
if $?pm_e5
  let pm_deg_e5 = $pm_e5
  print pm_deg_e5
end
.endc

.end
