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
XRP_1 VPTAT RP_1 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_2 RP_1 RP_2 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_3 RP_2 RP_3 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_4 RP_3 RP_4 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_5 RP_4 RP_5 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_6 RP_5 RP_6 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_7 RP_6 RP_7 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_8 RP_7 RP_8 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_9 RP_8 RP_9 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_10 RP_9 RP_10 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_11 RP_10 RP_11 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_12 RP_11 RP_12 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_13 RP_12 RP_13 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_14 RP_13 RP_14 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_15 RP_14 RP_15 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_16 RP_15 RP_16 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_17 RP_16 RP_17 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_18 RP_17 RP_18 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_19 RP_18 RP_19 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_20 RP_19 RP_20 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_21 RP_20 RP_21 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_22 RP_21 RP_22 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_23 RP_22 RP_23 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_24 RP_23 RP_24 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_25 RP_24 RP_25 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_26 RP_25 RP_26 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_27 RP_26 RP_27 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_28 RP_27 RP_28 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_29 RP_28 RP_29 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_30 RP_29 RP_30 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_31 RP_30 RP_31 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_32 RP_31 RP_32 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_33 RP_32 RP_33 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_34 RP_33 RP_34 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_35 RP_34 RP_35 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_36 RP_35 RP_36 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_37 RP_36 RP_37 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_38 RP_37 RP_38 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_39 RP_38 RP_39 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_40 RP_39 RP_40 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_41 RP_40 RP_41 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_42 RP_41 RP_42 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_43 RP_42 RP_43 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_44 RP_43 RP_44 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_45 RP_44 RP_45 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_46 RP_45 RP_46 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_47 RP_46 RP_47 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_48 RP_47 RP_48 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_49 RP_48 RP_49 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_50 RP_49 RP_50 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_51 RP_50 RP_51 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_52 RP_51 RP_52 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_53 RP_52 RP_53 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_54 RP_53 RP_54 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_55 RP_54 RP_55 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_56 RP_55 RP_56 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_57 RP_56 RP_57 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_58 RP_57 RP_58 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_59 RP_58 RP_59 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_60 RP_59 RP_60 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_61 RP_60 RP_61 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_62 RP_61 RP_62 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_63 RP_62 RP_63 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_64 RP_63 RP_64 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_65 RP_64 RP_65 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_66 RP_65 RP_66 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_67 RP_66 RP_67 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_68 RP_67 RP_68 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_69 RP_68 RP_69 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_70 RP_69 RP_70 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_71 RP_70 RP_71 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_72 RP_71 RP_72 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_73 RP_72 RP_73 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_74 RP_73 RP_74 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_75 RP_74 RP_75 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_76 RP_75 RP_76 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_77 RP_76 RP_77 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_78 RP_77 RP_78 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_79 RP_78 RP_79 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_80 RP_79 RP_80 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_81 RP_80 RP_81 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_82 RP_81 RP_82 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_83 RP_82 RP_83 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_84 RP_83 RP_84 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_85 RP_84 RP_85 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_86 RP_85 RP_86 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_87 RP_86 RP_87 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_88 RP_87 RP_88 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_89 RP_88 RP_89 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_90 RP_89 RP_90 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_91 RP_90 RP_91 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_92 RP_91 RP_92 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_93 RP_92 RP_93 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_94 RP_93 RP_94 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_95 RP_94 RP_95 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_96 RP_95 RP_96 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_97 RP_96 RP_97 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_98 RP_97 RP_98 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_99 RP_98 RP_99 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_100 RP_99 RP_100 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_101 RP_100 RP_101 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_102 RP_101 RP_102 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_103 RP_102 RP_103 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_104 RP_103 RP_104 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_105 RP_104 RP_105 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_106 RP_105 RP_106 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_107 RP_106 RP_107 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_108 RP_107 RP_108 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_109 RP_108 RP_109 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_110 RP_109 RP_110 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_111 RP_110 RP_111 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_112 RP_111 RP_112 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_113 RP_112 RP_113 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_114 RP_113 RP_114 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_115 RP_114 RP_115 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_116 RP_115 RP_116 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_117 RP_116 RP_117 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_118 RP_117 RP_118 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_119 RP_118 RP_119 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_120 RP_119 RP_120 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_121 RP_120 RP_121 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_122 RP_121 RP_122 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_123 RP_122 RP_123 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_124 RP_123 RP_124 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_125 RP_124 RP_125 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_126 RP_125 RP_126 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_127 RP_126 RP_127 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_128 RP_127 RP_128 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_129 RP_128 RP_129 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_130 RP_129 RP_130 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_131 RP_130 RP_131 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_132 RP_131 RP_132 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_133 RP_132 RP_133 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_134 RP_133 RP_134 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_135 RP_134 RP_135 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_136 RP_135 RP_136 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_137 RP_136 RP_137 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_138 RP_137 RP_138 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_139 RP_138 RP_139 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_140 RP_139 RP_140 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_141 RP_140 RP_141 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_142 RP_141 RP_142 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_143 RP_142 RP_143 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_144 RP_143 RP_144 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_145 RP_144 RP_145 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_146 RP_145 RP_146 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_147 RP_146 RP_147 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_148 RP_147 VSS VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRD_1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRD_2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRD_3 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRD_4 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XMD_1 VDDI VDDI VDDI VDDI sky130_fd_pr__pfet_01v8 L=12 W=2 nf=1 mult=1 m=1
XMA_1 VCTAT VG VDDI VDDI sky130_fd_pr__pfet_01v8 L=12 W=2 nf=1 mult=1 m=1
XMB_1 VR1 VG VDDI VDDI sky130_fd_pr__pfet_01v8 L=12 W=2 nf=1 mult=1 m=1
XMTA_1 ITA VG VDDI VDDI sky130_fd_pr__pfet_01v8 L=12 W=2 nf=1 mult=1 m=1
XMTB_1 ITB VG VDDI VDDI sky130_fd_pr__pfet_01v8 L=12 W=2 nf=1 mult=1 m=1
XMP_1 VPTAT VG VDDI VDDI sky130_fd_pr__pfet_01v8 L=12 W=2 nf=1 mult=1 m=1
XMBIAS_1 IBIAS VG VDDI VDDI sky130_fd_pr__pfet_01v8 L=12 W=2 nf=1 mult=1 m=1
XMBIAS_2 IBIAS VG VDDI VDDI sky130_fd_pr__pfet_01v8 L=12 W=2 nf=1 mult=1 m=1
XMP_2 VPTAT VG VDDI VDDI sky130_fd_pr__pfet_01v8 L=12 W=2 nf=1 mult=1 m=1
XMTB_2 ITB VG VDDI VDDI sky130_fd_pr__pfet_01v8 L=12 W=2 nf=1 mult=1 m=1
XMTA_2 ITA VG VDDI VDDI sky130_fd_pr__pfet_01v8 L=12 W=2 nf=1 mult=1 m=1
XMB_2 VR1 VG VDDI VDDI sky130_fd_pr__pfet_01v8 L=12 W=2 nf=1 mult=1 m=1
XMA_2 VCTAT VG VDDI VDDI sky130_fd_pr__pfet_01v8 L=12 W=2 nf=1 mult=1 m=1
XMD_2 VDDI VDDI VDDI VDDI sky130_fd_pr__pfet_01v8 L=12 W=2 nf=1 mult=1 m=1
XMD_3 VDDI VDDI VDDI VDDI sky130_fd_pr__pfet_01v8 L=12 W=2 nf=1 mult=1 m=1
XMB_3 VR1 VG VDDI VDDI sky130_fd_pr__pfet_01v8 L=12 W=2 nf=1 mult=1 m=1
XMA_3 VCTAT VG VDDI VDDI sky130_fd_pr__pfet_01v8 L=12 W=2 nf=1 mult=1 m=1
XMTB_3 ITB VG VDDI VDDI sky130_fd_pr__pfet_01v8 L=12 W=2 nf=1 mult=1 m=1
XMTA_3 ITA VG VDDI VDDI sky130_fd_pr__pfet_01v8 L=12 W=2 nf=1 mult=1 m=1
XMBIAS_3 IBIAS VG VDDI VDDI sky130_fd_pr__pfet_01v8 L=12 W=2 nf=1 mult=1 m=1
XMP_3 VPTAT VG VDDI VDDI sky130_fd_pr__pfet_01v8 L=12 W=2 nf=1 mult=1 m=1
XMP_4 VPTAT VG VDDI VDDI sky130_fd_pr__pfet_01v8 L=12 W=2 nf=1 mult=1 m=1
XMBIAS_4 IBIAS VG VDDI VDDI sky130_fd_pr__pfet_01v8 L=12 W=2 nf=1 mult=1 m=1
XMTA_4 ITA VG VDDI VDDI sky130_fd_pr__pfet_01v8 L=12 W=2 nf=1 mult=1 m=1
XMTB_4 ITB VG VDDI VDDI sky130_fd_pr__pfet_01v8 L=12 W=2 nf=1 mult=1 m=1
XMA_4 VCTAT VG VDDI VDDI sky130_fd_pr__pfet_01v8 L=12 W=2 nf=1 mult=1 m=1
XMB_4 VR1 VG VDDI VDDI sky130_fd_pr__pfet_01v8 L=12 W=2 nf=1 mult=1 m=1
XMD_4 VDDI VDDI VDDI VDDI sky130_fd_pr__pfet_01v8 L=12 W=2 nf=1 mult=1 m=1
XMPU VG PWRUP VDDI VDDI sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 mult=1 m=1
.ends
