* Mazer-Lux integrator

.subckt integrator in vref out_int sum suma trim5 trim4 trim3 trim2 trim1 trim0 int_in int_park int_rst int_fb
+ int_gnd int_ped vbp vbpc vdd vss

* amplifier
Xamp vref suma out_int vbp vbpc vdd vss ota_int

* fixed part of Cf, code 32 at 1.00 pF
XCF0 l out_int sky130_fd_pr__cap_mim_m3_1 W=12.56 L=12.56  $ half of the 0.65 pF fixed part, the drawn wiring adds about 60 fF at code 32
XCF1 l out_int sky130_fd_pr__cap_mim_m3_1 W=12.56 L=12.56  $ half of the 0.65 pF fixed part

* pedestal plate
XCJ sum ped_plate sky130_fd_pr__cap_mim_m3_1 W=10.1 L=10.1  $ 0.21 pF, with about 10 fF of drawn coupling adds 0.40 V of pedestal on 1 pF

* phase drivers
XNIN1 in_b int_in vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ first inverter
XPIN1 in_b int_in vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2:1 for a symmetric edge
XNIN2 in_g in_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ second inverter, edges near 0.1 ns on the largest switch gate
XPIN2 in_g in_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2:1 for a symmetric edge
XNIN3 in_d in_g vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ third inverter, the dummy's complement lags the switch gate
XPIN3 in_d in_g vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2:1 for a symmetric edge

XNPARK1 park_b int_park vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ first inverter
XPPARK1 park_b int_park vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2:1 for a symmetric edge
XNPARK2 park_g park_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ second inverter, edges near 0.1 ns on the largest switch gate
XPPARK2 park_g park_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2:1 for a symmetric edge
XNPARK3 park_d park_g vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ third inverter, the dummy's complement lags the switch gate
XPPARK3 park_d park_g vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2:1 for a symmetric edge

XNRST1 rst_b int_rst vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ first inverter
XPRST1 rst_b int_rst vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2:1 for a symmetric edge
XNRST2 rst_g rst_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ second inverter, edges near 0.1 ns on the largest switch gate
XPRST2 rst_g rst_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2:1 for a symmetric edge
XNRST3 rst_d rst_g vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ third inverter, the dummy's complement lags the switch gate
XPRST3 rst_d rst_g vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2:1 for a symmetric edge

XNFB1 fb_b int_fb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ first inverter
XPFB1 fb_b int_fb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2:1 for a symmetric edge
XNFB2 fb_g fb_b vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ second inverter, sized for the wide feedback switch
XPFB2 fb_g fb_b vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ 2:1 for a symmetric edge
XNFB3 fb_d fb_g vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ third inverter, the dummy's complement lags the switch gate
XPFB3 fb_d fb_g vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2:1 for a symmetric edge

XNGND1 gnd_b int_gnd vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ first inverter
XPGND1 gnd_b int_gnd vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2:1 for a symmetric edge
XNGND2 gnd_g gnd_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ second inverter, edges near 0.1 ns on the largest switch gate
XPGND2 gnd_g gnd_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2:1 for a symmetric edge
XNGND3 gnd_d gnd_g vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ third inverter, the dummy's complement lags the switch gate
XPGND3 gnd_d gnd_g vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2:1 for a symmetric edge

* pedestal driver, far plate high while int_ped is high
XNPED1 ped_b int_ped vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stage ahead of the plate driver
XPPED1 ped_b int_ped vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2:1 for a symmetric edge
XNPED2 ped_plate ped_b vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ low resistance, its noise reaches sum through Cj
XPPED2 ped_plate ped_b vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ 2:1 for a symmetric edge

* photodiode to summing node
XSIN in in_g sum vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 2 kohm carries 1 uA, small to halve the charge it takes from sum on closing
XDIN sum in_d sum vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ half width

* photodiode park
XSPARK in park_g vref vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 1 kohm, settles the 2 pF photodiode in a few ns
XDPARK in park_d in vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half width

* reset
XSRST out_int rst_g sum vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ under 300 ohm at the slow corner
XDRST sum rst_d sum vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ half width

* feedback
XSFB l fb_g sum vss sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  $ about 55 ohm, its thermal noise reaches the int_in sample through 1/beta
XDFB sum fb_d sum vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ half width

* L to ground
XSGND l gnd_g vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 6 kohm settles L within 1.5 cycles, leaks picoamperes at 85 C
XDGND l gnd_d l vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half width, same length

* begin generated trim array
* Written by cells/trim_array.py. Edit the script, not these lines.
* bit 0, 1 cell
XNT0A trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT0A trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNT0B trim0_g trim0_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT0B trim0_g trim0_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSL0 bit0 trim0_g l vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDL0 bit0 trim0_b bit0 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSR0 bit0 trim0_b vref vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDR0 bit0 trim0_g bit0 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC0_0 bit0 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2

* bit 1, 2 cells
XNT1A trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT1A trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNT1B trim1_g trim1_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT1B trim1_g trim1_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSL1 bit1 trim1_g l vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDL1 bit1 trim1_b bit1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSR1 bit1 trim1_b vref vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDR1 bit1 trim1_g bit1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC1_0 bit1 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC1_1 bit1 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2

* bit 2, 4 cells
XNT2A trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT2A trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNT2B trim2_g trim2_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT2B trim2_g trim2_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSL2 bit2 trim2_g l vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDL2 bit2 trim2_b bit2 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSR2 bit2 trim2_b vref vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDR2 bit2 trim2_g bit2 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC2_0 bit2 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC2_1 bit2 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC2_2 bit2 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC2_3 bit2 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2

* bit 3, 8 cells
XNT3A trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT3A trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNT3B trim3_g trim3_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT3B trim3_g trim3_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSL3 bit3 trim3_g l vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDL3 bit3 trim3_b bit3 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSR3 bit3 trim3_b vref vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDR3 bit3 trim3_g bit3 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC3_0 bit3 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC3_1 bit3 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC3_2 bit3 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC3_3 bit3 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC3_4 bit3 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC3_5 bit3 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC3_6 bit3 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC3_7 bit3 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2

* bit 4, 16 cells
XNT4A trim4_b trim4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT4A trim4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNT4B trim4_g trim4_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT4B trim4_g trim4_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSL4 bit4 trim4_g l vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDL4 bit4 trim4_b bit4 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSR4 bit4 trim4_b vref vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDR4 bit4 trim4_g bit4 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC4_0 bit4 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC4_1 bit4 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC4_2 bit4 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC4_3 bit4 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC4_4 bit4 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC4_5 bit4 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC4_6 bit4 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC4_7 bit4 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC4_8 bit4 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC4_9 bit4 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC4_10 bit4 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC4_11 bit4 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC4_12 bit4 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC4_13 bit4 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC4_14 bit4 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC4_15 bit4 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2

* bit 5, 32 cells
XNT5A trim5_b trim5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT5A trim5_b trim5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNT5B trim5_g trim5_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT5B trim5_g trim5_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSL5 bit5 trim5_g l vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDL5 bit5 trim5_b bit5 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR5 bit5 trim5_b vref vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDR5 bit5 trim5_g bit5 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC5_0 bit5 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC5_1 bit5 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC5_2 bit5 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC5_3 bit5 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC5_4 bit5 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC5_5 bit5 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC5_6 bit5 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC5_7 bit5 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC5_8 bit5 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC5_9 bit5 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC5_10 bit5 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC5_11 bit5 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC5_12 bit5 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC5_13 bit5 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC5_14 bit5 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC5_15 bit5 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC5_16 bit5 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC5_17 bit5 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC5_18 bit5 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC5_19 bit5 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC5_20 bit5 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC5_21 bit5 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC5_22 bit5 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC5_23 bit5 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC5_24 bit5 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC5_25 bit5 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC5_26 bit5 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC5_27 bit5 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC5_28 bit5 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC5_29 bit5 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC5_30 bit5 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC5_31 bit5 out_int sky130_fd_pr__cap_mim_m3_1 W=2 L=2

* end generated trim array

.ends integrator
