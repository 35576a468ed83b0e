# fx_pair synthesis

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# read and elaborate
yosys read_slang rtl/fx_pair.sv
yosys hierarchy -check -top fx_pair
yosys synth -flatten -top fx_pair

# map to standard cells
yosys read_liberty -lib $liberty
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge

# check and write
yosys check -assert
yosys stat -liberty $liberty
yosys write_json build/logic/fx_pair.json
yosys write_verilog -noattr build/logic/fx_pair.v
