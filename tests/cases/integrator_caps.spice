.subckt integrator_case INP INN OUTP OUTN VCM VREFP VREFN TOPSUM PHI1 PUPB1 NUPB1 PUPB2 NUPB2 PUPB3 NUPB3 PUPB4 NUPB4 PUPB5 NUPB5 PUPB6 NUPB6 PUPB7 NUPB7 VSS
* SWITCHES
XSP SUMP TOPSUM TSP VSS sg13_lv_nmos w=1u l=0.3u
XDP TDP TOPSUM SUMP VSS sg13_lv_nmos w=1u l=0.3u
XSN SUMN TOPSUM TSN VSS sg13_lv_nmos w=1u l=0.3u
XDN SUMN TOPSUM TDN VSS sg13_lv_nmos w=1u l=0.3u
XIP INP PHI1 BOTP VSS sg13_lv_nmos w=1u l=0.3u
XIN BOTN PHI1 INN VSS sg13_lv_nmos w=1u l=0.3u
XRP1 VREFP PUPB1 BP1 VSS sg13_lv_pmos w=1u l=0.13u
XRN1 BN1 NUPB1 VREFP VSS sg13_lv_pmos w=1u l=0.13u
XRP2 VREFP PUPB2 BP2 VSS sg13_lv_pmos w=1u l=0.13u
XRN2 BN2 NUPB2 VREFP VSS sg13_lv_pmos w=1u l=0.13u
XRP3 VREFP PUPB3 BP3 VSS sg13_lv_pmos w=1u l=0.13u
XRN3 BN3 NUPB3 VREFP VSS sg13_lv_pmos w=1u l=0.13u
XRP4 VREFP PUPB4 BP4 VSS sg13_lv_pmos w=1u l=0.13u
XRN4 BN4 NUPB4 VREFP VSS sg13_lv_pmos w=1u l=0.13u
XRP5 VREFP PUPB5 BP5 VSS sg13_lv_pmos w=1u l=0.13u
XRN5 BN5 NUPB5 VREFP VSS sg13_lv_pmos w=1u l=0.13u
XRP6 VREFP PUPB6 BP6 VSS sg13_lv_pmos w=1u l=0.13u
XRN6 BN6 NUPB6 VREFP VSS sg13_lv_pmos w=1u l=0.13u
XRP7 VREFP PUPB7 BP7 VSS sg13_lv_pmos w=1u l=0.13u
XRN7 BN7 NUPB7 VREFP VSS sg13_lv_pmos w=1u l=0.13u
* CAPACITORS
CIP SUMP OUTP 4p
CIN SUMN OUTN 4p
CSP TSP BOTP 2p
CSN TSN BOTN 2p
CUP1 TDP BP1 0.3p
CUN1 TDN BN1 0.3p
CUP2 TDP BP2 0.3p
CUN2 TDN BN2 0.3p
CUP3 TDP BP3 0.3p
CUN3 TDN BN3 0.3p
CUP4 TDP BP4 0.3p
CUN4 TDN BN4 0.3p
CUP5 TDP BP5 0.3p
CUN5 TDN BN5 0.3p
CUP6 TDP BP6 0.3p
CUN6 TDN BN6 0.3p
CUP7 TDP BP7 0.3p
CUN7 TDN BN7 0.3p
* COUPLINGS AND WIRING
CX1 SUMP OUTN 5f
CX2 TSP BOTN 10f
CX3 TDP BN2 3f
CW1 SUMP VSS 20f
CW2 TSN TSP 1f
.ends integrator_case
