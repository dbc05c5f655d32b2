* bgr_core netlist expected from xschem/bgr_core.sch for spec/tempsens.toml (instance names may differ)
.subckt bgr_core VDDI VSS PWRUP VG VCTAT VR1 VPTAT ITA ITB IBIAS
XQ1 VSS VSS VCTAT sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_1 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_2 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_3 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_4 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_5 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_6 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_7 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_8 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XR1_1 VR1 R1_1 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XR1_2 R1_1 R1_2 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XR1_3 R1_2 R1_3 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XR1_4 R1_3 E2 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_1 VPTAT RP_1 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_2 RP_1 RP_2 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_3 RP_2 RP_3 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_4 RP_3 RP_4 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_5 RP_4 RP_5 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_6 RP_5 RP_6 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_7 RP_6 RP_7 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_8 RP_7 RP_8 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_9 RP_8 RP_9 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_10 RP_9 RP_10 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_11 RP_10 RP_11 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_12 RP_11 RP_12 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_13 RP_12 RP_13 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_14 RP_13 RP_14 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_15 RP_14 RP_15 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_16 RP_15 RP_16 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_17 RP_16 RP_17 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_18 RP_17 RP_18 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_19 RP_18 RP_19 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_20 RP_19 RP_20 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_21 RP_20 RP_21 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_22 RP_21 RP_22 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_23 RP_22 RP_23 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_24 RP_23 RP_24 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_25 RP_24 RP_25 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_26 RP_25 RP_26 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_27 RP_26 RP_27 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_28 RP_27 RP_28 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_29 RP_28 RP_29 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_30 RP_29 RP_30 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_31 RP_30 RP_31 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_32 RP_31 RP_32 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_33 RP_32 RP_33 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_34 RP_33 RP_34 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_35 RP_34 RP_35 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_36 RP_35 RP_36 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_37 RP_36 RP_37 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_38 RP_37 RP_38 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_39 RP_38 RP_39 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_40 RP_39 RP_40 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_41 RP_40 RP_41 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_42 RP_41 RP_42 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_43 RP_42 RP_43 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_44 RP_43 RP_44 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_45 RP_44 RP_45 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_46 RP_45 VSS VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRD_1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRD_2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XMA VCTAT VG VDDI VDDI sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 mult=1 m=1
XMB VR1 VG VDDI VDDI sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 mult=1 m=1
XMTA ITA VG VDDI VDDI sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 mult=1 m=1
XMTB ITB VG VDDI VDDI sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 mult=1 m=1
XMP VPTAT VG VDDI VDDI sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 mult=1 m=1
XMBIAS IBIAS VG VDDI VDDI sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 mult=1 m=1
XMPU VG PWRUP VDDI VDDI sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 mult=1 m=1
XMD_1 VDDI VDDI VDDI VDDI sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 mult=1 m=1
XMD_2 VDDI VDDI VDDI VDDI sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 mult=1 m=1
.ends
