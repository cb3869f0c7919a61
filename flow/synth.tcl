yosys -import

set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $::env(SEQ_OUT)

read_liberty -lib $lib
read_slang rtl/seq.sv --top seq
synth -top seq -flatten
dfflibmap -liberty $lib
abc -liberty $lib
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean
stat -liberty $lib
check -assert
write_json $out/seq.json
write_verilog -noattr $out/seq.v
