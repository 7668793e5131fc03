on-resistance of the first integrator's sampling switches in phase 1
.include ../build/xschem/wavstep_sampler.spice

* DRIVER PARAMETERS
* sampling capacitor a side
.param cs=2p

* TEST CURRENT
* At slow_cold Ron reaches 2.9 kohm, where 10 uA read it 5 % low. 1 uA agrees with 0.1 uA to 0.2 %.
.param test_current=1u
.csparam sampling_cap={cs}
.csparam test_magnitude={test_current}

* SUPPLIES AND PHASE 1
* PHI1 and TOPCM high, PHI2 and TOPSUM low
vdda vdda 0 {vdd}
vcm vcm 0 {vdd/2}
vphi1 phi1 0 {vdd}
vphi1b phi1b 0 0
vphi2 phi2 0 0
vphi2b phi2b 0 {vdd}
vtopcm topcm 0 {vdd}
vtopcmb topcmb 0 0
vtopsum topsum 0 0
vtopsumb topsumb 0 {vdd}

* INPUT
* vlevel sets INP against VCM, INN mirrors it
vlevel inp vcm 0
binn inn 0 v = 2*v(vcm) - v(inp)
* summing nodes at VCM, so the open gates to them carry nothing
vsump sump vcm 0
vsumn sumn vcm 0

* TEST CURRENTS
* Into the bottom plate and out through the input gate to INP, and into the top plate and out
* through the top-plate gate to VCM. Cs between the plates carries nothing at DC.
ibottom 0 xsampler.botp {test_current}
itop 0 xsampler.topp {test_current}

xsampler inp inn sump sumn vcm phi1 phi1b phi2 phi2b topcm topcmb topsum topsumb vdda 0 wavstep_sampler

.control
* SWEEPS
* one sweep with the test currents in, one with them out
dc vlevel -0.3 0.3 0.05
let bottom_up = v(xsampler.botp) - v(inp)
let top_up = v(xsampler.topp) - v(vcm)
alter ibottom dc = -$&test_magnitude
alter itop dc = -$&test_magnitude
dc vlevel -0.3 0.3 0.05
let bottom_down = v(xsampler.botp) - v(inp)
let top_down = v(xsampler.topp) - v(vcm)
let ron = (dc1.bottom_up - bottom_down)/(2*test_magnitude)
let ron_top = (dc1.top_up - top_down)/(2*test_magnitude)

* TOP-PLATE GATE
* top_ron_ohm is the top-plate gate's on-resistance with both its ends at VCM
let top_ron_ohm = ron_top[6]
echo "top_ron_ohm = $&top_ron_ohm"

* INPUT GATE
* switch_level<k>_v is INP less VCM, k = 1 to 13 from -0.3 V to +0.3 V
* switch_ron<k>_ohm is the input gate's on-resistance at that level
* tau<k>_ns is (50 ohm + Ron + Rtop) Cs, the sampling time constant with the source
let point = 0
while point lt 13
  let index = point + 1
  let switch_level_v = 0.05*(point - 6)
  let switch_ron_ohm = ron[point]
  let tau_ns = 1e9*(50 + switch_ron_ohm + top_ron_ohm)*sampling_cap
  echo "switch_level{$&index}_v = $&switch_level_v"
  echo "switch_ron{$&index}_ohm = $&switch_ron_ohm"
  echo "tau{$&index}_ns = $&tau_ns"
  let point = point + 1
end

* STATE
* bottom_offset_mv is the largest mean offset of the bottom plate from INP over the two
* currents. It stays near zero while the gate to VCM is open, which would otherwise pull the
* plate toward VCM by a large part of the level.
* top_offset_mv is the top plate against VCM at zero level, the same check for the top plate.
let bottom_mean = abs(dc1.bottom_up + bottom_down)/2
let bottom_offset_mv = 1e3*vecmax(bottom_mean)
echo "bottom_offset_mv = $&bottom_offset_mv"
let top_offset_mv = 1e3*(dc1.top_up[6] + top_down[6])/2
echo "top_offset_mv = $&top_offset_mv"
.endc
.end
