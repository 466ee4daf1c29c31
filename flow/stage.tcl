# Before each stage that places or repairs: the SDC's derates, which write_sdc drops from the stage's SDC,
# and one site each side of every tie cell (npc.2)
set sdc [open $::env(SEQUENCER_SDC)]
foreach line [split [read $sdc] "\n"] {
    if {[string match "set_timing_derate *" $line]} { eval $line }
}
close $sdc
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
