input-referred offset of both integrator OTAs in unity feedback
.include ../build/xschem/wavstep_ota.spice
.include ../build/xschem/wavstep_ota2.spice

* SUPPLIES AND CLOCKS
* Clocks held static in the integrating phase, PHI2 high and PHI1 low.
vdda vdda 0 {vdd}
vcm cm_source 0 {vdd/2}
rcm cm_source vcm 100
vphi1 phi1 0 0
vphi1b phi1b 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2b phi2b 0 0

* OTAS IN UNITY FEEDBACK
* OUTP drives INN and OUTN drives INP, as through the closed reset switch of each integrator.
* The offset is the input that would null the output, so the output sits at minus it.
* A resistor from each input to VCM removes the second operating point with every node at ground,
* where the NMOS pair is off. It loads the output stage only lightly against the loop gain.
ibias1 ibias1 0 10u
xota1 n1 p1 p1 n1 vcm ibias1 phi1 phi1b phi2 phi2b vdda 0 wavstep_ota
r1p n1 vcm 300
r1n p1 vcm 300

ibias2 ibias2 0 10u
xota2 n2 p2 p2 n2 vcm ibias2 phi1 phi1b phi2 phi2b vdda 0 wavstep_ota2
r2p n2 vcm 300
r2n p2 vcm 300

* COMMON-MODE SENSE AT DC
* The switched-capacitor CMFB reaches VC only through capacitors, so with static clocks VC has
* no DC level. A huge inductor ties it to the output common mode, which is where the running
* CMFB leaves it. The tie is symmetric and does not touch the differential offset.
bvc1 vc1 0 v=(v(p1)+v(n1))/2
lvc1 vc1 xota1.vc 1e12
bvc2 vc2 0 v=(v(p2)+v(n2))/2
lvc2 vc2 xota2.vc 1e12

.control
op
let ota1_offset_mv = -1000*(v(p1) - v(n1))
let ota2_offset_mv = -1000*(v(p2) - v(n2))
let ota1_cm_mv = 1000*((v(p1) + v(n1))/2 - v(vcm))
let ota2_cm_mv = 1000*((v(p2) + v(n2))/2 - v(vcm))
echo "ota1_offset_mv = $&ota1_offset_mv"
echo "ota2_offset_mv = $&ota2_offset_mv"
echo "ota1_cm_mv = $&ota1_cm_mv"
echo "ota2_cm_mv = $&ota2_cm_mv"
.endc
.end
