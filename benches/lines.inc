* Column lines between the column stage at the foot and the cluster that is read, at the far end of a
* 128-cluster column (128 x 42.10 um = 5389 um): eight sections of the kit's metal resistor (its sheet
* resistance, corner and temperature coefficient) with the line's capacitance spread along it. w is the
* line's width as met4 (um): CBUS is drawn as 0.70 um of met4 (362 Ohm), and VREF as 0.80 um of met4
* beside a 0.32 um met2 track (275 Ohm), 0.9 um of met4 alike. c is the line's whole capacitance, its
* wire and the 127 idle clusters (F).
.subckt column_line foot far w=1 c=1p
.param len={5389/8}
R1 foot s1 sky130_fd_pr__res_generic_m4 w={w} l={len}
R2 s1 s2 sky130_fd_pr__res_generic_m4 w={w} l={len}
R3 s2 s3 sky130_fd_pr__res_generic_m4 w={w} l={len}
R4 s3 s4 sky130_fd_pr__res_generic_m4 w={w} l={len}
R5 s4 s5 sky130_fd_pr__res_generic_m4 w={w} l={len}
R6 s5 s6 sky130_fd_pr__res_generic_m4 w={w} l={len}
R7 s6 s7 sky130_fd_pr__res_generic_m4 w={w} l={len}
R8 s7 far sky130_fd_pr__res_generic_m4 w={w} l={len}
C0 foot 0 {c/16}
C1 s1 0 {c/8}
C2 s2 0 {c/8}
C3 s3 0 {c/8}
C4 s4 0 {c/8}
C5 s5 0 {c/8}
C6 s6 0 {c/8}
C7 s7 0 {c/8}
C8 far 0 {c/16}
.ends column_line
