amps: loop phase margin of e2, e3, e4 in each phase configuration and of the e5 follower; e2 also with its extra compensation

vdd vdd 0 {vdd}
vcm cm 0 {vcm}

* bias, one output per amplifier
xbias1 vdd 0 ib_e2_t1 ib_e2_t2 ib_e2_t3 ib_e2_t4 ib_e4_t1 bias
xbias2 vdd 0 ib_e4_t2 ib_e4_t3 ib_e4_t4 ib_e3 ib_e5 bias
xbias3 vdd 0 ib_e2_t1c ib_e2_t2c ib_e2_t3c ib_e2_t4c 0 bias

* e2 in t1
vss_e2_t1 s_e2_t1 0 0
xe2_t1 vdd s_e2_t1 cm n_e2_t1 o_e2_t1 ib_e2_t1 0 vdd vdd 0 ota_e2
vp_e2_t1 o_e2_t1 f_e2_t1 dc 0 ac 0
ip_e2_t1 0 f_e2_t1 dc 0 ac 0
xcf_e2_t1 n_e2_t1 f_e2_t1 cap_cmim w=22.307u l=22.307u
rf_e2_t1 n_e2_t1 f_e2_t1 100meg
xcs_e2_t1 n_e2_t1 cm cap_cmim w=24.726u l=24.726u
xcl_e2_t1 cm f_e2_t1 cap_cmim w=105.36u l=105.36u

* e2 in t2
vss_e2_t2 s_e2_t2 0 0
xe2_t2 vdd s_e2_t2 cm n_e2_t2 o_e2_t2 ib_e2_t2 0 vdd vdd 0 ota_e2
vp_e2_t2 o_e2_t2 f_e2_t2 dc 0 ac 0
ip_e2_t2 0 f_e2_t2 dc 0 ac 0
xcf_e2_t2 n_e2_t2 f_e2_t2 cap_cmim w=22.307u l=22.307u
rf_e2_t2 n_e2_t2 f_e2_t2 100meg
xcs_e2_t2 n_e2_t2 cm cap_cmim w=46.962u l=46.962u
xcl_e2_t2 cm f_e2_t2 cap_cmim w=55.503u l=55.503u

* e2 in t3
vss_e2_t3 s_e2_t3 0 0
xe2_t3 vdd s_e2_t3 cm n_e2_t3 o_e2_t3 ib_e2_t3 0 vdd vdd 0 ota_e2
vp_e2_t3 o_e2_t3 f_e2_t3 dc 0 ac 0
ip_e2_t3 0 f_e2_t3 dc 0 ac 0
xcf_e2_t3 n_e2_t3 f_e2_t3 cap_cmim w=22.307u l=22.307u
rf_e2_t3 n_e2_t3 f_e2_t3 100meg
xcs_e2_t3 n_e2_t3 cm cap_cmim w=58.533u l=58.533u
xcl_e2_t3 cm f_e2_t3 cap_cmim w=44.532u l=44.532u

* e2 in t4
vss_e2_t4 s_e2_t4 0 0
xe2_t4 vdd s_e2_t4 cm n_e2_t4 o_e2_t4 ib_e2_t4 0 vdd vdd 0 ota_e2
vp_e2_t4 o_e2_t4 f_e2_t4 dc 0 ac 0
ip_e2_t4 0 f_e2_t4 dc 0 ac 0
xcf_e2_t4 n_e2_t4 f_e2_t4 cap_cmim w=22.307u l=22.307u
rf_e2_t4 n_e2_t4 f_e2_t4 100meg
xcs_e2_t4 n_e2_t4 cm cap_cmim w=63.928u l=63.928u
xcl_e2_t4 cm f_e2_t4 cap_cmim w=40.772u l=40.772u

* e2 in the last tick of t1
vss_e2_t1c s_e2_t1c 0 0
xe2_t1c vdd s_e2_t1c cm n_e2_t1c o_e2_t1c ib_e2_t1c vdd 0 0 vdd ota_e2
vp_e2_t1c o_e2_t1c f_e2_t1c dc 0 ac 0
ip_e2_t1c 0 f_e2_t1c dc 0 ac 0
xcf_e2_t1c n_e2_t1c f_e2_t1c cap_cmim w=22.307u l=22.307u
rf_e2_t1c n_e2_t1c f_e2_t1c 100meg
xcs_e2_t1c n_e2_t1c cm cap_cmim w=24.726u l=24.726u
xcl_e2_t1c cm f_e2_t1c cap_cmim w=105.36u l=105.36u

* e2 in the last tick of t2
vss_e2_t2c s_e2_t2c 0 0
xe2_t2c vdd s_e2_t2c cm n_e2_t2c o_e2_t2c ib_e2_t2c vdd 0 0 vdd ota_e2
vp_e2_t2c o_e2_t2c f_e2_t2c dc 0 ac 0
ip_e2_t2c 0 f_e2_t2c dc 0 ac 0
xcf_e2_t2c n_e2_t2c f_e2_t2c cap_cmim w=22.307u l=22.307u
rf_e2_t2c n_e2_t2c f_e2_t2c 100meg
xcs_e2_t2c n_e2_t2c cm cap_cmim w=46.962u l=46.962u
xcl_e2_t2c cm f_e2_t2c cap_cmim w=55.503u l=55.503u

* e2 in the last tick of t3
vss_e2_t3c s_e2_t3c 0 0
xe2_t3c vdd s_e2_t3c cm n_e2_t3c o_e2_t3c ib_e2_t3c vdd 0 0 vdd ota_e2
vp_e2_t3c o_e2_t3c f_e2_t3c dc 0 ac 0
ip_e2_t3c 0 f_e2_t3c dc 0 ac 0
xcf_e2_t3c n_e2_t3c f_e2_t3c cap_cmim w=22.307u l=22.307u
rf_e2_t3c n_e2_t3c f_e2_t3c 100meg
xcs_e2_t3c n_e2_t3c cm cap_cmim w=58.533u l=58.533u
xcl_e2_t3c cm f_e2_t3c cap_cmim w=44.532u l=44.532u

* e2 in the last tick of t4
vss_e2_t4c s_e2_t4c 0 0
xe2_t4c vdd s_e2_t4c cm n_e2_t4c o_e2_t4c ib_e2_t4c vdd 0 0 vdd ota_e2
vp_e2_t4c o_e2_t4c f_e2_t4c dc 0 ac 0
ip_e2_t4c 0 f_e2_t4c dc 0 ac 0
xcf_e2_t4c n_e2_t4c f_e2_t4c cap_cmim w=22.307u l=22.307u
rf_e2_t4c n_e2_t4c f_e2_t4c 100meg
xcs_e2_t4c n_e2_t4c cm cap_cmim w=63.928u l=63.928u
xcl_e2_t4c cm f_e2_t4c cap_cmim w=40.772u l=40.772u

* e4 in t1
vss_e4_t1 s_e4_t1 0 0
xe4_t1 vdd s_e4_t1 cm n_e4_t1 o_e4_t1 ib_e4_t1 ota_e4
vp_e4_t1 o_e4_t1 f_e4_t1 dc 0 ac 0
ip_e4_t1 0 f_e4_t1 dc 0 ac 0
xcf_e4_t1 n_e4_t1 f_e4_t1 cap_cmim w=40.772u l=40.772u
rf_e4_t1 n_e4_t1 f_e4_t1 100meg
xcs_e4_t1 n_e4_t1 cm cap_cmim w=105.36u l=105.36u
xcl_e4_t1 cm f_e4_t1 cap_cmim w=34.556u l=34.556u

* e4 in t2
vss_e4_t2 s_e4_t2 0 0
xe4_t2 vdd s_e4_t2 cm n_e4_t2 o_e4_t2 ib_e4_t2 ota_e4
vp_e4_t2 o_e4_t2 f_e4_t2 dc 0 ac 0
ip_e4_t2 0 f_e4_t2 dc 0 ac 0
xcf_e4_t2 n_e4_t2 f_e4_t2 cap_cmim w=40.772u l=40.772u
rf_e4_t2 n_e4_t2 f_e4_t2 100meg
xcs_e4_t2 n_e4_t2 cm cap_cmim w=55.503u l=55.503u
xcl_e4_t2 cm f_e4_t2 cap_cmim w=34.556u l=34.556u

* e4 in t3
vss_e4_t3 s_e4_t3 0 0
xe4_t3 vdd s_e4_t3 cm n_e4_t3 o_e4_t3 ib_e4_t3 ota_e4
vp_e4_t3 o_e4_t3 f_e4_t3 dc 0 ac 0
ip_e4_t3 0 f_e4_t3 dc 0 ac 0
xcf_e4_t3 n_e4_t3 f_e4_t3 cap_cmim w=40.772u l=40.772u
rf_e4_t3 n_e4_t3 f_e4_t3 100meg
xcs_e4_t3 n_e4_t3 cm cap_cmim w=44.532u l=44.532u
xcl_e4_t3 cm f_e4_t3 cap_cmim w=34.556u l=34.556u

* e4 in t4
vss_e4_t4 s_e4_t4 0 0
xe4_t4 vdd s_e4_t4 cm n_e4_t4 o_e4_t4 ib_e4_t4 ota_e4
vp_e4_t4 o_e4_t4 f_e4_t4 dc 0 ac 0
ip_e4_t4 0 f_e4_t4 dc 0 ac 0
xcf_e4_t4 n_e4_t4 f_e4_t4 cap_cmim w=40.772u l=40.772u
rf_e4_t4 n_e4_t4 f_e4_t4 100meg
xcs_e4_t4 n_e4_t4 cm cap_cmim w=40.772u l=40.772u
xcl_e4_t4 cm f_e4_t4 cap_cmim w=34.556u l=34.556u

* e3 in t4
vss_e3 s_e3 0 0
xe3 vdd s_e3 cm n_e3 o_e3 ib_e3 ota_e3
vp_e3 o_e3 f_e3 dc 0 ac 0
ip_e3 0 f_e3 dc 0 ac 0
xcf_e3 n_e3 f_e3 cap_cmim w=22.307u l=22.307u
rf_e3 n_e3 f_e3 100meg
xcs_e3 n_e3 cm cap_cmim w=22.307u l=22.307u
xhold_e3 f_e3 h_e3 vdd 0 vdd 0 th

* e5 follower
vss_e5 s_e5 0 0
xe5 vdd s_e5 cm n_e5 o_e5 ib_e5 ota_e5
vp_e5 o_e5 f_e5 dc 0 ac 0
ip_e5 0 f_e5 dc 0 ac 0
xcl_e5 cm f_e5 cap_cmim w=57.682u l=57.682u
vfb_e5 f_e5 n_e5 0

.options method=gear reltol=1e-4

.control
save v(o_e2_t1c) v(f_e2_t1c) i(vp_e2_t1c) v(o_e2_t2c) v(f_e2_t2c) i(vp_e2_t2c) v(o_e2_t3c) v(f_e2_t3c) i(vp_e2_t3c) v(o_e2_t4c) v(f_e2_t4c) i(vp_e2_t4c) v(o_e2_t1) v(f_e2_t1) i(vp_e2_t1) v(o_e2_t2) v(f_e2_t2) i(vp_e2_t2) v(o_e2_t3) v(f_e2_t3) i(vp_e2_t3) v(o_e2_t4) v(f_e2_t4) i(vp_e2_t4) v(o_e4_t1) v(f_e4_t1) i(vp_e4_t1) v(o_e4_t2) v(f_e4_t2) i(vp_e4_t2) v(o_e4_t3) v(f_e4_t3) i(vp_e4_t3) v(o_e4_t4) v(f_e4_t4) i(vp_e4_t4) v(o_e3) v(f_e3) i(vp_e3) v(o_e5) v(f_e5) i(vp_e5)
save v(n_e2_t1c) v(n_e2_t2c) v(n_e2_t3c) v(n_e2_t4c) v(n_e2_t1) v(n_e2_t2) v(n_e2_t3) v(n_e2_t4) v(n_e4_t1) v(n_e4_t2) v(n_e4_t3) v(n_e4_t4) v(n_e3) v(n_e5) i(vss_e2_t1) i(vss_e2_t2) i(vss_e2_t3) i(vss_e2_t4) i(vss_e4_t1) i(vss_e4_t2) i(vss_e4_t3) i(vss_e4_t4) i(vss_e3) i(vss_e5)
op
let idd_ua_e2 = i(vss_e2_t1)*1e6
print idd_ua_e2
let idd_ua_e3 = i(vss_e3)*1e6
print idd_ua_e3
let idd_ua_e4 = i(vss_e4_t1)*1e6
print idd_ua_e4
let idd_ua_e5 = i(vss_e5)*1e6
print idd_ua_e5

foreach k e2_t1 e2_t2 e2_t3 e2_t4 e2_t1c e2_t2c e2_t3c e2_t4c e4_t1 e4_t2 e4_t3 e4_t4 e3 e5
  * voltage injection
  alter vp_$k acmag=1
  ac dec 20 1 1g
  let tv = -v(o_$k)/v(f_$k)
  let av = -v(o_$k)/v(n_$k)
  set vplot = $curplot
  alter vp_$k acmag=0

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

  * every unity crossing of the loop gain, least margin
  let n = length(mag)
  let i = 1
  let crossings = 0
  let pmin = 1000
  let fmin = 0
  let ugf = 0
  let gbw = 0
  while i < n
    if mag[i-1]*mag[i] <= 0
      let frac = mag[i-1]/(mag[i-1] - mag[i])
      let pm = 180 + ph[i-1] + frac*(ph[i] - ph[i-1])
      if pm < pmin
        let pmin = pm
        let fmin = f[i-1]*(f[i]/f[i-1])^frac
      end
      let crossings = crossings + 1
    end
    if amag[i-1] >= 0
      if amag[i] < 0
        let frac = amag[i-1]/(amag[i-1] - amag[i])
        let ugf = f[i-1]*(f[i]/f[i-1])^frac
      end
    end
    if f[i-1] < 1e5
      if f[i] >= 1e5
        let gbw = f[i]*10^(amag[i]/20)
      end
    end
    let i = i + 1
  end
  if crossings > 0
    let pm_deg = pmin
    let pm_$k = pmin
    let fc_mhz_$k = fmin/1e6
    print pm_deg pm_$k fc_mhz_$k
  end
  if ugf > 0
    set ugf_$k = "$&ugf"
  end
  set gbw_$k = "$&gbw"
end

* open-loop gain of each amplifier with its load in the heaviest phase
let gbw_mhz_e2 = $gbw_e2_t1/1e6
print gbw_mhz_e2
if $?ugf_e2_t1
  let ugf_mhz_e2 = $ugf_e2_t1/1e6
  print ugf_mhz_e2
end
let gbw_mhz_e2_comp = $gbw_e2_t1c/1e6
print gbw_mhz_e2_comp
let gbw_mhz_e3 = $gbw_e3/1e6
print gbw_mhz_e3
if $?ugf_e3
  let ugf_mhz_e3 = $ugf_e3/1e6
  print ugf_mhz_e3
end
let gbw_mhz_e4 = $gbw_e4_t1/1e6
print gbw_mhz_e4
if $?ugf_e4_t1
  let ugf_mhz_e4 = $ugf_e4_t1/1e6
  print ugf_mhz_e4
end
let gbw_mhz_e5 = $gbw_e5/1e6
print gbw_mhz_e5
if $?ugf_e5
  let ugf_mhz_e5 = $ugf_e5/1e6
  print ugf_mhz_e5
end
.endc

.end
