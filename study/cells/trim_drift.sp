* trim_drift: drawn share of the trim's segment and partner candidates at a corner
* ============================================================================
* trim_drift.sp          Segment against N1, partners against P_IN
* ============================================================================
*
* Each share is the device's current over its drawn W/L share of its reference:
* the segment and two longer segments against N1 (two 10/1.5 um fingers of
* nfet_01v8_lvt at 65 uA), the partner candidates against P_IN (four 25/1 um
* fingers of pfet_01v8 at 65 uA). The drift of a share from tt to ss or ff is
* what moves the DC current at OUT over the codes. Drains sit at 0.4 V (segments,
* as under their cascode) and at VDD/2 (partners, as on OUT).

vdd vdd 0 {vdd}

* N1 and the segments
in1 vdd g 65u
xn1a g g 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1.5
xn1b g g 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1.5
vs1 s1 0 0.4
xs1 s1 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1.5
vs2 s2 0 0.4
xs2 s2 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=2.25
vs3 s3 0 0.4
xs3 s3 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=3.5 l=2.63

* P_IN and the partners
ipb pb 0 65u
xpina pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=1
xpinb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=1
xpinc pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=1
xpind pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=1
vp1 p1 0 {vdd/2}
xp1 p1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=8.3 l=1
vp2 p2 0 {vdd/2}
xp2 p2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=11.2 l=1.2
vp3 p3 0 {vdd/2}
xp3 p3 pb vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=1.3
vp4 p4 0 {vdd/2}
xp4 p4 pb vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1.4
vp5 p5 0 {vdd/2}
xp5 p5 pb vdd vdd sky130_fd_pr__pfet_01v8 w=15.4 l=1.5

.control
op
* shares: current over 65 uA times the reference's W/L over the device's
let seg_w2_l1p5     = -i(vs1) / 65u * (20 / 1.5) / (2 / 1.5)
let seg_w3_l2p25    = -i(vs2) / 65u * (20 / 1.5) / (3 / 2.25)
let seg_w3p5_l2p63  = -i(vs3) / 65u * (20 / 1.5) / (3.5 / 2.63)
let par_w8p3_l1     = i(vp1) / 65u * 100 / 8.3
let par_w11p2_l1p2  = i(vp2) / 65u * 100 / (11.2 / 1.2)
let par_w12p6_l1p3  = i(vp3) / 65u * 100 / (12.6 / 1.3)
let par_w14_l1p4    = i(vp4) / 65u * 100 / (14 / 1.4)
let par_w15p4_l1p5  = i(vp5) / 65u * 100 / (15.4 / 1.5)
echo "seg_w2_l1p5 = $&seg_w2_l1p5"
echo "seg_w3_l2p25 = $&seg_w3_l2p25"
echo "seg_w3p5_l2p63 = $&seg_w3p5_l2p63"
echo "par_w8p3_l1 = $&par_w8p3_l1"
echo "par_w11p2_l1p2 = $&par_w11p2_l1p2"
echo "par_w12p6_l1p3 = $&par_w12p6_l1p3"
echo "par_w14_l1p4 = $&par_w14_l1p4"
echo "par_w15p4_l1p5 = $&par_w15p4_l1p5"
.endc
.end
