# adc_ctrl to sg13g2_stdcell gates for the adc_power bench.
# Writes Yosys JSON to $CORE_JSON (for the SPICE netlist) and Verilog to $CORE_VERILOG
# (for the gate-level run that gives every flop's state at each segment start).

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_slang rtl/adc_ctrl.sv --top adc_ctrl
read_liberty -lib $liberty

synth -top adc_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# Constants through tie cells, as the stock flow places them
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# Plain cell names c1, c2, ..., so that a SPICE node such as xcore.xc12.net5 and the
# gate-level instance dut.c12 name the same flop
yosys rename -enumerate -pattern c% t:*

check -assert
stat -liberty $liberty
write_json $::env(CORE_JSON)
write_verilog -noattr $::env(CORE_VERILOG)
