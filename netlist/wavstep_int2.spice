.subckt wavstep_int2 INP INN OUTP OUTN VCM VREFP VREFN
+ PUPB1 PDN1 NUPB1 NDN1 PUPB2 PDN2 NUPB2 NDN2 PUPB3 PDN3 NUPB3 NDN3 PUPB4 PDN4 NUPB4 NDN4 PUPB5 PDN5 NUPB5 NDN5 PUPB6 PDN6 NUPB6 NDN6 PUPB7 PDN7 NUPB7 NDN7
+ PHI1 PHI1_B PHI2 PHI2_B TOPCM TOPCM_B TOPSUM TOPSUM_B RESET2 RESET2_B IBIAS VDDA VSS

* INPUT AND FEEDBACK CHARGE
xsampler INP INN SUMP SUMN VCM PHI1 PHI1_B PHI2 PHI2_B TOPCM TOPCM_B TOPSUM TOPSUM_B VDDA VSS wavstep_sampler2
xdac SUMP SUMN VCM VREFP VREFN
+ PUPB1 PDN1 NUPB1 NDN1 PUPB2 PDN2 NUPB2 NDN2 PUPB3 PDN3 NUPB3 NDN3 PUPB4 PDN4 NUPB4 NDN4 PUPB5 PDN5 NUPB5 NDN5 PUPB6 PDN6 NUPB6 NDN6 PUPB7 PDN7 NUPB7 NDN7
+ PHI2 PHI2_B TOPCM TOPCM_B TOPSUM TOPSUM_B VDDA VSS wavstep_cdac2

* AMPLIFIER
xota SUMN SUMP OUTP OUTN VCM IBIAS PHI1 PHI1_B PHI2 PHI2_B VDDA VSS wavstep_ota2

* INTEGRATING CAPACITORS
* Ci2 = 0.5 pF equals Cs2 and Cdac2, so c1 = a2 = 1.
XCIP SUMP OUTP cap_cmim w=18.2u l=18.2u m=1
XCIN SUMN OUTN cap_cmim w=18.2u l=18.2u m=1

* RESET SWITCHES
XMRNP SUMP RESET2 OUTP VSS sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XMRPP SUMP RESET2_B OUTP VDDA sg13_lv_pmos w=4u l=0.3u ng=1 m=1
XMRNN SUMN RESET2 OUTN VSS sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XMRPN SUMN RESET2_B OUTN VDDA sg13_lv_pmos w=4u l=0.3u ng=1 m=1

* START-UP CLEAR
* Clear of the summing nodes to VCM in the reset phase, as strong as the reset switch (2/4 um).
* Each OTA then ends its reset in a divider of two, which keeps the reset-phase margin above 45
* degrees, and leaves x[0] at twice its OTA's offset. The strong clear of the first cut left six
* times the offset, which the conversion carries into every cycle.
XMCNP SUMP RESET2 VCM VSS sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XMCPP SUMP RESET2_B VCM VDDA sg13_lv_pmos w=4u l=0.3u ng=1 m=1
XMCNN SUMN RESET2 VCM VSS sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XMCPN SUMN RESET2_B VCM VDDA sg13_lv_pmos w=4u l=0.3u ng=1 m=1

* WIRE LOADS
* The outputs run to seven comparators, so their wire is the longest in the core.
XCWSP SUMP VSS cparasitic c=20f
XCWSN SUMN VSS cparasitic c=20f
XCWOP OUTP VSS cparasitic c=100f
XCWON OUTN VSS cparasitic c=100f
.ends wavstep_int2
