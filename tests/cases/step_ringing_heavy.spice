* load-step response still ringing at heavy load
* 20 mV of ringing late in the heavy window, 5 mV late in the light one.
.subckt babreg VIN VSS VOUT VREF VTRIM PD TRIM_CLK TRIM_EN RST_N
+ FUSE_CODE4 FUSE_CODE3 FUSE_CODE2 FUSE_CODE1 FUSE_CODE0
+ TRIM_CODE4 TRIM_CODE3 TRIM_CODE2 TRIM_CODE1 TRIM_CODE0 TRIM_DONE
Vout VOUT VSS pwl(0 1.5 40u 1.5 41u 1.3 45u 1.49 74u 1.49 75u 1.51 76u 1.49 80u 1.49 81u 1.6 85u 1.5 124u 1.5 125u 1.505 126u 1.5 130u 1.5)
.ends
