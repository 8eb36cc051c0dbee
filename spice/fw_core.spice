* Bandgap core and input pair, typed out by gen_fw_core.py
.subckt fw_core vtop vtrim d1 d2 tail vss

* PNP array
xq1 vss vss qa sky130_fd_pr__pnp_05v5_W3p40L3p40 ; unit emitter at the array centre
xq2_1 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40 ; one of eight, ratio 1:8
xq2_2 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40 ; one of eight, ratio 1:8
xq2_3 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40 ; one of eight, ratio 1:8
xq2_4 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40 ; one of eight, ratio 1:8
xq2_5 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40 ; one of eight, ratio 1:8
xq2_6 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40 ; one of eight, ratio 1:8
xq2_7 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40 ; one of eight, ratio 1:8
xq2_8 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40 ; one of eight, ratio 1:8
xqd_1 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40 ; dummy ring
xqd_2 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40 ; dummy ring
xqd_3 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40 ; dummy ring
xqd_4 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40 ; dummy ring
xqd_5 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40 ; dummy ring
xqd_6 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40 ; dummy ring
xqd_7 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40 ; dummy ring
xqd_8 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40 ; dummy ring
xqd_9 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40 ; dummy ring
xqd_10 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40 ; dummy ring
xqd_11 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40 ; dummy ring
xqd_12 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40 ; dummy ring
xqd_13 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40 ; dummy ring
xqd_14 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40 ; dummy ring
xqd_15 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40 ; dummy ring
xqd_16 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40 ; dummy ring

* leg A upper R2
xr2a_1 vtop a1 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xr2a_2 a1 a2 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xr2a_3 a2 a3 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xr2a_4 a3 a4 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xr2a_5 a4 a5 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xr2a_6 a5 a6 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xr2a_7 a6 a7 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xr2a_8 a7 a8 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xr2a_9 a8 a9 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xr2a_10 a9 a10 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xr2a_11 a10 a11 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xr2a_12 a11 a12 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xr2a_13 a12 a13 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xr2a_14 a13 a14 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xr2a_15 a14 a15 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xr2a_16 a15 a16 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xr2a_17 a16 am vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xr2a_p1 am sa vss sky130_fd_pr__res_high_po_1p41 l=45 ; half unit, two in parallel
xr2a_p2 am sa vss sky130_fd_pr__res_high_po_1p41 l=45 ; half unit, two in parallel

* leg A sense tap
xta_1a sa ta1 vss sky130_fd_pr__res_high_po_1p41 l=45 ; tap, 4 series by 2 parallel
xta_1b sa ta1 vss sky130_fd_pr__res_high_po_1p41 l=45 ; tap, 4 series by 2 parallel
xta_2a ta1 ta2 vss sky130_fd_pr__res_high_po_1p41 l=45 ; tap, 4 series by 2 parallel
xta_2b ta1 ta2 vss sky130_fd_pr__res_high_po_1p41 l=45 ; tap, 4 series by 2 parallel
xta_3a ta2 ta3 vss sky130_fd_pr__res_high_po_1p41 l=45 ; tap, 4 series by 2 parallel
xta_3b ta2 ta3 vss sky130_fd_pr__res_high_po_1p41 l=45 ; tap, 4 series by 2 parallel
xta_4a ta3 qa vss sky130_fd_pr__res_high_po_1p41 l=45 ; tap, 4 series by 2 parallel
xta_4b ta3 qa vss sky130_fd_pr__res_high_po_1p41 l=45 ; tap, 4 series by 2 parallel

* leg B upper R2
xr2b_1 vtop b1 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xr2b_2 b1 b2 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xr2b_3 b2 b3 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xr2b_4 b3 b4 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xr2b_5 b4 b5 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xr2b_6 b5 b6 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xr2b_7 b6 b7 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xr2b_8 b7 b8 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xr2b_9 b8 b9 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xr2b_10 b9 b10 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xr2b_11 b10 b11 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xr2b_12 b11 b12 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xr2b_13 b12 b13 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xr2b_14 b13 b14 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xr2b_15 b14 b15 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xr2b_16 b15 b16 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xr2b_17 b16 bm vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xr2b_p1 bm sb vss sky130_fd_pr__res_high_po_1p41 l=45 ; half unit, two in parallel
xr2b_p2 bm sb vss sky130_fd_pr__res_high_po_1p41 l=45 ; half unit, two in parallel

* leg B sense tap
xtb_1a sb tb1 vss sky130_fd_pr__res_high_po_1p41 l=45 ; tap, 4 series by 2 parallel
xtb_1b sb tb1 vss sky130_fd_pr__res_high_po_1p41 l=45 ; tap, 4 series by 2 parallel
xtb_2a tb1 tb2 vss sky130_fd_pr__res_high_po_1p41 l=45 ; tap, 4 series by 2 parallel
xtb_2b tb1 tb2 vss sky130_fd_pr__res_high_po_1p41 l=45 ; tap, 4 series by 2 parallel
xtb_3a tb2 tb3 vss sky130_fd_pr__res_high_po_1p41 l=45 ; tap, 4 series by 2 parallel
xtb_3b tb2 tb3 vss sky130_fd_pr__res_high_po_1p41 l=45 ; tap, 4 series by 2 parallel
xtb_4a tb3 rb vss sky130_fd_pr__res_high_po_1p41 l=45 ; tap, 4 series by 2 parallel
xtb_4b tb3 rb vss sky130_fd_pr__res_high_po_1p41 l=45 ; tap, 4 series by 2 parallel

* R1
xr1_1 rb r1m1 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment, VT ln 8 across two
xr1_2 r1m1 qb vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment, VT ln 8 across two

* output divider
xrd_top_1 vtop dt1 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment, spanned by the trim string
xrd_top_2 dt1 vtrim vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment, spanned by the trim string
xrd_1 vtrim dv1 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xrd_2 dv1 dv2 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xrd_3 dv2 dv3 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xrd_4 dv3 dv4 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xrd_5 dv4 dv5 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xrd_6 dv5 dv6 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xrd_7 dv6 dv7 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xrd_8 dv7 dv8 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xrd_9 dv8 dv9 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xrd_10 dv9 dv10 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xrd_11 dv10 dv11 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xrd_12 dv11 dv12 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xrd_13 dv12 dv13 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xrd_14 dv13 dv14 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xrd_15 dv14 dv15 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xrd_16 dv15 dv16 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xrd_17 dv16 dv17 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xrd_18 dv17 dv18 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xrd_19 dv18 dv19 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xrd_20 dv19 dv20 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xrd_21 dv20 dv21 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xrd_22 dv21 dv22 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xrd_23 dv22 dv23 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xrd_24 dv23 dv24 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xrd_25 dv24 dv25 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xrd_26 dv25 dv26 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xrd_27 dv26 dv27 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xrd_28 dv27 dv28 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xrd_29 dv28 dv29 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xrd_30 dv29 dv30 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xrd_31 dv30 dv31 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xrd_32 dv31 dv32 vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment
xrd_33 dv32 vss vss sky130_fd_pr__res_high_po_1p41 l=45 ; unit segment

* resistor end dummies
xrdum_1 vss vss vss sky130_fd_pr__res_high_po_1p41 l=45 ; shorted dummy
xrdum_2 vss vss vss sky130_fd_pr__res_high_po_1p41 l=45 ; shorted dummy
xrdum_3 vss vss vss sky130_fd_pr__res_high_po_1p41 l=45 ; shorted dummy
xrdum_4 vss vss vss sky130_fd_pr__res_high_po_1p41 l=45 ; shorted dummy

* input pair, ABBA over BAAB
xmpd_1l tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=5 ad=17.40 as=17.40 pd=120.58 ps=120.58 ; dummy
xmpa_1 d1 sa tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=5 ad=17.40 as=17.40 pd=120.58 ps=120.58 ; gm/ID 26.2 at 0.486 uA a finger, WL 1200 a side for offset
xmpb_1 d2 sb tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=5 ad=17.40 as=17.40 pd=120.58 ps=120.58 ; gm/ID 26.2 at 0.486 uA a finger, WL 1200 a side for offset
xmpb_2 d2 sb tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=5 ad=17.40 as=17.40 pd=120.58 ps=120.58 ; gm/ID 26.2 at 0.486 uA a finger, WL 1200 a side for offset
xmpa_2 d1 sa tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=5 ad=17.40 as=17.40 pd=120.58 ps=120.58 ; gm/ID 26.2 at 0.486 uA a finger, WL 1200 a side for offset
xmpd_1r tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=5 ad=17.40 as=17.40 pd=120.58 ps=120.58 ; dummy
xmpd_2l tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=5 ad=17.40 as=17.40 pd=120.58 ps=120.58 ; dummy
xmpb_3 d2 sb tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=5 ad=17.40 as=17.40 pd=120.58 ps=120.58 ; gm/ID 26.2 at 0.486 uA a finger, WL 1200 a side for offset
xmpa_3 d1 sa tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=5 ad=17.40 as=17.40 pd=120.58 ps=120.58 ; gm/ID 26.2 at 0.486 uA a finger, WL 1200 a side for offset
xmpa_4 d1 sa tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=5 ad=17.40 as=17.40 pd=120.58 ps=120.58 ; gm/ID 26.2 at 0.486 uA a finger, WL 1200 a side for offset
xmpb_4 d2 sb tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=5 ad=17.40 as=17.40 pd=120.58 ps=120.58 ; gm/ID 26.2 at 0.486 uA a finger, WL 1200 a side for offset
xmpd_2r tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=5 ad=17.40 as=17.40 pd=120.58 ps=120.58 ; dummy

.ends fw_core
