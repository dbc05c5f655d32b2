* bgr_core in the form of a Magic extraction, a hand-written case for the OTA load reader
.subckt bgr_core VDDI VSS PWRUP VG VCTAT VR1 VPTAT ITA ITB IBIAS

* PNP PAIR
X0 VSS VSS VCTAT sky130_fd_pr__pnp_05v5_W3p40L3p40
X1 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X2 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* R1, VR1 to e2, segments facing either way
X3 net_12_4_1_2 VR1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=2.13
X4 net_12_4_1_2 net_14_6_1_2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=2.13
X5 net_16_8_1_2 net_14_6_1_2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=2.13
X6 e2 net_16_8_1_2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=2.13

* R_P, VPTAT to VSS
X7 VPTAT rp_1 VSS sky130_fd_pr__res_high_po_0p69 l=2.13
X8 rp_2 rp_1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=2.13
X9 VSS rp_2 VSS sky130_fd_pr__res_high_po_0p69 l=2.13
X10 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=2.13

* MIRROR, some fingers with drain and source swapped
X11 VCTAT VG VDDI VDDI sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=12
X12 VDDI VG VCTAT VDDI sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=12
X13 VR1 VG VDDI VDDI sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=12
X14 VDDI VG VR1 VDDI sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=12
X15 ITA VG VDDI VDDI sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=12
X16 VDDI VG ITB VDDI sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=12
X17 VPTAT VG VDDI VDDI sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=12
X18 VDDI VG IBIAS VDDI sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=12
X19 VDDI VDDI VDDI VDDI sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=12

* PULL-UP
X20 VG PWRUP VDDI VDDI sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1

* WIRING
Cw0 IBIAS ITA 1.25e-16
Cw1 VCTAT VG 1.5e-15
Cw2 VG VDDI 2.25e-15
Cw3 VG VG 4e-15
Cw4 ITA ITB 8e-15
.ends
