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

* Every control line of the slice, driver side first (D...), slice side after, with the loads above.
.subckt control_lines DRST1 DRST2 DS1 DS2 DS3 DS4 DVSH1 DVSH2 DSW DCR DCT
+ RST1 RST2 S1 S2 S3 S4 VSH1 VSH2 SW CR CT
xlrst1 DRST1 RST1 ctl_line c=0.8p
xlrst2 DRST2 RST2 ctl_line c=1.7p
xls1 DS1 S1 ctl_line c=1p
xls2 DS2 S2 ctl_line c=1p
xls3 DS3 S3 ctl_line c=1p
xls4 DS4 S4 ctl_line c=1p
xlvsh1 DVSH1 VSH1 ctl_line c=1.27p
xlvsh2 DVSH2 VSH2 ctl_line c=1.27p
xlsw DSW SW ctl_line c=1.18p
xlcr DCR CR ctl_line r=1k c=0.1p
xlct DCT CT ctl_line c=1.27p
.ends control_lines
