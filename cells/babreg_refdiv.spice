* babreg reference divider

.subckt babreg_refdiv VREF VSS VR1 VR2 VPG

* upper sixth
XRT1 VREF NT1 VSS sky130_fd_pr__res_high_po w=1.41 l=16.16 $ 4 kohm unit, 30 in a 120 kohm string that draws 7.5 uA
XRT2 NT1 NT2 VSS sky130_fd_pr__res_high_po w=1.41 l=16.16 $ same unit
XRT3 NT2 NT3 VSS sky130_fd_pr__res_high_po w=1.41 l=16.16 $ same unit
XRT4 NT3 NT4 VSS sky130_fd_pr__res_high_po w=1.41 l=16.16 $ same unit
XRT5 NT4 VR1 VSS sky130_fd_pr__res_high_po w=1.41 l=16.16 $ same unit

* power-good step
* VPG sits two units below VR1, at 23/25 of it, the 92 % threshold of the
* power-good comparator, so it follows VREF and the trimmed VOUT alike.
XRP1 VR1 NP1 VSS sky130_fd_pr__res_high_po w=1.41 l=16.16 $ same unit
XRP2 NP1 VPG VSS sky130_fd_pr__res_high_po w=1.41 l=16.16 $ same unit

* lower three quarters
* VR1 at 5/6 of VREF keeps the error amplifier's pair out of triode at ff, 85 C
* with VREF 4 % low, and sees 16.7 kohm.
XRB1 VPG NB1 VSS sky130_fd_pr__res_high_po w=1.41 l=16.16 $ same unit
XRB2 NB1 NB2 VSS sky130_fd_pr__res_high_po w=1.41 l=16.16 $ same unit
XRB3 NB2 NB3 VSS sky130_fd_pr__res_high_po w=1.41 l=16.16 $ same unit
XRB4 NB3 NB4 VSS sky130_fd_pr__res_high_po w=1.41 l=16.16 $ same unit
XRB5 NB4 NB5 VSS sky130_fd_pr__res_high_po w=1.41 l=16.16 $ same unit
XRB6 NB5 NB6 VSS sky130_fd_pr__res_high_po w=1.41 l=16.16 $ same unit
XRB7 NB6 NB7 VSS sky130_fd_pr__res_high_po w=1.41 l=16.16 $ same unit
XRB8 NB7 NB8 VSS sky130_fd_pr__res_high_po w=1.41 l=16.16 $ same unit
XRB9 NB8 NB9 VSS sky130_fd_pr__res_high_po w=1.41 l=16.16 $ same unit
XRB10 NB9 NB10 VSS sky130_fd_pr__res_high_po w=1.41 l=16.16 $ same unit
XRB11 NB10 NB11 VSS sky130_fd_pr__res_high_po w=1.41 l=16.16 $ same unit
XRB12 NB11 NB12 VSS sky130_fd_pr__res_high_po w=1.41 l=16.16 $ same unit
XRB13 NB12 NB13 VSS sky130_fd_pr__res_high_po w=1.41 l=16.16 $ same unit
XRB14 NB13 NB14 VSS sky130_fd_pr__res_high_po w=1.41 l=16.16 $ same unit
XRB15 NB14 NB15 VSS sky130_fd_pr__res_high_po w=1.41 l=16.16 $ same unit
XRB16 NB15 NB16 VSS sky130_fd_pr__res_high_po w=1.41 l=16.16 $ same unit
XRB17 NB16 NB17 VSS sky130_fd_pr__res_high_po w=1.41 l=16.16 $ same unit
XRB18 NB17 NB18 VSS sky130_fd_pr__res_high_po w=1.41 l=16.16 $ same unit
XRB19 NB18 NB19 VSS sky130_fd_pr__res_high_po w=1.41 l=16.16 $ same unit
XRB20 NB19 NB20 VSS sky130_fd_pr__res_high_po w=1.41 l=16.16 $ same unit
XRB21 NB20 NB21 VSS sky130_fd_pr__res_high_po w=1.41 l=16.16 $ same unit
XRB22 NB21 NB22 VSS sky130_fd_pr__res_high_po w=1.41 l=16.16 $ same unit
XRB23 NB22 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=16.16 $ same unit

* full-scale tap
* VR2 feeds gates only and carries no DC current, so it equals VREF.
XRF VREF VR2 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635 $ 20 kohm, separates the two reference nets

.ends babreg_refdiv
