* Stand-in for a pulled sky130_fd_io__top_gpiov2 on a netlist with wiring: the driver sits
* behind 5 kOhm and OE_N turns it off through a 1 ns RC, while a pulse that OE_N starts
* within 0.1 to 0.3 ns couples into PAD through 10 fF, as the extracted pad's internal edges do.
.SUBCKT sky130_fd_io__top_gpiov2 AMUXBUS_A AMUXBUS_B ANALOG_EN ANALOG_POL
+ ANALOG_SEL DM[2] DM[1] DM[0] ENABLE_H ENABLE_INP_H ENABLE_VDDA_H ENABLE_VDDIO
+ ENABLE_VSWITCH_H HLD_H_N HLD_OVR IB_MODE_SEL IN IN_H INP_DIS OE_N OUT PAD
+ PAD_A_ESD_0_H PAD_A_ESD_1_H PAD_A_NOESD_H SLOW TIE_HI_ESD TIE_LO_ESD VCCD VCCHIB
+ VDDA VDDIO VDDIO_Q VSSA VSSD VSSIO VSSIO_Q VSWITCH VTRIP_SEL
Bdrv drv 0 V = v(VDDIO) * 0.5 * (1 + tanh(20 * (v(OUT) / v(VCCD) - 0.5)))
Roe OE_N oe_late 1k
Coe oe_late 0 1p
Bpad 0 PAD I = (v(drv) - v(PAD)) / 5000 * 0.5 * (1 - tanh(20 * (v(oe_late) / v(VCCD) - 0.5)))
Rfast OE_N oe_fast 100
Cfast oe_fast 0 1p
Rmid OE_N oe_mid 300
Cmid oe_mid 0 1p
Bkick kick 0 V = v(VCCD) * 0.5 * (tanh(20 * (v(oe_fast) / v(VCCD) - 0.5)) - tanh(20 * (v(oe_mid) / v(VCCD) - 0.5)))
Ccouple kick PAD 10f
Dclamp PAD VDDIO stub_clamp
.model stub_clamp d is=1e-14
.ENDS sky130_fd_io__top_gpiov2
