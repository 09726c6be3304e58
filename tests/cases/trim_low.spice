* trimmed rail 0.6 % low, 4 % low before the search, code k = 6
.subckt babreg VIN VSS VOUT VREF VTRIM PD TRIM_CLK TRIM_EN RST_N
+ FUSE_CODE4 FUSE_CODE3 FUSE_CODE2 FUSE_CODE1 FUSE_CODE0
+ TRIM_CODE4 TRIM_CODE3 TRIM_CODE2 TRIM_CODE1 TRIM_CODE0 TRIM_DONE PGOOD
Rpgood PGOOD VSS 1meg
Vout VOUT VSS pwl(0 1.44 12u 1.44 13u 1.491 240u 1.491)
Rcode4 VSS TRIM_CODE4 1k
Rcode3 VSS TRIM_CODE3 1k
Rcode2 VIN TRIM_CODE2 1k
Rcode1 VIN TRIM_CODE1 1k
Rcode0 VSS TRIM_CODE0 1k
Vdone TRIM_DONE VSS pwl(0 0 80u 0 80.01u 1.8)
.ends
