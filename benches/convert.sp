WAVSTEP whole core, DC conversions back to back after one power-up
* Run by wavstep.bench, which puts the models, the cells and the core ahead of this deck. As written
* the deck runs one conversion of u (volts differential) with FINE at fine. For a record of several
* conversions the bench writes one input level and one FINE level a conversion into the input and
* FINE sources, and sets cycles to the sum of their P + 2.

.param fine=0
.param u=0.263
.param vddd=vdd
.param period=50n
.param cycles={18+16*fine}
.param conversion={cycles*period}
* Reset cycles after power-up and before the first conversion's own reset cycle, in which both CMFB
* loops settle. RST_N and START rise early in that reset cycle and START stays high, so the
* conversions follow one another as in the product. The two common modes are never both within 5 mV
* of VCM, at any corner, because the CMFB loops leave static errors of up to 13 mV (make lock). Both
* come within 5 mV of their own settled values 5.35 cycles after the ramp at worst (tt and
* slow_hot), 5.75 cycles into the run, so six reset cycles put the first loop cycle, at 7.0 cycles,
* a cycle and a quarter after that.
.param resets=6
.param first={resets*period}
.param stop={first + conversion + 0.8*period}

* SUPPLIES
* The run starts from a power-up, because the whole core has no operating point that ngspice can
* find: every supply, reference and bias ramps from 0 V in 20 ns.
.param ramp=20n
vvdda vdda_source 0 pwl(0 0 {ramp} {vdd})
rvdda vdda_source vdda 0.5
cvdda vdda 0 1n
vvddd vddd_source 0 pwl(0 0 {ramp} {vddd})
rvddd vddd_source vddd 0.5
cvddd vddd 0 1n

* REFERENCES
vrefp refp_source 0 pwl(0 0 {ramp} {vdd/2 + 0.3})
rrefp refp_source vrefp 10
crefp vrefp 0 1n
vrefn refn_source 0 pwl(0 0 {ramp} {vdd/2 - 0.3})
rrefn refn_source vrefn 10
crefn vrefn 0 1n
vcm cm_source 0 pwl(0 0 {ramp} {vdd/2})
rcm cm_source vcm 100
ibias 0 ibias pwl(0 0 {ramp} 10u)

* INPUT
* Each level is held for one conversion and moves 1 ns into the conversion's reset cycle, which
* starts with the rising edge of CLK. FINE moves with it and is taken at that cycle's falling edge.
vinp inp_source 0 pwl(0 0 {ramp} {vdd/2 + u/2})
vinn inn_source 0 pwl(0 0 {ramp} {vdd/2 - u/2})
rinp inp_source inp 50
rinn inn_source inn 50

* CLOCK AND CONTROLS
vclock clock_source 0 pulse(0 {vdd} 0 200p 200p {period/2 - 200p} {period})
xclock clk clock_source vdda 0 sg13g2_buf_4
vreset reset_source 0 pwl(0 0 {first + 10n} 0 {first + 10.2n} {vddd})
xreset rst_n reset_source vddd 0 sg13g2_buf_1
vstart start_source 0 pwl(0 0 {first + 20n} 0 {first + 20.2n} {vddd})
xstart start start_source vddd 0 sg13g2_buf_1
vfine fine_source 0 pwl(0 0 {ramp} {fine*vddd})
xfine fine fine_source vddd 0 sg13g2_buf_1

* CORE
xcore vdda 0 vddd inp inn vrefp vrefn vcm ibias clk rst_n start fine
+ data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid
+ wavstep_core

* OUTPUT LOADS
xload15 load15 data15 vddd 0 sg13g2_inv_1
xload14 load14 data14 vddd 0 sg13g2_inv_1
xload13 load13 data13 vddd 0 sg13g2_inv_1
xload12 load12 data12 vddd 0 sg13g2_inv_1
xload11 load11 data11 vddd 0 sg13g2_inv_1
xload10 load10 data10 vddd 0 sg13g2_inv_1
xload9 load9 data9 vddd 0 sg13g2_inv_1
xload8 load8 data8 vddd 0 sg13g2_inv_1
xload7 load7 data7 vddd 0 sg13g2_inv_1
xload6 load6 data6 vddd 0 sg13g2_inv_1
xload5 load5 data5 vddd 0 sg13g2_inv_1
xload4 load4 data4 vddd 0 sg13g2_inv_1
xload3 load3 data3 vddd 0 sg13g2_inv_1
xload2 load2 data2 vddd 0 sg13g2_inv_1
xload1 load1 data1 vddd 0 sg13g2_inv_1
xload0 load0 data0 vddd 0 sg13g2_inv_1
xloadvalid loadvalid valid vddd 0 sg13g2_inv_1

* MEASUREMENTS
* The record holds x1 and x2 for the offset read from the residue, each conversion's reset residue
* and the common modes at each final decision, VREF at the pins, and the input at the pins.
.save v(clk) v(valid) v(xcore.reset) v(xcore.d1) v(xcore.d2) v(xcore.d3) v(xcore.d4) v(xcore.d5)
+ v(xcore.d6) v(xcore.d7) v(data15) v(data14) v(data13) v(data12) v(data11) v(data10) v(data9) v(data8)
+ v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) i(vvdda)
+ v(xcore.x1p) v(xcore.x1n) v(xcore.x2p) v(xcore.x2n) v(vcm) v(vrefp) v(vrefn) v(inp) v(inn)
.tran 1n {stop} uic
* SOLVER
* The power-up runs at the header's reltol of 1e-4, and the control block loosens it to 1e-3 one
* cycle after the ramp. At 1e-3 from the start, one run in about 40 stopped with "timestep too
* small" in the ramp, and a 1 TOhm shunt on every node only moved the stop to another run. At 2e-3
* after the ramp one conversion stopped the same way at slow_cold, 1.0 us into the run. Gear at
* 1e-3 with a 1 ns print step costs about a third of 1e-4. The setting stands on the recorded
* comparison of make solver-check, which runs the same decks without the line that loosens it.
* ngspice cuts trtol to 1 for any XSPICE device, which made the whole core four times slower for
* no accuracy that the conversion needs: xtrtol restores the analog default of 7, and Newton still
* converges to reltol. The control block ends with quit, because in batch mode ngspice would
* otherwise start the transient a second time, and the co-simulated logic can hang there.
.option klu
.csparam loosen={ramp + period}
.csparam power_from={first}
* A record without conversions reads the power over half a reset cycle.
.csparam power_to={first + max(conversion, period/2)}
.csparam supply={vdd}
.control
set xtrtol=7
stop when time = $&loosen
run
option reltol=1e-3
resume
* MEASUREMENTS
* Taken here, because a .meas line is evaluated at the stop before resume.
meas tran vdda_current avg i(vvdda) from=$&power_from to=$&power_to
let vdda_mw = -1000*vdda_current*supply
echo "vdda_mw = $&vdda_mw"
linearize
wrdata conversions.txt v(clk) v(valid) v(xcore.reset) v(xcore.d1) v(xcore.d2) v(xcore.d3) v(xcore.d4) v(xcore.d5) v(xcore.d6) v(xcore.d7) v(data15) v(data14) v(data13) v(data12) v(data11) v(data10) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(xcore.x1p) v(xcore.x1n) v(xcore.x2p) v(xcore.x2n) v(vcm) v(vrefp) v(vrefn) v(inp) v(inn)
quit
.endc
