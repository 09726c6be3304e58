* trimmed rail 0.6 % high, 4 % high before the search, code k = -5
.subckt babreg VIN VSS VOUT VREF VTRIM PD TRIM_CLK TRIM_EN RST_N
+ FUSE_CODE4 FUSE_CODE3 FUSE_CODE2 FUSE_CODE1 FUSE_CODE0
+ TRIM_CODE4 TRIM_CODE3 TRIM_CODE2 TRIM_CODE1 TRIM_CODE0 TRIM_DONE PGOOD
Rpgood PGOOD VSS 1meg
Vout VOUT VSS pwl(0 1.56 12u 1.56 13u 1.509 240u 1.509)
Rcode4 VIN TRIM_CODE4 1k
Rcode3 VIN TRIM_CODE3 1k
Rcode2 VSS TRIM_CODE2 1k
Rcode1 VIN TRIM_CODE1 1k
Rcode0 VIN TRIM_CODE0 1k
Vdone TRIM_DONE VSS pwl(0 0 72u 0 72.01u 1.8)
.ends
