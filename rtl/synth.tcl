yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output $::env(SYNTH_OUTPUT)

read_liberty -lib $liberty
read_slang calibration.sv
synth -top calibration -flatten

# cells
dfflibmap -liberty $liberty
# merge the reset inverters that dfflibmap adds for every flop
opt -purge
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

check -assert
tee -o [file rootname $output].stat stat -liberty $liberty
write_verilog -noattr -noexpr $output
