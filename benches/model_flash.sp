flash thresholds with kickback, a successive-approximation search for each comparator
.include ../build/xschem/wavstep_comparator.spice
.include ../build/xschem/wavstep_ladder.spice

* DRIVER PARAMETERS
* both DACs, 7 Cu (VREF/2) a cycle each, Cu = 286 fF and 72 fF
.param dac_current=15u

* SEARCH
* Eight decisions from the nominal threshold, with steps of 25.6, 12.8 ... 0.4 mV between them,
* bracket each threshold to 0.4 mV anywhere within 51.2 mV of nominal. A ninth costs a tenth more
* and resolves 0.2 mV, as fine as the solver's own spread, which the loop's 21 mV of tolerance
* does not need.
.param period=50n
.param first_edge=10n
.param decisions=8
.param search_range=0.0512
.param state_cap=1p
.param window_area=9n
.param x2_resistance=7k
.param x2_capacitance={0.5p/7}
.csparam supply={vdd}
.csparam clock_period={period}
.csparam clock_first={first_edge}
.csparam search_count={decisions}
.csparam search_span={search_range}

* SOLVER
* The project's gear at reltol 1e-4. At 3e-4 the run took three quarters of the time but moved
* comparator 3 by 0.19 mV at slow_hot. 1e-5 moved comparators 1 and 3 by 0.17 mV at slow_cold.

* SUPPLIES
vdda vdda 0 {vdd}
vclock vclock 0 {vdd}

* REFERENCE
vrefp_source vrefp_source 0 {vdd/2 + 0.3}
rrefp vrefp_source vrefp 10
crefp vrefp 0 1n
vrefn_source vrefn_source 0 {vdd/2 - 0.3}
rrefn vrefn_source vrefn 10
crefn vrefn 0 1n
* DAC draw, out of VREFP into the sink and out of the sink into VREFN
idac vrefp vrefn {dac_current}

* LADDER
* ammeter, current from the VREFP pin into the ladder
vladder vrefp ladder_top 0
xladder ladder_top vrefn tap8 tap10 tap12 tap14 tap16 tap18 tap20 0 wavstep_ladder

* COMPARATOR CLOCK
* 20 MHz, high for 22 ns, first rising edge near 10 ns
vclock_edge clock_edge 0 pulse(0 {vdd} {first_edge} 200p 200p 21.8n {period})
xclockbuffer compclk clock_edge vclock 0 sg13g2_buf_4

* UPDATE WINDOW
* 29 to 39 ns after each rising edge, while the comparators reset and their latches hold
vwindow window 0 pulse(0 1 {first_edge + 29n} 1n 1n 8n {period})

* SEARCH STATE
* The state is x2 less the nominal threshold. In each window a high decision (x2 above the
* threshold) lowers it by the step and a low one raises it. The step halves every cycle.
.subckt search_state x2 decision window nominal=0
cstate state 0 {state_cap}
rstate state 0 1e12
bstep 0 state i = {state_cap/window_area} * v(window) * (v(decision) > {vdd/2} ? -1 : 1)
+ * {search_range} * pow(0.5, floor((time - {first_edge})/{period}) + 1)
bx2 x2 0 v = {nominal} + v(state)
.ends search_state

* X2 SOURCE AND COMPARATOR
* Each x2 source is a seventh of the shared node of benches/flash.sp, 7 kohm and 71 fF a side
* with the same 0.5 ns, so that one comparator's kick moves its own x2 as the seven kicks move the
* shared node. The clock edge kicks the taps and x2 by about 100 mV, and the thresholds follow the
* balance of those kicks. With 1 kohm and 0.5 pF for each comparator the outer thresholds moved by
* more than 50 mV.
.subckt comparator_bench x2 refp refn clk out vdda vss
bx2p x2p_source 0 v = {vdd/2} + v(x2)/2
bx2n x2n_source 0 v = {vdd/2} - v(x2)/2
rx2p x2p_source x2p {x2_resistance}
rx2n x2n_source x2n {x2_resistance}
cx2p x2p 0 {x2_capacitance}
cx2n x2n 0 {x2_capacitance}
xcomparator x2p x2n refp refn clk out out_b vdda vss wavstep_comparator
.ends comparator_bench

* SEVEN SEARCHES
* Inside wavstep_flash the comparators share x2, so one transient there cannot search every
* threshold. Here the leaves stand on their own. The ladder carries the seven comparators on the
* taps that they use in the flash, and each comparator has its own x2 and search.
* comparator k on taps 14+2(k-4) and 14-2(k-4) as in wavstep_flash, nominal (k-4) 85.7 mV
xsearch1 x2_1 d1 window search_state nominal={-3*0.6/7}
xsearch2 x2_2 d2 window search_state nominal={-2*0.6/7}
xsearch3 x2_3 d3 window search_state nominal={-1*0.6/7}
xsearch4 x2_4 d4 window search_state nominal=0
xsearch5 x2_5 d5 window search_state nominal={1*0.6/7}
xsearch6 x2_6 d6 window search_state nominal={2*0.6/7}
xsearch7 x2_7 d7 window search_state nominal={3*0.6/7}
xbench1 x2_1 tap8 tap20 compclk d1 vdda 0 comparator_bench
xbench2 x2_2 tap10 tap18 compclk d2 vdda 0 comparator_bench
xbench3 x2_3 tap12 tap16 compclk d3 vdda 0 comparator_bench
xbench4 x2_4 tap14 tap14 compclk d4 vdda 0 comparator_bench
xbench5 x2_5 tap16 tap12 compclk d5 vdda 0 comparator_bench
xbench6 x2_6 tap18 tap10 compclk d6 vdda 0 comparator_bench
xbench7 x2_7 tap20 tap8 compclk d7 vdda 0 comparator_bench

* OUTPUT LOADS
* each output's OR gate in the DAC drivers, forcing input low
xload1 effective1 d1 0 vdda 0 sg13g2_or2_1
xload2 effective2 d2 0 vdda 0 sg13g2_or2_1
xload3 effective3 d3 0 vdda 0 sg13g2_or2_1
xload4 effective4 d4 0 vdda 0 sg13g2_or2_1
xload5 effective5 d5 0 vdda 0 sg13g2_or2_1
xload6 effective6 d6 0 vdda 0 sg13g2_or2_1
xload7 effective7 d7 0 vdda 0 sg13g2_or2_1

* steps up to 10 ns between edges, last decision latched at the end
.tran 1n {first_edge + (decisions - 1)*period + 21n} 0 10n

.control
save compclk d1 d2 d3 d4 d5 d6 d7 x2_1 x2_2 x2_3 x2_4 x2_5 x2_6 x2_7 vrefp vrefn tap14 i(vladder)
run
let half = supply/2
let points = length(time)
let last_edge = clock_first + (search_count - 1)*clock_period
* read by index rather than by meas, so that the log holds only the figures

* THRESHOLDS
* A comparator's threshold lies between the highest x2 that it decided low and the lowest that it
* decided high. x2 is read before each rising clock edge and the latched decision 20 ns after it.
* threshold<k>_mv is the middle of that bracket, differential x2 at which comparator k turns
* high, comparator 1 the lowest. bracket_mv is the widest of the seven brackets. A comparator that
* never changed its decision prints the edge of its range and a bracket of twice the range.
* output_margin_pct is the least distance of a latched output from half the supply, against half
* the supply, over every decision.
* We held x2 static near the thresholds of wavstep_flash itself. There comparators 4 to 6 agree
* with this search within 0.7 mV at tt, and comparator 7 turns 1.3 to 2.1 mV higher at tt and
* slow_cold. In the flash the six comparators below it have already decided when it resolves, and
* their kicks reach it through the shared x2.
let bracket_mv = 0
let output_margin_pct = 100
let nominal_mv = -3e3*0.6/7
foreach k 1 2 3 4 5 6 7
  let low_mv = nominal_mv - 1e3*search_span
  let high_mv = nominal_mv + 1e3*search_span
  let cycle = 0
  while cycle lt search_count
    let edge = clock_first + cycle*clock_period
    let before = mean(time lt edge)*points - 1
    let latched = mean(time lt (edge + 20e-9))*points
    let applied_mv = 1e3*v(x2_$k)[before]
    let decided = v(d$k)[latched]
    if decided gt half
      if applied_mv lt high_mv
        let high_mv = applied_mv
      end
    else
      if applied_mv gt low_mv
        let low_mv = applied_mv
      end
    end
    let margin_pct = 100*abs(decided - half)/half
    if margin_pct lt output_margin_pct
      let output_margin_pct = margin_pct
    end
    let cycle = cycle + 1
  end
  let threshold_mv = (low_mv + high_mv)/2
  echo "threshold{$k}_mv = $&threshold_mv"
  let width_mv = high_mv - low_mv
  if width_mv gt bracket_mv
    let bracket_mv = width_mv
  end
  let nominal_mv = nominal_mv + 1e3*0.6/7
end
echo "bracket_mv = $&bracket_mv"
echo "output_margin_pct = $&output_margin_pct"

* REFERENCE AND LADDER
* time averages over whole clock cycles, from the first edge to the last
* ladder_ua is the current from the VREFP pin into the ladder, vref_mv is V(VREFP) - V(VREFN)
* at the pins with the ladder and the DACs drawing
let first = mean(time lt clock_first)*points
let final = mean(time lt last_edge)*points
let span = time[final] - time[first]
let charge = integ(i(vladder))
let ladder_ua = 1e6*(charge[final] - charge[first])/span
echo "ladder_ua = $&ladder_ua"
let reference = integ(v(vrefp) - v(vrefn))
let vref_mv = 1e3*(reference[final] - reference[first])/span
echo "vref_mv = $&vref_mv"
* tap14_mv is the centre tap against VCM before the last edge, with the kicks settled
let quiet = final - 1
let tap14_mv = 1e3*(v(tap14)[quiet] - half)
echo "tap14_mv = $&tap14_mv"
.endc
.end
