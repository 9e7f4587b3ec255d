* Integrator amplifier

.subckt ota_int inp inn out vbp vbpc vdd vss

* Input pair
XM1 fold1 inn tail tail sky130_fd_pr__pfet_01v8 W=400 L=0.5 nf=20 ad=56 as=62 pd=405.6 ps=446.2  $ weak inversion, VSG near 1.05 V at slow leaves the tail its margin
XM2 fold2 inp tail tail sky130_fd_pr__pfet_01v8 W=400 L=0.5 nf=20 ad=56 as=62 pd=405.6 ps=446.2  $ its offset reaches OUT only through the settling remainder
XM3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=160 L=0.5 nf=8 ad=22.4 as=27.2 pd=164.48 ps=199.68  $ 40 uA, eight bias references

* Sink reference
XM14 ncasc vbp vdd vdd sky130_fd_pr__pfet_01v8 W=48 L=0.5 nf=2 ad=6.72 as=13.92 pd=48.56 ps=97.16  $ 12.6 uA for the sink reference
XR3 ncasc nsink vss sky130_fd_pr__res_high_po W=0.69 L=44  $ sets the cascode gate above the sink gate
XM16 nsink ncasc nref vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ cascode replica
XM15 nref nsink dref vss sky130_fd_pr__nfet_01v8 W=12 L=1 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16  $ a fifth of a sink, matched length
XR4 dref vss vss sky130_fd_pr__res_high_po W=0.69 L=21  $ five times the sink degeneration
XCNSINK vss nsink vss vss sky130_fd_pr__nfet_01v8 W=24 L=10 nf=2 m=4 ad=3.48 as=3.48 pd=26 ps=26  $ 8 pF, inverted at every corner
XCNCASC vss ncasc vss vss sky130_fd_pr__nfet_01v8 W=24 L=10 nf=2 m=2 ad=3.48 as=3.48 pd=26 ps=26  $ 4 pF

* Folding sinks
XM4 fold1 nsink deg1 vss sky130_fd_pr__nfet_01v8 W=60 L=1 nf=6 ad=8.4 as=11.4 pd=61.68 ps=82.28  $ 55 uA, 1.36 times the tail
XM5 fold2 nsink deg2 vss sky130_fd_pr__nfet_01v8 W=60 L=1 nf=6 ad=8.4 as=11.4 pd=61.68 ps=82.28  $ 55 uA
XR1A deg1 vss vss sky130_fd_pr__res_high_po W=0.69 L=4.2  $ 2.5 kohm, 0.14 V of degeneration cuts the sink noise
XR1B deg2 vss vss sky130_fd_pr__res_high_po W=0.69 L=4.2  $ 2.5 kohm

* Cascodes
XM6 mirror ncasc fold1 vss sky130_fd_pr__nfet_01v8 W=24 L=0.5 nf=4 ad=3.36 as=5.16 pd=25.12 ps=37.72  $ 35 uA
XM7 first ncasc fold2 vss sky130_fd_pr__nfet_01v8 W=24 L=0.5 nf=4 ad=3.36 as=5.16 pd=25.12 ps=37.72  $ 35 uA
XM8 mirror vbpc top1 vdd sky130_fd_pr__pfet_01v8 W=48 L=0.5 nf=4 ad=6.72 as=10.32 pd=50.24 ps=75.44  $ 35 uA, bias cascode density
XM9 first vbpc top2 vdd sky130_fd_pr__pfet_01v8 W=48 L=0.5 nf=4 ad=6.72 as=10.32 pd=50.24 ps=75.44  $ 35 uA

* Wide-swing mirror load
XM10 top1 mirror vdd vdd sky130_fd_pr__pfet_01v8 W=126 L=1.5 nf=9 ad=17.64 as=21.64 pd=130.92 ps=150.92  $ 0.27 uA/um
XM11 top2 mirror vdd vdd sky130_fd_pr__pfet_01v8 W=126 L=1.5 nf=9 ad=17.64 as=21.64 pd=130.92 ps=150.92  $ 0.27 uA/um

* Output stage
XM12 out first vss vss sky130_fd_pr__nfet_01v8 W=80 L=0.5 nf=8 ad=11.2 as=14.2 pd=82.24 ps=102.84  $ 90 uA near weak inversion, VDSAT under 0.09 V for the 0.15 V floor
XM13 out vbp vdd vdd sky130_fd_pr__pfet_01v8 W=320 L=0.5 nf=16 ad=44.8 as=50.4 pd=325.6 ps=366.4  $ 90 uA, slews the reset steps faster than the first stage

* Miller compensation
XR2 first zero vss sky130_fd_pr__res_high_po W=0.69 L=8  $ 4.3k puts the zero in the left half plane
XC1 zero out sky130_fd_pr__cap_mim_m3_1 W=34.6 L=34.6  $ 2.4 pF

* Bias line filter
* The output stage's drain swings 1.1 V through the reset and pedestal steps and kicks vbp
* through its gate-drain capacitance. The shared line then recovers for several cycles and
* moves the tail and output currents at sample 1, so the local capacitor holds it.
XCVBP vbp vdd vbp vss sky130_fd_pr__nfet_01v8 W=48 L=10 nf=4 m=8 ad=6.96 as=6.96 pd=50.9 ps=50.9  $ 32 pF, gate on VDD keeps the channel inverted

.ends ota_int
