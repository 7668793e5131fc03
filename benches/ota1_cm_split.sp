Output common mode of the first integrator OTA by mismatch group
* The ota_offset bench with a test copy of OTA1 in which every MOS device sits in a wrapper that can
* quiet its mismatch, as in ota2_offset_split. The copy follows build/xschem/wavstep_ota.spice
* device for device and in the same order, so with every group on this deck gives the figures of
* ota_offset. The CMFB reads the output common mode against VCM, and every current that the fixed
* load and the tail disagree on must come from its controlled load.

* MISMATCH GROUPS
* 1 keeps the kit's mismatch, 0 quiets the group's MOS devices. mirror is MNR, the copy of the
* tail's unit that sets the fixed load's current, and replica is MR1 and MPD.
.param pair_mm=1 cascode_mm=1 fixed_mm=1 controlled_mm=1 output_mm=1 tail_mm=1 mirror_mm=1 replica_mm=1 cmfb_pair_mm=1 cmfb_load_mm=1 cmfb_tail_mm=1 bias_mm=1 detector_mm=1 switch_mm=1
.include ../build/xschem/wavstep_ota2.spice

.subckt quiet_nmos d g s b w=1u l=1u ng=1 mm=1
.param sg13g2_lv_nmos_delvto_mm='0.0039*mm + 1e-12'
.param sg13g2_lv_nmos_factuo_mm='0.005*mm + 1e-12'
.param sg13g2_lv_nmos_dw_mm='4e-9*mm + 1e-18'
.param sg13g2_lv_nmos_dl_mm='2e-9*mm + 1e-18'
xdevice d g s b sg13_lv_nmos w=w l=l ng=ng m=1
.ends

.subckt quiet_pmos d g s b w=1u l=1u ng=1 mm=1
.param sg13g2_lv_pmos_delvto_mm='0.0022*mm + 1e-12'
.param sg13g2_lv_pmos_factuo_mm='0.0033*mm + 1e-12'
.param sg13g2_lv_pmos_dw_mm='4e-9*mm + 1e-18'
.param sg13g2_lv_pmos_dl_mm='2e-9*mm + 1e-18'
xdevice d g s b sg13_lv_pmos w=w l=l ng=ng m=1
.ends

.subckt split_ota1 INP INN OUTP OUTN VCM IBIAS PHI1 PHI1_B PHI2 PHI2_B VDDA VSS
XMPB IBIAS IBIAS VDDA VDDA quiet_pmos w=8u l=2u ng=1 mm={bias_mm}
XMPN VBN IBIAS VDDA VDDA quiet_pmos w=8u l=2u ng=1 mm={bias_mm}
XMNB VBN VBN VSS VSS quiet_nmos w=4u l=1u ng=1 mm={bias_mm}
XMPC VCASC IBIAS VDDA VDDA quiet_pmos w=8u l=2u ng=1 mm={bias_mm}
XMNC VCASC VCASC TAIL VSS quiet_nmos w=2u l=1u ng=1 mm={bias_mm}
XM0 TAIL VBN VSS VSS quiet_nmos w=52u l=1u ng=13 mm={tail_mm}
XM1 XP INP TAIL VSS quiet_nmos w=200u l=1u ng=20 mm={pair_mm}
XM2 XN INN TAIL VSS quiet_nmos w=200u l=1u ng=20 mm={pair_mm}
XM1C O1P VCASC XP VSS quiet_nmos w=56u l=0.7u ng=4 mm={cascode_mm}
XM2C O1N VCASC XN VSS quiet_nmos w=56u l=0.7u ng=4 mm={cascode_mm}
XM3A O1P VBP VDDA VDDA quiet_pmos w=32u l=2u ng=4 mm={fixed_mm}
XM4A O1N VBP VDDA VDDA quiet_pmos w=32u l=2u ng=4 mm={fixed_mm}
XM3B O1P VQ VDDA VDDA quiet_pmos w=8u l=1u ng=2 mm={controlled_mm}
XM4B O1N VQ VDDA VDDA quiet_pmos w=8u l=1u ng=2 mm={controlled_mm}
XM5 OUTP O1P VDDA VDDA quiet_pmos w=200u l=0.2u ng=20 mm={output_mm}
XM6 OUTN O1N VDDA VDDA quiet_pmos w=200u l=0.2u ng=20 mm={output_mm}
XM7 OUTP VBN VSS VSS quiet_nmos w=120u l=1u ng=30 mm={output_mm}
XM8 OUTN VBN VSS VSS quiet_nmos w=120u l=1u ng=30 mm={output_mm}
XRZP O1P ZP VSS rppd w=1u l=4u m=1 b=0
XRZN O1N ZN VSS rppd w=1u l=4u m=1 b=0
XCCP ZP OUTP cap_cmim w=22.5u l=22.5u m=1
XCCN ZN OUTN cap_cmim w=22.5u l=22.5u m=1
XCSP OUTP VC cap_cmim w=8.1u l=8.1u m=1
XCSN OUTN VC cap_cmim w=8.1u l=8.1u m=1
XCRP RAP RBP cap_cmim w=8.1u l=8.1u m=1
XCRN RAN RBN cap_cmim w=8.1u l=8.1u m=1
XS1AN RAP PHI1 VCM VSS quiet_nmos w=1u l=0.3u ng=1 mm={switch_mm}
XS1AP RAP PHI1_B VCM VDDA quiet_pmos w=1u l=0.3u ng=1 mm={switch_mm}
XS1BN RBP PHI1 VCM VSS quiet_nmos w=1u l=0.3u ng=1 mm={switch_mm}
XS1BP RBP PHI1_B VCM VDDA quiet_pmos w=1u l=0.3u ng=1 mm={switch_mm}
XS1CN RAN PHI1 VCM VSS quiet_nmos w=1u l=0.3u ng=1 mm={switch_mm}
XS1CP RAN PHI1_B VCM VDDA quiet_pmos w=1u l=0.3u ng=1 mm={switch_mm}
XS1DN RBN PHI1 VCM VSS quiet_nmos w=1u l=0.3u ng=1 mm={switch_mm}
XS1DP RBN PHI1_B VCM VDDA quiet_pmos w=1u l=0.3u ng=1 mm={switch_mm}
XS2AN RAP PHI2 OUTP VSS quiet_nmos w=1u l=0.3u ng=1 mm={switch_mm}
XS2AP RAP PHI2_B OUTP VDDA quiet_pmos w=1u l=0.3u ng=1 mm={switch_mm}
XS2BN RBP PHI2 VC VSS quiet_nmos w=1u l=0.3u ng=1 mm={switch_mm}
XS2BP RBP PHI2_B VC VDDA quiet_pmos w=1u l=0.3u ng=1 mm={switch_mm}
XS2CN RAN PHI2 OUTN VSS quiet_nmos w=1u l=0.3u ng=1 mm={switch_mm}
XS2CP RAN PHI2_B OUTN VDDA quiet_pmos w=1u l=0.3u ng=1 mm={switch_mm}
XS2DN RBN PHI2 VC VSS quiet_nmos w=1u l=0.3u ng=1 mm={switch_mm}
XS2DP RBN PHI2_B VC VDDA quiet_pmos w=1u l=0.3u ng=1 mm={switch_mm}
XMCA VQ VC CT VSS quiet_nmos w=8u l=0.5u ng=2 mm={cmfb_pair_mm}
XMCB VQB VCM CT VSS quiet_nmos w=8u l=0.5u ng=2 mm={cmfb_pair_mm}
XMCT CT VBN VSS VSS quiet_nmos w=17.5u l=1u ng=4 mm={cmfb_tail_mm}
XMQD VQ VQ VDDA VDDA quiet_pmos w=8u l=1u ng=2 mm={cmfb_load_mm}
XMQE VQB VQB VDDA VDDA quiet_pmos w=8u l=1u ng=2 mm={cmfb_load_mm}
XMNR RT VBN VSS VSS quiet_nmos w=4u l=1u ng=1 mm={mirror_mm}
XMR1 VBP VCM RT VSS quiet_nmos w=32u l=1u ng=4 mm={replica_mm}
XMPD VBP VBP VDDA VDDA quiet_pmos w=8u l=2u ng=1 mm={replica_mm}
XMKP K IBIAS VDDA VDDA quiet_pmos w=1u l=2u ng=1 mm={detector_mm}
XMKA K OUTP VSS VSS quiet_nmos w=4u l=0.5u ng=1 mm={detector_mm}
XMKB K OUTN VSS VSS quiet_nmos w=4u l=0.5u ng=1 mm={detector_mm}
XMDP XP K VSS VSS quiet_nmos w=2u l=1u ng=1 mm={detector_mm}
XMDQ XN K VSS VSS quiet_nmos w=2u l=1u ng=1 mm={detector_mm}
.ends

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
xota1 n1 p1 p1 n1 vcm ibias1 phi1 phi1b phi2 phi2b vdda 0 split_ota1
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
echo "ota1_cm_mv = $&ota1_cm_mv"
.endc
.end
