* Mazer-Lux double-sampling stage

.subckt cds out_int vref out s sa cds_az cds_trk cds_clamp cds_shg cds_shr vbp vbpc vdd vss

* amplifier
Xamp vref sa out vbp vbpc vdd vss ota_cds

* Cs, Cfb and Cd from one 0.40 pF cell so their ratios hold over the capacitor corners
XCS0 a out_int sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99  $ 0.40 pF cell, five make Cs
XCS1 a out_int sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99  $ 0.40 pF cell, five make Cs
XCS2 a out_int sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99  $ 0.40 pF cell, five make Cs
XCS3 a out_int sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99  $ 0.40 pF cell, five make Cs
XCS4 a out_int sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99  $ 0.40 pF cell, five make Cs

* Cfb's output plate is fbo, on VREF through auto-zero and on OUT from sample 1
XCFB0 s fbo sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99  $ 0.40 pF cell, five make Cfb
XCFB1 s fbo sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99  $ 0.40 pF cell, five make Cfb
XCFB2 s fbo sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99  $ 0.40 pF cell, five make Cfb
XCFB3 s fbo sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99  $ 0.40 pF cell, five make Cfb
XCFB4 s fbo sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99  $ 0.40 pF cell, five make Cfb

XCD0 s p sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99  $ 0.40 pF cell, Cd

* phase drivers
XNAZ1 az_b cds_az vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ first inverter
XPAZ1 az_b cds_az vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2:1 for a symmetric edge
XNAZ2 az_g az_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ second inverter, edges near 0.1 ns on the largest switch gate
XPAZ2 az_g az_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2:1 for a symmetric edge
XNAZ3 az_d az_g vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ third inverter, the dummy's complement lags the switch gate
XPAZ3 az_d az_g vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2:1 for a symmetric edge

XNTRK1 trk_b cds_trk vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ first inverter
XPTRK1 trk_b cds_trk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2:1 for a symmetric edge
XNTRK2 trk_g trk_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ second inverter, edges near 0.1 ns on the largest switch gate
XPTRK2 trk_g trk_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2:1 for a symmetric edge
XNTRK3 trk_d trk_g vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ third inverter, the dummy's complement lags the switch gate
XPTRK3 trk_d trk_g vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2:1 for a symmetric edge

XNCLAMP1 clamp_b cds_clamp vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ first inverter
XPCLAMP1 clamp_b cds_clamp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2:1 for a symmetric edge
XNCLAMP2 clamp_g clamp_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ second inverter, edges near 0.1 ns on the largest switch gate
XPCLAMP2 clamp_g clamp_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2:1 for a symmetric edge
XNCLAMP3 clamp_d clamp_g vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ third inverter, the dummy's complement lags the switch gate
XPCLAMP3 clamp_d clamp_g vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2:1 for a symmetric edge

XNSHG1 shg_b cds_shg vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ first inverter
XPSHG1 shg_b cds_shg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2:1 for a symmetric edge
XNSHG2 shg_g shg_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ second inverter, edges near 0.1 ns on the largest switch gate
XPSHG2 shg_g shg_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2:1 for a symmetric edge
XNSHG3 shg_d shg_g vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ third inverter, the dummy's complement lags the switch gate
XPSHG3 shg_d shg_g vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2:1 for a symmetric edge

XNSHR1 shr_b cds_shr vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ first inverter
XPSHR1 shr_b cds_shr vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2:1 for a symmetric edge
XNSHR2 shr_g shr_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ second inverter, edges near 0.1 ns on the largest switch gate
XPSHR2 shr_g shr_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2:1 for a symmetric edge
XNSHR3 shr_d shr_g vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ third inverter, the dummy's complement lags the switch gate
XPSHR3 shr_d shr_g vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2:1 for a symmetric edge
XNSHR4 shr_n shr_g vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ complement for the transmission gate's PMOS
XPSHR4 shr_n shr_g vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2:1 for a symmetric edge

* auto-zero
XSAZ out az_g s vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ under 300 ohm at the slow corner
XDAZ s az_d s vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ half width

* track
XSTRK a trk_g s vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ about 230 ohm at the slow corner, zero with Cs above 300 MHz
XDTRK s trk_d s vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ half width

* A clamp
XSCLAMP a clamp_g vref vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ about 450 ohm, holds A on VREF
XDCLAMP a clamp_d a vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half width

* baseline shift
XSSHG p shg_g vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 1 kohm into 0.40 pF
XDSHG p shg_d p vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half width
XSSHR p shr_g vref vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 1 kohm into 0.40 pF
XDSHR p shr_d p vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half width

* Cfb output plate
* fbo must sit on VREF when cds_az opens, because Cfb's charge then is part of the frozen
* island on S. Both switches land their charge on driven nodes, so it never reaches the sample.
XSFBR fbo shg_g vref vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ about 450 ohm into 2 pF
XDFBR fbo shg_d fbo vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half width
XSFBON out shr_g fbo vss sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  $ passes OUT below about 0.8 V at slow
XSFBOP out shr_n fbo vdd sky130_fd_pr__pfet_01v8 W=64 L=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9  $ passes OUT above about 1.1 V at slow, 5 kohm at most between
XDFBO fbo shr_d fbo vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ half width

.ends cds
