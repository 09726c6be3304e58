* babreg reference divider

.subckt babreg_refdiv VREF VSS VR1 VR2

* upper sixth
XRT1 VREF VR1 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635 $ 20 kohm unit, 120 kohm string draws 7.5 uA

* lower five sixths
* VR1 at 5/6 of VREF keeps the error amplifier's pair out of triode at ff, 85 C
* with VREF 4 % low, and sees 16.7 kohm.
XRB1 VR1 NB1 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635 $ same unit, so heads and body track
XRB2 NB1 NB2 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635 $ same unit
XRB3 NB2 NB3 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635 $ same unit
XRB4 NB3 NB4 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635 $ same unit
XRB5 NB4 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=85.635 $ same unit

* full-scale tap
* VR2 feeds gates only and carries no DC current, so it equals VREF.
XRF VREF VR2 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635 $ same unit, separates the two reference nets

.ends babreg_refdiv
