stability of both integrator OTAs, integrating and reset phases
.include ../build/xschem/wavstep_ota.spice
.include ../build/xschem/wavstep_ota2.spice

* SUPPLIES AND CLOCKS
* The integrating phase held as DC: PHI2 high, PHI1 low.
vdda vdda 0 {vdd}
vmid vcm0 0 {vdd/2}
vphi1 phi1 0 0
vphi1b phi1b 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2b phi2b 0 0

* INTEGRATOR NETWORKS
* Each copy has its own VCM resistor and bias sink, so the copies share only ideal sources.
* A huge inductor from each summing node to VCM gives it the DC level that reset leaves.
* Unity DC feedback instead has a second solution with inputs and outputs at ground, where the pair is off.
* The SC CMFB capacitors carry no DC charge in steady state (both refresh plates go to VCM),
* so VC is tied at DC to the output common mode through a huge inductor.
* Output loads are the integrators' wire estimates plus the junctions of the switches that are off.
* The reset copies close both switches of RESET2: the feedback switch across Ci and the start-up
* clear switch from the summing node to VCM, so the OTA sees a divider rather than unity feedback.

.subckt int1_integ oap oan obp obn sp sn vdda phi1 phi1b phi2 phi2b vcm0
rcm vcm0 vcm 100
ibias ibias 0 10u
xota sp sn oap oan vcm ibias phi1 phi1b phi2 phi2b vdda 0 wavstep_ota
xcip obp sn cap_cmim w=51.6u l=51.6u m=1
xcin obn sp cap_cmim w=51.6u l=51.6u m=1
xcsp sp vcm0 cap_cmim w=36.5u l=36.5u m=1
xcsn sn vcm0 cap_cmim w=36.5u l=36.5u m=1
xcdp sp vcm0 cap_cmim w=36.5u l=36.5u m=1
xcdn sn vcm0 cap_cmim w=36.5u l=36.5u m=1
xcpp sp 0 cparasitic C=300f
xcpn sn 0 cparasitic C=300f
xcop obp 0 cparasitic C=460f
xcon obn 0 cparasitic C=460f
lfp sp vcm0 1e9
lfn sn vcm0 1e9
bvc vcx 0 v=(v(oap)+v(oan))/2
lvc vcx xota.vc 1e12
.ends

.subckt int1_reset oap oan obp obn vdda phi1 phi1b phi2 phi2b vcm0
rcm vcm0 vcm 100
ibias ibias 0 10u
xota sp sn oap oan vcm ibias phi1 phi1b phi2 phi2b vdda 0 wavstep_ota
xcip obp sn cap_cmim w=51.6u l=51.6u m=1
xcin obn sp cap_cmim w=51.6u l=51.6u m=1
* feedback and clear switches as in wavstep_int1
xrnp obp vdda sn 0 sg13_lv_nmos w=20u l=0.3u ng=1 m=1
xrpp obp 0 sn vdda sg13_lv_pmos w=40u l=0.3u ng=1 m=1
xrnn obn vdda sp 0 sg13_lv_nmos w=20u l=0.3u ng=1 m=1
xrpn obn 0 sp vdda sg13_lv_pmos w=40u l=0.3u ng=1 m=1
xclearnp sn vdda vcm 0 sg13_lv_nmos w=4u l=0.3u ng=1 m=1
xclearpp sn 0 vcm vdda sg13_lv_pmos w=8u l=0.3u ng=1 m=1
xclearnn sp vdda vcm 0 sg13_lv_nmos w=4u l=0.3u ng=1 m=1
xclearpn sp 0 vcm vdda sg13_lv_pmos w=8u l=0.3u ng=1 m=1
xcpp sp 0 cparasitic C=300f
xcpn sn 0 cparasitic C=300f
xcop obp 0 cparasitic C=460f
xcon obn 0 cparasitic C=460f
lfp sp vcm0 1e9
lfn sn vcm0 1e9
bvc vcx 0 v=(v(oap)+v(oan))/2
lvc vcx xota.vc 1e12
.ends

.subckt int2_integ oap oan obp obn sp sn vdda phi1 phi1b phi2 phi2b vcm0
rcm vcm0 vcm 100
ibias ibias 0 10u
xota sp sn oap oan vcm ibias phi1 phi1b phi2 phi2b vdda 0 wavstep_ota2
xcip obp sn cap_cmim w=18.2u l=18.2u m=1
xcin obn sp cap_cmim w=18.2u l=18.2u m=1
xcsp sp vcm0 cap_cmim w=18.2u l=18.2u m=1
xcsn sn vcm0 cap_cmim w=18.2u l=18.2u m=1
xcdp sp vcm0 cap_cmim w=18.2u l=18.2u m=1
xcdn sn vcm0 cap_cmim w=18.2u l=18.2u m=1
xcpp sp 0 cparasitic C=100f
xcpn sn 0 cparasitic C=100f
* seven comparator inputs and the flash wiring
xcop obp 0 cparasitic C=200f
xcon obn 0 cparasitic C=200f
lfp sp vcm0 1e9
lfn sn vcm0 1e9
bvc vcx 0 v=(v(oap)+v(oan))/2
lvc vcx xota.vc 1e12
.ends

.subckt int2_reset oap oan obp obn vdda phi1 phi1b phi2 phi2b vcm0
rcm vcm0 vcm 100
ibias ibias 0 10u
xota sp sn oap oan vcm ibias phi1 phi1b phi2 phi2b vdda 0 wavstep_ota2
xcip obp sn cap_cmim w=18.2u l=18.2u m=1
xcin obn sp cap_cmim w=18.2u l=18.2u m=1
* feedback and clear switches as in wavstep_int2
xrnp obp vdda sn 0 sg13_lv_nmos w=2u l=0.3u ng=1 m=1
xrpp obp 0 sn vdda sg13_lv_pmos w=4u l=0.3u ng=1 m=1
xrnn obn vdda sp 0 sg13_lv_nmos w=2u l=0.3u ng=1 m=1
xrpn obn 0 sp vdda sg13_lv_pmos w=4u l=0.3u ng=1 m=1
xclearnp sn vdda vcm 0 sg13_lv_nmos w=2u l=0.3u ng=1 m=1
xclearpp sn 0 vcm vdda sg13_lv_pmos w=4u l=0.3u ng=1 m=1
xclearnn sp vdda vcm 0 sg13_lv_nmos w=2u l=0.3u ng=1 m=1
xclearpn sp 0 vcm vdda sg13_lv_pmos w=4u l=0.3u ng=1 m=1
xcpp sp 0 cparasitic C=100f
xcpn sn 0 cparasitic C=100f
xcop obp 0 cparasitic C=200f
xcon obn 0 cparasitic C=200f
lfp sp vcm0 1e9
lfn sn vcm0 1e9
bvc vcx 0 v=(v(oap)+v(oan))/2
lvc vcx xota.vc 1e12
.ends

* DIFFERENTIAL LOOPS
* Tian's method at the OTA outputs: copy a takes the series voltage, copy b the shunt current.

xa1 a1ap a1an a1bp a1bn a1sp a1sn vdda phi1 phi1b phi2 phi2b vcm0 int1_integ
va1p a1bp a1ap dc 0 ac 1
va1n a1bn a1an dc 0 ac 1 180
xb1 b1ap b1an b1bp b1bn b1sp b1sn vdda phi1 phi1b phi2 phi2b vcm0 int1_integ
vb1p b1bp b1ap dc 0
vb1n b1bn b1an dc 0
ib1p 0 b1bp dc 0 ac 1
ib1n 0 b1bn dc 0 ac 1 180

xa2 a2ap a2an a2bp a2bn a2sp a2sn vdda phi1 phi1b phi2 phi2b vcm0 int2_integ
va2p a2bp a2ap dc 0 ac 1
va2n a2bn a2an dc 0 ac 1 180
xb2 b2ap b2an b2bp b2bn b2sp b2sn vdda phi1 phi1b phi2 phi2b vcm0 int2_integ
vb2p b2bp b2ap dc 0
vb2n b2bn b2an dc 0
ib2p 0 b2bp dc 0 ac 1
ib2n 0 b2bn dc 0 ac 1 180

xra1 ra1ap ra1an ra1bp ra1bn vdda phi1 phi1b phi2 phi2b vcm0 int1_reset
vra1p ra1bp ra1ap dc 0 ac 1
vra1n ra1bn ra1an dc 0 ac 1 180
xrb1 rb1ap rb1an rb1bp rb1bn vdda phi1 phi1b phi2 phi2b vcm0 int1_reset
vrb1p rb1bp rb1ap dc 0
vrb1n rb1bn rb1an dc 0
irb1p 0 rb1bp dc 0 ac 1
irb1n 0 rb1bn dc 0 ac 1 180

xra2 ra2ap ra2an ra2bp ra2bn vdda phi1 phi1b phi2 phi2b vcm0 int2_reset
vra2p ra2bp ra2ap dc 0 ac 1
vra2n ra2bn ra2an dc 0 ac 1 180
xrb2 rb2ap rb2an rb2bp rb2bn vdda phi1 phi1b phi2 phi2b vcm0 int2_reset
vrb2p rb2bp rb2ap dc 0
vrb2n rb2bn rb2an dc 0
irb2p 0 rb2bp dc 0 ac 1
irb2n 0 rb2bn dc 0 ac 1 180

* COMMON-MODE LOOPS
* VC only drives the gate of the CMFB pair, so the loop is broken there: copy f drives VC
* through a huge capacitor (gain from VC to the output common mode), copy g takes a common-mode
* current at the outputs (sense divider from the outputs to VC). The loop gain is their product.
xf1 f1o f1n f1o f1n f1sp f1sn vdda phi1 phi1b phi2 phi2b vcm0 int1_integ
vf1 f1x 0 dc 0 ac 1
cf1 f1x xf1.xota.vc 1
xg1 g1o g1n g1o g1n g1sp g1sn vdda phi1 phi1b phi2 phi2b vcm0 int1_integ
ig1p 0 g1o dc 0 ac 1
ig1n 0 g1n dc 0 ac 1
xf2 f2o f2n f2o f2n f2sp f2sn vdda phi1 phi1b phi2 phi2b vcm0 int2_integ
vf2 f2x 0 dc 0 ac 1
cf2 f2x xf2.xota.vc 1
xg2 g2o g2n g2o g2n g2sp g2sn vdda phi1 phi1b phi2 phi2b vcm0 int2_integ
ig2p 0 g2o dc 0 ac 1
ig2n 0 g2n dc 0 ac 1

* DC GAIN
* Inputs driven through huge capacitors over the DC feedback of the inductors.
xe1 e1o e1n e1o e1n e1sp e1sn vdda phi1 phi1b phi2 phi2b vcm0 int1_integ
ve1 e1x 0 dc 0 ac 1
ce1p e1x e1sp 1
ee1 e1y 0 e1x 0 -1
ce1n e1y e1sn 1
xe2 e2o e2n e2o e2n e2sp e2sn vdda phi1 phi1b phi2 phi2b vcm0 int2_integ
ve2 e2x 0 dc 0 ac 1
ce2p e2x e2sp 1
ee2 e2y 0 e2x 0 -1
ce2n e2y e2sn 1

.control
op
print v(a1ap) v(a1an) v(a1sp) v(xa1.xota.o1p) v(xa1.xota.vc) v(xa1.xota.vq) v(xa1.xota.tail) v(xa1.xota.xp) v(xa1.xota.vcasc)
print v(a2ap) v(a2an) v(a2sp) v(xa2.xota.o1p) v(xa2.xota.vc) v(xa2.xota.vq) v(xa2.xota.tail) v(xa2.xota.xp)
print i(vdda)
ac dec 20 1k 10g
* Tian: T = (v1 - v1^2 - v2*i1) / (v1^2 + v2*i1), per half circuit
let v1 = (v(a1bp) - v(a1bn))/2
let i1 = -(i(va1p) - i(va1n))/2
let v2 = (v(b1bp) - v(b1bn))/2
let t1 = (v1 - v1*v1 - v2*i1)/(v1*v1 + v2*i1)
let u1 = (v(a2bp) - v(a2bn))/2
let j1 = -(i(va2p) - i(va2n))/2
let u2 = (v(b2bp) - v(b2bn))/2
let t2 = (u1 - u1*u1 - u2*j1)/(u1*u1 + u2*j1)
let w1 = (v(ra1bp) - v(ra1bn))/2
let k1 = -(i(vra1p) - i(vra1n))/2
let w2 = (v(rb1bp) - v(rb1bn))/2
let tr1 = (w1 - w1*w1 - w2*k1)/(w1*w1 + w2*k1)
let z1 = (v(ra2bp) - v(ra2bn))/2
let h1 = -(i(vra2p) - i(vra2n))/2
let z2 = (v(rb2bp) - v(rb2bn))/2
let tr2 = (z1 - z1*z1 - z2*h1)/(z1*z1 + z2*h1)
let tc1 = -((v(f1o)+v(f1n))/2/v(xf1.xota.vc)) * (v(xg1.xota.vc)/((v(g1o)+v(g1n))/2))
let tc2 = -((v(f2o)+v(f2n))/2/v(xf2.xota.vc)) * (v(xg2.xota.vc)/((v(g2o)+v(g2n))/2))
let a1 = db((v(e1o)-v(e1n))/(v(e1sp)-v(e1sn)))
let a2 = db((v(e2o)-v(e2n))/(v(e2sp)-v(e2sn)))
let t1m = mag(t1)
let t1p = 180/pi*cph(t1)
let t2m = mag(t2)
let t2p = 180/pi*cph(t2)
let tr1m = mag(tr1)
let tr1p = 180/pi*cph(tr1)
let tr2m = mag(tr2)
let tr2p = 180/pi*cph(tr2)
let tc1m = mag(tc1)
let tc1p = 180/pi*cph(tc1)
let tc2m = mag(tc2)
let tc2p = 180/pi*cph(tc2)
meas ac fc_dm1 when t1m=1 fall=1
meas ac ph_dm1 find t1p when t1m=1 fall=1
meas ac fc_dm2 when t2m=1 fall=1
meas ac ph_dm2 find t2p when t2m=1 fall=1
meas ac fc_rs1 when tr1m=1 fall=1
meas ac ph_rs1 find tr1p when tr1m=1 fall=1
meas ac fc_rs2 when tr2m=1 fall=1
meas ac ph_rs2 find tr2p when tr2m=1 fall=1
meas ac fc_cm1 when tc1m=1 fall=1
meas ac ph_cm1 find tc1p when tc1m=1 fall=1
meas ac fc_cm2 when tc2m=1 fall=1
meas ac ph_cm2 find tc2p when tc2m=1 fall=1
meas ac g_dm1 find a1 at=1e3
meas ac g_dm2 find a2 at=1e3
meas ac t1lf find t1p at=1e3
meas ac tc1lf find tc1p at=1e3
let dm1_pm_deg = 180 + ph_dm1
let dm2_pm_deg = 180 + ph_dm2
let dm1_reset_pm_deg = 180 + ph_rs1
let dm2_reset_pm_deg = 180 + ph_rs2
let cm1_pm_deg = 180 + ph_cm1
let cm2_pm_deg = 180 + ph_cm2
let dm1_ugf_mhz = fc_dm1/1e6
let dm2_ugf_mhz = fc_dm2/1e6
let dm1_reset_ugf_mhz = fc_rs1/1e6
let dm2_reset_ugf_mhz = fc_rs2/1e6
let cm1_ugf_mhz = fc_cm1/1e6
let cm2_ugf_mhz = fc_cm2/1e6
echo "dm1_pm_deg = $&dm1_pm_deg"
echo "dm2_pm_deg = $&dm2_pm_deg"
echo "cm1_pm_deg = $&cm1_pm_deg"
echo "cm2_pm_deg = $&cm2_pm_deg"
echo "dm1_reset_pm_deg = $&dm1_reset_pm_deg"
echo "dm2_reset_pm_deg = $&dm2_reset_pm_deg"
echo "dm1_ugf_mhz = $&dm1_ugf_mhz"
echo "dm2_ugf_mhz = $&dm2_ugf_mhz"
echo "dm1_reset_ugf_mhz = $&dm1_reset_ugf_mhz"
echo "dm2_reset_ugf_mhz = $&dm2_reset_ugf_mhz"
echo "cm1_ugf_mhz = $&cm1_ugf_mhz"
echo "cm2_ugf_mhz = $&cm2_ugf_mhz"
echo "dm1_gain_db = $&g_dm1"
echo "dm2_gain_db = $&g_dm2"
.endc
.end
