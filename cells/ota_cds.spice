* Double-sampling amplifier

.subckt ota_cds inp inn out vbn vbnc vbp vbpc vdd vss

* Input pair
XM1 fold1 inn tail tail sky130_fd_pr__pfet_01v8 W=800 L=0.75 nf=40 ad=112 as=118 pd=811.2 ps=851.8  $ 0.012 uA/sq, VSG near 1.03 V at slow leaves the tail 0.12 V of margin
XM2 fold2 inp tail tail sky130_fd_pr__pfet_01v8 W=800 L=0.75 nf=40 ad=112 as=118 pd=811.2 ps=851.8  $ 600 um2 for a 0.34 mV share of the offset

* Tail
* The tail is drawn at L = 0.7 against the L = 0.5 bias reference. Its copy then
* stays within 4% over the corners, where an L = 0.5 tail falls 10% at slow and
* pushes the sink ratio out of its window.
XM3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=200 L=0.7 nf=10 ad=28 as=34 pd=202.8 ps=243.4  $ 25 uA, five times the bias reference

* Folding sinks
XM4 fold1 vbn vss vss sky130_fd_pr__nfet_01v8 W=111 L=8 nf=6 ad=15.54 as=21.09 pd=112.68 ps=150.28  $ 33 uA, 1.32 to 1.35 times the tail
XM5 fold2 vbn vss vss sky130_fd_pr__nfet_01v8 W=111 L=8 nf=6 ad=15.54 as=21.09 pd=112.68 ps=150.28  $ 33 uA, long for matching

* Cascodes
XM6 mirror vbnc fold1 vss sky130_fd_pr__nfet_01v8 W=64 L=0.5 nf=8 ad=8.96 as=11.36 pd=66.24 ps=82.84  $ 20 uA at 0.16 uA/sq, wide to keep the folding pole high
XM7 first vbnc fold2 vss sky130_fd_pr__nfet_01v8 W=64 L=0.5 nf=8 ad=8.96 as=11.36 pd=66.24 ps=82.84  $ 20 uA
XM8 mirror vbpc top1 vdd sky130_fd_pr__pfet_01v8 W=48 L=0.5 nf=4 ad=6.72 as=10.32 pd=49.12 ps=73.72  $ 20 uA at 0.21 uA/sq
XM9 first vbpc top2 vdd sky130_fd_pr__pfet_01v8 W=48 L=0.5 nf=4 ad=6.72 as=10.32 pd=49.12 ps=73.72  $ 20 uA

* Wide-swing mirror load
XM10 top1 mirror vdd vdd sky130_fd_pr__pfet_01v8 W=88 L=2.4 nf=8 ad=12.32 as=15.4 pd=90.24 ps=112.8  $ 0.56 uA/sq, 211 um2 so its mismatch stays inside the offset share
XM11 top2 mirror vdd vdd sky130_fd_pr__pfet_01v8 W=88 L=2.4 nf=8 ad=12.32 as=15.4 pd=90.24 ps=112.8  $ the same density as a shorter load, so XM6 keeps its margin at slow

* Output stage
XM12 out first vss vss sky130_fd_pr__nfet_01v8 W=52 L=0.5 nf=4 ad=7.28 as=11.18 pd=53.12 ps=79.72  $ 51 uA near weak inversion
XM13 out vbp vdd vdd sky130_fd_pr__pfet_01v8 W=180 L=0.5 nf=10 ad=25.2 as=30.6 pd=182.8 ps=219.4  $ 51 uA, output pole for the auto-zero margin

* Miller compensation
XR1 first zero vss sky130_fd_pr__res_high_po W=0.69 L=6.5  $ 3.6k, zero in the left half plane above the auto-zero crossover
XC1 zero out sky130_fd_pr__cap_mim_m3_1 W=41.7 L=41.7  $ 3.5 pF, the auto-zero margin at fast with the larger mirror load

.ends ota_cds
