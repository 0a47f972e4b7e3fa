* Stand-in for sky130_fd_io__top_gpiov2 that follows the DM edge kinds: the up and down legs
* are 200 Ohm where driven, 5 kOhm where pulled and open where released. OUT and OE_N reach
* the legs through 1 kOhm and 1 pF, so a disable has a delay to time.
.SUBCKT sky130_fd_io__top_gpiov2 AMUXBUS_A AMUXBUS_B ANALOG_EN ANALOG_POL
+ ANALOG_SEL DM[2] DM[1] DM[0] ENABLE_H ENABLE_INP_H ENABLE_VDDA_H ENABLE_VDDIO
+ ENABLE_VSWITCH_H HLD_H_N HLD_OVR IB_MODE_SEL IN IN_H INP_DIS OE_N OUT PAD
+ PAD_A_ESD_0_H PAD_A_ESD_1_H PAD_A_NOESD_H SLOW TIE_HI_ESD TIE_LO_ESD VCCD VCCHIB
+ VDDA VDDIO VDDIO_Q VSSA VSSD VSSIO VSSIO_Q VSWITCH VTRIP_SEL
Rout OUT out_late 1k
Cout out_late 0 1p
Roe OE_N oe_late 1k
Coe oe_late 0 1p
Ba a 0 V = v(DM[2]) > v(VCCD) / 2 ? 1 : 0
Bb b 0 V = v(DM[1]) > v(VCCD) / 2 ? 1 : 0
Bc c 0 V = v(DM[0]) > v(VCCD) / 2 ? 1 : 0

* LEG CONDUCTANCES
Bgup gup 0 V = (1 - v(a)) * v(b) * (1 - v(c)) / 5k + (1 - v(a)) * v(b) * v(c) / 200
+ + v(a) * (1 - v(b)) * v(c) / 200 + v(a) * v(b) * (1 - v(c)) / 200 + v(a) * v(b) * v(c) / 5k
Bgdn gdn 0 V = (1 - v(a)) * v(b) * (1 - v(c)) / 200 + (1 - v(a)) * v(b) * v(c) / 5k
+ + v(a) * (1 - v(b)) * (1 - v(c)) / 200 + v(a) * v(b) * (1 - v(c)) / 200 + v(a) * v(b) * v(c) / 5k

* LEGS
Bon on 0 V = 0.5 * (1 - tanh(20 * (v(oe_late) / v(VCCD) - 0.5)))
Bhi hi 0 V = 0.5 * (1 + tanh(20 * (v(out_late) / v(VCCD) - 0.5)))
Bup VDDIO PAD I = v(on) * v(hi) * v(gup) * (v(VDDIO) - v(PAD))
Bdn PAD 0 I = v(on) * (1 - v(hi)) * v(gdn) * v(PAD)
Dclamp PAD VDDIO stub_clamp
.model stub_clamp d is=1e-14
.ENDS sky130_fd_io__top_gpiov2
