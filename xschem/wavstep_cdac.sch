v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 40 0 0 {name=p1 lab=SUMP}
C {iopin.sym} -600 80 0 0 {name=p2 lab=SUMN}
C {iopin.sym} -600 120 0 0 {name=p3 lab=VCM}
C {iopin.sym} -600 160 0 0 {name=p4 lab=VREFP}
C {iopin.sym} -600 200 0 0 {name=p5 lab=VREFN}
C {ipin.sym} -800 240 0 0 {name=p6 lab=PUPB1}
C {ipin.sym} -800 280 0 0 {name=p7 lab=PDN1}
C {ipin.sym} -800 320 0 0 {name=p8 lab=NUPB1}
C {ipin.sym} -800 360 0 0 {name=p9 lab=NDN1}
C {ipin.sym} -800 400 0 0 {name=p10 lab=PUPB2}
C {ipin.sym} -800 440 0 0 {name=p11 lab=PDN2}
C {ipin.sym} -800 480 0 0 {name=p12 lab=NUPB2}
C {ipin.sym} -800 520 0 0 {name=p13 lab=NDN2}
C {ipin.sym} -800 560 0 0 {name=p14 lab=PUPB3}
C {ipin.sym} -800 600 0 0 {name=p15 lab=PDN3}
C {ipin.sym} -800 640 0 0 {name=p16 lab=NUPB3}
C {ipin.sym} -800 680 0 0 {name=p17 lab=NDN3}
C {ipin.sym} -800 720 0 0 {name=p18 lab=PUPB4}
C {ipin.sym} -800 760 0 0 {name=p19 lab=PDN4}
C {ipin.sym} -800 800 0 0 {name=p20 lab=NUPB4}
C {ipin.sym} -800 840 0 0 {name=p21 lab=NDN4}
C {ipin.sym} -800 880 0 0 {name=p22 lab=PUPB5}
C {ipin.sym} -800 920 0 0 {name=p23 lab=PDN5}
C {ipin.sym} -800 960 0 0 {name=p24 lab=NUPB5}
C {ipin.sym} -800 1000 0 0 {name=p25 lab=NDN5}
C {ipin.sym} -800 1040 0 0 {name=p26 lab=PUPB6}
C {ipin.sym} -800 1080 0 0 {name=p27 lab=PDN6}
C {ipin.sym} -800 1120 0 0 {name=p28 lab=NUPB6}
C {ipin.sym} -800 1160 0 0 {name=p29 lab=NDN6}
C {ipin.sym} -800 1200 0 0 {name=p30 lab=PUPB7}
C {ipin.sym} -800 1240 0 0 {name=p31 lab=PDN7}
C {ipin.sym} -800 1280 0 0 {name=p32 lab=NUPB7}
C {ipin.sym} -800 1320 0 0 {name=p33 lab=NDN7}
C {ipin.sym} -600 1360 0 0 {name=p34 lab=PHI2}
C {ipin.sym} -600 1400 0 0 {name=p35 lab=PHI2_B}
C {ipin.sym} -600 1440 0 0 {name=p36 lab=TOPCM}
C {ipin.sym} -600 1480 0 0 {name=p37 lab=TOPCM_B}
C {ipin.sym} -600 1520 0 0 {name=p38 lab=TOPSUM}
C {ipin.sym} -600 1560 0 0 {name=p39 lab=TOPSUM_B}
C {iopin.sym} -600 1600 0 0 {name=p40 lab=VDDA}
C {iopin.sym} -600 1640 0 0 {name=p41 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MRP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l179 lab=VREFP}
C {lab_pin.sym} 1380 0 0 0 {name=l180 lab=PUPB1}
C {lab_pin.sym} 1420 -30 0 1 {name=l181 lab=BP1}
C {lab_pin.sym} 1420 0 0 1 {name=l182 lab=VDDA}
T {to VREFP, strong overdrive at 1.08 V} 1450 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=MFP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l183 lab=VREFN}
C {lab_pin.sym} 1680 0 0 0 {name=l184 lab=PDN1}
C {lab_pin.sym} 1720 30 0 1 {name=l185 lab=BP1}
C {lab_pin.sym} 1720 0 0 1 {name=l186 lab=VSS}
T {to VREFN} 1750 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MCNP1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l187 lab=VCM}
C {lab_pin.sym} 1980 0 0 0 {name=l188 lab=PHI2_B}
C {lab_pin.sym} 2020 30 0 1 {name=l189 lab=BP1}
C {lab_pin.sym} 2020 0 0 1 {name=l190 lab=VSS}
T {to VCM outside phase 2, 5.9 kOhm at slow_cold settles 0.1 % in 12 ns of phase 1} 2050 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MCPP1 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l191 lab=VCM}
C {lab_pin.sym} 1980 200 0 0 {name=l192 lab=PHI2}
C {lab_pin.sym} 2020 170 0 1 {name=l193 lab=BP1}
C {lab_pin.sym} 2020 200 0 1 {name=l194 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 2300 0 0 0 {name=CUP1 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 -30 0 1 {name=l195 lab=TOPP}
C {lab_pin.sym} 2300 30 0 1 {name=l196 lab=BP1}
T {286 fF unit, a1 = 1/2 with Ci1} 2320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MRN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 430 0 1 {name=l199 lab=VREFP}
C {lab_pin.sym} 1380 400 0 0 {name=l200 lab=NUPB1}
C {lab_pin.sym} 1420 370 0 1 {name=l201 lab=BN1}
C {lab_pin.sym} 1420 400 0 1 {name=l202 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 400 0 0 {name=MFN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 370 0 1 {name=l203 lab=VREFN}
C {lab_pin.sym} 1680 400 0 0 {name=l204 lab=NDN1}
C {lab_pin.sym} 1720 430 0 1 {name=l205 lab=BN1}
C {lab_pin.sym} 1720 400 0 1 {name=l206 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MCNN1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l207 lab=VCM}
C {lab_pin.sym} 1980 400 0 0 {name=l208 lab=PHI2_B}
C {lab_pin.sym} 2020 430 0 1 {name=l209 lab=BN1}
C {lab_pin.sym} 2020 400 0 1 {name=l210 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MCPN1 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 1 {name=l211 lab=VCM}
C {lab_pin.sym} 1980 600 0 0 {name=l212 lab=PHI2}
C {lab_pin.sym} 2020 570 0 1 {name=l213 lab=BN1}
C {lab_pin.sym} 2020 600 0 1 {name=l214 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 2300 400 0 0 {name=CUN1 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 370 0 1 {name=l215 lab=TOPN}
C {lab_pin.sym} 2300 430 0 1 {name=l216 lab=BN1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MRP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l219 lab=VREFP}
C {lab_pin.sym} 2780 0 0 0 {name=l220 lab=PUPB2}
C {lab_pin.sym} 2820 -30 0 1 {name=l221 lab=BP2}
C {lab_pin.sym} 2820 0 0 1 {name=l222 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 0 0 0 {name=MFP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -30 0 1 {name=l223 lab=VREFN}
C {lab_pin.sym} 3080 0 0 0 {name=l224 lab=PDN2}
C {lab_pin.sym} 3120 30 0 1 {name=l225 lab=BP2}
C {lab_pin.sym} 3120 0 0 1 {name=l226 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 0 0 0 {name=MCNP2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 1 {name=l227 lab=VCM}
C {lab_pin.sym} 3380 0 0 0 {name=l228 lab=PHI2_B}
C {lab_pin.sym} 3420 30 0 1 {name=l229 lab=BP2}
C {lab_pin.sym} 3420 0 0 1 {name=l230 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 200 0 0 {name=MCPP2 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 230 0 1 {name=l231 lab=VCM}
C {lab_pin.sym} 3380 200 0 0 {name=l232 lab=PHI2}
C {lab_pin.sym} 3420 170 0 1 {name=l233 lab=BP2}
C {lab_pin.sym} 3420 200 0 1 {name=l234 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 3700 0 0 0 {name=CUP2 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 3700 -30 0 1 {name=l235 lab=TOPP}
C {lab_pin.sym} 3700 30 0 1 {name=l236 lab=BP2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 400 0 0 {name=MRN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 430 0 1 {name=l239 lab=VREFP}
C {lab_pin.sym} 2780 400 0 0 {name=l240 lab=NUPB2}
C {lab_pin.sym} 2820 370 0 1 {name=l241 lab=BN2}
C {lab_pin.sym} 2820 400 0 1 {name=l242 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 400 0 0 {name=MFN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 370 0 1 {name=l243 lab=VREFN}
C {lab_pin.sym} 3080 400 0 0 {name=l244 lab=NDN2}
C {lab_pin.sym} 3120 430 0 1 {name=l245 lab=BN2}
C {lab_pin.sym} 3120 400 0 1 {name=l246 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 400 0 0 {name=MCNN2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 370 0 1 {name=l247 lab=VCM}
C {lab_pin.sym} 3380 400 0 0 {name=l248 lab=PHI2_B}
C {lab_pin.sym} 3420 430 0 1 {name=l249 lab=BN2}
C {lab_pin.sym} 3420 400 0 1 {name=l250 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 600 0 0 {name=MCPN2 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 630 0 1 {name=l251 lab=VCM}
C {lab_pin.sym} 3380 600 0 0 {name=l252 lab=PHI2}
C {lab_pin.sym} 3420 570 0 1 {name=l253 lab=BN2}
C {lab_pin.sym} 3420 600 0 1 {name=l254 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 3700 400 0 0 {name=CUN2 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 3700 370 0 1 {name=l255 lab=TOPN}
C {lab_pin.sym} 3700 430 0 1 {name=l256 lab=BN2}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=MRP3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 30 0 1 {name=l259 lab=VREFP}
C {lab_pin.sym} 4180 0 0 0 {name=l260 lab=PUPB3}
C {lab_pin.sym} 4220 -30 0 1 {name=l261 lab=BP3}
C {lab_pin.sym} 4220 0 0 1 {name=l262 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 0 0 0 {name=MFP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 1 {name=l263 lab=VREFN}
C {lab_pin.sym} 4480 0 0 0 {name=l264 lab=PDN3}
C {lab_pin.sym} 4520 30 0 1 {name=l265 lab=BP3}
C {lab_pin.sym} 4520 0 0 1 {name=l266 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 0 0 0 {name=MCNP3 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 1 {name=l267 lab=VCM}
C {lab_pin.sym} 4780 0 0 0 {name=l268 lab=PHI2_B}
C {lab_pin.sym} 4820 30 0 1 {name=l269 lab=BP3}
C {lab_pin.sym} 4820 0 0 1 {name=l270 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 200 0 0 {name=MCPP3 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 230 0 1 {name=l271 lab=VCM}
C {lab_pin.sym} 4780 200 0 0 {name=l272 lab=PHI2}
C {lab_pin.sym} 4820 170 0 1 {name=l273 lab=BP3}
C {lab_pin.sym} 4820 200 0 1 {name=l274 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 5100 0 0 0 {name=CUP3 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 5100 -30 0 1 {name=l275 lab=TOPP}
C {lab_pin.sym} 5100 30 0 1 {name=l276 lab=BP3}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 400 0 0 {name=MRN3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 430 0 1 {name=l279 lab=VREFP}
C {lab_pin.sym} 4180 400 0 0 {name=l280 lab=NUPB3}
C {lab_pin.sym} 4220 370 0 1 {name=l281 lab=BN3}
C {lab_pin.sym} 4220 400 0 1 {name=l282 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 400 0 0 {name=MFN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 370 0 1 {name=l283 lab=VREFN}
C {lab_pin.sym} 4480 400 0 0 {name=l284 lab=NDN3}
C {lab_pin.sym} 4520 430 0 1 {name=l285 lab=BN3}
C {lab_pin.sym} 4520 400 0 1 {name=l286 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 400 0 0 {name=MCNN3 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 370 0 1 {name=l287 lab=VCM}
C {lab_pin.sym} 4780 400 0 0 {name=l288 lab=PHI2_B}
C {lab_pin.sym} 4820 430 0 1 {name=l289 lab=BN3}
C {lab_pin.sym} 4820 400 0 1 {name=l290 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 600 0 0 {name=MCPN3 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 630 0 1 {name=l291 lab=VCM}
C {lab_pin.sym} 4780 600 0 0 {name=l292 lab=PHI2}
C {lab_pin.sym} 4820 570 0 1 {name=l293 lab=BN3}
C {lab_pin.sym} 4820 600 0 1 {name=l294 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 5100 400 0 0 {name=CUN3 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 5100 370 0 1 {name=l295 lab=TOPN}
C {lab_pin.sym} 5100 430 0 1 {name=l296 lab=BN3}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 0 0 0 {name=MRP4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 30 0 1 {name=l299 lab=VREFP}
C {lab_pin.sym} 5580 0 0 0 {name=l300 lab=PUPB4}
C {lab_pin.sym} 5620 -30 0 1 {name=l301 lab=BP4}
C {lab_pin.sym} 5620 0 0 1 {name=l302 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 5900 0 0 0 {name=MFP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5920 -30 0 1 {name=l303 lab=VREFN}
C {lab_pin.sym} 5880 0 0 0 {name=l304 lab=PDN4}
C {lab_pin.sym} 5920 30 0 1 {name=l305 lab=BP4}
C {lab_pin.sym} 5920 0 0 1 {name=l306 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 0 0 0 {name=MCNP4 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 -30 0 1 {name=l307 lab=VCM}
C {lab_pin.sym} 6180 0 0 0 {name=l308 lab=PHI2_B}
C {lab_pin.sym} 6220 30 0 1 {name=l309 lab=BP4}
C {lab_pin.sym} 6220 0 0 1 {name=l310 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6200 200 0 0 {name=MCPP4 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6220 230 0 1 {name=l311 lab=VCM}
C {lab_pin.sym} 6180 200 0 0 {name=l312 lab=PHI2}
C {lab_pin.sym} 6220 170 0 1 {name=l313 lab=BP4}
C {lab_pin.sym} 6220 200 0 1 {name=l314 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 6500 0 0 0 {name=CUP4 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 6500 -30 0 1 {name=l315 lab=TOPP}
C {lab_pin.sym} 6500 30 0 1 {name=l316 lab=BP4}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 400 0 0 {name=MRN4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 430 0 1 {name=l319 lab=VREFP}
C {lab_pin.sym} 5580 400 0 0 {name=l320 lab=NUPB4}
C {lab_pin.sym} 5620 370 0 1 {name=l321 lab=BN4}
C {lab_pin.sym} 5620 400 0 1 {name=l322 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 5900 400 0 0 {name=MFN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5920 370 0 1 {name=l323 lab=VREFN}
C {lab_pin.sym} 5880 400 0 0 {name=l324 lab=NDN4}
C {lab_pin.sym} 5920 430 0 1 {name=l325 lab=BN4}
C {lab_pin.sym} 5920 400 0 1 {name=l326 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 400 0 0 {name=MCNN4 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 370 0 1 {name=l327 lab=VCM}
C {lab_pin.sym} 6180 400 0 0 {name=l328 lab=PHI2_B}
C {lab_pin.sym} 6220 430 0 1 {name=l329 lab=BN4}
C {lab_pin.sym} 6220 400 0 1 {name=l330 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6200 600 0 0 {name=MCPN4 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6220 630 0 1 {name=l331 lab=VCM}
C {lab_pin.sym} 6180 600 0 0 {name=l332 lab=PHI2}
C {lab_pin.sym} 6220 570 0 1 {name=l333 lab=BN4}
C {lab_pin.sym} 6220 600 0 1 {name=l334 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 6500 400 0 0 {name=CUN4 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 6500 370 0 1 {name=l335 lab=TOPN}
C {lab_pin.sym} 6500 430 0 1 {name=l336 lab=BN4}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 0 0 0 {name=MRP5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 30 0 1 {name=l339 lab=VREFP}
C {lab_pin.sym} 6980 0 0 0 {name=l340 lab=PUPB5}
C {lab_pin.sym} 7020 -30 0 1 {name=l341 lab=BP5}
C {lab_pin.sym} 7020 0 0 1 {name=l342 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 7300 0 0 0 {name=MFP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7320 -30 0 1 {name=l343 lab=VREFN}
C {lab_pin.sym} 7280 0 0 0 {name=l344 lab=PDN5}
C {lab_pin.sym} 7320 30 0 1 {name=l345 lab=BP5}
C {lab_pin.sym} 7320 0 0 1 {name=l346 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 0 0 0 {name=MCNP5 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7620 -30 0 1 {name=l347 lab=VCM}
C {lab_pin.sym} 7580 0 0 0 {name=l348 lab=PHI2_B}
C {lab_pin.sym} 7620 30 0 1 {name=l349 lab=BP5}
C {lab_pin.sym} 7620 0 0 1 {name=l350 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7600 200 0 0 {name=MCPP5 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7620 230 0 1 {name=l351 lab=VCM}
C {lab_pin.sym} 7580 200 0 0 {name=l352 lab=PHI2}
C {lab_pin.sym} 7620 170 0 1 {name=l353 lab=BP5}
C {lab_pin.sym} 7620 200 0 1 {name=l354 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 7900 0 0 0 {name=CUP5 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 7900 -30 0 1 {name=l355 lab=TOPP}
C {lab_pin.sym} 7900 30 0 1 {name=l356 lab=BP5}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 400 0 0 {name=MRN5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 430 0 1 {name=l359 lab=VREFP}
C {lab_pin.sym} 6980 400 0 0 {name=l360 lab=NUPB5}
C {lab_pin.sym} 7020 370 0 1 {name=l361 lab=BN5}
C {lab_pin.sym} 7020 400 0 1 {name=l362 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 7300 400 0 0 {name=MFN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7320 370 0 1 {name=l363 lab=VREFN}
C {lab_pin.sym} 7280 400 0 0 {name=l364 lab=NDN5}
C {lab_pin.sym} 7320 430 0 1 {name=l365 lab=BN5}
C {lab_pin.sym} 7320 400 0 1 {name=l366 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 400 0 0 {name=MCNN5 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7620 370 0 1 {name=l367 lab=VCM}
C {lab_pin.sym} 7580 400 0 0 {name=l368 lab=PHI2_B}
C {lab_pin.sym} 7620 430 0 1 {name=l369 lab=BN5}
C {lab_pin.sym} 7620 400 0 1 {name=l370 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7600 600 0 0 {name=MCPN5 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7620 630 0 1 {name=l371 lab=VCM}
C {lab_pin.sym} 7580 600 0 0 {name=l372 lab=PHI2}
C {lab_pin.sym} 7620 570 0 1 {name=l373 lab=BN5}
C {lab_pin.sym} 7620 600 0 1 {name=l374 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 7900 400 0 0 {name=CUN5 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 7900 370 0 1 {name=l375 lab=TOPN}
C {lab_pin.sym} 7900 430 0 1 {name=l376 lab=BN5}
C {sg13g2_pr/sg13_lv_pmos.sym} 8400 0 0 0 {name=MRP6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8420 30 0 1 {name=l379 lab=VREFP}
C {lab_pin.sym} 8380 0 0 0 {name=l380 lab=PUPB6}
C {lab_pin.sym} 8420 -30 0 1 {name=l381 lab=BP6}
C {lab_pin.sym} 8420 0 0 1 {name=l382 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 8700 0 0 0 {name=MFP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8720 -30 0 1 {name=l383 lab=VREFN}
C {lab_pin.sym} 8680 0 0 0 {name=l384 lab=PDN6}
C {lab_pin.sym} 8720 30 0 1 {name=l385 lab=BP6}
C {lab_pin.sym} 8720 0 0 1 {name=l386 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 9000 0 0 0 {name=MCNP6 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9020 -30 0 1 {name=l387 lab=VCM}
C {lab_pin.sym} 8980 0 0 0 {name=l388 lab=PHI2_B}
C {lab_pin.sym} 9020 30 0 1 {name=l389 lab=BP6}
C {lab_pin.sym} 9020 0 0 1 {name=l390 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 9000 200 0 0 {name=MCPP6 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9020 230 0 1 {name=l391 lab=VCM}
C {lab_pin.sym} 8980 200 0 0 {name=l392 lab=PHI2}
C {lab_pin.sym} 9020 170 0 1 {name=l393 lab=BP6}
C {lab_pin.sym} 9020 200 0 1 {name=l394 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 9300 0 0 0 {name=CUP6 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 9300 -30 0 1 {name=l395 lab=TOPP}
C {lab_pin.sym} 9300 30 0 1 {name=l396 lab=BP6}
C {sg13g2_pr/sg13_lv_pmos.sym} 8400 400 0 0 {name=MRN6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8420 430 0 1 {name=l399 lab=VREFP}
C {lab_pin.sym} 8380 400 0 0 {name=l400 lab=NUPB6}
C {lab_pin.sym} 8420 370 0 1 {name=l401 lab=BN6}
C {lab_pin.sym} 8420 400 0 1 {name=l402 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 8700 400 0 0 {name=MFN6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8720 370 0 1 {name=l403 lab=VREFN}
C {lab_pin.sym} 8680 400 0 0 {name=l404 lab=NDN6}
C {lab_pin.sym} 8720 430 0 1 {name=l405 lab=BN6}
C {lab_pin.sym} 8720 400 0 1 {name=l406 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 9000 400 0 0 {name=MCNN6 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9020 370 0 1 {name=l407 lab=VCM}
C {lab_pin.sym} 8980 400 0 0 {name=l408 lab=PHI2_B}
C {lab_pin.sym} 9020 430 0 1 {name=l409 lab=BN6}
C {lab_pin.sym} 9020 400 0 1 {name=l410 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 9000 600 0 0 {name=MCPN6 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9020 630 0 1 {name=l411 lab=VCM}
C {lab_pin.sym} 8980 600 0 0 {name=l412 lab=PHI2}
C {lab_pin.sym} 9020 570 0 1 {name=l413 lab=BN6}
C {lab_pin.sym} 9020 600 0 1 {name=l414 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 9300 400 0 0 {name=CUN6 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 9300 370 0 1 {name=l415 lab=TOPN}
C {lab_pin.sym} 9300 430 0 1 {name=l416 lab=BN6}
C {sg13g2_pr/sg13_lv_pmos.sym} 9800 0 0 0 {name=MRP7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9820 30 0 1 {name=l419 lab=VREFP}
C {lab_pin.sym} 9780 0 0 0 {name=l420 lab=PUPB7}
C {lab_pin.sym} 9820 -30 0 1 {name=l421 lab=BP7}
C {lab_pin.sym} 9820 0 0 1 {name=l422 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 10100 0 0 0 {name=MFP7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10120 -30 0 1 {name=l423 lab=VREFN}
C {lab_pin.sym} 10080 0 0 0 {name=l424 lab=PDN7}
C {lab_pin.sym} 10120 30 0 1 {name=l425 lab=BP7}
C {lab_pin.sym} 10120 0 0 1 {name=l426 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 10400 0 0 0 {name=MCNP7 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10420 -30 0 1 {name=l427 lab=VCM}
C {lab_pin.sym} 10380 0 0 0 {name=l428 lab=PHI2_B}
C {lab_pin.sym} 10420 30 0 1 {name=l429 lab=BP7}
C {lab_pin.sym} 10420 0 0 1 {name=l430 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 10400 200 0 0 {name=MCPP7 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 10420 230 0 1 {name=l431 lab=VCM}
C {lab_pin.sym} 10380 200 0 0 {name=l432 lab=PHI2}
C {lab_pin.sym} 10420 170 0 1 {name=l433 lab=BP7}
C {lab_pin.sym} 10420 200 0 1 {name=l434 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 10700 0 0 0 {name=CUP7 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 10700 -30 0 1 {name=l435 lab=TOPP}
C {lab_pin.sym} 10700 30 0 1 {name=l436 lab=BP7}
C {sg13g2_pr/sg13_lv_pmos.sym} 9800 400 0 0 {name=MRN7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9820 430 0 1 {name=l439 lab=VREFP}
C {lab_pin.sym} 9780 400 0 0 {name=l440 lab=NUPB7}
C {lab_pin.sym} 9820 370 0 1 {name=l441 lab=BN7}
C {lab_pin.sym} 9820 400 0 1 {name=l442 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 10100 400 0 0 {name=MFN7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10120 370 0 1 {name=l443 lab=VREFN}
C {lab_pin.sym} 10080 400 0 0 {name=l444 lab=NDN7}
C {lab_pin.sym} 10120 430 0 1 {name=l445 lab=BN7}
C {lab_pin.sym} 10120 400 0 1 {name=l446 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 10400 400 0 0 {name=MCNN7 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10420 370 0 1 {name=l447 lab=VCM}
C {lab_pin.sym} 10380 400 0 0 {name=l448 lab=PHI2_B}
C {lab_pin.sym} 10420 430 0 1 {name=l449 lab=BN7}
C {lab_pin.sym} 10420 400 0 1 {name=l450 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 10400 600 0 0 {name=MCPN7 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 10420 630 0 1 {name=l451 lab=VCM}
C {lab_pin.sym} 10380 600 0 0 {name=l452 lab=PHI2}
C {lab_pin.sym} 10420 570 0 1 {name=l453 lab=BN7}
C {lab_pin.sym} 10420 600 0 1 {name=l454 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 10700 400 0 0 {name=CUN7 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 10700 370 0 1 {name=l455 lab=TOPN}
C {lab_pin.sym} 10700 430 0 1 {name=l456 lab=BN7}
C {sg13g2_pr/sg13_lv_nmos.sym} 11000 0 0 0 {name=MTNP l=0.3u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 11020 -30 0 1 {name=l459 lab=VCM}
C {lab_pin.sym} 10980 0 0 0 {name=l460 lab=TOPCM}
C {lab_pin.sym} 11020 30 0 1 {name=l461 lab=TOPP}
C {lab_pin.sym} 11020 0 0 1 {name=l462 lab=VSS}
T {top plates to VCM in phase 1e and the reset phase 2} 11050 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 11000 200 0 0 {name=MTPP l=0.3u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 11020 230 0 1 {name=l463 lab=VCM}
C {lab_pin.sym} 10980 200 0 0 {name=l464 lab=TOPCM_B}
C {lab_pin.sym} 11020 170 0 1 {name=l465 lab=TOPP}
C {lab_pin.sym} 11020 200 0 1 {name=l466 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 11300 0 0 0 {name=MSNP l=0.3u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 11320 -30 0 1 {name=l467 lab=SUMP}
C {lab_pin.sym} 11280 0 0 0 {name=l468 lab=TOPSUM}
C {lab_pin.sym} 11320 30 0 1 {name=l469 lab=TOPP}
C {lab_pin.sym} 11320 0 0 1 {name=l470 lab=VSS}
T {top plates to the summing node in phase 2e} 11350 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 11300 200 0 0 {name=MSPP l=0.3u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 11320 230 0 1 {name=l471 lab=SUMP}
C {lab_pin.sym} 11280 200 0 0 {name=l472 lab=TOPSUM_B}
C {lab_pin.sym} 11320 170 0 1 {name=l473 lab=TOPP}
C {lab_pin.sym} 11320 200 0 1 {name=l474 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 11000 400 0 0 {name=MTNN l=0.3u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 11020 370 0 1 {name=l477 lab=VCM}
C {lab_pin.sym} 10980 400 0 0 {name=l478 lab=TOPCM}
C {lab_pin.sym} 11020 430 0 1 {name=l479 lab=TOPN}
C {lab_pin.sym} 11020 400 0 1 {name=l480 lab=VSS}
T {top plates to VCM in phase 1e and the reset phase 2} 11050 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 11000 600 0 0 {name=MTPN l=0.3u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 11020 630 0 1 {name=l481 lab=VCM}
C {lab_pin.sym} 10980 600 0 0 {name=l482 lab=TOPCM_B}
C {lab_pin.sym} 11020 570 0 1 {name=l483 lab=TOPN}
C {lab_pin.sym} 11020 600 0 1 {name=l484 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 11300 400 0 0 {name=MSNN l=0.3u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 11320 370 0 1 {name=l485 lab=SUMN}
C {lab_pin.sym} 11280 400 0 0 {name=l486 lab=TOPSUM}
C {lab_pin.sym} 11320 430 0 1 {name=l487 lab=TOPN}
C {lab_pin.sym} 11320 400 0 1 {name=l488 lab=VSS}
T {top plates to the summing node in phase 2e} 11350 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 11300 600 0 0 {name=MSPN l=0.3u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 11320 630 0 1 {name=l489 lab=SUMN}
C {lab_pin.sym} 11280 600 0 0 {name=l490 lab=TOPSUM_B}
C {lab_pin.sym} 11320 570 0 1 {name=l491 lab=TOPN}
C {lab_pin.sym} 11320 600 0 1 {name=l492 lab=VDDA}
