.subckt wavstep_int1 INP INN OUTP OUTN VCM VREFP VREFN
+ PUPB1 PDN1 NUPB1 NDN1 PUPB2 PDN2 NUPB2 NDN2 PUPB3 PDN3 NUPB3 NDN3 PUPB4 PDN4 NUPB4 NDN4 PUPB5 PDN5 NUPB5 NDN5 PUPB6 PDN6 NUPB6 NDN6 PUPB7 PDN7 NUPB7 NDN7
+ PHI1 PHI1_B PHI2 PHI2_B TOPCM TOPCM_B TOPSUM TOPSUM_B RESET2 RESET2_B IBIAS VDDA VSS

* INPUT AND FEEDBACK CHARGE
* The P side charges the summing node at the OTA's negative input, so OUTP follows INP.
xsampler INP INN SUMP SUMN VCM PHI1 PHI1_B PHI2 PHI2_B TOPCM TOPCM_B TOPSUM TOPSUM_B VDDA VSS wavstep_sampler
xdac SUMP SUMN VCM VREFP VREFN
+ PUPB1 PDN1 NUPB1 NDN1 PUPB2 PDN2 NUPB2 NDN2 PUPB3 PDN3 NUPB3 NDN3 PUPB4 PDN4 NUPB4 NDN4 PUPB5 PDN5 NUPB5 NDN5 PUPB6 PDN6 NUPB6 NDN6 PUPB7 PDN7 NUPB7 NDN7
+ PHI2 PHI2_B TOPCM TOPCM_B TOPSUM TOPSUM_B VDDA VSS wavstep_cdac

* AMPLIFIER
xota SUMN SUMP OUTP OUTN VCM IBIAS PHI1 PHI1_B PHI2 PHI2_B VDDA VSS wavstep_ota

* INTEGRATING CAPACITORS
* Ci1 = 4.0 pF, fourteen 286 fF units a side, twice Cs1, sets b1 = a1 = 7/14; the bottom plate
* faces the low-impedance output.
XCIP1 SUMP OUTP cap_cmim w=13.76u l=13.76u m=1
XCIP2 SUMP OUTP cap_cmim w=13.76u l=13.76u m=1
XCIP3 SUMP OUTP cap_cmim w=13.76u l=13.76u m=1
XCIP4 SUMP OUTP cap_cmim w=13.76u l=13.76u m=1
XCIP5 SUMP OUTP cap_cmim w=13.76u l=13.76u m=1
XCIP6 SUMP OUTP cap_cmim w=13.76u l=13.76u m=1
XCIP7 SUMP OUTP cap_cmim w=13.76u l=13.76u m=1
XCIP8 SUMP OUTP cap_cmim w=13.76u l=13.76u m=1
XCIP9 SUMP OUTP cap_cmim w=13.76u l=13.76u m=1
XCIP10 SUMP OUTP cap_cmim w=13.76u l=13.76u m=1
XCIP11 SUMP OUTP cap_cmim w=13.76u l=13.76u m=1
XCIP12 SUMP OUTP cap_cmim w=13.76u l=13.76u m=1
XCIP13 SUMP OUTP cap_cmim w=13.76u l=13.76u m=1
XCIP14 SUMP OUTP cap_cmim w=13.76u l=13.76u m=1
XCIN1 SUMN OUTN cap_cmim w=13.76u l=13.76u m=1
XCIN2 SUMN OUTN cap_cmim w=13.76u l=13.76u m=1
XCIN3 SUMN OUTN cap_cmim w=13.76u l=13.76u m=1
XCIN4 SUMN OUTN cap_cmim w=13.76u l=13.76u m=1
XCIN5 SUMN OUTN cap_cmim w=13.76u l=13.76u m=1
XCIN6 SUMN OUTN cap_cmim w=13.76u l=13.76u m=1
XCIN7 SUMN OUTN cap_cmim w=13.76u l=13.76u m=1
XCIN8 SUMN OUTN cap_cmim w=13.76u l=13.76u m=1
XCIN9 SUMN OUTN cap_cmim w=13.76u l=13.76u m=1
XCIN10 SUMN OUTN cap_cmim w=13.76u l=13.76u m=1
XCIN11 SUMN OUTN cap_cmim w=13.76u l=13.76u m=1
XCIN12 SUMN OUTN cap_cmim w=13.76u l=13.76u m=1
XCIN13 SUMN OUTN cap_cmim w=13.76u l=13.76u m=1
XCIN14 SUMN OUTN cap_cmim w=13.76u l=13.76u m=1

* RESET SWITCHES
* The OTA holds the summing node in reset, so Ci1 discharges through this switch alone with
* tau = R Ci1. The sampler's 20u/40u TG, 336 Ohm mid-rail at slow_cold, gives tau = 1.5 ns on
* 4.4 pF, against 23 ns of reset phase. settle reads at most 0.001 % of x1 left at the four
* corners, where 4u/8u left 9.8 % at slow_cold.
* Every wide switch has the fingers of the drawing. The kit's PMOS model reads one 40 um finger
* at 9.6 kOhm (ss, 1.08 V, 0 C, 0.15 V above VCM) against 0.49 kOhm for eight 5 um fingers.
XMRNP SUMP RESET2 OUTP VSS sg13_lv_nmos w=20u l=0.3u ng=4 m=1
XMRPP SUMP RESET2_B OUTP VDDA sg13_lv_pmos w=40u l=0.3u ng=8 m=1
XMRNN SUMN RESET2 OUTN VSS sg13_lv_nmos w=20u l=0.3u ng=4 m=1
XMRPN SUMN RESET2_B OUTN VDDA sg13_lv_pmos w=40u l=0.3u ng=8 m=1

* START-UP CLEAR
* Clear of the summing nodes to VCM in the reset phase, a fifth as strong as the reset switch.
* By their on-resistances OTA1 ends its reset in a divider of about 0.85, which leaves x[0] at
* about 1.2 times its offset. The strong clear of the first cut left six times the offset, which
* the conversion carries into every cycle. The reset-phase margin with both switches is 56 degrees
* at slow_cold.
XMCNP SUMP RESET2 VCM VSS sg13_lv_nmos w=4u l=0.3u ng=1 m=1
XMCPP SUMP RESET2_B VCM VDDA sg13_lv_pmos w=8u l=0.3u ng=2 m=1
XMCNN SUMN RESET2 VCM VSS sg13_lv_nmos w=4u l=0.3u ng=1 m=1
XMCPN SUMN RESET2_B VCM VDDA sg13_lv_pmos w=8u l=0.3u ng=2 m=1

.ends wavstep_int1
