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

# size the HOLD driver
# HOLD drives the gates of fx_sum's two 80 um holds and four ties, 0.30 pF with its wire (python3 -m foulex.loads),
# past the 0.3 pF that a size-1 cell may drive, so its NAND2 takes the kit's stronger size (0.6 pF).
yosys select -assert-count 1 w:HOLD %ci1:+\[Y\] t:sg13g2_nand2_1 %i
yosys chtype -set sg13g2_nand2_2 w:HOLD %ci1:+\[Y\] t:sg13g2_nand2_1 %i

# buffer EN1, which is EN itself, so that the flow and the logic bench see a cell between the pins
yosys insbuf -buf sg13g2_buf_1 A X

# check and write
yosys check -assert
yosys stat -liberty $liberty
yosys write_json build/logic/fx_pair.json
yosys write_verilog -noattr build/logic/fx_pair.v
