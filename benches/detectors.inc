* Detector model of every pixel (specification): 1 GOhm || 500 fF from DETn to ground. The detectors
* return to ground through VDGND, so i(vdgnd) is the pixels' current (which the slice draws from VDD).
* A deck's photocurrent sources run from DETn to dgnd.
VDGND dgnd 0 0
RDET1 det1 dgnd 1G
RDET2 det2 dgnd 1G
RDET3 det3 dgnd 1G
RDET4 det4 dgnd 1G
CDET1 det1 dgnd 500f
CDET2 det2 dgnd 500f
CDET3 det3 dgnd 500f
CDET4 det4 dgnd 500f
