.subckt wavstep_core VDDA VSS VDDD INP INN VREFP VREFN VCM IBIAS CLK RST_N START FINE
+ DATA15 DATA14 DATA13 DATA12 DATA11 DATA10 DATA9 DATA8 DATA7 DATA6 DATA5 DATA4 DATA3 DATA2 DATA1 DATA0 VALID

* CLOCKS
xclock CLK RESET FORCE FORCEVAL PHI1 PHI1_B PHI1E PHI1E_B PHI2 PHI2_B TOPCM TOPCM_B TOPSUM TOPSUM_B
+ RESET2 RESET2_B COMPCLK DACFORCE DACFORCEVAL VDDA VSS wavstep_clkgen

* BIAS
xbias IBIAS IB1 IB2 VSS wavstep_bias

* LOOP
xint1 INP INN X1P X1N VCM VREFP VREFN
+ PUPB1 PDN1 NUPB1 NDN1 PUPB2 PDN2 NUPB2 NDN2 PUPB3 PDN3 NUPB3 NDN3 PUPB4 PDN4 NUPB4 NDN4 PUPB5 PDN5 NUPB5 NDN5 PUPB6 PDN6 NUPB6 NDN6 PUPB7 PDN7 NUPB7 NDN7
+ PHI1 PHI1_B PHI2 PHI2_B TOPCM TOPCM_B TOPSUM TOPSUM_B RESET2 RESET2_B IB1 VDDA VSS wavstep_int1
xint2 X1P X1N X2P X2N VCM VREFP VREFN
+ PUPB1 PDN1 NUPB1 NDN1 PUPB2 PDN2 NUPB2 NDN2 PUPB3 PDN3 NUPB3 NDN3 PUPB4 PDN4 NUPB4 NDN4 PUPB5 PDN5 NUPB5 NDN5 PUPB6 PDN6 NUPB6 NDN6 PUPB7 PDN7 NUPB7 NDN7
+ PHI1 PHI1_B PHI2 PHI2_B TOPCM TOPCM_B TOPSUM TOPSUM_B RESET2 RESET2_B IB2 VDDA VSS wavstep_int2
* The flash holds the DAC drivers, which both DACs share.
xflash X2P X2N VREFP VREFN COMPCLK DACFORCE DACFORCEVAL PHI2 PHI2_B D1 D2 D3 D4 D5 D6 D7
+ PUPB1 PDN1 NUPB1 NDN1 PUPB2 PDN2 NUPB2 NDN2 PUPB3 PDN3 NUPB3 NDN3 PUPB4 PDN4 NUPB4 NDN4 PUPB5 PDN5 NUPB5 NDN5 PUPB6 PDN6 NUPB6 NDN6 PUPB7 PDN7 NUPB7 NDN7
+ VDDA VSS wavstep_flash

* LOGIC
* The control and decimator run as RTL under d_cosim. The run folder holds the compiled
* wavstep_logic.vvp, because ngspice lowers the case of a path given here.
aclock_in [CLK RST_N START FINE] [clock_d reset_n_d start_d fine_d] logic_in
.model logic_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
acode_in [D7 D6 D5 D4 D3 D2 D1] [code7_d code6_d code5_d code4_d code3_d code2_d code1_d] code_in
.model code_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
alogic [clock_d reset_n_d start_d fine_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d]
+ [reset_d force_d forceval_d valid_d data15_d data14_d data13_d data12_d data11_d data10_d data9_d data8_d
+ data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d] wavstep_logic
.model wavstep_logic d_cosim simulation="ivlng" sim_args=["wavstep_logic.vvp"]

* Controls leave the logic at VDDD and enter the clock generator through kit buffers on VDDA.
acontrol [reset_d force_d forceval_d] [RESET_L FORCE_L FORCEVAL_L] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p
xbuffer_reset RESET RESET_L VDDA VSS sg13g2_buf_1
xbuffer_force FORCE FORCE_L VDDA VSS sg13g2_buf_1
xbuffer_forceval FORCEVAL FORCEVAL_L VDDA VSS sg13g2_buf_1

* OUTPUTS
aresult [valid_d data15_d data14_d data13_d data12_d data11_d data10_d data9_d data8_d
+ data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d]
+ [VALID_L DATA15_L DATA14_L DATA13_L DATA12_L DATA11_L DATA10_L DATA9_L DATA8_L
+ DATA7_L DATA6_L DATA5_L DATA4_L DATA3_L DATA2_L DATA1_L DATA0_L] logic_out
xbuffer_valid VALID VALID_L VDDD VSS sg13g2_buf_1
xbuffer_data15 DATA15 DATA15_L VDDD VSS sg13g2_buf_1
xbuffer_data14 DATA14 DATA14_L VDDD VSS sg13g2_buf_1
xbuffer_data13 DATA13 DATA13_L VDDD VSS sg13g2_buf_1
xbuffer_data12 DATA12 DATA12_L VDDD VSS sg13g2_buf_1
xbuffer_data11 DATA11 DATA11_L VDDD VSS sg13g2_buf_1
xbuffer_data10 DATA10 DATA10_L VDDD VSS sg13g2_buf_1
xbuffer_data9 DATA9 DATA9_L VDDD VSS sg13g2_buf_1
xbuffer_data8 DATA8 DATA8_L VDDD VSS sg13g2_buf_1
xbuffer_data7 DATA7 DATA7_L VDDD VSS sg13g2_buf_1
xbuffer_data6 DATA6 DATA6_L VDDD VSS sg13g2_buf_1
xbuffer_data5 DATA5 DATA5_L VDDD VSS sg13g2_buf_1
xbuffer_data4 DATA4 DATA4_L VDDD VSS sg13g2_buf_1
xbuffer_data3 DATA3 DATA3_L VDDD VSS sg13g2_buf_1
xbuffer_data2 DATA2 DATA2_L VDDD VSS sg13g2_buf_1
xbuffer_data1 DATA1 DATA1_L VDDD VSS sg13g2_buf_1
xbuffer_data0 DATA0 DATA0_L VDDD VSS sg13g2_buf_1
.ends wavstep_core
