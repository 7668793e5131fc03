WAVSTEP own offsets of the two integrators by mismatch group
* The stage_offset bench with test copies of the two integrator netlists, in which each leaf and the
* reset and clear switches sit in a wrapper that can quiet their MOS mismatch. A quiet wrapper
* shrinks the kit's mismatch sigmas to 1e-12 instead of zero, because ngspice skips the draw of a
* zero sigma and every later device would then take another draw. So each group keeps its own
* draws from a seed whatever the others do, and the differences between variants are sample by
* sample. Capacitor mismatch and the MOS of the clock generator, DAC drivers and bias stay on.
* The copies follow netlist/wavstep_int1.spice and netlist/wavstep_int2.spice device for device
* and in the same order; with every group on, this deck gives the figures of stage_offset.
*
* The first integrator with the second as its load, the clock generator and the DAC drivers, as in
* the settle bench, from the same 20 ns power-up and six reset cycles. The input sits at VCM through
* 50 Ohm per side. The decisions repeat m = 4, 3, 3, 4, so that v, x1 and x2 all come back every four
* cycles in the ideal loop (x1: 0, -d/2, 0, +d/2 and x2: 0, -d, -d/2, +d/2 with d = VREF/7). Plain
* alternation of 4 and 3 would move x2 by -d/4 a cycle, to about -0.36 V within a conversion.
*
* With every error of a stage lumped into an own offset e1 (input units) and e2 (x1 units) and the
* states after reset r1 = x1[0], r2 = x2[0]:
*   x1[n+1] = x1[n] + b1*(u + e1) - a1*v[n]
*   x2[n+1] = x2[n] + c1*(x1[n] + e2) - a2*v[n]
* so over eight cycles with sum(v) = 0, e1 = (x1[8] - x1[0])/(8*b1) = (x1[8] - x1[0])/4 and
* e2 = (x2[8] - x2[0] - sum of x1[0..7])/8. The offset bench reads u from the decisions and x2[P+1],
* which gives u_read = u + e1 + 4*(r1 + e2)/P + 4*r2/(P*(P+1)). Each loop cycle is read 20 ns into
* phase 1, where both integrators hold and the second has settled its sample of x1.
*
* Each OTA's own offset is read in the same run, in the last reset phase: the summing nodes sit at
* the OTA's input offset and the output at that offset over the divider of the reset and clear
* switches. The ota_offset bench cannot give it sample by sample, because the kit draws mismatch in
* netlist order and another deck gets other draws from the same seed.

.param period=50n
.param ramp=20n
.csparam half={vdd/2}

* SUPPLIES AND REFERENCES
vvdda vdda_source 0 pwl(0 0 {ramp} {vdd})
rvdda vdda_source vdda 0.5
cvdda vdda 0 1n
vrefp refp_source 0 pwl(0 0 {ramp} {vdd/2 + 0.3})
rrefp refp_source vrefp 10
crefp vrefp 0 1n
vrefn refn_source 0 pwl(0 0 {ramp} {vdd/2 - 0.3})
rrefn refn_source vrefn 10
crefn vrefn 0 1n
vcm cm_source 0 pwl(0 0 {ramp} {vdd/2})
rcm cm_source vcm 100
ibias 0 ibias pwl(0 0 {ramp} 10u)
xbias ibias ib1 ib2 0 wavstep_bias

* INPUT AT VCM
rinp cm_source inp 50
rinn cm_source inn 50

* CLOCK AND CONTROLS
* Reset cycles 0 to 5, loop cycles from 300 ns on (n = 0 at 300 ns).
vclock clock_source 0 pulse(0 {vdd} 0 200p 200p {period/2 - 200p} {period})
xclockbuffer clk clock_source vdda 0 sg13g2_buf_4
vreset reset_source 0 pwl(0 0 {ramp} {vdd} 275n {vdd} 275.2n 0)
xresetbuffer reset reset_source vdda 0 sg13g2_buf_1
vforce force_source 0 0
xforcebuffer force force_source vdda 0 sg13g2_buf_1
xforcevalbuffer forceval force_source vdda 0 sg13g2_buf_1
xclock clk reset force forceval phi1 phi1_b phi1e phi1e_b phi2 phi2_b topcm topcm_b topsum topsum_b
+ reset2 reset2_b compclk dacforce dacforceval vdda 0 wavstep_clkgen

* FORCED DECISIONS
* D1 to D3 high, D5 to D7 low, D4 high in loop cycles n = 0, 3, 4, 7, 8. D4 moves 5 ns into phase 1,
* well before the drivers pass it to the bottom plates in phase 2.
.include ../build/xschem/wavstep_dacdrive.spice
vhigh high_source 0 pwl(0 0 {ramp} {vdd})
xhighbuffer high high_source vdda 0 sg13g2_buf_2
vlow low_source 0 0
xlowbuffer low low_source vdda 0 sg13g2_buf_2
vmiddle middle_source 0 pulse(0 {vdd} 255n 200p 200p 99.8n 200n)
xmiddlebuffer middle middle_source vdda 0 sg13g2_buf_2
xdrive high high high middle low low low dacforce dacforceval phi2 phi2_b
+ pupb1 pdn1 nupb1 ndn1 pupb2 pdn2 nupb2 ndn2 pupb3 pdn3 nupb3 ndn3 pupb4 pdn4 nupb4 ndn4 pupb5 pdn5 nupb5 ndn5 pupb6 pdn6 nupb6 ndn6 pupb7 pdn7 nupb7 ndn7
+ vdda 0 wavstep_dacdrive

* MISMATCH GROUPS
* The deck names no listed cell of the integrators, so their leaves come in by hand.
.include ../build/xschem/wavstep_sampler.spice
.include ../build/xschem/wavstep_sampler2.spice
.include ../build/xschem/wavstep_cdac.spice
.include ../build/xschem/wavstep_cdac2.spice
.include ../build/xschem/wavstep_ota.spice
.include ../build/xschem/wavstep_ota2.spice
* 1 keeps the kit's mismatch, 0 quiets the group's MOS devices.
.param ota1_mm=1 sampler1_mm=1 dac1_mm=1 switch1_mm=1 ota2_mm=1 rest2_mm=1

.subckt quiet_sampler1 INP INN SUMP SUMN VCM PHI1 PHI1_B PHI2 PHI2_B TOPCM TOPCM_B TOPSUM TOPSUM_B VDDA VSS mm=1
.param sg13g2_lv_nmos_delvto_mm='0.0039*mm + 1e-12'
.param sg13g2_lv_nmos_factuo_mm='0.005*mm + 1e-12'
.param sg13g2_lv_nmos_dw_mm='4e-9*mm + 1e-18'
.param sg13g2_lv_nmos_dl_mm='2e-9*mm + 1e-18'
.param sg13g2_lv_pmos_delvto_mm='0.0022*mm + 1e-12'
.param sg13g2_lv_pmos_factuo_mm='0.0033*mm + 1e-12'
.param sg13g2_lv_pmos_dw_mm='4e-9*mm + 1e-18'
.param sg13g2_lv_pmos_dl_mm='2e-9*mm + 1e-18'
xsampler INP INN SUMP SUMN VCM PHI1 PHI1_B PHI2 PHI2_B TOPCM TOPCM_B TOPSUM TOPSUM_B VDDA VSS wavstep_sampler
.ends

.subckt quiet_dac1 SUMP SUMN VCM VREFP VREFN
+ PUPB1 PDN1 NUPB1 NDN1 PUPB2 PDN2 NUPB2 NDN2 PUPB3 PDN3 NUPB3 NDN3 PUPB4 PDN4 NUPB4 NDN4 PUPB5 PDN5 NUPB5 NDN5 PUPB6 PDN6 NUPB6 NDN6 PUPB7 PDN7 NUPB7 NDN7
+ PHI2 PHI2_B TOPCM TOPCM_B TOPSUM TOPSUM_B VDDA VSS mm=1
.param sg13g2_lv_nmos_delvto_mm='0.0039*mm + 1e-12'
.param sg13g2_lv_nmos_factuo_mm='0.005*mm + 1e-12'
.param sg13g2_lv_nmos_dw_mm='4e-9*mm + 1e-18'
.param sg13g2_lv_nmos_dl_mm='2e-9*mm + 1e-18'
.param sg13g2_lv_pmos_delvto_mm='0.0022*mm + 1e-12'
.param sg13g2_lv_pmos_factuo_mm='0.0033*mm + 1e-12'
.param sg13g2_lv_pmos_dw_mm='4e-9*mm + 1e-18'
.param sg13g2_lv_pmos_dl_mm='2e-9*mm + 1e-18'
xdac SUMP SUMN VCM VREFP VREFN
+ PUPB1 PDN1 NUPB1 NDN1 PUPB2 PDN2 NUPB2 NDN2 PUPB3 PDN3 NUPB3 NDN3 PUPB4 PDN4 NUPB4 NDN4 PUPB5 PDN5 NUPB5 NDN5 PUPB6 PDN6 NUPB6 NDN6 PUPB7 PDN7 NUPB7 NDN7
+ PHI2 PHI2_B TOPCM TOPCM_B TOPSUM TOPSUM_B VDDA VSS wavstep_cdac
.ends

.subckt quiet_ota1 INP INN OUTP OUTN VCM IBIAS PHI1 PHI1_B PHI2 PHI2_B VDDA VSS mm=1
.param sg13g2_lv_nmos_delvto_mm='0.0039*mm + 1e-12'
.param sg13g2_lv_nmos_factuo_mm='0.005*mm + 1e-12'
.param sg13g2_lv_nmos_dw_mm='4e-9*mm + 1e-18'
.param sg13g2_lv_nmos_dl_mm='2e-9*mm + 1e-18'
.param sg13g2_lv_pmos_delvto_mm='0.0022*mm + 1e-12'
.param sg13g2_lv_pmos_factuo_mm='0.0033*mm + 1e-12'
.param sg13g2_lv_pmos_dw_mm='4e-9*mm + 1e-18'
.param sg13g2_lv_pmos_dl_mm='2e-9*mm + 1e-18'
xota INP INN OUTP OUTN VCM IBIAS PHI1 PHI1_B PHI2 PHI2_B VDDA VSS wavstep_ota
.ends

.subckt quiet_sampler2 INP INN SUMP SUMN VCM PHI1 PHI1_B PHI2 PHI2_B TOPCM TOPCM_B TOPSUM TOPSUM_B VDDA VSS mm=1
.param sg13g2_lv_nmos_delvto_mm='0.0039*mm + 1e-12'
.param sg13g2_lv_nmos_factuo_mm='0.005*mm + 1e-12'
.param sg13g2_lv_nmos_dw_mm='4e-9*mm + 1e-18'
.param sg13g2_lv_nmos_dl_mm='2e-9*mm + 1e-18'
.param sg13g2_lv_pmos_delvto_mm='0.0022*mm + 1e-12'
.param sg13g2_lv_pmos_factuo_mm='0.0033*mm + 1e-12'
.param sg13g2_lv_pmos_dw_mm='4e-9*mm + 1e-18'
.param sg13g2_lv_pmos_dl_mm='2e-9*mm + 1e-18'
xsampler INP INN SUMP SUMN VCM PHI1 PHI1_B PHI2 PHI2_B TOPCM TOPCM_B TOPSUM TOPSUM_B VDDA VSS wavstep_sampler2
.ends

.subckt quiet_dac2 SUMP SUMN VCM VREFP VREFN
+ PUPB1 PDN1 NUPB1 NDN1 PUPB2 PDN2 NUPB2 NDN2 PUPB3 PDN3 NUPB3 NDN3 PUPB4 PDN4 NUPB4 NDN4 PUPB5 PDN5 NUPB5 NDN5 PUPB6 PDN6 NUPB6 NDN6 PUPB7 PDN7 NUPB7 NDN7
+ PHI2 PHI2_B TOPCM TOPCM_B TOPSUM TOPSUM_B VDDA VSS mm=1
.param sg13g2_lv_nmos_delvto_mm='0.0039*mm + 1e-12'
.param sg13g2_lv_nmos_factuo_mm='0.005*mm + 1e-12'
.param sg13g2_lv_nmos_dw_mm='4e-9*mm + 1e-18'
.param sg13g2_lv_nmos_dl_mm='2e-9*mm + 1e-18'
.param sg13g2_lv_pmos_delvto_mm='0.0022*mm + 1e-12'
.param sg13g2_lv_pmos_factuo_mm='0.0033*mm + 1e-12'
.param sg13g2_lv_pmos_dw_mm='4e-9*mm + 1e-18'
.param sg13g2_lv_pmos_dl_mm='2e-9*mm + 1e-18'
xdac SUMP SUMN VCM VREFP VREFN
+ PUPB1 PDN1 NUPB1 NDN1 PUPB2 PDN2 NUPB2 NDN2 PUPB3 PDN3 NUPB3 NDN3 PUPB4 PDN4 NUPB4 NDN4 PUPB5 PDN5 NUPB5 NDN5 PUPB6 PDN6 NUPB6 NDN6 PUPB7 PDN7 NUPB7 NDN7
+ PHI2 PHI2_B TOPCM TOPCM_B TOPSUM TOPSUM_B VDDA VSS wavstep_cdac2
.ends

.subckt quiet_ota2 INP INN OUTP OUTN VCM IBIAS PHI1 PHI1_B PHI2 PHI2_B VDDA VSS mm=1
.param sg13g2_lv_nmos_delvto_mm='0.0039*mm + 1e-12'
.param sg13g2_lv_nmos_factuo_mm='0.005*mm + 1e-12'
.param sg13g2_lv_nmos_dw_mm='4e-9*mm + 1e-18'
.param sg13g2_lv_nmos_dl_mm='2e-9*mm + 1e-18'
.param sg13g2_lv_pmos_delvto_mm='0.0022*mm + 1e-12'
.param sg13g2_lv_pmos_factuo_mm='0.0033*mm + 1e-12'
.param sg13g2_lv_pmos_dw_mm='4e-9*mm + 1e-18'
.param sg13g2_lv_pmos_dl_mm='2e-9*mm + 1e-18'
xota INP INN OUTP OUTN VCM IBIAS PHI1 PHI1_B PHI2 PHI2_B VDDA VSS wavstep_ota2
.ends

* Reset and start-up clear switches of the first integrator
.subckt quiet_switch1 SUMP SUMN OUTP OUTN VCM RESET2 RESET2_B VDDA VSS mm=1
.param sg13g2_lv_nmos_delvto_mm='0.0039*mm + 1e-12'
.param sg13g2_lv_nmos_factuo_mm='0.005*mm + 1e-12'
.param sg13g2_lv_nmos_dw_mm='4e-9*mm + 1e-18'
.param sg13g2_lv_nmos_dl_mm='2e-9*mm + 1e-18'
.param sg13g2_lv_pmos_delvto_mm='0.0022*mm + 1e-12'
.param sg13g2_lv_pmos_factuo_mm='0.0033*mm + 1e-12'
.param sg13g2_lv_pmos_dw_mm='4e-9*mm + 1e-18'
.param sg13g2_lv_pmos_dl_mm='2e-9*mm + 1e-18'
XMRNP SUMP RESET2 OUTP VSS sg13_lv_nmos w=4u l=0.3u ng=1 m=1
XMRPP SUMP RESET2_B OUTP VDDA sg13_lv_pmos w=8u l=0.3u ng=1 m=1
XMRNN SUMN RESET2 OUTN VSS sg13_lv_nmos w=4u l=0.3u ng=1 m=1
XMRPN SUMN RESET2_B OUTN VDDA sg13_lv_pmos w=8u l=0.3u ng=1 m=1
XMCNP SUMP RESET2 VCM VSS sg13_lv_nmos w=20u l=0.3u ng=1 m=1
XMCPP SUMP RESET2_B VCM VDDA sg13_lv_pmos w=40u l=0.3u ng=1 m=1
XMCNN SUMN RESET2 VCM VSS sg13_lv_nmos w=20u l=0.3u ng=1 m=1
XMCPN SUMN RESET2_B VCM VDDA sg13_lv_pmos w=40u l=0.3u ng=1 m=1
.ends

* Reset and start-up clear switches of the second integrator
.subckt quiet_switch2 SUMP SUMN OUTP OUTN VCM RESET2 RESET2_B VDDA VSS mm=1
.param sg13g2_lv_nmos_delvto_mm='0.0039*mm + 1e-12'
.param sg13g2_lv_nmos_factuo_mm='0.005*mm + 1e-12'
.param sg13g2_lv_nmos_dw_mm='4e-9*mm + 1e-18'
.param sg13g2_lv_nmos_dl_mm='2e-9*mm + 1e-18'
.param sg13g2_lv_pmos_delvto_mm='0.0022*mm + 1e-12'
.param sg13g2_lv_pmos_factuo_mm='0.0033*mm + 1e-12'
.param sg13g2_lv_pmos_dw_mm='4e-9*mm + 1e-18'
.param sg13g2_lv_pmos_dl_mm='2e-9*mm + 1e-18'
XMRNP SUMP RESET2 OUTP VSS sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XMRPP SUMP RESET2_B OUTP VDDA sg13_lv_pmos w=4u l=0.3u ng=1 m=1
XMRNN SUMN RESET2 OUTN VSS sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XMRPN SUMN RESET2_B OUTN VDDA sg13_lv_pmos w=4u l=0.3u ng=1 m=1
XMCNP SUMP RESET2 VCM VSS sg13_lv_nmos w=5u l=0.3u ng=1 m=1
XMCPP SUMP RESET2_B VCM VDDA sg13_lv_pmos w=10u l=0.3u ng=1 m=1
XMCNN SUMN RESET2 VCM VSS sg13_lv_nmos w=5u l=0.3u ng=1 m=1
XMCPN SUMN RESET2_B VCM VDDA sg13_lv_pmos w=10u l=0.3u ng=1 m=1
.ends

* COPY OF THE FIRST INTEGRATOR
.subckt split_int1 INP INN OUTP OUTN VCM VREFP VREFN
+ PUPB1 PDN1 NUPB1 NDN1 PUPB2 PDN2 NUPB2 NDN2 PUPB3 PDN3 NUPB3 NDN3 PUPB4 PDN4 NUPB4 NDN4 PUPB5 PDN5 NUPB5 NDN5 PUPB6 PDN6 NUPB6 NDN6 PUPB7 PDN7 NUPB7 NDN7
+ PHI1 PHI1_B PHI2 PHI2_B TOPCM TOPCM_B TOPSUM TOPSUM_B RESET2 RESET2_B IBIAS VDDA VSS
xsampler INP INN SUMP SUMN VCM PHI1 PHI1_B PHI2 PHI2_B TOPCM TOPCM_B TOPSUM TOPSUM_B VDDA VSS quiet_sampler1 mm={sampler1_mm}
xdac SUMP SUMN VCM VREFP VREFN
+ PUPB1 PDN1 NUPB1 NDN1 PUPB2 PDN2 NUPB2 NDN2 PUPB3 PDN3 NUPB3 NDN3 PUPB4 PDN4 NUPB4 NDN4 PUPB5 PDN5 NUPB5 NDN5 PUPB6 PDN6 NUPB6 NDN6 PUPB7 PDN7 NUPB7 NDN7
+ PHI2 PHI2_B TOPCM TOPCM_B TOPSUM TOPSUM_B VDDA VSS quiet_dac1 mm={dac1_mm}
xota SUMN SUMP OUTP OUTN VCM IBIAS PHI1 PHI1_B PHI2 PHI2_B VDDA VSS quiet_ota1 mm={ota1_mm}
XCIP SUMP OUTP cap_cmim w=51.6u l=51.6u m=1
XCIN SUMN OUTN cap_cmim w=51.6u l=51.6u m=1
xswitch SUMP SUMN OUTP OUTN VCM RESET2 RESET2_B VDDA VSS quiet_switch1 mm={switch1_mm}
XCWSP SUMP VSS cparasitic c=40f
XCWSN SUMN VSS cparasitic c=40f
XCWOP OUTP VSS cparasitic c=400f
XCWON OUTN VSS cparasitic c=400f
.ends

* COPY OF THE SECOND INTEGRATOR
.subckt split_int2 INP INN OUTP OUTN VCM VREFP VREFN
+ PUPB1 PDN1 NUPB1 NDN1 PUPB2 PDN2 NUPB2 NDN2 PUPB3 PDN3 NUPB3 NDN3 PUPB4 PDN4 NUPB4 NDN4 PUPB5 PDN5 NUPB5 NDN5 PUPB6 PDN6 NUPB6 NDN6 PUPB7 PDN7 NUPB7 NDN7
+ PHI1 PHI1_B PHI2 PHI2_B TOPCM TOPCM_B TOPSUM TOPSUM_B RESET2 RESET2_B IBIAS VDDA VSS
xsampler INP INN SUMP SUMN VCM PHI1 PHI1_B PHI2 PHI2_B TOPCM TOPCM_B TOPSUM TOPSUM_B VDDA VSS quiet_sampler2 mm={rest2_mm}
xdac SUMP SUMN VCM VREFP VREFN
+ PUPB1 PDN1 NUPB1 NDN1 PUPB2 PDN2 NUPB2 NDN2 PUPB3 PDN3 NUPB3 NDN3 PUPB4 PDN4 NUPB4 NDN4 PUPB5 PDN5 NUPB5 NDN5 PUPB6 PDN6 NUPB6 NDN6 PUPB7 PDN7 NUPB7 NDN7
+ PHI2 PHI2_B TOPCM TOPCM_B TOPSUM TOPSUM_B VDDA VSS quiet_dac2 mm={rest2_mm}
xota SUMN SUMP OUTP OUTN VCM IBIAS PHI1 PHI1_B PHI2 PHI2_B VDDA VSS quiet_ota2 mm={ota2_mm}
XCIP SUMP OUTP cap_cmim w=18.2u l=18.2u m=1
XCIN SUMN OUTN cap_cmim w=18.2u l=18.2u m=1
xswitch SUMP SUMN OUTP OUTN VCM RESET2 RESET2_B VDDA VSS quiet_switch2 mm={rest2_mm}
XCWSP SUMP VSS cparasitic c=20f
XCWSN SUMN VSS cparasitic c=20f
XCWOP OUTP VSS cparasitic c=100f
XCWON OUTN VSS cparasitic c=100f
.ends

* INTEGRATORS
xint1 inp inn x1p x1n vcm vrefp vrefn
+ pupb1 pdn1 nupb1 ndn1 pupb2 pdn2 nupb2 ndn2 pupb3 pdn3 nupb3 ndn3 pupb4 pdn4 nupb4 ndn4 pupb5 pdn5 nupb5 ndn5 pupb6 pdn6 nupb6 ndn6 pupb7 pdn7 nupb7 ndn7
+ phi1 phi1_b phi2 phi2_b topcm topcm_b topsum topsum_b reset2 reset2_b ib1 vdda 0 split_int1
xint2 x1p x1n x2p x2n vcm vrefp vrefn
+ pupb1 pdn1 nupb1 ndn1 pupb2 pdn2 nupb2 ndn2 pupb3 pdn3 nupb3 ndn3 pupb4 pdn4 nupb4 ndn4 pupb5 pdn5 nupb5 ndn5 pupb6 pdn6 nupb6 ndn6 pupb7 pdn7 nupb7 ndn7
+ phi1 phi1_b phi2 phi2_b topcm topcm_b topsum topsum_b reset2 reset2_b ib2 vdda 0 split_int2

* MEASUREMENTS
.save v(x1p) v(x1n) v(x2p) v(x2n) v(vcm) v(xint1.sump) v(xint1.sumn) v(xint2.sump) v(xint2.sumn)
.tran 0.5n 725n uic

* OTA offsets in the last reset phase
.meas tran reset_sum1 find par('v(xint1.sumn) - v(xint1.sump)') at=295n
.meas tran reset_sum2 find par('v(xint2.sumn) - v(xint2.sump)') at=295n
.meas tran reset_x1 find par('v(x1p) - v(x1n)') at=295n
.meas tran reset_x2 find par('v(x2p) - v(x2n)') at=295n

* Held states of loop cycles 0 to 8
.meas tran x1_0 find par('v(x1p) - v(x1n)') at=320n
.meas tran x1_1 find par('v(x1p) - v(x1n)') at=370n
.meas tran x1_2 find par('v(x1p) - v(x1n)') at=420n
.meas tran x1_3 find par('v(x1p) - v(x1n)') at=470n
.meas tran x1_4 find par('v(x1p) - v(x1n)') at=520n
.meas tran x1_5 find par('v(x1p) - v(x1n)') at=570n
.meas tran x1_6 find par('v(x1p) - v(x1n)') at=620n
.meas tran x1_7 find par('v(x1p) - v(x1n)') at=670n
.meas tran x1_8 find par('v(x1p) - v(x1n)') at=720n
.meas tran x2_0 find par('v(x2p) - v(x2n)') at=320n
.meas tran x2_4 find par('v(x2p) - v(x2n)') at=520n
.meas tran x2_8 find par('v(x2p) - v(x2n)') at=720n
.meas tran cm1 find par('(v(x1p) + v(x1n))/2 - v(vcm)') at=720n
.meas tran cm2 find par('(v(x2p) + v(x2n))/2 - v(vcm)') at=720n

* Figures in mV
* ota1_offset_mv follows the sign of the ota_offset bench, the input that nulls the output.
.meas tran ota1_offset_mv param='1000*reset_sum1'
.meas tran ota2_offset_mv param='1000*reset_sum2'
.meas tran reset_gain1 param='reset_x1/reset_sum1'
.meas tran reset_gain2 param='reset_x2/reset_sum2'
.meas tran step1_mv param='1000*(x1_1 - x1_0)'
.meas tran r1_mv param='1000*x1_0'
.meas tran r2_mv param='1000*x2_0'
.meas tran e1_first_mv param='1000*(x1_4 - x1_0)/2'
.meas tran e1_second_mv param='1000*(x1_8 - x1_4)/2'
.meas tran e1_mv param='1000*(x1_8 - x1_0)/4'
.meas tran e2_first_mv param='1000*(x2_4 - x2_0 - x1_0 - x1_1 - x1_2 - x1_3)/4'
.meas tran e2_second_mv param='1000*(x2_8 - x2_4 - x1_4 - x1_5 - x1_6 - x1_7)/4'
.meas tran e2_mv param='1000*(x2_8 - x2_0 - x1_0 - x1_1 - x1_2 - x1_3 - x1_4 - x1_5 - x1_6 - x1_7)/8'
.meas tran offset16_mv param='e1_mv + (r1_mv + e2_mv)/4 + r2_mv/68'
.meas tran offset32_mv param='e1_mv + (r1_mv + e2_mv)/8 + r2_mv/264'
.meas tran cm1_mv param='1000*cm1'
.meas tran cm2_mv param='1000*cm2'
.end
