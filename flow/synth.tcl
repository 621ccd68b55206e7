# ---------------------------------------------------------------------------
# synth.tcl   sequencer to SG13G2 standard cells
# ---------------------------------------------------------------------------

yosys -import
set liberty $::env(LIBERTY)
set out     $::env(OUT)

read_liberty -lib $liberty
read_slang rtl/sequencer.sv

# binary phase code kept, so unused codes still decode to IDLE
synth -top sequencer -flatten -nofsm
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
opt_clean -purge

stat -liberty $liberty
check -assert
write_json    $out/sequencer.json
write_verilog -noattr $out/sequencer.v
