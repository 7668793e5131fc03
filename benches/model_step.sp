WAVSTEP integrator steps and resets for the model, ideal clocks

* SEQUENCE
* t = 0 is an operating point in phase 2 of a reset cycle. Cycle 0 resets, cycles 1 to 5 carry
* steps 1 to 5, cycle 6 resets after a large positive x1, cycles 7 to 10 carry steps 6 to 9 and
* cycle 11 resets after a large negative x1. The run stops in phase 1 of cycle 12. Ideally x1
* steps by +0.025 to +0.6 V and by -0.06 to -0.6 V and reaches +0.50 and -0.51 V, and x2 stays
* within -0.36 and +0.30 V.
* Input u (V differential) and decision m
.param u1=0.0
.param m1=3
.param u2=0.4
.param m2=4
.param u3=-0.6
.param m3=7
.param u4=0.6
.param m4=0
.param u5=0.35
.param m5=2
.param u6=-0.35
.param m6=5
.param u7=-0.55
.param m7=1
.param u8=-0.55
.param m8=2
.param u9=-0.55
.param m9=0
* Reset cycles, as the flash decides
.param code_reset0=4
.param code_reset1=7
.param code_reset2=2

* LEVELS
.param vref=0.6
.param bias_current=10u

* CLOCK
* The clock generator is not in the deck. Its edges are the half-supply crossings of the clkgen
* bench at tt, against CLK. The DAC bit lines follow PHI2 and PHI2_B one kit gate later, as the
* flash's drivers gave them on both DACs at tt. The two TOPCM_B edges of the reset phase were not
* measured and lag TOPCM as in the other phases.
.param period=50n
.param t0=2n
.param edge=200p
* After CLK rises
.param topsum_fall=0.379n
.param topsumb_rise=0.440n
.param topcm_reset_fall=0.489n
.param topcmb_reset_rise=0.547n
.param phi2_fall=1.033n
.param phi2b_rise=1.064n
.param reset2_fall=1.099n
.param reset2b_rise=1.165n
.param select_up_fall=1.215n
.param select_down_fall=1.225n
.param phi1_rise=2.173n
.param topcm_rise=2.195n
.param phi1b_fall=2.207n
.param topcmb_fall=2.223n
* After CLK falls
.param topcm_fall=0.461n
.param topcmb_rise=0.519n
.param phi1_fall=1.066n
.param phi1b_rise=1.099n
.param phi2_rise=2.203n
.param phi2b_fall=2.236n
.param reset2_rise=2.268n
.param topsum_rise=2.288n
.param reset2b_fall=2.301n
.param topcm_reset_rise=2.305n
.param topsumb_fall=2.308n
.param topcmb_reset_fall=2.333n
.param select_up_rise=2.425n
.param select_down_rise=2.476n
.param stop={t0 + 12.5*period - 1n}

* SUPPLIES AND REFERENCES
vvdda vdda_source 0 {vdd}
rvdda vdda_source vdda 0.5
cvdda vdda 0 1n
vrefp refp_source 0 {vdd/2 + vref/2}
rrefp refp_source vrefp 10
crefp vrefp 0 1n
vrefn refn_source 0 {vdd/2 - vref/2}
rrefn refn_source vrefn 10
crefn vrefn 0 1n
vcm cm_source 0 {vdd/2}
rcm cm_source vcm 100
ibias 0 ibias {bias_current}
xbias ibias ib1 ib2 0 wavstep_bias

* INPUT
* u changes 5 ns into the phase 2 before the cycle that samples it. Reset cycles sample 0 V.
vinput input 0 pwl(0 0
+ {t0 + 0.6*period} 0 {t0 + 0.6*period + 1n} {u1}
+ {t0 + 1.6*period} {u1} {t0 + 1.6*period + 1n} {u2}
+ {t0 + 2.6*period} {u2} {t0 + 2.6*period + 1n} {u3}
+ {t0 + 3.6*period} {u3} {t0 + 3.6*period + 1n} {u4}
+ {t0 + 4.6*period} {u4} {t0 + 4.6*period + 1n} {u5}
+ {t0 + 5.6*period} {u5} {t0 + 5.6*period + 1n} 0
+ {t0 + 6.6*period} 0 {t0 + 6.6*period + 1n} {u6}
+ {t0 + 7.6*period} {u6} {t0 + 7.6*period + 1n} {u7}
+ {t0 + 8.6*period} {u7} {t0 + 8.6*period + 1n} {u8}
+ {t0 + 9.6*period} {u8} {t0 + 9.6*period + 1n} {u9}
+ {t0 + 10.6*period} {u9} {t0 + 10.6*period + 1n} 0)
binp inp_source 0 v={vdd/2} + v(input)/2
rinp inp_source inp 50
binn inn_source 0 v={vdd/2} - v(input)/2
rinn inn_source inn 50

* PHASES
* Edges are ramps of time in behavioural sources, which set no breakpoints. As pulse sources the
* 28 corners around each CLK edge restarted the time step at a few picoseconds each, which cost
* twice the time points.
.func cycle(x) {x - period*floor(x/period)}
.func ramp(x) {min(max(x/edge + 0.5, 0), 1)}
.func window(x, on, off) {min(ramp(x - on), ramp(off - x))}
.func phase1(on, off) {window(cycle(time - t0), on, period/2 + off)}
.func phase2(on, off) {window(cycle(time - t0 - period/2), on, period/2 + off)}
bphi1 phi1 0 v={vdd}*phase1(phi1_rise, phi1_fall)
bphi1b phi1_b 0 v={vdd}*(1 - phase1(phi1b_fall, phi1b_rise))
bphi2 phi2 0 v={vdd}*phase2(phi2_rise, phi2_fall)
bphi2b phi2_b 0 v={vdd}*(1 - phase2(phi2b_fall, phi2b_rise))

* GATED PHASES
* The flag changes in the middle of phase 1, where TOPSUM, RESET2 and the reset part of TOPCM are
* low, so the products have no steps.
vflag reset_flag 0 pwl(0 1
+ {t0 + 1.25*period} 1 {t0 + 1.25*period + edge} 0
+ {t0 + 6.25*period} 0 {t0 + 6.25*period + edge} 1
+ {t0 + 7.25*period} 1 {t0 + 7.25*period + edge} 0
+ {t0 + 11.25*period} 0 {t0 + 11.25*period + edge} 1)
btopsum topsum 0 v={vdd}*phase2(topsum_rise, topsum_fall)*(1 - v(reset_flag))
btopsumb topsum_b 0 v={vdd}*(1 - phase2(topsumb_fall, topsumb_rise)*(1 - v(reset_flag)))
breset2 reset2 0 v={vdd}*phase2(reset2_rise, reset2_fall)*v(reset_flag)
breset2b reset2_b 0 v={vdd}*(1 - phase2(reset2b_fall, reset2b_rise)*v(reset_flag))
btopcm topcm 0 v={vdd}*(phase1(topcm_rise, topcm_fall) + phase2(topcm_reset_rise, topcm_reset_fall)*v(reset_flag))
btopcmb topcm_b 0 v={vdd}*(1 - phase1(topcmb_fall, topcmb_rise) - phase2(topcmb_reset_fall, topcmb_reset_rise)*v(reset_flag))

* DAC BIT LINES
* Thermometer bit k is high when m is k or more.
vcode code 0 pwl(0 {code_reset0}
+ {t0 + 1.25*period} {code_reset0} {t0 + 1.25*period + edge} {m1}
+ {t0 + 2.25*period} {m1} {t0 + 2.25*period + edge} {m2}
+ {t0 + 3.25*period} {m2} {t0 + 3.25*period + edge} {m3}
+ {t0 + 4.25*period} {m3} {t0 + 4.25*period + edge} {m4}
+ {t0 + 5.25*period} {m4} {t0 + 5.25*period + edge} {m5}
+ {t0 + 6.25*period} {m5} {t0 + 6.25*period + edge} {code_reset1}
+ {t0 + 7.25*period} {code_reset1} {t0 + 7.25*period + edge} {m6}
+ {t0 + 8.25*period} {m6} {t0 + 8.25*period + edge} {m7}
+ {t0 + 9.25*period} {m7} {t0 + 9.25*period + edge} {m8}
+ {t0 + 10.25*period} {m8} {t0 + 10.25*period + edge} {m9}
+ {t0 + 11.25*period} {m9} {t0 + 11.25*period + edge} {code_reset2})
bselect_up select_up 0 v=phase2(select_up_rise, select_up_fall)
bselect_down select_down 0 v=phase2(select_down_rise, select_down_fall)
bpupb1 pupb1 0 v={vdd}*(1 - v(select_up)*(v(code) > 0.5))
bpdn1 pdn1 0 v={vdd}*v(select_down)*(v(code) < 0.5)
bnupb1 nupb1 0 v={vdd}*(1 - v(select_up)*(v(code) < 0.5))
bndn1 ndn1 0 v={vdd}*v(select_down)*(v(code) > 0.5)
bpupb2 pupb2 0 v={vdd}*(1 - v(select_up)*(v(code) > 1.5))
bpdn2 pdn2 0 v={vdd}*v(select_down)*(v(code) < 1.5)
bnupb2 nupb2 0 v={vdd}*(1 - v(select_up)*(v(code) < 1.5))
bndn2 ndn2 0 v={vdd}*v(select_down)*(v(code) > 1.5)
bpupb3 pupb3 0 v={vdd}*(1 - v(select_up)*(v(code) > 2.5))
bpdn3 pdn3 0 v={vdd}*v(select_down)*(v(code) < 2.5)
bnupb3 nupb3 0 v={vdd}*(1 - v(select_up)*(v(code) < 2.5))
bndn3 ndn3 0 v={vdd}*v(select_down)*(v(code) > 2.5)
bpupb4 pupb4 0 v={vdd}*(1 - v(select_up)*(v(code) > 3.5))
bpdn4 pdn4 0 v={vdd}*v(select_down)*(v(code) < 3.5)
bnupb4 nupb4 0 v={vdd}*(1 - v(select_up)*(v(code) < 3.5))
bndn4 ndn4 0 v={vdd}*v(select_down)*(v(code) > 3.5)
bpupb5 pupb5 0 v={vdd}*(1 - v(select_up)*(v(code) > 4.5))
bpdn5 pdn5 0 v={vdd}*v(select_down)*(v(code) < 4.5)
bnupb5 nupb5 0 v={vdd}*(1 - v(select_up)*(v(code) < 4.5))
bndn5 ndn5 0 v={vdd}*v(select_down)*(v(code) > 4.5)
bpupb6 pupb6 0 v={vdd}*(1 - v(select_up)*(v(code) > 5.5))
bpdn6 pdn6 0 v={vdd}*v(select_down)*(v(code) < 5.5)
bnupb6 nupb6 0 v={vdd}*(1 - v(select_up)*(v(code) < 5.5))
bndn6 ndn6 0 v={vdd}*v(select_down)*(v(code) > 5.5)
bpupb7 pupb7 0 v={vdd}*(1 - v(select_up)*(v(code) > 6.5))
bpdn7 pdn7 0 v={vdd}*v(select_down)*(v(code) < 6.5)
bnupb7 nupb7 0 v={vdd}*(1 - v(select_up)*(v(code) < 6.5))
bndn7 ndn7 0 v={vdd}*v(select_down)*(v(code) > 6.5)

* INTEGRATORS
* The first integrator is its extraction.
xint1 inp inn x1p x1n vcm vrefp vrefn
+ pupb1 pdn1 nupb1 ndn1 pupb2 pdn2 nupb2 ndn2 pupb3 pdn3 nupb3 ndn3 pupb4 pdn4 nupb4 ndn4 pupb5 pdn5 nupb5 ndn5 pupb6 pdn6 nupb6 ndn6 pupb7 pdn7 nupb7 ndn7
+ phi1 phi1_b phi2 phi2_b topcm topcm_b topsum topsum_b reset2 reset2_b ib1 vdda 0 wavstep_int1
xint2 x1p x1n x2p x2n vcm vrefp vrefn
+ pupb1 pdn1 nupb1 ndn1 pupb2 pdn2 nupb2 ndn2 pupb3 pdn3 nupb3 ndn3 pupb4 pdn4 nupb4 ndn4 pupb5 pdn5 nupb5 ndn5 pupb6 pdn6 nupb6 ndn6 pupb7 pdn7 nupb7 ndn7
+ phi1 phi1_b phi2 phi2_b topcm topcm_b topsum topsum_b reset2 reset2_b ib2 vdda 0 wavstep_int2

* START
* The extraction holds two nets that only capacitors reach, so the operating point's matrix is
* singular and gmin and source stepping fail. The control block goes straight to the operating
* point by transient, 200 ns with every source at its value at t = 0.
* The CMFB's sense node VC sees the outputs only through capacitors, so a switch ties it to the
* output common mode until the transient starts. The huge inductor of ota_offset does not serve,
* because the operating point by transient sees it open.
bsense1 sense1 0 v=(v(x1p) + v(x1n))/2
ssense1 sense1 xint1.vc tie 0 tie_switch
bsense2 sense2 0 v=(v(x2p) + v(x2n))/2
ssense2 sense2 xint2.xota.vc tie 0 tie_switch
vtie tie 0 pwl(0 1 0.1n 1 0.2n 0)
.model tie_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15

* SOLVER
* Gear at reltol 3e-4 with steps held to 0.1 ns agrees with reltol 1e-4 and 50 ps steps to 0.007 %
* of the step in every settling error that the deck counts and 4 uV in every opening at slow_cold,
* and to 0.012 % and 4 uV at fast_cold. The tight setting itself agrees with reltol 1e-5 to 0.002 %
* and 2 uV at tt. Gear at 1e-3 with 2 ns steps costs a quarter as much but moves settling errors by
* up to 0.7 % of the step and openings by up to 0.3 mV at slow_cold, because the tails are
* microvolts on nodes that sit near 0.6 V.
.param step_cap=0.1n

* MEASUREMENTS
* TOPSUM level that marks c, as a fraction of the supply. At 0.9 c already holds about 50 uV of
* the switches' feedthrough, 20 ps into the ideal edge.
.param topsum_level=0.9
* Time points where TOPSUM starts to fall, so that c is not read across the edge's first kick
vmark mark 0 pulse(0 1 {t0 + topsum_fall - edge/2} {period/2} {period/2 - 0.05n} 0.05n {period})
.save v(x1p) v(x1n) v(x2p) v(x2n) v(vcm) v(vrefp) v(vrefn) v(inp) v(inn) v(code) v(topsum)
+ v(xint1.sump) v(xint1.sumn) v(xint2.sump) v(xint2.sumn)
.tran 0.05n {stop} 0 {step_cap}
.csparam first_rise={t0}
.csparam clock_period={period}
.csparam supply={vdd}
.csparam level={topsum_level}
.control
option reltol=3e-4
optran 0 0 0 1n 200n 0
run
set numdgt=10
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
let cm1 = (v(x1p) + v(x1n))/2 - v(vcm)
let cm2 = (v(x2p) + v(x2n))/2 - v(vcm)
let summing1 = (v(xint1.sump) + v(xint1.sumn))/2 - v(vcm)
let summing2 = (v(xint2.sump) + v(xint2.sumn))/2 - v(vcm)
let input = v(inp) - v(inn)
let reference = v(vrefp) - v(vrefn)
let points = length(time)
let high = level*supply
let late = clock_period/2 - 2e-9

* READINGS
* Cycles of the steps, and of the resets after a large positive and a large negative x1
compose step_cycles values 1 2 3 4 5 7 8 9 10
compose reset_cycles values 6 11
let steps = length(step_cycles)
* Per step, at a, b, c, d and start
let read_x1 = vector(5*steps)
let read_x2 = vector(5*steps)
let read_cm1 = vector(steps)
let read_cm2 = vector(steps)
let read_summing1 = vector(steps)
let read_summing2 = vector(steps)
let read_u = vector(steps)
let read_m = vector(steps)
let k = 0
while k lt steps
  let n = step_cycles[k]
  * c where TOPSUM falls through topsum_level of the supply
  let from = first_rise + (n + 1)*clock_period - 2e-9
  let falling = (v(topsum) lt high) * (time gt from)
  let first_low = vecmin(falling*time + (1 - falling))
  let i = floor(mean(time lt first_low)*points + 0.5) - 1
  let tc = time[i] + (high - v(topsum)[i])*(time[i+1] - time[i])/(v(topsum)[i+1] - v(topsum)[i])
  let ta = tc - 4e-9
  let tb = tc - 2e-9
  * d and start late in phase 1, after and before the step
  let td = first_rise + (n + 1)*clock_period + late
  let ts = first_rise + n*clock_period + late
  compose instants values $&ta $&tb $&tc $&td $&ts
  let j = 0
  while j lt 5
    let t = instants[j]
    let i = floor(mean(time le t)*points + 0.5) - 1
    let f = (t - time[i])/(time[i+1] - time[i])
    let read_x1[5*k + j] = x1[i] + f*(x1[i+1] - x1[i])
    let read_x2[5*k + j] = x2[i] + f*(x2[i+1] - x2[i])
    if j eq 2
      let read_cm1[k] = cm1[i] + f*(cm1[i+1] - cm1[i])
      let read_cm2[k] = cm2[i] + f*(cm2[i+1] - cm2[i])
      let read_summing1[k] = summing1[i] + f*(summing1[i+1] - summing1[i])
      let read_summing2[k] = summing2[i] + f*(summing2[i+1] - summing2[i])
      let last_reference = reference[i] + f*(reference[i+1] - reference[i])
    end
    if j eq 4
      let read_u[k] = input[i] + f*(input[i+1] - input[i])
      let read_m[k] = floor(v(code)[i] + 0.5)
    end
    let j = j + 1
  end
  let k = k + 1
end
* Held outputs before and after each reset
let read_reset1 = vector(4)
let read_reset2 = vector(4)
let r = 0
while r lt 2
  let n = reset_cycles[r]
  let tbefore = first_rise + n*clock_period + late
  let tafter = first_rise + (n + 1)*clock_period + late
  compose instants values $&tbefore $&tafter
  let j = 0
  while j lt 2
    let t = instants[j]
    let i = floor(mean(time le t)*points + 0.5) - 1
    let f = (t - time[i])/(time[i+1] - time[i])
    let read_reset1[2*r + j] = x1[i] + f*(x1[i+1] - x1[i])
    let read_reset2[2*r + j] = x2[i] + f*(x2[i+1] - x2[i])
    let j = j + 1
  end
  let r = r + 1
end

* STEPS
* step<k>_u and step<k>_m are the input at the pins (V differential) and the decision of step k.
* step<k>_x<j>_a, _b and _c are integrator j's differential output 4 ns and 2 ns before and at the
* instant where TOPSUM falls through topsum_level of the supply. _d is held late in the next
* phase 1 and _start late in the phase 1 before the step, all in volts. step<k>_cm<j>_mv is the
* output common mode against VCM at c.
let k = 0
foreach label 1 2 3 4 5 6 7 8 9
  let step{$label}_u = read_u[k]
  let step{$label}_m = read_m[k]
  let step{$label}_x1_a = read_x1[5*k]
  let step{$label}_x1_b = read_x1[5*k + 1]
  let step{$label}_x1_c = read_x1[5*k + 2]
  let step{$label}_x1_d = read_x1[5*k + 3]
  let step{$label}_x1_start = read_x1[5*k + 4]
  let step{$label}_x2_a = read_x2[5*k]
  let step{$label}_x2_b = read_x2[5*k + 1]
  let step{$label}_x2_c = read_x2[5*k + 2]
  let step{$label}_x2_d = read_x2[5*k + 3]
  let step{$label}_x2_start = read_x2[5*k + 4]
  let step{$label}_cm1_mv = 1000*read_cm1[k]
  let step{$label}_cm2_mv = 1000*read_cm2[k]
  print step{$label}_u step{$label}_m
  print step{$label}_x1_a step{$label}_x1_b step{$label}_x1_c step{$label}_x1_d step{$label}_x1_start
  print step{$label}_x2_a step{$label}_x2_b step{$label}_x2_c step{$label}_x2_d step{$label}_x2_start
  print step{$label}_cm1_mv step{$label}_cm2_mv
  let k = k + 1
end

* RESETS
* reset<r>_before_x<j> is held in phase 1 of reset cycle r and reset<r>_after_x<j> in the phase 1
* after it, in volts differential.
let reset1_before_x1 = read_reset1[0]
let reset1_after_x1 = read_reset1[1]
let reset2_before_x1 = read_reset1[2]
let reset2_after_x1 = read_reset1[3]
let reset1_before_x2 = read_reset2[0]
let reset1_after_x2 = read_reset2[1]
let reset2_before_x2 = read_reset2[2]
let reset2_after_x2 = read_reset2[3]
print reset1_before_x1 reset1_after_x1 reset2_before_x1 reset2_after_x1
print reset1_before_x2 reset1_after_x2 reset2_before_x2 reset2_after_x2

* DERIVED FIGURES
* settle_error<j>_pct is x(c) against the final value of an exponential through a, b and c, in %
* of the step from start, worst over the steps. It is negative where x(c) falls short of that
* value. Steps whose a, b and c do not decay (ratio (c - b)/(b - a) outside 0 to 1) have no such
* value and are counted in settle_excluded<j> instead. opening_step<j>_mv is the worst x(d) - x(c).
* The resets give x[0] = r + alpha x(before), with residue<j>_pct = 100 alpha and
* reset_offset<j>_mv = 1000 r. vref_mv is V(VREFP) - V(VREFN) at c of the last step.
let settle_error1_pct = 0
let settle_error2_pct = 0
let settle_excluded1 = 0
let settle_excluded2 = 0
let opening_step1_mv = 0
let opening_step2_mv = 0
let k = 0
while k lt steps
  let a = read_x1[5*k]
  let b = read_x1[5*k + 1]
  let c = read_x1[5*k + 2]
  let d = read_x1[5*k + 3]
  let s = read_x1[5*k + 4]
  let ratio = 0
  if abs(b - a) gt 1e-12
    let ratio = (c - b)/(b - a)
  end
  if (ratio gt 0) and (ratio lt 1)
    let final = c + (c - b)*ratio/(1 - ratio)
    let deviation = 100*(c - final)/(final - s)
    if abs(deviation) gt abs(settle_error1_pct)
      let settle_error1_pct = deviation
    end
  else
    let settle_excluded1 = settle_excluded1 + 1
  end
  let opening = 1000*(d - c)
  if abs(opening) gt abs(opening_step1_mv)
    let opening_step1_mv = opening
  end
  let a = read_x2[5*k]
  let b = read_x2[5*k + 1]
  let c = read_x2[5*k + 2]
  let d = read_x2[5*k + 3]
  let s = read_x2[5*k + 4]
  let ratio = 0
  if abs(b - a) gt 1e-12
    let ratio = (c - b)/(b - a)
  end
  if (ratio gt 0) and (ratio lt 1)
    let final = c + (c - b)*ratio/(1 - ratio)
    let deviation = 100*(c - final)/(final - s)
    if abs(deviation) gt abs(settle_error2_pct)
      let settle_error2_pct = deviation
    end
  else
    let settle_excluded2 = settle_excluded2 + 1
  end
  let opening = 1000*(d - c)
  if abs(opening) gt abs(opening_step2_mv)
    let opening_step2_mv = opening
  end
  let k = k + 1
end
let alpha1 = (reset1_after_x1 - reset2_after_x1)/(reset1_before_x1 - reset2_before_x1)
let alpha2 = (reset1_after_x2 - reset2_after_x2)/(reset1_before_x2 - reset2_before_x2)
let residue1_pct = 100*alpha1
let residue2_pct = 100*alpha2
let reset_offset1_mv = 1000*(reset1_after_x1 - alpha1*reset1_before_x1)
let reset_offset2_mv = 1000*(reset1_after_x2 - alpha2*reset1_before_x2)
let vref_mv = 1000*last_reference
print settle_error1_pct settle_error2_pct settle_excluded1 settle_excluded2 opening_step1_mv opening_step2_mv
print residue1_pct residue2_pct reset_offset1_mv reset_offset2_mv vref_mv

* STATE
* Worst over the steps at c, against VCM: the output common modes (cm<j>_worst_mv) and the
* summing nodes' common modes (summing<j>_cm_worst_mv). A railed OTA or a summing node that has
* left the input pair's range shows here.
let cm1_worst_mv = 1000*read_cm1[0]
let cm2_worst_mv = 1000*read_cm2[0]
let summing1_cm_worst_mv = 1000*read_summing1[0]
let summing2_cm_worst_mv = 1000*read_summing2[0]
let k = 1
while k lt steps
  if abs(read_cm1[k]) gt abs(cm1_worst_mv/1000)
    let cm1_worst_mv = 1000*read_cm1[k]
  end
  if abs(read_cm2[k]) gt abs(cm2_worst_mv/1000)
    let cm2_worst_mv = 1000*read_cm2[k]
  end
  if abs(read_summing1[k]) gt abs(summing1_cm_worst_mv/1000)
    let summing1_cm_worst_mv = 1000*read_summing1[k]
  end
  if abs(read_summing2[k]) gt abs(summing2_cm_worst_mv/1000)
    let summing2_cm_worst_mv = 1000*read_summing2[k]
  end
  let k = k + 1
end
print cm1_worst_mv cm2_worst_mv summing1_cm_worst_mv summing2_cm_worst_mv
.endc
.end
