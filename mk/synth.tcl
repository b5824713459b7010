# ============================================================================
# synth.tcl   Yosys script of the logic, one top at a time
# ============================================================================

yosys -import

set libs    [split $::env(LIBS)]
set seq_lib $::env(SEQ_LIB)
set top     $::env(TOP)

read_slang $::env(SOURCE) --top $top
hierarchy -check -top $top

# map
synth -top $top -flatten
dfflibmap -liberty $seq_lib
set liberty_args {}
foreach lib $libs {
    lappend liberty_args -liberty $lib
}
abc {*}$liberty_args
opt_clean -purge
hilomap -singleton -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L
setundef -zero
opt_clean -purge

# reports
tee -o [file rootname $::env(OUT)].stat.txt stat {*}$liberty_args -liberty $seq_lib
write_verilog -noattr -noexpr -nohex -nodec $::env(OUT)
