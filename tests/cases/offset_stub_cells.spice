* Stand-in blocks for the offset bench's tests
* OUT_INT ramps at 10 mV/us from 1.0 V, plus 0.1 V with trim5 and 0.05 V with trim0.
* Until 2.72 us, just after sample 1 of the second window, it also carries -0.7 mV
* without trim5 and +0.7 mV with it, which is the settling error that the bench reads.
* OUT is 0.4 V plus 1% of OUT_INT less its ramp and 1.02 V, so the offset is -0.2 mV at
* code 0, 0.8 mV at code 32 and 1.3 mV at code 63. The tests replace each .subckt line
* with the cell's own, so that the stand-ins follow the pins of cells/mazer_lux.spice.

.subckt bias ibias vbn vbnc vbp vbpc vdd vss
Rbias ibias vss 100k
Rvbn vbn vss 1meg
Rvbnc vbnc vss 1meg
Rvbp vbp vss 1meg
Rvbpc vbpc vss 1meg
.ends bias

.subckt integrator in vref out_int sum suma trim5 trim4 trim3 trim2 trim1 trim0 int_in int_park int_rst int_fb
+ int_gnd int_ped vbp vbpc vdd vss
Rin in vref 1meg
Rsum sum vss 1meg
Rsuma suma vss 1meg
Bout out_int vss v=1.0 + 0.1*v(trim5)/v(vdd) + 0.05*v(trim0)/v(vdd) + 1e4*time
+ + (time < 2.72e-6 ? 0.7e-3*(2*v(trim5)/v(vdd) - 1) : 0)
Cphases int_in int_park 1f
Cphases2 int_rst int_fb 1f
Cphases3 int_gnd int_ped 1f
Rtrim trim4 trim3 1meg
Rtrim2 trim2 trim1 1meg
.ends integrator

.subckt cds out_int vref out s sa cds_az cds_trk cds_clamp cds_shg cds_shr vbn vbnc vbp vbpc vdd vss
Bout out vss v=0.4 + 0.01*(v(out_int) - 1e4*time - 1.02)
Rs s vss 1meg
Rsa sa vss 1meg
Cphases cds_az cds_trk 1f
Cphases2 cds_clamp cds_shg 1f
Cphases3 cds_shr vss 1f
.ends cds
