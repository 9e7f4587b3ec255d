* Noise groups, schematic cells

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
Xamp vref suma out_int vbp vbpc vdd vss ota_int
XNIN1 in_g int_in vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
XSIN in in_g sum vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XSFB l fb_g sum vss sky130_fd_pr__nfet_01v8 W=32 L=0.15
XCF l out_int sky130_fd_pr__cap_mim_m3_1 W=12.56 L=12.56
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
