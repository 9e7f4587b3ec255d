* Mazer-Lux bench harness

* Decks that include this file set .param code (trim code) and drive the photocurrent
* with their own source from vpd into in. The first rising clock edge crosses mid-supply
* at tclk0 + 1 ns, and the sequencer leaves reset at the third edge after that (cycle 8).
.param tclk={1/fclk}
.param tclk0=10n
.param trelease=100n
.param tcycle8={tclk0 + 1n + 3*tclk}

* supplies and references
Vdd vdd 0 {vdd}
Vvref vref_source 0 {vref}
Rvref vref_source vref 100
Vvpd vpd 0 {vpd}
Iibias vdd ibias 5u
Ribias vdd ibias 10meg

* clock and reset
Vclk clk_source 0 pulse(0 {vdd} {tclk0} 2n 2n {tclk/2 - 2n} {tclk})
Rclk clk_source clk 100
Vrst rst_source 0 pwl(0 0 {trelease} 0 {trelease + 2n} {vdd})
Rrst rst_source rst_n 100

* trim code
Vtrim5 trim5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
Vtrim4 trim4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vtrim3 trim3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vtrim2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vtrim1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vtrim0 trim0 0 {vdd*(code - 2*floor(code/2))}

* photodiode
Cpd vpd in 2p
Rpd vpd in 1g

* photodiode junction, 5 um square
* rs_int is given in ohm um2 (24 ohm here). The kit's default is scaled for an area in m2,
* so with the area in um2 it leaves picoohms in series and ngspice loses the current.
Xpd in vpd sky130_fd_pr__diode_pd2nw_05v5 area=25 perim=20 rs_int=600

* ADC input
Cadc out 0 2p

* macro
Xdut in vref out ibias trim5 trim4 trim3 trim2 trim1 trim0
+ int_in int_park int_rst int_fb int_gnd int_ped cds_az cds_trk cds_clamp cds_shg cds_shr
+ vdd 0 mazer_lux
