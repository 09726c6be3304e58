* divider whose bank A path at code 0 is the worst, 6 kohm
.subckt babreg_divider VIN VSS VOUT VFB VFB1 D4 D3 D2 D1 D0

* code from the gate levels
Bcode code VSS V = 16*(V(D4) > 0.9) + 8*(V(D3) > 0.9) + 4*(V(D2) > 0.9) + 2*(V(D1) > 0.9) + (V(D0) > 0.9)

* string with the three measured taps of each bank
R0 VSS TA31 50k
R1 TA31 TA15 5k
R2 TA15 TA0 5k
R3 TA0 TB31 20k
R4 TB31 TB15 7k
R5 TB15 TB0 7k
R6 TB0 VOUT 56k

* bank A paths
BselA0 selA0 VSS V = abs(V(code) - 0) < 0.5 ? 1 : 0
SA0 TA0 midA0 selA0 VSS selected
RA0 midA0 VFB 6k
BselA15 selA15 VSS V = abs(V(code) - 15) < 0.5 ? 1 : 0
SA15 TA15 midA15 selA15 VSS selected
RA15 midA15 VFB 4k
BselA31 selA31 VSS V = abs(V(code) - 31) < 0.5 ? 1 : 0
SA31 TA31 midA31 selA31 VSS selected
RA31 midA31 VFB 4k

* bank B paths
BselB0 selB0 VSS V = abs(V(code) - 0) < 0.5 ? 1 : 0
SB0 TB0 midB0 selB0 VSS selected
RB0 midB0 VFB1 3k
BselB15 selB15 VSS V = abs(V(code) - 15) < 0.5 ? 1 : 0
SB15 TB15 midB15 selB15 VSS selected
RB15 midB15 VFB1 3k
BselB31 selB31 VSS V = abs(V(code) - 31) < 0.5 ? 1 : 0
SB31 TB31 midB31 selB31 VSS selected
RB31 midB31 VFB1 3k

.model selected sw vt=0.5 vh=0.1 ron=1 roff=1e12
.ends
