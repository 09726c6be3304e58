* rail tied to the supply, 50 uA of bias at 1.8 V
.subckt babreg VIN VSS VOUT VREF VTRIM PD TRIM_CLK TRIM_EN RST_N
+ FUSE_CODE4 FUSE_CODE3 FUSE_CODE2 FUSE_CODE1 FUSE_CODE0
+ TRIM_CODE4 TRIM_CODE3 TRIM_CODE2 TRIM_CODE1 TRIM_CODE0 TRIM_DONE
Rpass VIN VOUT 1
Rbias VIN VSS 36k
.ends
