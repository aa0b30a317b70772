* ramp_adc analog top

.subckt ramp_adc VDDA VSSA VDDD VSSD VIN VREF SWAP RAMP_RST PED_EN RAMP_EN TEST
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 COMP

* Controls from VDDD to VDDA
xshift_swap SWAP SW SW_B VDDA VDDD VSSA level_shifter
xshift_rst RAMP_RST RST RST_B VDDA VDDD VSSA level_shifter
xshift_ped PED_EN PED PED_B VDDA VDDD VSSA level_shifter
xshift_run RAMP_EN RUN RUN_B VDDA VDDD VSSA level_shifter
xshift_test TEST TST TST_B VDDA VDDD VSSA level_shifter

* Static slope trim code, from VDDD to VDDA
xshift_trim5 TRIM5 TR5 TR5_B VDDA VDDD VSSA level_shifter
xshift_trim4 TRIM4 TR4 TR4_B VDDA VDDD VSSA level_shifter
xshift_trim3 TRIM3 TR3 TR3_B VDDA VDDD VSSA level_shifter
xshift_trim2 TRIM2 TR2 TR2_B VDDA VDDD VSSA level_shifter
xshift_trim1 TRIM1 TR1 TR1_B VDDA VDDD VSSA level_shifter
xshift_trim0 TRIM0 TR0 TR0_B VDDA VDDD VSSA level_shifter

* Bias
xbias VDDA VSSA IB_OPA IB_CAS bias_gen

* Voltage-to-current converter and ramp. The comparator's bias is a copy of the
* reference current.
xopamp VREF X GATE IB_OPA VDDA VSSA vi_opamp
xsource GATE X RAMP VPED IB_CAS RUN RUN_B TST TST_B VDDA VSSA IB_CMP ramp_source
xcap RAMP VPED RST PED PED_B VSSA TR5 TR4 TR3 TR2 TR1 TR0 ramp_cap

* Swap and comparator
xswap RAMP VIN INP INN SW SW_B VDDA VSSA swap_network
xcomp INP INN COMP IB_CMP VDDA VSSA VDDD VSSD comparator

* Wire between the ramp cells and the swap network
xwire_ramp RAMP VSSA cparasitic C=30f

.ends ramp_adc
