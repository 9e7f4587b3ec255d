* Noise groups, integrator as extracted

.subckt bias ibias vbp vbpc vdd vss
XB1 vbp ibias vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5
XB2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=5 L=1
XRB vbpc vss vss sky130_fd_pr__res_high_po W=0.69 L=20
.ends bias

.subckt ota_int inp inn out vbp vbpc vdd vss
XM1 fold1 inn tail tail sky130_fd_pr__pfet_01v8 W=400 L=0.5
XM2 fold2 inp tail tail sky130_fd_pr__pfet_01v8 W=400 L=0.5
XM3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=160 L=0.5
XM14 ncasc vbp vdd vdd sky130_fd_pr__pfet_01v8 W=48 L=0.5
XR3 ncasc nsink vss sky130_fd_pr__res_high_po W=0.69 L=44
XM16 nsink ncasc nref vss sky130_fd_pr__nfet_01v8 W=8 L=0.5
XM15 nref nsink dref vss sky130_fd_pr__nfet_01v8 W=12 L=1
XR4 dref vss vss sky130_fd_pr__res_high_po W=0.69 L=21
XCNSINK vss nsink vss vss sky130_fd_pr__nfet_01v8 W=24 L=10
XM4 fold1 nsink deg1 vss sky130_fd_pr__nfet_01v8 W=60 L=1
XM5 fold2 nsink deg2 vss sky130_fd_pr__nfet_01v8 W=60 L=1
XR1A deg1 vss vss sky130_fd_pr__res_high_po W=0.69 L=4.2
XR1B deg2 vss vss sky130_fd_pr__res_high_po W=0.69 L=4.2
XM6 mirror ncasc fold1 vss sky130_fd_pr__nfet_01v8 W=24 L=0.5
XM7 first ncasc fold2 vss sky130_fd_pr__nfet_01v8 W=24 L=0.5
XM8 mirror vbpc top1 vdd sky130_fd_pr__pfet_01v8 W=48 L=0.5
XM9 first vbpc top2 vdd sky130_fd_pr__pfet_01v8 W=48 L=0.5
XM10 top1 mirror vdd vdd sky130_fd_pr__pfet_01v8 W=126 L=1.5
XM11 top2 mirror vdd vdd sky130_fd_pr__pfet_01v8 W=126 L=1.5
XM12 out first vss vss sky130_fd_pr__nfet_01v8 W=80 L=0.5
XM13 out vbp vdd vdd sky130_fd_pr__pfet_01v8 W=320 L=0.5
XR2 first zero vss sky130_fd_pr__res_high_po W=0.69 L=8
XC1 zero out sky130_fd_pr__cap_mim_m3_1 W=34.6 L=34.6
XCVBP vbp vdd vbp vss sky130_fd_pr__nfet_01v8 W=48 L=10
.ends ota_int

* resistor sinks and a replica branch for the cascode gate
.subckt ota_cds inp inn out vbp vbpc vdd vss
XM1 fold1 inn tail tail sky130_fd_pr__pfet_01v8 W=800 L=0.75
XM2 fold2 inp tail tail sky130_fd_pr__pfet_01v8 W=800 L=0.75
XM3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=224 L=0.7
XM14 ncasc vbp vdd vdd sky130_fd_pr__pfet_01v8 W=56 L=0.7
XM16 ncasc ncasc nref vss sky130_fd_pr__nfet_01v8 W=20 L=0.5
XR4 nref vss vss sky130_fd_pr__res_high_po W=1.41 L=111
XCNCASC vss ncasc vss vss sky130_fd_pr__nfet_01v8 W=24 L=10
XR1A fold1 vss vss sky130_fd_pr__res_high_po W=5.73 L=87.5
XR1B fold2 vss vss sky130_fd_pr__res_high_po W=5.73 L=87.5
XM6 mirror ncasc fold1 vss sky130_fd_pr__nfet_01v8 W=64 L=0.5
XM7 first ncasc fold2 vss sky130_fd_pr__nfet_01v8 W=64 L=0.5
XM8 mirror vbpc top1 vdd sky130_fd_pr__pfet_01v8 W=48 L=0.5
XM9 first vbpc top2 vdd sky130_fd_pr__pfet_01v8 W=48 L=0.5
XM10 top1 mirror vdd vdd sky130_fd_pr__pfet_01v8 W=44 L=1.2
XM11 top2 mirror vdd vdd sky130_fd_pr__pfet_01v8 W=44 L=1.2
XM12 out first vss vss sky130_fd_pr__nfet_01v8 W=52 L=0.5
XM13 out vbp vdd vdd sky130_fd_pr__pfet_01v8 W=180 L=0.5
XR2 first zero vss sky130_fd_pr__res_high_po W=0.69 L=6.5
XC1 zero out sky130_fd_pr__cap_mim_m3_1 W=35.94 L=35.94
.ends ota_cds

.subckt integrator in vref out_int sum suma int_in vbp vbpc vdd vss
X0 xamp_fold1 suma xamp_tail xamp_tail sky130_fd_pr__pfet_01v8 w=400 l=0.5
X1 xamp_fold1 suma xamp_tail xamp_tail sky130_fd_pr__pfet_01v8 w=400 l=0.5
X2 xamp_fold2 vref xamp_tail xamp_tail sky130_fd_pr__pfet_01v8 w=400 l=0.5
X3 xamp_tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5
X4 vdd vbp xamp_ncasc vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5
X5 xamp_ncasc xamp_nsink vss sky130_fd_pr__res_high_po w=0.69 l=44
X6 xamp_nsink xamp_ncasc xamp_nref vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
X7 xamp_dref xamp_nsink xamp_nref vss sky130_fd_pr__nfet_01v8 w=12 l=1
X8 xamp_dref vss vss sky130_fd_pr__res_high_po w=0.69 l=21
X9 vss xamp_nsink vss vss sky130_fd_pr__nfet_01v8 w=24 l=10
X10 xamp_deg1 xamp_nsink xamp_fold1 vss sky130_fd_pr__nfet_01v8 w=60 l=1
X11 xamp_deg1 xamp_nsink xamp_fold1 vss sky130_fd_pr__nfet_01v8 w=60 l=1
X12 xamp_fold2 xamp_nsink xamp_deg2 vss sky130_fd_pr__nfet_01v8 w=60 l=1
X13 xamp_deg1 vss vss sky130_fd_pr__res_high_po w=0.69 l=4.2
X14 xamp_deg2 vss vss sky130_fd_pr__res_high_po w=0.69 l=4.2
X15 xamp_mirror xamp_ncasc xamp_fold1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.5
X16 xamp_fold2 xamp_ncasc xamp_first vss sky130_fd_pr__nfet_01v8 w=24 l=0.5
X17 xamp_mirror vbpc xamp_top1 vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5
X18 xamp_first vbpc xamp_top2 vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5
X19 vdd xamp_mirror xamp_top1 vdd sky130_fd_pr__pfet_01v8 w=126 l=1.5
X20 xamp_top2 xamp_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=126 l=1.5
X21 out_int xamp_first vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5
X22 vdd vbp out_int vdd sky130_fd_pr__pfet_01v8 w=320 l=0.5
X23 xamp_first xamp_zero vss sky130_fd_pr__res_high_po w=0.69 l=8
X24 xamp_zero out_int sky130_fd_pr__cap_mim_m3_1 w=34.6 l=34.6
X25 vbp vdd vbp vss sky130_fd_pr__nfet_01v8 w=48 l=10
X26 in_g int_in vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
X27 in in_g sum vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
X28 l fb_g sum vss sky130_fd_pr__nfet_01v8 W=32 L=0.15
X29 l out_int sky130_fd_pr__cap_mim_m3_1 W=12.56 L=12.56
Cw0 xamp_fold1 sum 1.2e-16
.ends integrator

.subckt cds out_int vref out s sa vbp vbpc vdd vss
Xamp vref sa out vbp vbpc vdd vss ota_cds
XSAZ out az_g s vss sky130_fd_pr__nfet_01v8 W=8 L=0.15
XCS a out_int sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
.ends cds

.subckt mazer_lux in vref out ibias int_in vdd vss
Xbias ibias vbp vbpc vdd vss bias
Xint in vref out_int sum sum int_in vbp vbpc vdd vss integrator
Xcds out_int vref out s s vbp vbpc vdd vss cds
.ends mazer_lux

Xlux in vref out ibias int_in vdd 0 mazer_lux
Rpd vpd in 1g
Rvref vref_source vref 100
