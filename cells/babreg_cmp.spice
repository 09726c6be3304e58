* babreg trim comparator

.subckt babreg_cmp VIN VSS INP INN STROBE OUT

* input low-pass
XRP INP INPF VSS sky130_fd_pr__res_high_po w=0.69 l=85.4 $ 40 kohm, 40 ns with XCP, kickback settles in 0.3 us
XRN INN INNF VSS sky130_fd_pr__res_high_po w=0.69 l=85.4 $ same as XRP, so kickback is common
XCP INPF VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF against kickback of a few fC
XCN INNF VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ same as XCP

* clocked tail
XM0 TAIL STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak tail, so the pair gains before the latch fires

* input pair
XM1 DA INPF TAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48 $ 20 um2 for 1.8 mV sigma over 30 samples
XM2 DB INNF TAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48 $ same as XM1

* regenerative latch
XM3 XA XB DA VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long L for matching, offset divided by pair gain
XM4 XB XA DB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XM3
XM5 XA XB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long L for matching
XM6 XB XA VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XM5

* precharge while STROBE is low
XM7 XA STROBE VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, whole low phase to reset
XM8 XB STROBE VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, whole low phase to reset
XM9 DA STROBE VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the pair drains, no memory
XM10 DB STROBE VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the pair drains, no memory

* isolate the latch nodes
* Each X node sees one inverter that precharge always resets the same way,
* because a NAND input would load it by the state held in the latch. The
* inverters switch near 0.4 V, so the dip of the losing node while the
* latch resolves does not pass a glitch to the output.
XMIAN YA XA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-down for a low threshold
XMIAP YA XA VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up for a low threshold
XMIBN YB XB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XMIAN
XMIBP YB XB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as XMIAP
XINVC YA VSS VSS VIN VIN ZA sky130_fd_sc_hd__inv_1 $ restores active-low set
XINVD YB VSS VSS VIN VIN ZB sky130_fd_sc_hd__inv_1 $ restores active-low reset

* set-reset latch and output
XNANDA ZA QB VSS VSS VIN VIN Q sky130_fd_sc_hd__nand2_1 $ set on pin A of both gates
XNANDB ZB Q VSS VSS VIN VIN QB sky130_fd_sc_hd__nand2_1 $ reset on pin A of both gates
XBUF Q VSS VSS VIN VIN OUT sky130_fd_sc_hd__buf_2 $ drives the trim logic input

.ends babreg_cmp
