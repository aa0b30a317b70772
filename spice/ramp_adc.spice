* ramp_adc analog top

.subckt ramp_adc VDDA VSSA VDDD VSSD VIN VREF SWAP RAMP_RST PED_EN RAMP_EN TEST TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 COMP

* Controls from VDDD to VDDA
xshift_swap SWAP SW SW_B VDDA VDDD VSSA level_shifter
xshift_rst RAMP_RST RST RST_B VDDA VDDD VSSA level_shifter
xshift_ped PED_EN PED PED_B VDDA VDDD VSSA level_shifter
xshift_run RAMP_EN RUN RUN_B VDDA VDDD VSSA level_shifter
xshift_test TEST TST TST_B VDDA VDDD VSSA level_shifter

* Bias
xbias VDDA VSSA IB_CMP IB_OPA IB_CAS bias_gen

* Voltage-to-current converter and ramp
xopamp VREF X GATE IB_OPA VDDA VSSA vi_opamp
xsource GATE X RAMP VPED IB_CAS RUN RUN_B TST TST_B VDDA VSSA ramp_source
xcap RAMP VPED RST PED PED_B VSSA ramp_cap

* Swap and comparator
xswap RAMP VIN INP INN SW SW_B VDDA VSSA swap_network
xcomp INP INN COMP IB_CMP VDDA VSSA VDDD VSSD comparator

* Wire between the ramp cells and the swap network
xwire_ramp RAMP VSSA cparasitic C=30f

.ends ramp_adc
