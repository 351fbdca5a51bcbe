* schematic of ref with the base-emitter CTAT loop, as signoff sim assembled it for the trim bench
* ref
.subckt ref VDD VSS SUVSS IREF IOUT1 IOUT2 TRIM0 TRIM1 TRIM2 TRIM3
XM1_1 GN GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1_2 GN GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2_1 GP GN S2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2_2 GP GN S2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2_3 GP GN S2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2_4 GP GN S2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2_5 GP GN S2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2_6 GP GN S2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2_7 GP GN S2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2_8 GP GN S2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP1_1 GN GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP1_2 GN GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2_1 GP GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2_2 GP GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRP_1 S2 RP1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.51
XRP_2 RP1 RP2 VSS sky130_fd_pr__res_high_po_1p41 l=19.625
XRP_3 RP2 RP3 VSS sky130_fd_pr__res_high_po_1p41 l=19.625
XRP_4 RP3 RP4 VSS sky130_fd_pr__res_high_po_1p41 l=19.625
XRP_5 RP4 RP5 VSS sky130_fd_pr__res_high_po_1p41 l=19.625
XRP_6 RP5 RP6 VSS sky130_fd_pr__res_high_po_1p41 l=19.625
XRP_7 RP6 RP7 VSS sky130_fd_pr__res_high_po_1p41 l=4.37
XRP_8 RP7 RP8 VSS sky130_fd_pr__res_high_po_1p41 l=4.37
XRP_9 RP8 RP9 VSS sky130_fd_pr__res_high_po_1p41 l=4.37
XRP_10 RP9 RP10 VSS sky130_fd_pr__res_high_po_1p41 l=4.37
XRP_11 RP10 RP11 VSS sky130_fd_pr__res_high_po_1p41 l=4.37
XRP_12 RP11 RP12 VSS sky130_fd_pr__res_high_po_1p41 l=4.37
XRP_13 RP12 RP13 VSS sky130_fd_pr__res_high_po_1p41 l=4.37
XRP_14 RP13 RP14 VSS sky130_fd_pr__res_high_po_1p41 l=4.37
XRP_15 RP14 RP15 VSS sky130_fd_pr__res_high_po_1p41 l=4.37
XRP_16 RP15 RP16 VSS sky130_fd_pr__res_high_po_1p41 l=4.37
XRP_17 RP16 RP17 VSS sky130_fd_pr__res_high_po_1p41 l=4.37
XRP_18 RP17 RP18 VSS sky130_fd_pr__res_high_po_1p41 l=4.37
XRP_19 RP18 RP19 VSS sky130_fd_pr__res_high_po_1p41 l=4.37
XRP_20 RP19 RP20 VSS sky130_fd_pr__res_high_po_1p41 l=4.37
XRP_21 RP20 VSS VSS sky130_fd_pr__res_high_po_1p41 l=4.37
XSP_0 RP20 TRIM0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5
XSP_1 RP18 TRIM1 RP20 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
XSP_2 RP14 TRIM2 RP18 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
XSP_3 RP6 TRIM3 RP14 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XQ1 VSS VSS E sky130_fd_pr__pnp_05v5_W3p40L3p40
XM5_1 Y Y E VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5_2 Y Y E VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6_1 GC Y X VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6_2 GC Y X VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP3_1 Y GC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP3_2 Y GC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP4_1 GC GC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP4_2 GC GC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRC_1 X RC1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=15.175
XRC_2 RC1 RC2 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_3 RC2 RC3 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_4 RC3 RC4 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_5 RC4 RC5 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_6 RC5 RC6 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_7 RC6 RC7 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_8 RC7 RC8 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_9 RC8 RC9 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_10 RC9 RC10 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_11 RC10 RC11 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_12 RC11 RC12 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_13 RC12 RC13 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_14 RC13 RC14 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_15 RC14 RC15 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_16 RC15 RC16 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_17 RC16 RC17 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_18 RC17 RC18 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_19 RC18 RC19 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_20 RC19 RC20 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_21 RC20 RC21 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_22 RC21 RC22 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_23 RC22 RC23 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_24 RC23 RC24 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_25 RC24 RC25 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_26 RC25 RC26 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_27 RC26 RC27 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_28 RC27 RC28 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_29 RC28 RC29 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_30 RC29 RC30 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_31 RC30 RC31 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_32 RC31 RC32 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_33 RC32 RC33 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_34 RC33 RC34 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_35 RC34 RC35 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_36 RC35 RC36 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_37 RC36 RC37 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_38 RC37 RC38 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_39 RC38 RC39 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_40 RC39 RC40 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_41 RC40 RC41 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_42 RC41 RC42 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_43 RC42 RC43 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_44 RC43 RC44 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_45 RC44 RC45 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_46 RC45 RC46 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_47 RC46 RC47 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_48 RC47 RC48 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_49 RC48 RC49 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_50 RC49 RC50 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_51 RC50 RC51 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_52 RC51 RC52 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_53 RC52 RC53 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_54 RC53 RC54 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_55 RC54 RC55 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_56 RC55 RC56 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_57 RC56 RC57 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_58 RC57 RC58 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_59 RC58 RC59 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_60 RC59 RC60 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_61 RC60 RC61 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_62 RC61 RC62 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_63 RC62 RC63 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_64 RC63 RC64 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_65 RC64 RC65 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_66 RC65 RC66 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_67 RC66 RC67 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_68 RC67 RC68 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_69 RC68 RC69 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_70 RC69 RC70 VSS sky130_fd_pr__res_high_po_1p41 l=19.885
XRC_71 RC70 RC71 VSS sky130_fd_pr__res_xhigh_po_0p35 l=0.545
XRC_72 RC71 RC72 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_73 RC72 RC73 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_74 RC73 RC74 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_75 RC74 RC75 VSS sky130_fd_pr__res_xhigh_po_0p35 l=0.545
XRC_76 RC75 RC76 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_77 RC76 RC77 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_78 RC77 RC78 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_79 RC78 RC79 VSS sky130_fd_pr__res_xhigh_po_0p35 l=0.545
XRC_80 RC79 RC80 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_81 RC80 RC81 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_82 RC81 RC82 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_83 RC82 RC83 VSS sky130_fd_pr__res_xhigh_po_0p35 l=0.545
XRC_84 RC83 RC84 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_85 RC84 RC85 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_86 RC85 RC86 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_87 RC86 RC87 VSS sky130_fd_pr__res_xhigh_po_0p35 l=0.545
XRC_88 RC87 RC88 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_89 RC88 RC89 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_90 RC89 RC90 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_91 RC90 RC91 VSS sky130_fd_pr__res_xhigh_po_0p35 l=0.545
XRC_92 RC91 RC92 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_93 RC92 RC93 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_94 RC93 RC94 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_95 RC94 RC95 VSS sky130_fd_pr__res_xhigh_po_0p35 l=0.545
XRC_96 RC95 RC96 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_97 RC96 RC97 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_98 RC97 RC98 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_99 RC98 RC99 VSS sky130_fd_pr__res_xhigh_po_0p35 l=0.545
XRC_100 RC99 RC100 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_101 RC100 RC101 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_102 RC101 RC102 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_103 RC102 RC103 VSS sky130_fd_pr__res_xhigh_po_0p35 l=0.545
XRC_104 RC103 RC104 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_105 RC104 RC105 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_106 RC105 RC106 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_107 RC106 RC107 VSS sky130_fd_pr__res_xhigh_po_0p35 l=0.545
XRC_108 RC107 RC108 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_109 RC108 RC109 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_110 RC109 RC110 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_111 RC110 RC111 VSS sky130_fd_pr__res_xhigh_po_0p35 l=0.545
XRC_112 RC111 RC112 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_113 RC112 RC113 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_114 RC113 RC114 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_115 RC114 RC115 VSS sky130_fd_pr__res_xhigh_po_0p35 l=0.545
XRC_116 RC115 RC116 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_117 RC116 RC117 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_118 RC117 RC118 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_119 RC118 RC119 VSS sky130_fd_pr__res_xhigh_po_0p35 l=0.545
XRC_120 RC119 RC120 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_121 RC120 RC121 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_122 RC121 RC122 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_123 RC122 RC123 VSS sky130_fd_pr__res_xhigh_po_0p35 l=0.545
XRC_124 RC123 RC124 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_125 RC124 RC125 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_126 RC125 RC126 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_127 RC126 RC127 VSS sky130_fd_pr__res_xhigh_po_0p35 l=0.545
XRC_128 RC127 RC128 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_129 RC128 RC129 VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XRC_130 RC129 VSS VSS sky130_fd_pr__res_high_po_1p41 l=15.245
XSC_0 RC126 TRIM0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
XSC_1 RC118 TRIM1 RC126 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XSC_2 RC102 TRIM2 RC118 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XSC_3 RC70 TRIM3 RC102 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XM7_1 VC GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMB1_1 VB VB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB1_2 VB VB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB1_3 VB VB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB1_4 VB VB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB1_5 VB VB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB1_6 VB VB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB1_7 VB VB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB1_8 VB VB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB2_1 VC VC VB VB sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XOPIREF_1 CIREF GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XOPIREF_2 CIREF GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XOPIREF_3 CIREF GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XOPIREF_4 CIREF GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XOCIREF_1 CIREF GC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XOCIREF_2 CIREF GC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XOCIREF_3 CIREF GC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XOCIREF_4 CIREF GC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCASIREF_1 IREF VC CIREF CIREF sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XOPIOUT1_1 CIOUT1 GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XOPIOUT1_2 CIOUT1 GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XOPIOUT1_3 CIOUT1 GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XOPIOUT1_4 CIOUT1 GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XOCIOUT1_1 CIOUT1 GC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XOCIOUT1_2 CIOUT1 GC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XOCIOUT1_3 CIOUT1 GC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XOCIOUT1_4 CIOUT1 GC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCASIOUT1_1 IOUT1 VC CIOUT1 CIOUT1 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XOPIOUT2_1 CIOUT2 GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XOPIOUT2_2 CIOUT2 GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XOPIOUT2_3 CIOUT2 GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XOPIOUT2_4 CIOUT2 GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XOCIOUT2_1 CIOUT2 GC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XOCIOUT2_2 CIOUT2 GC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XOCIOUT2_3 CIOUT2 GC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XOCIOUT2_4 CIOUT2 GC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCASIOUT2_1 IOUT2 VC CIOUT2 CIOUT2 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPUP1_1 PULLP1 GN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPUP2_1 PULLP2 GN PULLP1 PULLP1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPUP3_1 SENSEP GN PULLP2 PULLP2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDP_1 SENSEP GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSUP_1 GP SENSEP SUVSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPUC1_1 PULLC1 Y VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPUC2_1 PULLC2 Y PULLC1 PULLC1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPUC3_1 SENSEC Y PULLC2 PULLC2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDC_1 SENSEC Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSUC_1 GC SENSEC SUVSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCFP_1 GP VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCFP_2 GP VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCFC_1 GC VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCFC_2 GC VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCFV_1 VC VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCSP_1 SENSEP VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSC_1 SENSEC VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends ref
