* Control lines from the sequencer to the column: a driver's resistance and the line's capacitance.
* The sequencer sits at the foot of a 128-cluster column (about 5.2 mm at 41 um a cluster). Each cluster
* line is driven by a 4x buffer (about 1 kOhm) through a met2 line 0.5 um wide (about 1.3 kOhm, half of
* which counts in the Elmore delay): 1.5 kOhm. Its capacitance is the wire (5.2 mm at 0.1 fF/um, 0.52 pF)
* plus the gates of the other 127 clusters on it (their gate widths at 0.15 um, about 1.75 fF/um of width):
*   SWITCHn 2.1 um (0.47 pF), RST1 1.26 um (0.28 pF), RST2 5.26 um (1.18 pF), VSHk 3.36 um (0.75 pF),
*   SW 2.94 um (0.66 pF), CT 3.36 um (0.75 pF).
* CR drives the column stage's own switch at the foot of the column: 1 kOhm and 0.1 pF of local wire.
* The clock reaches the sequencer through its own buffer, 1 kOhm and 0.2 pF.
.subckt ctl_line in out r=1.5k c=1p
Rdrv in out {r}
Cline out 0 {c}
.ends ctl_line
