WAVSTEP own offsets of the two integrators, decisions forced to 4, 3, 3, 4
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

* INTEGRATORS
xint1 inp inn x1p x1n vcm vrefp vrefn
+ pupb1 pdn1 nupb1 ndn1 pupb2 pdn2 nupb2 ndn2 pupb3 pdn3 nupb3 ndn3 pupb4 pdn4 nupb4 ndn4 pupb5 pdn5 nupb5 ndn5 pupb6 pdn6 nupb6 ndn6 pupb7 pdn7 nupb7 ndn7
+ phi1 phi1_b phi2 phi2_b topcm topcm_b topsum topsum_b reset2 reset2_b ib1 vdda 0 wavstep_int1
xint2 x1p x1n x2p x2n vcm vrefp vrefn
+ pupb1 pdn1 nupb1 ndn1 pupb2 pdn2 nupb2 ndn2 pupb3 pdn3 nupb3 ndn3 pupb4 pdn4 nupb4 ndn4 pupb5 pdn5 nupb5 ndn5 pupb6 pdn6 nupb6 ndn6 pupb7 pdn7 nupb7 ndn7
+ phi1 phi1_b phi2 phi2_b topcm topcm_b topsum topsum_b reset2 reset2_b ib2 vdda 0 wavstep_int2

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
