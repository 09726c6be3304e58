* divider whose taps sit at their designed ratios, except TA3 3e-3 low and TB20 1e-3 high
.subckt babreg_divider VIN VSS VOUT VFB VFB1 D4 D3 D2 D1 D0
Rload VOUT VSS 150k
Bta0 TA0 VSS V = V(VOUT)*0.5/(1-0.00375*(15))
Btb0 TB0 VSS V = V(VOUT)*1.2*0.5/(1-0.00375*(15))
Bta1 TA1 VSS V = V(VOUT)*0.5/(1-0.00375*(14))
Btb1 TB1 VSS V = V(VOUT)*1.2*0.5/(1-0.00375*(14))
Bta2 TA2 VSS V = V(VOUT)*0.5/(1-0.00375*(13))
Btb2 TB2 VSS V = V(VOUT)*1.2*0.5/(1-0.00375*(13))
Bta3 TA3 VSS V = V(VOUT)*0.997*0.5/(1-0.00375*(12))
Btb3 TB3 VSS V = V(VOUT)*1.2*0.5/(1-0.00375*(12))
Bta4 TA4 VSS V = V(VOUT)*0.5/(1-0.00375*(11))
Btb4 TB4 VSS V = V(VOUT)*1.2*0.5/(1-0.00375*(11))
Bta5 TA5 VSS V = V(VOUT)*0.5/(1-0.00375*(10))
Btb5 TB5 VSS V = V(VOUT)*1.2*0.5/(1-0.00375*(10))
Bta6 TA6 VSS V = V(VOUT)*0.5/(1-0.00375*(9))
Btb6 TB6 VSS V = V(VOUT)*1.2*0.5/(1-0.00375*(9))
Bta7 TA7 VSS V = V(VOUT)*0.5/(1-0.00375*(8))
Btb7 TB7 VSS V = V(VOUT)*1.2*0.5/(1-0.00375*(8))
Bta8 TA8 VSS V = V(VOUT)*0.5/(1-0.00375*(7))
Btb8 TB8 VSS V = V(VOUT)*1.2*0.5/(1-0.00375*(7))
Bta9 TA9 VSS V = V(VOUT)*0.5/(1-0.00375*(6))
Btb9 TB9 VSS V = V(VOUT)*1.2*0.5/(1-0.00375*(6))
Bta10 TA10 VSS V = V(VOUT)*0.5/(1-0.00375*(5))
Btb10 TB10 VSS V = V(VOUT)*1.2*0.5/(1-0.00375*(5))
Bta11 TA11 VSS V = V(VOUT)*0.5/(1-0.00375*(4))
Btb11 TB11 VSS V = V(VOUT)*1.2*0.5/(1-0.00375*(4))
Bta12 TA12 VSS V = V(VOUT)*0.5/(1-0.00375*(3))
Btb12 TB12 VSS V = V(VOUT)*1.2*0.5/(1-0.00375*(3))
Bta13 TA13 VSS V = V(VOUT)*0.5/(1-0.00375*(2))
Btb13 TB13 VSS V = V(VOUT)*1.2*0.5/(1-0.00375*(2))
Bta14 TA14 VSS V = V(VOUT)*0.5/(1-0.00375*(1))
Btb14 TB14 VSS V = V(VOUT)*1.2*0.5/(1-0.00375*(1))
Bta15 TA15 VSS V = V(VOUT)*0.5/(1-0.00375*(0))
Btb15 TB15 VSS V = V(VOUT)*1.2*0.5/(1-0.00375*(0))
Bta16 TA16 VSS V = V(VOUT)*0.5/(1-0.00375*(-1))
Btb16 TB16 VSS V = V(VOUT)*1.2*0.5/(1-0.00375*(-1))
Bta17 TA17 VSS V = V(VOUT)*0.5/(1-0.00375*(-2))
Btb17 TB17 VSS V = V(VOUT)*1.2*0.5/(1-0.00375*(-2))
Bta18 TA18 VSS V = V(VOUT)*0.5/(1-0.00375*(-3))
Btb18 TB18 VSS V = V(VOUT)*1.2*0.5/(1-0.00375*(-3))
Bta19 TA19 VSS V = V(VOUT)*0.5/(1-0.00375*(-4))
Btb19 TB19 VSS V = V(VOUT)*1.2*0.5/(1-0.00375*(-4))
Bta20 TA20 VSS V = V(VOUT)*0.5/(1-0.00375*(-5))
Btb20 TB20 VSS V = V(VOUT)*1.2*1.001*0.5/(1-0.00375*(-5))
Bta21 TA21 VSS V = V(VOUT)*0.5/(1-0.00375*(-6))
Btb21 TB21 VSS V = V(VOUT)*1.2*0.5/(1-0.00375*(-6))
Bta22 TA22 VSS V = V(VOUT)*0.5/(1-0.00375*(-7))
Btb22 TB22 VSS V = V(VOUT)*1.2*0.5/(1-0.00375*(-7))
Bta23 TA23 VSS V = V(VOUT)*0.5/(1-0.00375*(-8))
Btb23 TB23 VSS V = V(VOUT)*1.2*0.5/(1-0.00375*(-8))
Bta24 TA24 VSS V = V(VOUT)*0.5/(1-0.00375*(-9))
Btb24 TB24 VSS V = V(VOUT)*1.2*0.5/(1-0.00375*(-9))
Bta25 TA25 VSS V = V(VOUT)*0.5/(1-0.00375*(-10))
Btb25 TB25 VSS V = V(VOUT)*1.2*0.5/(1-0.00375*(-10))
Bta26 TA26 VSS V = V(VOUT)*0.5/(1-0.00375*(-11))
Btb26 TB26 VSS V = V(VOUT)*1.2*0.5/(1-0.00375*(-11))
Bta27 TA27 VSS V = V(VOUT)*0.5/(1-0.00375*(-12))
Btb27 TB27 VSS V = V(VOUT)*1.2*0.5/(1-0.00375*(-12))
Bta28 TA28 VSS V = V(VOUT)*0.5/(1-0.00375*(-13))
Btb28 TB28 VSS V = V(VOUT)*1.2*0.5/(1-0.00375*(-13))
Bta29 TA29 VSS V = V(VOUT)*0.5/(1-0.00375*(-14))
Btb29 TB29 VSS V = V(VOUT)*1.2*0.5/(1-0.00375*(-14))
Bta30 TA30 VSS V = V(VOUT)*0.5/(1-0.00375*(-15))
Btb30 TB30 VSS V = V(VOUT)*1.2*0.5/(1-0.00375*(-15))
Bta31 TA31 VSS V = V(VOUT)*0.5/(1-0.00375*(-16))
Btb31 TB31 VSS V = V(VOUT)*1.2*0.5/(1-0.00375*(-16))
Rfb TA15 VFB 1k
Rfb1 TB15 VFB1 1k
.ends babreg_divider
