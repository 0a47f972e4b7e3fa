* A flat C-only extraction written for the reducer's tests. X0 and X1 share every terminal
* with drain and source swapped, X2 and X3 differ in W, X4 is a clamp below its model's bin.
* m1 and m2 touch capacitors alone.
.subckt cell A Y VDD VSS
X0 Y A VDD VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.2 ps=1.8 w=1 l=0.15
X1 VDD A Y VDD sky130_fd_pr__pfet_01v8 ad=0.25 pd=2.2 as=0.35 ps=2.8 w=1 l=0.15
X2 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.12 ps=1.1 w=0.5 l=0.15
X3 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15
X4 VSS VSS A VSS sky130_fd_pr__esd_nfet_g5v0d10v5 ad=3.767 pd=11.97 as=3.767 ps=11.97
+ w=5.57 l=0.6
R0 A n1 sky130_fd_pr__res_generic_m1 w=0.23 l=10m
C0 A Y 0.5f
C1 Y A 0.25f
C2 Y Y 1f
C3 A VSS 0
C4 m1 Y 2f
C5 m1 VSS 1f
C6 m1 A 1f
C7 m2 m1 1f
C8 n1 VSS 0.3p $ **FLOATING
.ends
