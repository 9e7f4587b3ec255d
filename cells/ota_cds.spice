* Double-sampling amplifier

.subckt ota_cds inp inn out vbp vbpc vdd vss

* Input pair
XM1 fold1 inn tail tail sky130_fd_pr__pfet_01v8 W=400 L=0.5 nf=20 ad=56 as=62 pd=411.2 ps=451.8  $ weak inversion at 14 uA, half the landed gate area for less input capacitance
XM2 fold2 inp tail tail sky130_fd_pr__pfet_01v8 W=400 L=0.5 nf=20 ad=56 as=62 pd=411.2 ps=451.8  $ its offset is stored on Cfb

* Tail
XM3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=224 L=0.7 nf=8 ad=31.36 as=36.96 pd=227.92 ps=271.24  $ 28 uA, L = 0.7 tracks the L = 0.5 reference within 4% over the corners

* Sink replica
* The sinks are resistors, so their current is the fold voltage over R. The replica runs
* 3.5 uA through a cascode at the main cascodes' density into 9.6 times a sink's resistance,
* which puts the fold nodes where each sink carries 35 uA at every resistor corner.
XM14 ncasc vbp vdd vdd sky130_fd_pr__pfet_01v8 W=28 L=0.7 nf=2 ad=3.92 as=7.84 pd=29.12 ps=58.24  $ 3.5 uA, an eighth of the tail
XM16 ncasc ncasc nref vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.4 as=2.9 pd=11.4 ps=22.8  $ 0.35 uA/um, as the main cascodes
XR4 nref vss vss sky130_fd_pr__res_high_po W=1.41 L=206  $ 9.6 times a sink, the narrow replica cascode needs a little less
XCNCASC vss ncasc vss vss sky130_fd_pr__nfet_01v8 W=24 L=10 nf=2 m=2 ad=3.48 as=3.48 pd=26 ps=26  $ 4 pF keeps the cascode gate quiet

* Folding sinks
XR1A fold1 vss vss sky130_fd_pr__res_high_po W=5.73 L=87.5  $ 35 uA, 1.25 times the tail at slow, under 0.20 V, 500 um2
XR1B fold2 vss vss sky130_fd_pr__res_high_po W=5.73 L=87.5  $ 4kT I/V is a quarter of a sink transistor's noise

* Cascodes
XM6 mirror ncasc fold1 vss sky130_fd_pr__nfet_01v8 W=64 L=0.5 nf=8 ad=8.96 as=11.36 pd=66.24 ps=82.84  $ 22 uA at 0.35 uA/um, wide to keep the folding pole high
XM7 first ncasc fold2 vss sky130_fd_pr__nfet_01v8 W=64 L=0.5 nf=8 ad=8.96 as=11.36 pd=66.24 ps=82.84  $ 22 uA
XM8 mirror vbpc top1 vdd sky130_fd_pr__pfet_01v8 W=48 L=0.5 nf=4 ad=6.72 as=10.32 pd=49.12 ps=73.72  $ 22 uA
XM9 first vbpc top2 vdd sky130_fd_pr__pfet_01v8 W=48 L=0.5 nf=4 ad=6.72 as=10.32 pd=49.12 ps=73.72  $ 22 uA

* Degenerated mirror load
* The resistors set the loads' noise, a quarter of a bare load's, and the short
* devices keep the mirror pole where the landed load had it.
XR5A vdd deg1 vss sky130_fd_pr__res_high_po W=2 L=27.3  $ 4.4k, 0.10 V at 22 uA leaves the load its margin at fast
XR5B vdd deg2 vss sky130_fd_pr__res_high_po W=2 L=27.3  $ matched to XR5A, mismatch stored with the offset
XM10 top1 mirror deg1 vdd sky130_fd_pr__pfet_01v8 W=36 L=0.5 nf=4 ad=5.04 as=7.74 pd=37.76 ps=56.64  $ gm near 2/R, wide for its VSD margin
XM11 top2 mirror deg2 vdd sky130_fd_pr__pfet_01v8 W=36 L=0.5 nf=4 ad=5.04 as=7.74 pd=37.76 ps=56.64  $ its mismatch is stored with the offset

* Output stage
XM12 out first vss vss sky130_fd_pr__nfet_01v8 W=52 L=0.5 nf=4 ad=7.28 as=11.18 pd=53.12 ps=79.72  $ 51 uA near weak inversion
XM13 out vbp vdd vdd sky130_fd_pr__pfet_01v8 W=180 L=0.5 nf=10 ad=25.2 as=30.6 pd=182.8 ps=219.4  $ 51 uA, output pole for the auto-zero margin

* Miller compensation
XR2 first zero vss sky130_fd_pr__res_high_po W=0.69 L=6.5  $ 3.6k, zero in the left half plane above the auto-zero crossover
XC1 zero out sky130_fd_pr__cap_mim_m3_1 W=33.06 L=33.06  $ 2.2 pF, with the smaller pair it tracks faster at the same margin

.ends ota_cds
