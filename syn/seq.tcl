yosys -import
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_liberty -lib $liberty
read_slang rtl/seq.sv --top seq
hierarchy -check -top seq

synth -top seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_merge -share_all
opt_clean -purge

check -assert -noinit
stat -liberty $liberty
write_verilog -noattr build/seq.v
