.subckt wavstep_flash X2P X2N VREFP VREFN COMPCLK DACFORCE DACFORCEVAL PHI2 PHI2_B D1 D2 D3 D4 D5 D6 D7
+ PUPB1 PDN1 NUPB1 NDN1 PUPB2 PDN2 NUPB2 NDN2 PUPB3 PDN3 NUPB3 NDN3 PUPB4 PDN4 NUPB4 NDN4 PUPB5 PDN5 NUPB5 NDN5 PUPB6 PDN6 NUPB6 NDN6 PUPB7 PDN7 NUPB7 NDN7
+ VDDA VSS
* LADDER
* even taps 8 to 20 give the seven thresholds, tap 14 is VCM
xladder VREFP VREFN TAP8 TAP10 TAP12 TAP14 TAP16 TAP18 TAP20 VSS wavstep_ladder
* COMPARATORS
* comparator k has REFP on tap 14+2(k-4) and REFN on tap 14-2(k-4)
* threshold -257.1 mV
xcomparator1 X2P X2N TAP8 TAP20 COMPCLK D1 D1_B VDDA VSS wavstep_comparator
* threshold -171.4 mV
xcomparator2 X2P X2N TAP10 TAP18 COMPCLK D2 D2_B VDDA VSS wavstep_comparator
* threshold -85.7 mV
xcomparator3 X2P X2N TAP12 TAP16 COMPCLK D3 D3_B VDDA VSS wavstep_comparator
* zero threshold, both ladder gates on tap 14
xcomparator4 X2P X2N TAP14 TAP14 COMPCLK D4 D4_B VDDA VSS wavstep_comparator
* threshold +85.7 mV
xcomparator5 X2P X2N TAP16 TAP12 COMPCLK D5 D5_B VDDA VSS wavstep_comparator
* threshold +171.4 mV
xcomparator6 X2P X2N TAP18 TAP10 COMPCLK D6 D6_B VDDA VSS wavstep_comparator
* threshold +257.1 mV
xcomparator7 X2P X2N TAP20 TAP8 COMPCLK D7 D7_B VDDA VSS wavstep_comparator
* DAC DRIVERS
* One set of drivers serves both DACs. The latched comparator outputs drive them directly, and
* the forced decisions of n = 0 and n = 1 act here.
xdrive D1 D2 D3 D4 D5 D6 D7 DACFORCE DACFORCEVAL PHI2 PHI2_B
+ PUPB1 PDN1 NUPB1 NDN1 PUPB2 PDN2 NUPB2 NDN2 PUPB3 PDN3 NUPB3 NDN3 PUPB4 PDN4 NUPB4 NDN4 PUPB5 PDN5 NUPB5 NDN5 PUPB6 PDN6 NUPB6 NDN6 PUPB7 PDN7 NUPB7 NDN7
+ VDDA VSS wavstep_dacdrive
.ends wavstep_flash
