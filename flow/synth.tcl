# -----------------------------------------------------------------------------
# synth.tcl  Yosys synthesis of rm_seq to sg13g2 cells
# -----------------------------------------------------------------------------
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set build   build/seq

# read and elaborate
# The cells are read as black boxes so that check knows their pin directions.
yosys read_liberty -lib $liberty
yosys read_slang rtl/rm_seq.sv --top rm_seq
yosys hierarchy -check -top rm_seq
yosys synth -top rm_seq -flatten

# map to the kit
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
# HYS and FLAG end up on one net, which a SPICE port list can't hold twice, so a buffer drives HYS.
yosys insbuf -buf sg13g2_buf_1 A X
yosys check -assert
yosys tee -o $build/rm_seq_stat.txt stat -liberty $liberty

# netlists
yosys write_verilog -noattr -noexpr $build/rm_seq_gl.v
yosys write_json $build/rm_seq.json
