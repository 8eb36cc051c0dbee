* Trim string and tap selector, typed out by gen_fw_trim.py
.subckt fw_trim vdd vss enb vtop vtrim trim5 trim4 trim3 trim2 trim1 trim0 vsel

* string, 64 units across the divider's top two
xstring_1 tap1 vtrim vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_2 tap2 tap1 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_3 tap3 tap2 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_4 tap4 tap3 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_5 tap5 tap4 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_6 tap6 tap5 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_7 tap7 tap6 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_8 tap8 tap7 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_9 tap9 tap8 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_10 tap10 tap9 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_11 tap11 tap10 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_12 tap12 tap11 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_13 tap13 tap12 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_14 tap14 tap13 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_15 tap15 tap14 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_16 tap16 tap15 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_17 tap17 tap16 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_18 tap18 tap17 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_19 tap19 tap18 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_20 tap20 tap19 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_21 tap21 tap20 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_22 tap22 tap21 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_23 tap23 tap22 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_24 tap24 tap23 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_25 tap25 tap24 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_26 tap26 tap25 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_27 tap27 tap26 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_28 tap28 tap27 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_29 tap29 tap28 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_30 tap30 tap29 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_31 tap31 tap30 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_32 tap32 tap31 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_33 tap33 tap32 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_34 tap34 tap33 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_35 tap35 tap34 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_36 tap36 tap35 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_37 tap37 tap36 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_38 tap38 tap37 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_39 tap39 tap38 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_40 tap40 tap39 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_41 tap41 tap40 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_42 tap42 tap41 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_43 tap43 tap42 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_44 tap44 tap43 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_45 tap45 tap44 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_46 tap46 tap45 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_47 tap47 tap46 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_48 tap48 tap47 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_49 tap49 tap48 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_50 tap50 tap49 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_51 tap51 tap50 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_52 tap52 tap51 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_53 tap53 tap52 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_54 tap54 tap53 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_55 tap55 tap54 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_56 tap56 tap55 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_57 tap57 tap56 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_58 tap58 tap57 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_59 tap59 tap58 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_60 tap60 tap59 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_61 tap61 tap60 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_62 tap62 tap61 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_63 tap63 tap62 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation
xstring_64 vtop tap63 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment of the divider, same size and orientation

* bit buffers, each pin sees one small gate
xinv0_p bit0_n trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; static level, L 0.5 for low leakage
xinv0_n bit0_n trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; static level, L 0.5 for low leakage
xbuf0_p bit0 bit0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; static level, drives at most 32 switch gates
xbuf0_n bit0 bit0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; static level, drives at most 32 switch gates
xinv1_p bit1_n trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; static level, L 0.5 for low leakage
xinv1_n bit1_n trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; static level, L 0.5 for low leakage
xbuf1_p bit1 bit1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; static level, drives at most 32 switch gates
xbuf1_n bit1 bit1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; static level, drives at most 32 switch gates
xinv2_p bit2_n trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; static level, L 0.5 for low leakage
xinv2_n bit2_n trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; static level, L 0.5 for low leakage
xbuf2_p bit2 bit2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; static level, drives at most 32 switch gates
xbuf2_n bit2 bit2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; static level, drives at most 32 switch gates
xinv3_p bit3_n trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; static level, L 0.5 for low leakage
xinv3_n bit3_n trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; static level, L 0.5 for low leakage
xbuf3_p bit3 bit3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; static level, drives at most 32 switch gates
xbuf3_n bit3 bit3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; static level, drives at most 32 switch gates
xinv4_p bit4_n trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; static level, L 0.5 for low leakage
xinv4_n bit4_n trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; static level, L 0.5 for low leakage
xbuf4_p bit4 bit4_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; static level, drives at most 32 switch gates
xbuf4_n bit4 bit4_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; static level, drives at most 32 switch gates
xinv5_p bit5_n trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; static level, L 0.5 for low leakage
xinv5_n bit5_n trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; static level, L 0.5 for low leakage
xbuf5_p bit5 bit5_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; static level, drives at most 32 switch gates
xbuf5_n bit5 bit5_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; static level, drives at most 32 switch gates

* level 0, trim0 picks the upper input
xswitch0_0 node1_0 bit0 vtrim vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_1 node1_0 bit0_n tap1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_2 node1_1 bit0 tap2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_3 node1_1 bit0_n tap3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_4 node1_2 bit0 tap4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_5 node1_2 bit0_n tap5 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_6 node1_3 bit0 tap6 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_7 node1_3 bit0_n tap7 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_8 node1_4 bit0 tap8 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_9 node1_4 bit0_n tap9 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_10 node1_5 bit0 tap10 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_11 node1_5 bit0_n tap11 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_12 node1_6 bit0 tap12 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_13 node1_6 bit0_n tap13 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_14 node1_7 bit0 tap14 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_15 node1_7 bit0_n tap15 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_16 node1_8 bit0 tap16 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_17 node1_8 bit0_n tap17 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_18 node1_9 bit0 tap18 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_19 node1_9 bit0_n tap19 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_20 node1_10 bit0 tap20 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_21 node1_10 bit0_n tap21 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_22 node1_11 bit0 tap22 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_23 node1_11 bit0_n tap23 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_24 node1_12 bit0 tap24 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_25 node1_12 bit0_n tap25 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_26 node1_13 bit0 tap26 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_27 node1_13 bit0_n tap27 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_28 node1_14 bit0 tap28 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_29 node1_14 bit0_n tap29 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_30 node1_15 bit0 tap30 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_31 node1_15 bit0_n tap31 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_32 node1_16 bit0 tap32 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_33 node1_16 bit0_n tap33 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_34 node1_17 bit0 tap34 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_35 node1_17 bit0_n tap35 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_36 node1_18 bit0 tap36 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_37 node1_18 bit0_n tap37 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_38 node1_19 bit0 tap38 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_39 node1_19 bit0_n tap39 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_40 node1_20 bit0 tap40 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_41 node1_20 bit0_n tap41 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_42 node1_21 bit0 tap42 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_43 node1_21 bit0_n tap43 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_44 node1_22 bit0 tap44 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_45 node1_22 bit0_n tap45 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_46 node1_23 bit0 tap46 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_47 node1_23 bit0_n tap47 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_48 node1_24 bit0 tap48 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_49 node1_24 bit0_n tap49 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_50 node1_25 bit0 tap50 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_51 node1_25 bit0_n tap51 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_52 node1_26 bit0 tap52 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_53 node1_26 bit0_n tap53 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_54 node1_27 bit0 tap54 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_55 node1_27 bit0_n tap55 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_56 node1_28 bit0 tap56 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_57 node1_28 bit0_n tap57 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_58 node1_29 bit0 tap58 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_59 node1_29 bit0_n tap59 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_60 node1_30 bit0 tap60 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_61 node1_30 bit0_n tap61 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_62 node1_31 bit0 tap62 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch0_63 node1_31 bit0_n tap63 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump

* level 1, trim1 picks the upper input
xswitch1_0 node2_0 bit1 node1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch1_1 node2_0 bit1_n node1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch1_2 node2_1 bit1 node1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch1_3 node2_1 bit1_n node1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch1_4 node2_2 bit1 node1_4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch1_5 node2_2 bit1_n node1_5 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch1_6 node2_3 bit1 node1_6 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch1_7 node2_3 bit1_n node1_7 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch1_8 node2_4 bit1 node1_8 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch1_9 node2_4 bit1_n node1_9 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch1_10 node2_5 bit1 node1_10 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch1_11 node2_5 bit1_n node1_11 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch1_12 node2_6 bit1 node1_12 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch1_13 node2_6 bit1_n node1_13 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch1_14 node2_7 bit1 node1_14 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch1_15 node2_7 bit1_n node1_15 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch1_16 node2_8 bit1 node1_16 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch1_17 node2_8 bit1_n node1_17 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch1_18 node2_9 bit1 node1_18 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch1_19 node2_9 bit1_n node1_19 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch1_20 node2_10 bit1 node1_20 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch1_21 node2_10 bit1_n node1_21 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch1_22 node2_11 bit1 node1_22 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch1_23 node2_11 bit1_n node1_23 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch1_24 node2_12 bit1 node1_24 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch1_25 node2_12 bit1_n node1_25 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch1_26 node2_13 bit1 node1_26 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch1_27 node2_13 bit1_n node1_27 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch1_28 node2_14 bit1 node1_28 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch1_29 node2_14 bit1_n node1_29 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch1_30 node2_15 bit1 node1_30 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch1_31 node2_15 bit1_n node1_31 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump

* level 2, trim2 picks the upper input
xswitch2_0 node3_0 bit2 node2_0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch2_1 node3_0 bit2_n node2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch2_2 node3_1 bit2 node2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch2_3 node3_1 bit2_n node2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch2_4 node3_2 bit2 node2_4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch2_5 node3_2 bit2_n node2_5 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch2_6 node3_3 bit2 node2_6 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch2_7 node3_3 bit2_n node2_7 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch2_8 node3_4 bit2 node2_8 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch2_9 node3_4 bit2_n node2_9 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch2_10 node3_5 bit2 node2_10 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch2_11 node3_5 bit2_n node2_11 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch2_12 node3_6 bit2 node2_12 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch2_13 node3_6 bit2_n node2_13 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch2_14 node3_7 bit2 node2_14 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch2_15 node3_7 bit2_n node2_15 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump

* level 3, trim3 picks the upper input
xswitch3_0 node4_0 bit3 node3_0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch3_1 node4_0 bit3_n node3_1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch3_2 node4_1 bit3 node3_2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch3_3 node4_1 bit3_n node3_3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch3_4 node4_2 bit3 node3_4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch3_5 node4_2 bit3_n node3_5 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch3_6 node4_3 bit3 node3_6 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch3_7 node4_3 bit3_n node3_7 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump

* level 4, trim4 picks the upper input
xswitch4_0 node5_0 bit4 node4_0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch4_1 node5_0 bit4_n node4_1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch4_2 node5_1 bit4 node4_2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch4_3 node5_1 bit4_n node4_3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump

* level 5, trim5 picks the upper input
xswitch5_0 vsel bit5 node5_0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump
xswitch5_1 vsel bit5_n node5_1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 9 kOhm at slow, W 1 so that vsel follows vtop up at slow and vref does not jump

* kick capacitor on vsel
xcsel vsel vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13 ; about 0.35 pF, with the tap a 60 ns lag

* power-down clamps on every tree node
xclamp1_0 node1_0 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp1_1 node1_1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp1_2 node1_2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp1_3 node1_3 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp1_4 node1_4 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp1_5 node1_5 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp1_6 node1_6 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp1_7 node1_7 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp1_8 node1_8 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp1_9 node1_9 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp1_10 node1_10 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp1_11 node1_11 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp1_12 node1_12 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp1_13 node1_13 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp1_14 node1_14 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp1_15 node1_15 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp1_16 node1_16 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp1_17 node1_17 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp1_18 node1_18 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp1_19 node1_19 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp1_20 node1_20 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp1_21 node1_21 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp1_22 node1_22 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp1_23 node1_23 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp1_24 node1_24 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp1_25 node1_25 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp1_26 node1_26 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp1_27 node1_27 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp1_28 node1_28 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp1_29 node1_29 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp1_30 node1_30 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp1_31 node1_31 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp2_0 node2_0 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp2_1 node2_1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp2_2 node2_2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp2_3 node2_3 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp2_4 node2_4 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp2_5 node2_5 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp2_6 node2_6 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp2_7 node2_7 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp2_8 node2_8 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp2_9 node2_9 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp2_10 node2_10 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp2_11 node2_11 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp2_12 node2_12 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp2_13 node2_13 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp2_14 node2_14 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp2_15 node2_15 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp3_0 node3_0 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp3_1 node3_1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp3_2 node3_2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp3_3 node3_3 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp3_4 node3_4 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp3_5 node3_5 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp3_6 node3_6 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp3_7 node3_7 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp4_0 node4_0 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp4_1 node4_1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp4_2 node4_2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp4_3 node4_3 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp5_0 node5_0 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp5_1 node5_1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C
xclamp6_0 vsel enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 4 keeps the off leakage near 15 pA at ff, 125 C

* estimated wire loads
cw_tap1 tap1 vss 1f
cw_tap2 tap2 vss 1f
cw_tap3 tap3 vss 1f
cw_tap4 tap4 vss 1f
cw_tap5 tap5 vss 1f
cw_tap6 tap6 vss 1f
cw_tap7 tap7 vss 1f
cw_tap8 tap8 vss 1f
cw_tap9 tap9 vss 1f
cw_tap10 tap10 vss 1f
cw_tap11 tap11 vss 1f
cw_tap12 tap12 vss 1f
cw_tap13 tap13 vss 1f
cw_tap14 tap14 vss 1f
cw_tap15 tap15 vss 1f
cw_tap16 tap16 vss 1f
cw_tap17 tap17 vss 1f
cw_tap18 tap18 vss 1f
cw_tap19 tap19 vss 1f
cw_tap20 tap20 vss 1f
cw_tap21 tap21 vss 1f
cw_tap22 tap22 vss 1f
cw_tap23 tap23 vss 1f
cw_tap24 tap24 vss 1f
cw_tap25 tap25 vss 1f
cw_tap26 tap26 vss 1f
cw_tap27 tap27 vss 1f
cw_tap28 tap28 vss 1f
cw_tap29 tap29 vss 1f
cw_tap30 tap30 vss 1f
cw_tap31 tap31 vss 1f
cw_tap32 tap32 vss 1f
cw_tap33 tap33 vss 1f
cw_tap34 tap34 vss 1f
cw_tap35 tap35 vss 1f
cw_tap36 tap36 vss 1f
cw_tap37 tap37 vss 1f
cw_tap38 tap38 vss 1f
cw_tap39 tap39 vss 1f
cw_tap40 tap40 vss 1f
cw_tap41 tap41 vss 1f
cw_tap42 tap42 vss 1f
cw_tap43 tap43 vss 1f
cw_tap44 tap44 vss 1f
cw_tap45 tap45 vss 1f
cw_tap46 tap46 vss 1f
cw_tap47 tap47 vss 1f
cw_tap48 tap48 vss 1f
cw_tap49 tap49 vss 1f
cw_tap50 tap50 vss 1f
cw_tap51 tap51 vss 1f
cw_tap52 tap52 vss 1f
cw_tap53 tap53 vss 1f
cw_tap54 tap54 vss 1f
cw_tap55 tap55 vss 1f
cw_tap56 tap56 vss 1f
cw_tap57 tap57 vss 1f
cw_tap58 tap58 vss 1f
cw_tap59 tap59 vss 1f
cw_tap60 tap60 vss 1f
cw_tap61 tap61 vss 1f
cw_tap62 tap62 vss 1f
cw_tap63 tap63 vss 1f
cw_node1_0 node1_0 vss 2f
cw_node1_1 node1_1 vss 2f
cw_node1_2 node1_2 vss 2f
cw_node1_3 node1_3 vss 2f
cw_node1_4 node1_4 vss 2f
cw_node1_5 node1_5 vss 2f
cw_node1_6 node1_6 vss 2f
cw_node1_7 node1_7 vss 2f
cw_node1_8 node1_8 vss 2f
cw_node1_9 node1_9 vss 2f
cw_node1_10 node1_10 vss 2f
cw_node1_11 node1_11 vss 2f
cw_node1_12 node1_12 vss 2f
cw_node1_13 node1_13 vss 2f
cw_node1_14 node1_14 vss 2f
cw_node1_15 node1_15 vss 2f
cw_node1_16 node1_16 vss 2f
cw_node1_17 node1_17 vss 2f
cw_node1_18 node1_18 vss 2f
cw_node1_19 node1_19 vss 2f
cw_node1_20 node1_20 vss 2f
cw_node1_21 node1_21 vss 2f
cw_node1_22 node1_22 vss 2f
cw_node1_23 node1_23 vss 2f
cw_node1_24 node1_24 vss 2f
cw_node1_25 node1_25 vss 2f
cw_node1_26 node1_26 vss 2f
cw_node1_27 node1_27 vss 2f
cw_node1_28 node1_28 vss 2f
cw_node1_29 node1_29 vss 2f
cw_node1_30 node1_30 vss 2f
cw_node1_31 node1_31 vss 2f
cw_node2_0 node2_0 vss 2f
cw_node2_1 node2_1 vss 2f
cw_node2_2 node2_2 vss 2f
cw_node2_3 node2_3 vss 2f
cw_node2_4 node2_4 vss 2f
cw_node2_5 node2_5 vss 2f
cw_node2_6 node2_6 vss 2f
cw_node2_7 node2_7 vss 2f
cw_node2_8 node2_8 vss 2f
cw_node2_9 node2_9 vss 2f
cw_node2_10 node2_10 vss 2f
cw_node2_11 node2_11 vss 2f
cw_node2_12 node2_12 vss 2f
cw_node2_13 node2_13 vss 2f
cw_node2_14 node2_14 vss 2f
cw_node2_15 node2_15 vss 2f
cw_node3_0 node3_0 vss 2f
cw_node3_1 node3_1 vss 2f
cw_node3_2 node3_2 vss 2f
cw_node3_3 node3_3 vss 2f
cw_node3_4 node3_4 vss 2f
cw_node3_5 node3_5 vss 2f
cw_node3_6 node3_6 vss 2f
cw_node3_7 node3_7 vss 2f
cw_node4_0 node4_0 vss 2f
cw_node4_1 node4_1 vss 2f
cw_node4_2 node4_2 vss 2f
cw_node4_3 node4_3 vss 2f
cw_node5_0 node5_0 vss 2f
cw_node5_1 node5_1 vss 2f
cw_vsel_tree vsel vss 2f
cw_bit0 bit0 vss 10f
cw_bit0_n bit0_n vss 10f
cw_bit1 bit1 vss 5f
cw_bit1_n bit1_n vss 5f
cw_bit2 bit2 vss 2f
cw_bit2_n bit2_n vss 2f
cw_bit3 bit3 vss 2f
cw_bit3_n bit3_n vss 2f
cw_bit4 bit4 vss 2f
cw_bit4_n bit4_n vss 2f
cw_bit5 bit5 vss 2f
cw_bit5_n bit5_n vss 2f

.ends fw_trim
