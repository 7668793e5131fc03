OTA fixture of the model, DC transfer over the swing and integrating-phase noise of both OTAs
.include ../build/xschem/wavstep_ota.spice
.include ../build/xschem/wavstep_ota2.spice

* NETWORK CAPACITANCES
* Per side. The model's driver replaces these defaults with values from the extracted netlist.
* csum is Cs + Cdac + wire. cload1 is the second integrator's sampling network and cload2 the
* seven comparator inputs, each with its wire.
.param ci1=4p
.param csum1=4.3p
.param cload1=0.7p
.param ci2=0.5p
.param csum2=1.05p
.param cload2=0.3p

* SUPPLIES AND CLOCKS
* Clocks held static in the integrating phase, PHI2 high and PHI1 low.
vdda vdda 0 {vdd}
vcm cm_source 0 {vdd/2}
rcm cm_source vcm 100
vphi1 phi1 0 0
vphi1b phi1b 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2b phi2b 0 0

* OTAS IN THEIR NETWORKS
* Each OTA is wired as in its integrator, INP on SUMN and INN on SUMP, so x = -A e about the
* offset. At DC an ideal loop drives the summing nodes around VCM through huge inductors and moves
* e until x meets the swept target, so the outputs see only capacitors and sensing expressions.
* In band the inductors are open and .noise sees the integrating-phase network alone.
* The first OTA's schematic stands in for its copy inside the flat extracted wavstep_int1.
vtarget target 0 0

* first integrator OTA
ibias1 ibias1 0 10u
xota1 sumn1 inn1 outp1 outn1 vcm ibias1 phi1 phi1b phi2 phi2b vdda 0 wavstep_ota
* noise input probe
vprobe1 inn1 sump1 dc 0 ac 1
* integrating-phase network
cip1 outp1 sump1 {ci1}
cin1 outn1 sumn1 {ci1}
csump1 sump1 0 {csum1}
csumn1 sumn1 0 {csum1}
cloadp1 outp1 0 {cload1}
cloadn1 outn1 0 {cload1}
* ideal DC loop
* The drive node holds e in millivolts, for a finer convergence test on e.
bdrive1 drive1 0 v=1000*(v(outp1)-v(outn1)-v(target))
bsetp1 setp1 0 v=v(vcm)+v(drive1)/2000
bsetn1 setn1 0 v=v(vcm)-v(drive1)/2000
lsetp1 setp1 sump1 1e9
lsetn1 setn1 sumn1 1e9

* second integrator OTA
ibias2 ibias2 0 10u
xota2 sumn2 inn2 outp2 outn2 vcm ibias2 phi1 phi1b phi2 phi2b vdda 0 wavstep_ota2
* noise input probe
vprobe2 inn2 sump2 dc 0 ac 1
* integrating-phase network
cip2 outp2 sump2 {ci2}
cin2 outn2 sumn2 {ci2}
csump2 sump2 0 {csum2}
csumn2 sumn2 0 {csum2}
cloadp2 outp2 0 {cload2}
cloadn2 outn2 0 {cload2}
* ideal DC loop
bdrive2 drive2 0 v=1000*(v(outp2)-v(outn2)-v(target))
bsetp2 setp2 0 v=v(vcm)+v(drive2)/2000
bsetn2 setn2 0 v=v(vcm)-v(drive2)/2000
lsetp2 setp2 sump2 1e9
lsetn2 setn2 sumn2 1e9

* COMMON-MODE SENSE AT DC
* With static clocks the CMFB node VC has no DC level. A huge inductor ties it to the output
* common mode, where the running CMFB leaves it, as in ota_offset. In band VC follows the
* outputs through the CMFB capacitors alone.
bvc1 vc1 0 v=(v(outp1)+v(outn1))/2
lvc1 vc1 xota1.vc 1e12
bvc2 vc2 0 v=(v(outp2)+v(outn2))/2
lvc2 vc2 xota2.vc 1e12

* STARTING POINT
* From zero, Newton fails and gmin stepping takes about 600 iterations for each operating point.
* These node voltages from the tt solution, scaled with the supply, bring it to under 20 at tt and
* slow_cold. A stale value costs only time, since ngspice then falls back to gmin stepping.
.nodeset v(outp1)={vdd/2} v(outn1)={vdd/2} v(xota1.vc)={vdd/2} v(vc1)={vdd/2}
.nodeset v(ibias1)={vdd-0.59} v(xota1.vbp)={vdd-0.59} v(xota1.vq)={vdd-0.596} v(xota1.vqb)={vdd-0.601}
.nodeset v(xota1.o1p)={vdd-0.459} v(xota1.o1n)={vdd-0.459} v(xota1.zp)={vdd-0.459} v(xota1.zn)={vdd-0.459}
.nodeset v(xota1.vbn)=0.352 v(xota1.k)=0
.nodeset v(xota1.vcasc)={vdd/2+0.194} v(xota1.tail)={vdd/2-0.264} v(xota1.xp)={vdd/2-0.125} v(xota1.xn)={vdd/2-0.125}
.nodeset v(xota1.ct)={vdd/2-0.372} v(xota1.rt)={vdd/2-0.265}
.nodeset v(outp2)={vdd/2} v(outn2)={vdd/2} v(xota2.vc)={vdd/2} v(vc2)={vdd/2}
.nodeset v(ibias2)={vdd-0.592} v(xota2.vbp)={vdd-0.637} v(xota2.vq)={vdd-0.647} v(xota2.vqb)={vdd-0.651}
.nodeset v(xota2.o1p)={vdd-0.488} v(xota2.o1n)={vdd-0.488} v(xota2.zp)={vdd-0.488} v(xota2.zn)={vdd-0.488}
.nodeset v(xota2.vbn)=0.383 v(xota2.k)=0
.nodeset v(xota2.vcasc)={vdd/2+0.294} v(xota2.tail)={vdd/2-0.24} v(xota2.xp)={vdd/2-0.039} v(xota2.xn)={vdd/2-0.039}
.nodeset v(xota2.ct)={vdd/2-0.345} v(xota2.rt)={vdd/2-0.292}

.control
* DC TRANSFER
* Two sweeps outwards from x = 0, where the starting point holds, so that neither begins with gmin
* stepping on a railed output. They are the deck's first analyses, so their plots are dc1 and dc2.
dc vtarget 0 -0.8 -0.04
let t = v(target)
let x1 = v(outp1) - v(outn1)
let e1 = v(sump1) - v(sumn1)
let cm1 = (v(outp1) + v(outn1))/2 - v(vcm)
let x2 = v(outp2) - v(outn2)
let e2 = v(sump2) - v(sumn2)
let cm2 = (v(outp2) + v(outn2))/2 - v(vcm)
dc vtarget 0 0.8 0.04
let t = v(target)
let x1 = v(outp1) - v(outn1)
let e1 = v(sump1) - v(sumn1)
let cm1 = (v(outp1) + v(outn1))/2 - v(vcm)
let x2 = v(outp2) - v(outn2)
let e2 = v(sump2) - v(sumn2)
let cm2 = (v(outp2) + v(outn2))/2 - v(vcm)

* one table from -0.8 to +0.8 V
setplot new
let middle = length(dc1.t) - 1
let count = middle + length(dc2.t)
let target = vector(count)
let x1 = vector(count)
let e1 = vector(count)
let cm1 = vector(count)
let x2 = vector(count)
let e2 = vector(count)
let cm2 = vector(count)
let i = 0
while i < count
  if i le middle
    let j = middle - i
    let target[$&i] = dc1.t[$&j]
    let x1[$&i] = dc1.x1[$&j]
    let e1[$&i] = dc1.e1[$&j]
    let cm1[$&i] = dc1.cm1[$&j]
    let x2[$&i] = dc1.x2[$&j]
    let e2[$&i] = dc1.e2[$&j]
    let cm2[$&i] = dc1.cm2[$&j]
  else
    let j = i - middle
    let target[$&i] = dc2.t[$&j]
    let x1[$&i] = dc2.x1[$&j]
    let e1[$&i] = dc2.e1[$&j]
    let cm1[$&i] = dc2.cm1[$&j]
    let x2[$&i] = dc2.x2[$&j]
    let e2[$&i] = dc2.e2[$&j]
    let cm2[$&i] = dc2.cm2[$&j]
  end
  let i = i + 1
end
setscale target
wrdata ota_dc.txt x1 e1 cm1 x2 e2 cm2

* SMALL-SIGNAL GAIN
* Gain between neighbouring points, placed at their mean output, and at x = 0 across the middle
* point. The offset is the input INP - INN = -e that nulls x, from the middle point moved to x = 0.
let last = count - 1
let before = last - 1
let below = middle - 1
let above = middle + 1
let mean1 = (x1[1,$&last] + x1[0,$&before])/2
let slope1 = -(x1[1,$&last] - x1[0,$&before])/(e1[1,$&last] - e1[0,$&before])
let gain1 = -(x1[$&above] - x1[$&below])/(e1[$&above] - e1[$&below])
let inside1 = abs(mean1) le 0.5
let mean2 = (x2[1,$&last] + x2[0,$&before])/2
let slope2 = -(x2[1,$&last] - x2[0,$&before])/(e2[1,$&last] - e2[0,$&before])
let gain2 = -(x2[$&above] - x2[$&below])/(e2[$&above] - e2[$&below])
let inside2 = abs(mean2) le 0.5

* ota1_offset_mv   input offset, INP - INN that nulls the output, mV
* ota1_gain_db     small-signal DC gain -dx/de at x = 0, dB
* ota1_gain_min_db lowest small-signal gain over |x| <= 0.5 V, dB
* ota1_cm_mv       output common mode less VCM at x = 0, mV
* ota1_cm_worst_mv largest common-mode error over |x| <= 0.5 V, signed, mV
* ota1_x_min_v     x at the lowest target, V, short of -0.8 V where the output rails
* ota1_x_max_v     x at the highest target, V
* and the same for ota2
let ota1_offset_mv = -1000*(e1[middle] + x1[middle]/gain1)
let ota1_gain_db = db(gain1)
let ota1_gain_min_db = db(vecmin(slope1*inside1 + 1e12*(1 - inside1)))
let ota1_cm_mv = 1000*cm1[middle]
let span1 = abs(x1) le 0.5
let high1 = vecmax(cm1*span1 - (1 - span1))
let low1 = vecmin(cm1*span1 + (1 - span1))
let ota1_cm_worst_mv = 1000*high1
if abs(low1) gt abs(high1)
  let ota1_cm_worst_mv = 1000*low1
end
let ota1_x_min_v = x1[0]
let ota1_x_max_v = x1[last]
let ota2_offset_mv = -1000*(e2[middle] + x2[middle]/gain2)
let ota2_gain_db = db(gain2)
let ota2_gain_min_db = db(vecmin(slope2*inside2 + 1e12*(1 - inside2)))
let ota2_cm_mv = 1000*cm2[middle]
let span2 = abs(x2) le 0.5
let high2 = vecmax(cm2*span2 - (1 - span2))
let low2 = vecmin(cm2*span2 + (1 - span2))
let ota2_cm_worst_mv = 1000*high2
if abs(low2) gt abs(high2)
  let ota2_cm_worst_mv = 1000*low2
end
let ota2_x_min_v = x2[0]
let ota2_x_max_v = x2[last]
echo "ota1_offset_mv = $&ota1_offset_mv"
echo "ota1_gain_db = $&ota1_gain_db"
echo "ota1_gain_min_db = $&ota1_gain_min_db"
echo "ota1_cm_mv = $&ota1_cm_mv"
echo "ota1_cm_worst_mv = $&ota1_cm_worst_mv"
echo "ota1_x_min_v = $&ota1_x_min_v"
echo "ota1_x_max_v = $&ota1_x_max_v"
echo "ota2_offset_mv = $&ota2_offset_mv"
echo "ota2_gain_db = $&ota2_gain_db"
echo "ota2_gain_min_db = $&ota2_gain_min_db"
echo "ota2_cm_mv = $&ota2_cm_mv"
echo "ota2_cm_worst_mv = $&ota2_cm_worst_mv"
echo "ota2_x_min_v = $&ota2_x_min_v"
echo "ota2_x_max_v = $&ota2_x_max_v"

* NOISE
* ota1_noise_uv   rms differential output noise from 1 kHz to 10 GHz, what x holds from the OTA, uV
* ota1_density_nv input-referred density at 1 MHz, nV/sqrt(Hz), output over the gain from the probe
* and the same for ota2
* Both runs bias the OTAs at the table's middle point. They need the default solver, since KLU
* breaks .noise. Each run leaves its integrated plot current and its spectra in the plot before it.
noise v(outp1,outn1) vprobe1 dec 20 1k 10g
let ota1_noise_uv = 1e6*onoise_total
echo "ota1_noise_uv = $&ota1_noise_uv"
setplot previous
let pick = abs(frequency/1e6 - 1) lt 0.01
let ota1_density_nv = 1e9*vecmax(inoise_spectrum*pick)
echo "ota1_density_nv = $&ota1_density_nv"

noise v(outp2,outn2) vprobe2 dec 20 1k 10g
let ota2_noise_uv = 1e6*onoise_total
echo "ota2_noise_uv = $&ota2_noise_uv"
setplot previous
let pick = abs(frequency/1e6 - 1) lt 0.01
let ota2_density_nv = 1e9*vecmax(inoise_spectrum*pick)
echo "ota2_density_nv = $&ota2_density_nv"
.endc
.end
