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

* SAMPLING FROM VCM
* Seven copies held in phase 2 until the clock's edges at typical take them through phase 1: the
* bottom plates leave VCM when PHI1 rises and the sample is taken where TOPCM falls. Copy k has
* INP at VCM + 0.05 k V and INN at VCM - 0.05 k V from 50 ohm, so the P sides read the levels
* above VCM and the N sides those below it.
.param phi2_fall=1.03n
.param phi1_rise=2.17n
.param topcm_fall=25.46n
.param phi1_fall=26.07n
.param edge=200p
vtphi1 tphi1 0 pwl(0 0 {phi1_rise} 0 {phi1_rise + edge} {vdd} {phi1_fall} {vdd} {phi1_fall + edge} 0)
btphi1b tphi1b 0 v = {vdd} - v(tphi1)
vtphi2 tphi2 0 pwl(0 {vdd} {phi2_fall} {vdd} {phi2_fall + edge} 0)
btphi2b tphi2b 0 v = {vdd} - v(tphi2)
vttopcm ttopcm 0 pwl(0 {vdd} {topcm_fall} {vdd} {topcm_fall + edge} 0)
bttopcmb ttopcmb 0 v = {vdd} - v(ttopcm)
vttopsum ttopsum 0 0
vttopsumb ttopsumb 0 {vdd}
xcopy0 in0p in0n vcm vcm vcm tphi1 tphi1b tphi2 tphi2b ttopcm ttopcmb ttopsum ttopsumb vdda 0 wavstep_sampler
xcopy1 in1p in1n vcm vcm vcm tphi1 tphi1b tphi2 tphi2b ttopcm ttopcmb ttopsum ttopsumb vdda 0 wavstep_sampler
xcopy2 in2p in2n vcm vcm vcm tphi1 tphi1b tphi2 tphi2b ttopcm ttopcmb ttopsum ttopsumb vdda 0 wavstep_sampler
xcopy3 in3p in3n vcm vcm vcm tphi1 tphi1b tphi2 tphi2b ttopcm ttopcmb ttopsum ttopsumb vdda 0 wavstep_sampler
xcopy4 in4p in4n vcm vcm vcm tphi1 tphi1b tphi2 tphi2b ttopcm ttopcmb ttopsum ttopsumb vdda 0 wavstep_sampler
xcopy5 in5p in5n vcm vcm vcm tphi1 tphi1b tphi2 tphi2b ttopcm ttopcmb ttopsum ttopsumb vdda 0 wavstep_sampler
xcopy6 in6p in6n vcm vcm vcm tphi1 tphi1b tphi2 tphi2b ttopcm ttopcmb ttopsum ttopsumb vdda 0 wavstep_sampler
vsource0p source0p vcm 0
vsource0n source0n vcm 0
vsource1p source1p vcm 0.05
vsource1n source1n vcm -0.05
vsource2p source2p vcm 0.10
vsource2n source2n vcm -0.10
vsource3p source3p vcm 0.15
vsource3n source3n vcm -0.15
vsource4p source4p vcm 0.20
vsource4n source4n vcm -0.20
vsource5p source5p vcm 0.25
vsource5n source5n vcm -0.25
vsource6p source6p vcm 0.30
vsource6n source6n vcm -0.30
rsource0p source0p in0p 50
rsource0n source0n in0n 50
rsource1p source1p in1p 50
rsource1n source1n in1n 50
rsource2p source2p in2p 50
rsource2n source2n in2n 50
rsource3p source3p in3p 50
rsource3n source3n in3n 50
rsource4p source4p in4p 50
rsource4n source4n in4n 50
rsource5p source5p in5p 50
rsource5n source5n in5n 50
rsource6p source6p in6p 50
rsource6n source6n in6n 50
.csparam sample_instant={topcm_fall}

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

* SAMPLE ERROR
* sample_error<k>_mv is what Cs holds, bottom plate less top plate where TOPCM starts to fall,
* less the source's level, at the levels of switch_level<k>_v. Negative levels are N sides.
tran 20p 27n 0 50p
let copy = 0
while copy lt 7
  meas tran bottom_p find v(xcopy{$&copy}.botp) at=$&sample_instant
  meas tran top_p find v(xcopy{$&copy}.topp) at=$&sample_instant
  meas tran bottom_n find v(xcopy{$&copy}.botn) at=$&sample_instant
  meas tran top_n find v(xcopy{$&copy}.topn) at=$&sample_instant
  meas tran level_p find v(source{$&copy}p) at=$&sample_instant
  meas tran level_n find v(source{$&copy}n) at=$&sample_instant
  meas tran common find v(vcm) at=$&sample_instant
  let above = 7 + copy
  let below = 7 - copy
  let error_p = 1e3*((bottom_p - top_p) - (level_p - common))
  let error_n = 1e3*((bottom_n - top_n) - (level_n - common))
  if copy eq 0
    let error_p = (error_p + error_n)/2
  else
    echo "sample_error{$&below}_mv = $&error_n"
  end
  echo "sample_error{$&above}_mv = $&error_p"
  let copy = copy + 1
end
.endc
.end
