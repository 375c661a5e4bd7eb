ldo_ctrl modes: power-down, standby, active with RDY/DONE/PG sequences, and a 1 ms supply ramp
* Instance xa runs from {vdd} through a sequence of modes; each checkpoint prints every output as a
* 0/1 figure (1 = above VDD/2) and each mode prints the mean supply current in nA.
* Instance xb sees VDD ramp from 0 to 1.5 V in 1 ms with RDY = 0, EN tied to its VDD, PD = 0:
* ARM and OFF must be 1 at the end, with no supply edge to set them.
.include ../../ip/ldo_ctrl.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.8
.options method=gear reltol=1e-4

* ---- instance A: mode sequence at {vdd} (times in us) -----------------------------------------
* 0-100 power-down (PD = 1, EN = 1, RDY = 0); 100 standby (PD = 0, EN = 0); 110 RDY = 1;
* 150 DONE pulse (standby speed-up ends); 200 active (EN = 1); 300 PG = 1; 400 PG = 0 (dip);
* 500 standby (EN = 0); 600 active again (EN = 1, PG = 0, boost must return); 650 PG = 1;
* 700 power-down (PD = 1), 710 RDY = 0; 800 wake (PD = 0) with RDY = 0; 860 RDY = 1;
* 900 DONE pulse; 950 PG = 1. TRIM = 1010 from 0 to 500 us, 0101 after.
vdda vdda 0 {vdd}
vpd  pd_s  0 pwl(0 {vdd} 100u {vdd} 100.01u 0 700u 0 700.01u {vdd} 800u {vdd} 800.01u 0)
ven  en_s  0 pwl(0 {vdd} 100u {vdd} 100.01u 0 200u 0 200.01u {vdd} 500u {vdd} 500.01u 0
+ 600u 0 600.01u {vdd})
vrdy rdy_s 0 pwl(0 0 110u 0 110.01u {vdd} 710u {vdd} 710.01u 0 860u 0 860.01u {vdd})
vdn  dn_s  0 pwl(0 0 150u 0 150.01u {vdd} 160u {vdd} 160.01u 0 900u 0 900.01u {vdd}
+ 910u {vdd} 910.01u 0)
vpg  pg_s  0 pwl(0 0 300u 0 300.01u {vdd} 400u {vdd} 400.01u 0 650u 0 650.01u {vdd}
+ 700u {vdd} 700.01u 0 950u 0 950.01u {vdd})
vt3  t3_s  0 pwl(0 {vdd} 500u {vdd} 500.01u 0)
vt2  t2_s  0 pwl(0 0 500u 0 500.01u {vdd})
vt1  t1_s  0 pwl(0 {vdd} 500u {vdd} 500.01u 0)
vt0  t0_s  0 pwl(0 0 500u 0 500.01u {vdd})
rpd  pd_s  pd  1k
ren  en_s  en  1k
rrdy rdy_s rdy 1k
rdn  dn_s  dn  1k
rpg  pg_s  pg  1k
rt3  t3_s  tr3 1k
rt2  t2_s  tr2 1k
rt1  t1_s  tr1 1k
rt0  t0_s  tr0 1k
xa vdda 0 en pd tr3 tr2 tr1 tr0 rdy dn pg enr ena off arm boost t3 t2 t1 t0 t3b t2b t1b t0b ldo_ctrl
* output loads: a few gates each, about 50 fF
cenr enr 0 50f
cena ena 0 100f
coff off 0 100f
carm arm 0 50f
cbst boost 0 100f
ct3 t3 0 50f
ct2 t2 0 50f
ct1 t1 0 50f
ct0 t0 0 50f
ct3b t3b 0 50f
ct2b t2b 0 50f
ct1b t1b 0 50f
ct0b t0b 0 50f

* ---- instance B: supply ramp 0 -> 1.5 V in 1 ms, RDY = 0 -----------------------------------------
vddb vddb 0 pwl(0 0 1m 1.5)
renb vddb enb 1k
xb vddb 0 enb 0 0 0 0 0 0 0 0 enrb enab offb armb boostb
+ b3 b2 b1 b0 b3b b2b b1b b0b ldo_ctrl
coffb offb 0 100f
carmb armb 0 50f

.control
set num_threads=1
tran 0.1u 1000u
* checkpoints: name and time (us); levels are v/VDD > 0.5
set cpn = ( pd_ sb_rdy_ sb_done_ act_ act_pg_ act_dip_ sb_ act2_ act2_pg_ pd2_ wake_nordy_ wake_rdy_ wake_done_ wake_pg_ )
set cpt = ( 90 140 190 290 390 490 590 640 690 790 850 890 940 990 )
let k = 1
foreach name $cpn
  let i = 0
  foreach tv $cpt
    let i = i + 1
    if i = k
      let tk = $tv * 1e-6
    end
  end
  foreach sig enr ena off arm boost
    meas tran vv find v($sig) at=$&tk
    let lv = (vv/v(vdda)[0]) gt 0.5
    echo "$name$sig = $&lv"
  end
  let k = k + 1
end
* trim buffers (TRIM = 1010 before 500 us, 0101 after)
foreach sig t3 t2 t1 t0 t3b t2b t1b t0b
  meas tran va find v($sig) at=450u
  meas tran vb find v($sig) at=550u
  let la = (va/v(vdda)[0]) gt 0.5
  let lb = (vb/v(vdda)[0]) gt 0.5
  set s1 = trim1010_
  set s2 = trim0101_
  echo "$s1$sig = $&la"
  echo "$s2$sig = $&lb"
end
* mean supply current of each mode, nA (settled windows)
meas tran ipd  avg i(vdda) from=20u  to=90u
meas tran isb  avg i(vdda) from=170u to=195u
meas tran iact avg i(vdda) from=320u to=390u
let ipd_na = -ipd*1e9
let isb_na = -isb*1e9
let iact_na = -iact*1e9
echo "idd_pd_na = $&ipd_na"
echo "idd_standby_na = $&isb_na"
echo "idd_active_na = $&iact_na"
* supply ramp: levels at the end (VDD = 1.5 V) and the VDD at which ARM and OFF first reach 0.9 VDD
meas tran varm find v(armb) at=999u
meas tran voff find v(offb) at=999u
let ramp_arm = (varm/1.5) gt 0.5
let ramp_off = (voff/1.5) gt 0.5
echo "ramp_arm = $&ramp_arm"
echo "ramp_off = $&ramp_off"
let armrel = v(armb) - 0.9*v(vddb)
let offrel = v(offb) - 0.9*v(vddb)
meas tran tarm when armrel=0 rise=1
meas tran toff when offrel=0 rise=1
let ramp_arm_vdd = 1.5*tarm/1m
let ramp_off_vdd = 1.5*toff/1m
echo "ramp_arm_vdd_v = $&ramp_arm_vdd"
echo "ramp_off_vdd_v = $&ramp_off_vdd"
.endc
.end
