yosys -import

set liberty $::env(SEQ_LIBERTY)

read_liberty -lib $liberty
read_slang $::env(SEQ_RTL)
hierarchy -check -top linsd_seq
synth -flatten -top linsd_seq

# Scan, set-reset and latch cells are kept out, so every register maps to dfrbpq.
dfflibmap -liberty $liberty -dont_use sg13g2_sdf* -dont_use sg13g2_dl*
abc -liberty $liberty -dont_use sg13g2_sdf* -dont_use sg13g2_dl* -dont_use sg13g2_sighold
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
tee -o $::env(SEQ_STAT) stat -liberty $liberty
write_json $::env(SEQ_JSON)
