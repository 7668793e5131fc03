flash quantizer with its ladder, stepped x2
.include ../build/xschem/wavstep_comparator.spice
.include ../build/xschem/wavstep_ladder.spice
.include ../build/xschem/wavstep_dacdrive.spice
.include ../netlist/wavstep_flash.spice

* SUPPLIES
* the flash has its own VDDA source so that its power is read alone
vdda vdda 0 {vdd}
vclock vclock 0 {vdd}

* REFERENCE
vrefp_source vrefp_source 0 {vdd/2+0.3}
rrefp vrefp_source vrefp 10
crefp vrefp 0 1n
vrefn_source vrefn_source 0 {vdd/2-0.3}
rrefn vrefn_source vrefn 10
crefn vrefn 0 1n

* X2 FROM THE SECOND INTEGRATOR
* levels in mV, one a cycle, each applied 30 ns after a clock edge
* -40 +1 -1 +420 -420, then 5 mV either side of each outer threshold
* +252 +262 -166 -176 +128 -262 -252 +91 +80 -80 -91 +166 +176
vx2 x2 0 pwl(0 -0.040 40n -0.040 41n 0.001 90n 0.001 91n -0.001 140n -0.001 141n 0.420 190n 0.420 191n -0.420
+ 240n -0.420 241n 0.252 290n 0.252 291n 0.262 340n 0.262 341n -0.166 390n -0.166 391n -0.176 440n -0.176
+ 441n 0.128 490n 0.128 491n -0.262 540n -0.262 541n -0.252 590n -0.252 591n 0.091 640n 0.091 641n 0.080
+ 690n 0.080 691n -0.080 740n -0.080 741n -0.091 790n -0.091 791n 0.166 840n 0.166 841n 0.176)
bx2p x2p_source 0 v = {vdd/2} + v(x2)/2
bx2n x2n_source 0 v = {vdd/2} - v(x2)/2
rx2p x2p_source x2p 1k
rx2n x2n_source x2n 1k
cx2p x2p 0 0.5p
cx2n x2n 0 0.5p

* COMPARATOR CLOCK
* 20 MHz, high for 22 ns, first rising edge near 10 ns
vclock_edge clock_edge 0 pulse(0 {vdd} 10n 200p 200p 21.8n 50n)
xclockbuffer compclk clock_edge vclock 0 sg13g2_buf_4

* FLASH
* phase 2 and the forcing held low, so the DAC drivers load the comparators but do not switch
xflash x2p x2n vrefp vrefn compclk 0 0 0 vclock d1 d2 d3 d4 d5 d6 d7
+ pupb1 pdn1 nupb1 ndn1 pupb2 pdn2 nupb2 ndn2 pupb3 pdn3 nupb3 ndn3 pupb4 pdn4 nupb4 ndn4 pupb5 pdn5 nupb5 ndn5 pupb6 pdn6 nupb6 ndn6 pupb7 pdn7 nupb7 ndn7
+ vdda 0 wavstep_flash


.csparam supply={vdd}
.tran 20p 890n

.control
save compclk d1 d2 d3 d4 d5 d6 d7 i(vdda) i(vrefp_source)
+ xflash.tap8 xflash.tap10 xflash.tap12 xflash.tap14 xflash.tap16 xflash.tap18 xflash.tap20
run
let half = supply/2

* DECISION TIME
* comparator 4 at +1 mV after -40 mV, then at -1 mV
meas tran clock_rise2 when v(compclk)=half rise=1 td=55n
meas tran d4_rise when v(d4)=half rise=1 td=55n
meas tran clock_rise3 when v(compclk)=half rise=1 td=105n
meas tran d4_fall when v(d4)=half fall=1 td=105n
let decide_rise_ns = (d4_rise - clock_rise2)*1e9
let decide_fall_ns = (d4_fall - clock_rise3)*1e9
let decide_ns = max(decide_rise_ns, decide_fall_ns)
print decide_rise_ns decide_fall_ns decide_ns

* THERMOMETER CODE
* bits read 20 ns after each edge, expected codes from the thresholds
let wrong_bits = 0
let cycle = 0
foreach expected 3 4 3 7 0 6 7 2 1 5 0 1 5 4 3 2 5 6
  let sample = (30 + 50*cycle)*1e-9
  let code = 0
  foreach bit 1 2 3 4 5 6 7
    meas tran level find v(d$bit) at=$&sample
    let high = level gt half
    let code = code + high
    if $bit <= $expected
      let wrong_bits = wrong_bits + 1 - high
    else
      let wrong_bits = wrong_bits + high
    end
  end
  echo "code_cycle$&cycle = $&code"
  let cycle = cycle + 1
end
print wrong_bits

* LADDER
meas tran ladder_current avg i(vrefp_source) from=59n to=859n
let ladder_ua = -ladder_current*1e6
print ladder_ua

* KICKBACK
* each tap 10 ns after an edge against its value 0.5 ns before it
let kick_mv = 0
foreach edge 60 160 210 260
  let before = ($edge - 0.5)*1e-9
  let after = ($edge + 10)*1e-9
  foreach tap 8 10 12 14 16 18 20
    meas tran quiet find v(xflash.tap$tap) at=$&before
    meas tran settled find v(xflash.tap$tap) at=$&after
    let kick = abs(settled - quiet)*1e3
    if kick gt kick_mv
      let kick_mv = kick
    end
  end
end
print kick_mv

* POWER
meas tran flash_current avg i(vdda) from=59n to=859n
let flash_uw = -flash_current*supply*1e6
print flash_uw
.endc
.end
