# Synthesis of braidmon_counter on sg13g2_stdcell, run from the project root
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out_dir build/counter

read_liberty -lib $liberty
read_slang rtl/braidmon_counter.sv --top braidmon_counter
hierarchy -check -top braidmon_counter
synth -top braidmon_counter -flatten

# No latches before mapping
select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$_DLATCH_* t:\$_DLATCHSR_*

dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# Every cell mapped, none a latch
select -assert-none t:\$*
select -assert-none t:sg13g2_dl*
check -assert

tee -o $out_dir/braidmon_counter_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr $out_dir/braidmon_counter_syn.v
